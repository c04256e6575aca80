vasgate supply step: 10 mV on VDDA halfway through an integration
* ------------------------------------------------------------------
* supply_step.sp  result error from a VDDA step at 500 kPa
* ------------------------------------------------------------------

.include ../spice/vasgate_bias.spice
.include ../spice/vasgate_core.spice
.include ../spice/vasgate_integ.spice
.include ../spice/vasgate_sh.spice
.include sgfet_array.spice

* Four continuous-mode conversions at 500 kPa from a cold start, with the
* sequencer's phases driven from bench sources through the kit buffers.
* VDDA steps up by 10 mV halfway through the integration of conversion 3.
* Each result is read at the end of its hold against 0.40 VDDA, because
* the zero of the output (VCM) is a tap of VDDA and moves with any supply
* step by design, and the error is conversion 3 less the mean of
* conversions 2 and 4.

.param te   = 1u
.param tr1  = {te+10u}
.param tr2  = {tr1+8u}
.param tr3  = {tr2+8u}
.param tr4  = {tr3+8u}
.param tstep = {tr3+2u}

* supplies
vdda vdda 0 pwl(0 {vdd} {tstep} {vdd} {tstep+10n} {vdd+0.01})
vddd vddd 0 {vdd}

* phase sources, 2 ns edges through 1 kOhm
* RESET opens at each trK for 4 us and closes again 0.5 us after SAMPLE
* opens; SAMPLE closes 1.5 us before each trK.
vens   en_s   0 pwl(0 0 {te} 0 {te+2n} {vdd})
vrsts  rst_s  0 pwl(0 0 {te} 0 {te+2n} {vdd}
+  {tr1} {vdd} {tr1+2n} 0 {tr1+4.5u} 0 {tr1+4.5u+2n} {vdd}
+  {tr2} {vdd} {tr2+2n} 0 {tr2+4.5u} 0 {tr2+4.5u+2n} {vdd}
+  {tr3} {vdd} {tr3+2n} 0 {tr3+4.5u} 0 {tr3+4.5u+2n} {vdd}
+  {tr4} {vdd} {tr4+2n} 0 {tr4+4.5u} 0 {tr4+4.5u+2n} {vdd})
vsmps  smp_s  0 pwl(0 0
+  {tr1-1.5u} 0 {tr1-1.5u+2n} {vdd} {tr1+4u} {vdd} {tr1+4u+2n} 0
+  {tr2-1.5u} 0 {tr2-1.5u+2n} {vdd} {tr2+4u} {vdd} {tr2+4u+2n} 0
+  {tr3-1.5u} 0 {tr3-1.5u+2n} {vdd} {tr3+4u} {vdd} {tr3+4u+2n} 0
+  {tr4-1.5u} 0 {tr4-1.5u+2n} {vdd} {tr4+4u} {vdd} {tr4+4u+2n} 0)
ren   en_s  en_i  1k
rrst  rst_s rst_i 1k
rsmp  smp_s smp_i 1k
xben  en_i   vss0 vss0 vddd vddd en       sky130_fd_sc_hd__buf_2
xbrst rst_i  vss0 vss0 vddd vddd reset    sky130_fd_sc_hd__buf_2
xbsmp smp_i  vss0 vss0 vddd vddd sample   sky130_fd_sc_hd__buf_2
xinv  smp_i  vss0 vss0 vddd vddd smpn_i   sky130_fd_sc_hd__inv_1
xbsmn smpn_i vss0 vss0 vddd vddd sample_n sky130_fd_sc_hd__buf_2
vss0  vss0 0 0

* arrays at 500 kPa
vgate  gate  0 {sgfet_vg}
vpress press 0 5
vref   pref  0 0
xsense ds gate 0 press sgfet_array
xref   dr gate 0 pref  sgfet_array

* channel
xbias  vdda 0 en vd vcm ibs ibr ibi ibb ibf vasgate_bias
xcore  vdda 0 en vd ibs ibr ibf ds ds dr dr sum integ reset vasgate_core
xinteg vdda 0 en ibi vcm sum sum integ vasgate_integ
xsh    vdda 0 en ibb integ sample sample_n vout vout vasgate_sh
cload  vout 0 2p

* Start the divider at VSS, its level in sleep. A first Newton step can
* throw its top kilovolts out, where the res_xhigh_po model overflows.
.nodeset v(xbias.top)=0 v(vcm)=0 v(vd)=0

.tran 5n {tr4+6.5u}


.control
set num_threads=1
save v(vout) v(vdda)
run

* results at the end of each hold, 6.4 us after trK
meas tran out2 find v(vout) at=25.4u
meas tran out3 find v(vout) at=33.4u
meas tran out4 find v(vout) at=41.4u
meas tran sup2 find v(vdda) at=25.4u
meas tran sup3 find v(vdda) at=33.4u
meas tran sup4 find v(vdda) at=41.4u

let step_error_mv = 1000*((out3 - 0.4*sup3) - 0.5*((out2 - 0.4*sup2) + (out4 - 0.4*sup4)))
let step_error_raw_mv = 1000*(out3 - 0.5*(out2 + out4))
echo "step_error_mv = $&step_error_mv"
echo "step_error_raw_mv = $&step_error_raw_mv"
.endc
.end
