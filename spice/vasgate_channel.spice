* ------------------------------------------------------------------
* vasgate_channel.spice  analog channel of the read-out, no sequencer
* ------------------------------------------------------------------

.include vasgate_bias.spice
.include vasgate_core.spice
.include vasgate_integ.spice
.include vasgate_sh.spice

.subckt vasgate_channel VDDA VSS EN RESET SAMPLE SAMPLE_N DS DR VOUT

* bias, VD and VCM
xbias VDDA VSS EN vd vcm ibs ibr ibi ibb ibf vasgate_bias

* drain regulators, mirror and reset switch
* force and sense meet here, at the pin
xcore VDDA VSS EN vd ibs ibr ibf DS DS DR DR sum integ RESET vasgate_core

* integrator
xinteg VDDA VSS EN ibi vcm sum sum integ vasgate_integ

* sample-and-hold and output buffer
xsh VDDA VSS EN ibb integ SAMPLE SAMPLE_N VOUT VOUT vasgate_sh

* estimated wire loads between blocks
cw_en      EN       VSS 60f
cw_reset   RESET    VSS 20f
cw_sample  SAMPLE   VSS 20f
cw_sampleb SAMPLE_N VSS 20f
cw_vd      vd       VSS 30f
cw_vcm     vcm      VSS 30f
cw_ibs     ibs      VSS 15f
cw_ibr     ibr      VSS 15f
cw_ibi     ibi      VSS 15f
cw_ibb     ibb      VSS 15f
cw_ibf     ibf      VSS 15f
cw_sum     sum      VSS 25f
cw_integ   integ    VSS 25f

.ends vasgate_channel
