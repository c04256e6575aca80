* ------------------------------------------------------------------
* vasgate_cosim.spice  top level with the sequencer in Icarus
* ------------------------------------------------------------------

.include ../../spice/vasgate_channel.spice

* Sequencer
* The state machine runs in Icarus through d_cosim. The clock buffer on
* CLK and every cell between a flip-flop and a pin (buf_2 on EN, RESET and
* SAMPLE, inv_1 and buf_2 on SAMPLE_N, and2_0 on VALID) are the kit's
* transistors, wired as the gate netlist wires them, so the switch edges,
* the SAMPLE_N lag and the CLK load are those of the synthesised netlist.
* The bridges add no load to RST_N, REQ and CONT.
.subckt vasgate_seq_cosim VDDD VSS CLK RST_N REQ CONT EN RESET SAMPLE SAMPLE_N VALID

xclk  CLK  VSS VSS VDDD VDDD clk_b sky130_fd_sc_hd__clkbuf_4

ain  [clk_b RST_N REQ CONT] [clk_d rst_d req_d cont_d] threshold
aseq [clk_d rst_d req_d cont_d] [en_d reset_d sample_d valid_d] sequencer
aout [en_d reset_d sample_d valid_d] [en_q reset_q sample_q valid_q] driver

xben  en_q       VSS VSS VDDD VDDD EN       sky130_fd_sc_hd__buf_2
xbrst reset_q    VSS VSS VDDD VDDD RESET    sky130_fd_sc_hd__buf_2
xbsmp sample_q   VSS VSS VDDD VDDD SAMPLE   sky130_fd_sc_hd__buf_2
xinv  sample_q   VSS VSS VDDD VDDD sample_n_q sky130_fd_sc_hd__inv_1
xbsmn sample_n_q VSS VSS VDDD VDDD SAMPLE_N sky130_fd_sc_hd__buf_2
xval  valid_q    REQ VSS VSS VDDD VDDD VALID sky130_fd_sc_hd__and2_0

* The d_cosim delay stands for the flip-flops' clock-to-output time. An
* unknown output drives low, as the sequencer's reset leaves every output,
* and the reset test in Icarus fails on any unknown.
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/vasgate_seq_cosim.vvp"] delay=0.4n
.model driver    dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n

.ends vasgate_seq_cosim

.subckt vasgate_cosim VDDA VSS VDDD CLK RST_N REQ CONT DS DR VOUT VALID

xseq VDDD VSS CLK RST_N REQ CONT en reset sample sample_n VALID vasgate_seq_cosim
xchannel VDDA VSS en reset sample sample_n DS DR VOUT vasgate_channel

.ends vasgate_cosim
