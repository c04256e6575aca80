vasgate over-range: readings from 500 to 1000 kPa and the recovery, in both modes
* ------------------------------------------------------------------
* overrange.sp  readings beyond 500 kPa and the return into range
* ------------------------------------------------------------------

.include ../spice/vasgate_bias.spice
.include ../spice/vasgate_core.spice
.include ../spice/vasgate_integ.spice
.include ../spice/vasgate_sh.spice
.include sgfet_array.spice

* The switch controls come from bench sources through the kit buffers
* that drive them in the sequencer netlist, with the sequencer's phases:
* WAKE 7 us, SETTLE 3 us with the sample switch closed for its last
* 1.5 us, INTEGRATE 4 us, HOLD 1 us with VALID from its end for 1.5 us.
* Conversions 1 to 14 run in continuous mode from one wake, with the
* pressure stepped early in SETTLE:
*   500 0 500 600 700 800 1000 500 500 1000 0 0 800 0 kPa
* Conversions 15 to 19 are single-mode conversions, each from its own
* wake after 1 us of sleep, at 500 600 700 800 1000 kPa, the pressure
* stepped in sleep.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* phase times
.param te   = 1u
.param tc1  = {te+10u}
.param tc2  = {tc1+8u}
.param tc3  = {tc2+8u}
.param tc4  = {tc3+8u}
.param tc5  = {tc4+8u}
.param tc6  = {tc5+8u}
.param tc7  = {tc6+8u}
.param tc8  = {tc7+8u}
.param tc9  = {tc8+8u}
.param tc10 = {tc9+8u}
.param tc11 = {tc10+8u}
.param tc12 = {tc11+8u}
.param tc13 = {tc12+8u}
.param tc14 = {tc13+8u}
.param tw1  = {tc14+8u}
.param ts1  = {tw1+10u}
.param tw2  = {ts1+8u}
.param ts2  = {tw2+10u}
.param tw3  = {ts2+8u}
.param ts3  = {tw3+10u}
.param tw4  = {ts3+8u}
.param ts4  = {tw4+10u}
.param tw5  = {ts4+8u}
.param ts5  = {tw5+10u}
.param tend = {ts5+8u}

* phase sources, 2 ns edges through 1 kOhm
vens en_s 0 pwl(0 0
+  {te} 0 {te+2n} {vdd} {tc14+7u} {vdd} {tc14+7u+2n} 0
+  {tw1} 0 {tw1+2n} {vdd} {ts1+7u} {vdd} {ts1+7u+2n} 0
+  {tw2} 0 {tw2+2n} {vdd} {ts2+7u} {vdd} {ts2+7u+2n} 0
+  {tw3} 0 {tw3+2n} {vdd} {ts3+7u} {vdd} {ts3+7u+2n} 0
+  {tw4} 0 {tw4+2n} {vdd} {ts4+7u} {vdd} {ts4+7u+2n} 0
+  {tw5} 0 {tw5+2n} {vdd} {ts5+7u} {vdd} {ts5+7u+2n} 0)
vrsts rst_s 0 pwl(0 0
+  {te} 0 {te+2n} {vdd}
+  {tc1} {vdd} {tc1+2n} 0 {tc1+4.5u} 0 {tc1+4.5u+2n} {vdd}
+  {tc2} {vdd} {tc2+2n} 0 {tc2+4.5u} 0 {tc2+4.5u+2n} {vdd}
+  {tc3} {vdd} {tc3+2n} 0 {tc3+4.5u} 0 {tc3+4.5u+2n} {vdd}
+  {tc4} {vdd} {tc4+2n} 0 {tc4+4.5u} 0 {tc4+4.5u+2n} {vdd}
+  {tc5} {vdd} {tc5+2n} 0 {tc5+4.5u} 0 {tc5+4.5u+2n} {vdd}
+  {tc6} {vdd} {tc6+2n} 0 {tc6+4.5u} 0 {tc6+4.5u+2n} {vdd}
+  {tc7} {vdd} {tc7+2n} 0 {tc7+4.5u} 0 {tc7+4.5u+2n} {vdd}
+  {tc8} {vdd} {tc8+2n} 0 {tc8+4.5u} 0 {tc8+4.5u+2n} {vdd}
+  {tc9} {vdd} {tc9+2n} 0 {tc9+4.5u} 0 {tc9+4.5u+2n} {vdd}
+  {tc10} {vdd} {tc10+2n} 0 {tc10+4.5u} 0 {tc10+4.5u+2n} {vdd}
+  {tc11} {vdd} {tc11+2n} 0 {tc11+4.5u} 0 {tc11+4.5u+2n} {vdd}
+  {tc12} {vdd} {tc12+2n} 0 {tc12+4.5u} 0 {tc12+4.5u+2n} {vdd}
+  {tc13} {vdd} {tc13+2n} 0 {tc13+4.5u} 0 {tc13+4.5u+2n} {vdd}
+  {tc14} {vdd} {tc14+2n} 0 {tc14+4.5u} 0 {tc14+4.5u+2n} {vdd}
+  {tc14+7u} {vdd} {tc14+7u+2n} 0
+  {tw1} 0 {tw1+2n} {vdd} {ts1} {vdd} {ts1+2n} 0 {ts1+4.5u} 0 {ts1+4.5u+2n} {vdd} {ts1+7u} {vdd} {ts1+7u+2n} 0
+  {tw2} 0 {tw2+2n} {vdd} {ts2} {vdd} {ts2+2n} 0 {ts2+4.5u} 0 {ts2+4.5u+2n} {vdd} {ts2+7u} {vdd} {ts2+7u+2n} 0
+  {tw3} 0 {tw3+2n} {vdd} {ts3} {vdd} {ts3+2n} 0 {ts3+4.5u} 0 {ts3+4.5u+2n} {vdd} {ts3+7u} {vdd} {ts3+7u+2n} 0
+  {tw4} 0 {tw4+2n} {vdd} {ts4} {vdd} {ts4+2n} 0 {ts4+4.5u} 0 {ts4+4.5u+2n} {vdd} {ts4+7u} {vdd} {ts4+7u+2n} 0
+  {tw5} 0 {tw5+2n} {vdd} {ts5} {vdd} {ts5+2n} 0 {ts5+4.5u} 0 {ts5+4.5u+2n} {vdd} {ts5+7u} {vdd} {ts5+7u+2n} 0)
vsmps smp_s 0 pwl(0 0
+  {tc1-1.5u} 0 {tc1-1.5u+2n} {vdd} {tc1+4u} {vdd} {tc1+4u+2n} 0
+  {tc2-1.5u} 0 {tc2-1.5u+2n} {vdd} {tc2+4u} {vdd} {tc2+4u+2n} 0
+  {tc3-1.5u} 0 {tc3-1.5u+2n} {vdd} {tc3+4u} {vdd} {tc3+4u+2n} 0
+  {tc4-1.5u} 0 {tc4-1.5u+2n} {vdd} {tc4+4u} {vdd} {tc4+4u+2n} 0
+  {tc5-1.5u} 0 {tc5-1.5u+2n} {vdd} {tc5+4u} {vdd} {tc5+4u+2n} 0
+  {tc6-1.5u} 0 {tc6-1.5u+2n} {vdd} {tc6+4u} {vdd} {tc6+4u+2n} 0
+  {tc7-1.5u} 0 {tc7-1.5u+2n} {vdd} {tc7+4u} {vdd} {tc7+4u+2n} 0
+  {tc8-1.5u} 0 {tc8-1.5u+2n} {vdd} {tc8+4u} {vdd} {tc8+4u+2n} 0
+  {tc9-1.5u} 0 {tc9-1.5u+2n} {vdd} {tc9+4u} {vdd} {tc9+4u+2n} 0
+  {tc10-1.5u} 0 {tc10-1.5u+2n} {vdd} {tc10+4u} {vdd} {tc10+4u+2n} 0
+  {tc11-1.5u} 0 {tc11-1.5u+2n} {vdd} {tc11+4u} {vdd} {tc11+4u+2n} 0
+  {tc12-1.5u} 0 {tc12-1.5u+2n} {vdd} {tc12+4u} {vdd} {tc12+4u+2n} 0
+  {tc13-1.5u} 0 {tc13-1.5u+2n} {vdd} {tc13+4u} {vdd} {tc13+4u+2n} 0
+  {tc14-1.5u} 0 {tc14-1.5u+2n} {vdd} {tc14+4u} {vdd} {tc14+4u+2n} 0
+  {ts1-1.5u} 0 {ts1-1.5u+2n} {vdd} {ts1+4u} {vdd} {ts1+4u+2n} 0
+  {ts2-1.5u} 0 {ts2-1.5u+2n} {vdd} {ts2+4u} {vdd} {ts2+4u+2n} 0
+  {ts3-1.5u} 0 {ts3-1.5u+2n} {vdd} {ts3+4u} {vdd} {ts3+4u+2n} 0
+  {ts4-1.5u} 0 {ts4-1.5u+2n} {vdd} {ts4+4u} {vdd} {ts4+4u+2n} 0
+  {ts5-1.5u} 0 {ts5-1.5u+2n} {vdd} {ts5+4u} {vdd} {ts5+4u+2n} 0)
vvals val_s 0 pwl(0 0
+  {tc1+5u} 0 {tc1+5u+2n} {vdd} {tc1+6.5u} {vdd} {tc1+6.5u+2n} 0
+  {tc2+5u} 0 {tc2+5u+2n} {vdd} {tc2+6.5u} {vdd} {tc2+6.5u+2n} 0
+  {tc3+5u} 0 {tc3+5u+2n} {vdd} {tc3+6.5u} {vdd} {tc3+6.5u+2n} 0
+  {tc4+5u} 0 {tc4+5u+2n} {vdd} {tc4+6.5u} {vdd} {tc4+6.5u+2n} 0
+  {tc5+5u} 0 {tc5+5u+2n} {vdd} {tc5+6.5u} {vdd} {tc5+6.5u+2n} 0
+  {tc6+5u} 0 {tc6+5u+2n} {vdd} {tc6+6.5u} {vdd} {tc6+6.5u+2n} 0
+  {tc7+5u} 0 {tc7+5u+2n} {vdd} {tc7+6.5u} {vdd} {tc7+6.5u+2n} 0
+  {tc8+5u} 0 {tc8+5u+2n} {vdd} {tc8+6.5u} {vdd} {tc8+6.5u+2n} 0
+  {tc9+5u} 0 {tc9+5u+2n} {vdd} {tc9+6.5u} {vdd} {tc9+6.5u+2n} 0
+  {tc10+5u} 0 {tc10+5u+2n} {vdd} {tc10+6.5u} {vdd} {tc10+6.5u+2n} 0
+  {tc11+5u} 0 {tc11+5u+2n} {vdd} {tc11+6.5u} {vdd} {tc11+6.5u+2n} 0
+  {tc12+5u} 0 {tc12+5u+2n} {vdd} {tc12+6.5u} {vdd} {tc12+6.5u+2n} 0
+  {tc13+5u} 0 {tc13+5u+2n} {vdd} {tc13+6.5u} {vdd} {tc13+6.5u+2n} 0
+  {tc14+5u} 0 {tc14+5u+2n} {vdd} {tc14+6.5u} {vdd} {tc14+6.5u+2n} 0
+  {ts1+5u} 0 {ts1+5u+2n} {vdd} {ts1+6.5u} {vdd} {ts1+6.5u+2n} 0
+  {ts2+5u} 0 {ts2+5u+2n} {vdd} {ts2+6.5u} {vdd} {ts2+6.5u+2n} 0
+  {ts3+5u} 0 {ts3+5u+2n} {vdd} {ts3+6.5u} {vdd} {ts3+6.5u+2n} 0
+  {ts4+5u} 0 {ts4+5u+2n} {vdd} {ts4+6.5u} {vdd} {ts4+6.5u+2n} 0
+  {ts5+5u} 0 {ts5+5u+2n} {vdd} {ts5+6.5u} {vdd} {ts5+6.5u+2n} 0)
ren   en_s  en_i  1k
rrst  rst_s rst_i 1k
rsmp  smp_s smp_i 1k
xinv  smp_i vss0 vss0 vddd vddd smpn_i sky130_fd_sc_hd__inv_1
xben  en_i   vss0 vss0 vddd vddd en       sky130_fd_sc_hd__buf_2
xbrst rst_i  vss0 vss0 vddd vddd reset    sky130_fd_sc_hd__buf_2
xbsmp smp_i  vss0 vss0 vddd vddd sample   sky130_fd_sc_hd__buf_2
xbsmn smpn_i vss0 vss0 vddd vddd sample_n sky130_fd_sc_hd__buf_2
vss0  vss0 0 0
rval  val_s valid 1k
cval  valid 0 20f

* arrays, pressure in units of 100 kPa
vgate  gate 0 {sgfet_vg}
vpress press 0 pwl(0 5
+  {tc1+5.2u} 5 {tc1+5.3u} 0
+  {tc2+5.2u} 0 {tc2+5.3u} 5
+  {tc3+5.2u} 5 {tc3+5.3u} 6
+  {tc4+5.2u} 6 {tc4+5.3u} 7
+  {tc5+5.2u} 7 {tc5+5.3u} 8
+  {tc6+5.2u} 8 {tc6+5.3u} 10
+  {tc7+5.2u} 10 {tc7+5.3u} 5
+  {tc9+5.2u} 5 {tc9+5.3u} 10
+  {tc10+5.2u} 10 {tc10+5.3u} 0
+  {tc12+5.2u} 0 {tc12+5.3u} 8
+  {tc13+5.2u} 8 {tc13+5.3u} 0
+  {tw1-0.6u} 0 {tw1-0.5u} 5
+  {tw2-0.6u} 5 {tw2-0.5u} 6
+  {tw3-0.6u} 6 {tw3-0.5u} 7
+  {tw4-0.6u} 7 {tw4-0.5u} 8
+  {tw5-0.6u} 8 {tw5-0.5u} 10)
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

.tran 5n {tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(reset) v(sample) v(sum) v(integ) v(xinteg.fold) v(xcore.gate_s)
run
let vout = v(vout)
let valid = v(valid)
let reset_sw = v(reset)
let sample_sw = v(sample)
let sum = v(sum)
let integ = v(integ)
let fold = v(xinteg.fold)
let gate_s = v(xcore.gate_s)
wrdata overrange.dat vout valid reset_sw sample_sw sum integ fold gate_s
.endc
.end
