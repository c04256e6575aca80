* ------------------------------------------------------------------
* vasgate.spice  read-out channel, top level
* ------------------------------------------------------------------

.include vasgate_bias.spice
.include vasgate_core.spice
.include vasgate_integ.spice
.include vasgate_sh.spice
.include ../build/vasgate_seq.spice

.subckt vasgate VDDA VSS VDDD CLK RST_N REQ CONT DS DR VOUT VALID

* sequencer
xseq VDDD VSS CLK RST_N REQ CONT en reset sample sample_n VALID vasgate_seq

* bias, VD and VCM
xbias VDDA VSS en vd vcm ibs ibr ibi ibb ibf vasgate_bias

* drain regulators, mirror and reset switch
* force and sense meet here, at the pin
xcore VDDA VSS en vd ibs ibr ibf DS DS DR DR sum integ reset vasgate_core

* integrator
xinteg VDDA VSS en ibi vcm sum sum integ vasgate_integ

* sample-and-hold and output buffer
xsh VDDA VSS en ibb integ sample sample_n VOUT VOUT vasgate_sh

* estimated wire loads between blocks
cw_en      en       VSS 60f
cw_reset   reset    VSS 20f
cw_sample  sample   VSS 20f
cw_sampleb sample_n VSS 20f
cw_vd      vd       VSS 30f
cw_vcm     vcm      VSS 30f
cw_ibs     ibs      VSS 15f
cw_ibr     ibr      VSS 15f
cw_ibi     ibi      VSS 15f
cw_ibb     ibb      VSS 15f
cw_ibf     ibf      VSS 15f
cw_sum     sum      VSS 25f
cw_integ   integ    VSS 25f

.ends vasgate
