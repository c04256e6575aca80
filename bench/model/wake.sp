vasgate model: difference current settling after a cold wake
* ------------------------------------------------------------------
* wake.sp  net current drawn from the sum node after EN rises
* ------------------------------------------------------------------

* Two channels are wired as in the top level and kept in reset, with the
* sample switch closed, from EN at 1 us to 31 us. The sensing array of
* the first is at 500 kPa and of the second at 0 kPa, and both reference
* arrays are at 0 kPa. Ammeters on the SUM and OUT pins of each core read
* the net current that the sensing cascode and the mirror draw from the
* sum node, the reset switch inside the core included.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* EN, with RESET and SAMPLE following it, 2 ns edges through 1 kOhm
vens   en_s   0 pwl(0 0 1u 0 1.002u {vdd})
ren    en_s   en_i 1k
xben   en_i   vss0 vss0 vddd vddd en       sky130_fd_sc_hd__buf_2
xbrst  en_i   vss0 vss0 vddd vddd reset    sky130_fd_sc_hd__buf_2
xbsmp  en_i   vss0 vss0 vddd vddd sample   sky130_fd_sc_hd__buf_2
xinv   en_i   vss0 vss0 vddd vddd smpn_i   sky130_fd_sc_hd__inv_1
xbsmn  smpn_i vss0 vss0 vddd vddd sample_n sky130_fd_sc_hd__buf_2
vss0   vss0   0 0

* arrays
vgate  gate  0 {sgfet_vg}
vpfull pfull 0 5
vpzero pzero 0 0
xsense1 ds1 gate 0 pfull sgfet_array
xref1   dr1 gate 0 pzero sgfet_array
xsense2 ds2 gate 0 pzero sgfet_array
xref2   dr2 gate 0 pzero sgfet_array

* channel at 500 kPa
xbias1  vdda 0 en vd1 vcm1 ibs1 ibr1 ibi1 ibb1 ibf1 vasgate_bias
xcore1  vdda 0 en vd1 ibs1 ibr1 ibf1 ds1 ds1 dr1 dr1 sumc1 outc1 reset vasgate_core
vsum1   sum1  sumc1 0
vout1   integ1 outc1 0
xinteg1 vdda 0 en ibi1 vcm1 sum1 sum1 integ1 vasgate_integ
xsh1    vdda 0 en ibb1 integ1 sample sample_n vout1 vout1 vasgate_sh
cload1  vout1 0 2p

* channel at 0 kPa
xbias2  vdda 0 en vd2 vcm2 ibs2 ibr2 ibi2 ibb2 ibf2 vasgate_bias
xcore2  vdda 0 en vd2 ibs2 ibr2 ibf2 ds2 ds2 dr2 dr2 sumc2 outc2 reset vasgate_core
vsum2   sum2  sumc2 0
vout2   integ2 outc2 0
xinteg2 vdda 0 en ibi2 vcm2 sum2 sum2 integ2 vasgate_integ
xsh2    vdda 0 en ibb2 integ2 sample sample_n vout2 vout2 vasgate_sh
cload2  vout2 0 2p

* Gear integration, because the trapezoidal rule leaves a step-to-step
* ringing of about 0.5 uA on these ammeters, far above the error sought.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsum1) i(vout1) i(vsum2) i(vout2)
tran 5n 31u
let inet_full = i(vsum1) + i(vout1)
let inet_zero = i(vsum2) + i(vout2)
wrdata wake.dat inet_full inet_zero
.endc

.end
