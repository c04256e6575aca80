vasgate model: sample-and-hold transfer over the output window
* ------------------------------------------------------------------
* sh.sp  held output against the sampled input
* ------------------------------------------------------------------

* IN stands in for the integrator output. It rests at 0.4 VDDA in reset,
* ramps for the 4 us of an integration and falls back 0.5 us after the
* sample switch opens, when the reset switch closes again. Cycle k (from 0)
* opens the switch at 15 us + 8 us k. Cycles 0 to 6 end 0 to 0.6 V above
* 0.4 VDDA; cycles 7 and 8 end at 0.1 V and at VDDA, beyond both
* ends of the output window.

.param vc = {0.4*vdd}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* phase sources, 2 ns edges through 1 kOhm
vens  en_s  0 pwl(0 0 1u 0 1.002u {vdd})
vsmps smp_s 0 pwl(0 0
+   9.5u 0  9.502u {vdd} 15u {vdd} 15.002u 0
+  17.5u 0 17.502u {vdd} 23u {vdd} 23.002u 0
+  25.5u 0 25.502u {vdd} 31u {vdd} 31.002u 0
+  33.5u 0 33.502u {vdd} 39u {vdd} 39.002u 0
+  41.5u 0 41.502u {vdd} 47u {vdd} 47.002u 0
+  49.5u 0 49.502u {vdd} 55u {vdd} 55.002u 0
+  57.5u 0 57.502u {vdd} 63u {vdd} 63.002u 0
+  65.5u 0 65.502u {vdd} 71u {vdd} 71.002u 0
+  73.5u 0 73.502u {vdd} 79u {vdd} 79.002u 0)
ren   en_s  en_i  1k
rsmp  smp_s smp_i 1k
xinv  smp_i vss0 vss0 vddd vddd smpn_i sky130_fd_sc_hd__inv_1
xben  en_i   vss0 vss0 vddd vddd en       sky130_fd_sc_hd__buf_2
xbsmp smp_i  vss0 vss0 vddd vddd sample   sky130_fd_sc_hd__buf_2
xbsmn smpn_i vss0 vss0 vddd vddd sample_n sky130_fd_sc_hd__buf_2
vss0  vss0 0 0

* integrator output through 1 kOhm
vin  in_s 0 pwl(0 {vc}
+  11u {vc} 15u {vc}      15.5u {vc} 15.6u {vc}
+  19u {vc} 23u {vc+0.1}  23.5u {vc+0.1} 23.6u {vc}
+  27u {vc} 31u {vc+0.2}  31.5u {vc+0.2} 31.6u {vc}
+  35u {vc} 39u {vc+0.3}  39.5u {vc+0.3} 39.6u {vc}
+  43u {vc} 47u {vc+0.4}  47.5u {vc+0.4} 47.6u {vc}
+  51u {vc} 55u {vc+0.5}  55.5u {vc+0.5} 55.6u {vc}
+  59u {vc} 63u {vc+0.6}  63.5u {vc+0.6} 63.6u {vc}
+  67u {vc} 71u 0.1       71.5u 0.1      71.6u {vc}
+  75u {vc} 79u {vdd}      79.5u {vdd}      79.6u {vc})
rin  in_s in 1k

* bias and sample-and-hold
xbias vdda 0 en vd vcm ibs ibr ibi ibb ibf vasgate_bias
xsh   vdda 0 en ibb in sample sample_n vout vout vasgate_sh
cload vout 0 2p

* the other bias outputs into their own consumers' pin levels
vlibs vdda ibs 0
vlibr vdda ibr 0
vlibi vdda ibi 0
vlibf vdda ibf 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(vcm) v(vout)
tran 5n 82u
let vin = v(in)
let vcm = v(vcm)
let vout = v(vout)
wrdata sh.dat vin vcm vout
.endc

.end
