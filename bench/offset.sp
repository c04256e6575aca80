vasgate offset: a conversion at 0 kPa from a cold start, then one at 500 kPa
* ------------------------------------------------------------------
* offset.sp  zero-pressure offset of one mismatch sample
* ------------------------------------------------------------------

.include ../spice/vasgate_bias.spice
.include ../spice/vasgate_core.spice
.include ../spice/vasgate_integ.spice
.include ../spice/vasgate_sh.spice
.include sgfet_array.spice

* The blocks are wired as in the top level, but the switch controls come
* from bench sources through the kit buffers that drive them in the
* sequencer netlist, so a sample runs at the default tolerance. The phases
* are the sequencer's: WAKE 7 us, SETTLE 3 us with the sample switch
* closed for its last 1.5 us, INTEGRATE 4 us, HOLD 1 us with VALID from
* its end, then SETTLE again. Conversion 1 is the first after a cold
* wake, at 0 kPa, as every single-mode reading is; conversion 2 is at
* 500 kPa and gives the span of the sample.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* phase sources, 2 ns edges through 1 kOhm
.param te  = 1u
.param tr1 = {te+10u}
.param tr2 = {tr1+8u}
vens   en_s   0 pwl(0 0 {te} 0 {te+2n} {vdd})
vrsts  rst_s  0 pwl(0 0 {te} 0 {te+2n} {vdd}
+  {tr1} {vdd} {tr1+2n} 0 {tr1+4.5u} 0 {tr1+4.5u+2n} {vdd}
+  {tr2} {vdd} {tr2+2n} 0 {tr2+4.5u} 0 {tr2+4.5u+2n} {vdd})
vsmps  smp_s  0 pwl(0 0
+  {tr1-1.5u} 0 {tr1-1.5u+2n} {vdd} {tr1+4u} {vdd} {tr1+4u+2n} 0
+  {tr2-1.5u} 0 {tr2-1.5u+2n} {vdd} {tr2+4u} {vdd} {tr2+4u+2n} 0)
vvals  val_s  0 pwl(0 0
+  {tr1+5u} 0 {tr1+5u+2n} {vdd} {tr2-1.5u} {vdd} {tr2-1.5u+2n} 0
+  {tr2+5u} 0 {tr2+5u+2n} {vdd} {tr2+6.5u} {vdd} {tr2+6.5u+2n} 0)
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

* arrays, pressure stepped early in SETTLE of conversion 2
vgate  gate 0 {sgfet_vg}
vpress press 0 pwl(0 0 {tr1+5.2u} 0 {tr1+5.3u} 5)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(reset) v(sample) v(vcm) v(vdda)
tran 5n 26u
let valid = v(valid)
let reset_sw = v(reset)
let sample_sw = v(sample)
let vout = v(vout)
let vcm = v(vcm)
let vdda = v(vdda)
wrdata offset.dat vout valid reset_sw sample_sw vcm vdda
.endc
.end
