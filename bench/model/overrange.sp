vasgate model: SUM shift beyond the pressure range
* ------------------------------------------------------------------
* overrange.sp  sum node at difference currents past full scale
* ------------------------------------------------------------------

* The block of integ.sp: core, integrator and sample-and-hold wired as in
* the channel, the arrays replaced by bench current sinks and their 2 pF,
* the reference sink at 3 uA. Conversions 0 to 5 integrate 3 uA plus 1.6,
* 2.0, 2.4, 2.8, 3.2 and 4.0 uA for 4 us from 11 us + 8 us k, with the
* sequencer's phases, in continuous mode. The full-scale difference is
* 1.2 uA and the over-range readings of the channel reach about 4 uA at
* 1000 kPa. The sensing sink steps early in each SETTLE, 1.2 us after the
* sample switch opens, as the arrays do in the channel benches. The run
* ends 2.5 us after the last opening, where the held output is read.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* phase sources, 2 ns edges through 1 kOhm
vens  en_s  0 pwl(0 0 1u 0 1.002u {vdd})
vrsts rst_s 0 pwl(0 0 1u 0 1.002u {vdd}
+  11u {vdd} 11.002u 0 15.5u 0 15.502u {vdd}
+  19u {vdd} 19.002u 0 23.5u 0 23.502u {vdd}
+  27u {vdd} 27.002u 0 31.5u 0 31.502u {vdd}
+  35u {vdd} 35.002u 0 39.5u 0 39.502u {vdd}
+  43u {vdd} 43.002u 0 47.5u 0 47.502u {vdd}
+  51u {vdd} 51.002u 0 55.5u 0 55.502u {vdd})
vsmps smp_s 0 pwl(0 0
+   9.5u 0  9.502u {vdd} 15u {vdd} 15.002u 0
+  17.5u 0 17.502u {vdd} 23u {vdd} 23.002u 0
+  25.5u 0 25.502u {vdd} 31u {vdd} 31.002u 0
+  33.5u 0 33.502u {vdd} 39u {vdd} 39.002u 0
+  41.5u 0 41.502u {vdd} 47u {vdd} 47.002u 0
+  49.5u 0 49.502u {vdd} 55u {vdd} 55.002u 0)
ren   en_s  en_i  1k
rrst  rst_s rst_i 1k
rsmp  smp_s smp_i 1k
xinv  smp_i vss0 vss0 vddd vddd smpn_i sky130_fd_sc_hd__inv_1
xben  en_i   vss0 vss0 vddd vddd en       sky130_fd_sc_hd__buf_2
xbrst rst_i  vss0 vss0 vddd vddd reset    sky130_fd_sc_hd__buf_2
xbsmp smp_i  vss0 vss0 vddd vddd sample   sky130_fd_sc_hd__buf_2
xbsmn smpn_i vss0 vss0 vddd vddd sample_n sky130_fd_sc_hd__buf_2
vss0  vss0 0 0

* array sinks
isense ds 0 pwl(0 4.6u 16.2u 4.6u 16.3u 5.0u 24.2u 5.0u 24.3u 5.4u 32.2u 5.4u 32.3u 5.8u
+  40.2u 5.8u 40.3u 6.2u 48.2u 6.2u 48.3u 7.0u)
iref   dr 0 3u
csense ds 0 2p
cref   dr 0 2p

* channel
xbias  vdda 0 en vd vcm ibs ibr ibi ibb ibf vasgate_bias
xcore  vdda 0 en vd ibs ibr ibf ds ds dr dr sum integ reset vasgate_core
xinteg vdda 0 en ibi vcm sum sum integ vasgate_integ
xsh    vdda 0 en ibb integ sample sample_n vout vout vasgate_sh
cload  vout 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(integ) v(sum) v(vcm) v(vout)
tran 5n 57.5u
let integ = v(integ)
let sum = v(sum)
let vcm = v(vcm)
let vout = v(vout)
wrdata overrange.dat integ sum vcm vout
.endc

.end
