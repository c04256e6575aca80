# vasgate co-simulated sequencer

## 1 Design

The whole-channel decks channel, first_sleep and first_fast, and the model bench's reference run, simulate the sequencer in Icarus Verilog through ngspice's d_cosim, behind the kit cells that drive its pins. The analog channel (spice/vasgate_channel.spice: bias, core, integrator, sample-and-hold and the wire loads between them) is the same subcircuit that the top level vasgate holds, so only the sequencer changes. first_cold keeps the top level vasgate with the whole sequencer in kit cells at every corner, and the supply bench keeps it too, because the active current includes the sequencer's.

The kit-cell sequencer needs reltol 3e-5, because its flip-flops lose their state at ngspice's default tolerance (design failures, note 1). Its cost is the device count, not the tolerance: the kit cells add about a thousand BSIM4 transistors to the analog channel's few hundred, and every time point evaluates them. In `signoff sim` runs of first_cold at tt on commit 6819feb, the co-simulated deck took 31 s at the default tolerance and 59 s at reltol 3e-5 for 10222 and 16797 time points, and the kit-cell deck 552 s at reltol 3e-5 and 487 s at reltol 1e-4 for 16052 and 12235 time points. The co-simulated decks therefore run at ngspice's default tolerance.

bench/cosim/vasgate_cosim.spice holds two subcircuits.

| Subcircuit | Contents |
|---|---|
| vasgate_seq_cosim | pins of vasgate_seq; clkbuf_4 on CLK, adc_bridge on CLK (after its buffer), RST_N, REQ and CONT, d_cosim running build/cosim/vasgate_seq_cosim.vvp, dac_bridge on its four outputs, then buf_2 on EN, RESET and SAMPLE, inv_1 and buf_2 on SAMPLE_N and and2_0 of the VALID flag with REQ, as in the gate netlist |
| vasgate_cosim | pins of vasgate; vasgate_seq_cosim and vasgate_channel |

bench/cosim/vasgate_seq_cosim.sv wraps rtl/vasgate_seq.sv unchanged. Its outputs are the flip-flops that feed the drivers (en, reset, sample and the VALID flag, read from the instance by name), so the drivers stay transistors. `make cosim` compiles it with `iverilog -g2012`. The d_cosim output delay of 0.4 ns stands for the flip-flops' clock-to-output time, the bridges switch at VDD/2, and an unknown output drives low, as the sequencer's reset leaves every output. The sequencer testbench in Icarus runs the same RTL and the gate netlist through the same cases (bench/seq), so the two agree cycle for cycle.

## 2 Comparison with the kit-cell sequencer

`make cosim-compare CORNER=tt` writes each whole-channel deck in both forms to build/compare (the co-simulated one at the default tolerance, the kit-cell one with the top level vasgate at reltol 3e-5), runs both at one corner through signoff/vasgate.toml's cells and prints every figure with its difference as a share of the row's limit. The model bench's reference gives the span that model_span judges, so its difference is shown against 3% of span.
