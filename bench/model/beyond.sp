vasgate model reference beyond the range: the blocks with both arrays, 500 to 1000 kPa and back
* ------------------------------------------------------------------
* beyond.sp  transistor readings past full scale that the model is compared with
* ------------------------------------------------------------------

* The bias, core, integrator and sample-and-hold with both array models,
* wired as in the top level, in continuous mode from one wake. The switch
* controls come from bench sources through the kit buffers that drive them
* in the sequencer netlist, in the sequencer's phases, as in integ.sp. The
* top level's own run (channel.sp) needs the tight tolerance of its
* flip-flops, which makes a run past full scale several times longer; the
* analog path is the same. Conversions 0 to 5 integrate from 11 us + 8 us k
* at 500, 600, 700, 800, 1000 and 500 kPa, the pressures of the over-range
* bench, stepped 1.2 us after each sample switch opens, early in SETTLE.
* Each output is read 2 us after its sample switch opens, as the model's
* are, and the array currents are averaged over each integration.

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

* arrays through ammeters, pressure in units of 100 kPa
vgate  gate  0 {sgfet_vg}
vpress press 0 pwl(0 5 16.2u 5 16.3u 6 24.2u 6 24.3u 7 32.2u 7 32.3u 8
+  40.2u 8 40.3u 10 48.2u 10 48.3u 5)
vref   pref  0 0
xsense ds gate sense_s press sgfet_array
xref   dr gate ref_s   pref  sgfet_array
vms    sense_s 0 0
vmr    ref_s   0 0

* channel
xbias  vdda 0 en vd vcm ibs ibr ibi ibb ibf vasgate_bias
xcore  vdda 0 en vd ibs ibr ibf ds ds dr dr sum integ reset vasgate_core
xinteg vdda 0 en ibi vcm sum sum integ vasgate_integ
xsh    vdda 0 en ibb integ sample sample_n vout vout vasgate_sh
cload  vout 0 2p

.control
set num_threads=1
save v(vout) i(vms) i(vmr)
tran 5n 57.5u

meas tran vout_500kpa      find v(vout) at=17u
meas tran vout_600kpa      find v(vout) at=25u
meas tran vout_700kpa      find v(vout) at=33u
meas tran vout_800kpa      find v(vout) at=41u
meas tran vout_1000kpa     find v(vout) at=49u
meas tran vout_back_500kpa find v(vout) at=57u
meas tran is_500kpa      avg i(vms) from=11u to=15u
meas tran is_600kpa      avg i(vms) from=19u to=23u
meas tran is_700kpa      avg i(vms) from=27u to=31u
meas tran is_800kpa      avg i(vms) from=35u to=39u
meas tran is_1000kpa     avg i(vms) from=43u to=47u
meas tran is_back_500kpa avg i(vms) from=51u to=55u
meas tran ir_500kpa      avg i(vmr) from=11u to=15u
meas tran ir_600kpa      avg i(vmr) from=19u to=23u
meas tran ir_700kpa      avg i(vmr) from=27u to=31u
meas tran ir_800kpa      avg i(vmr) from=35u to=39u
meas tran ir_1000kpa     avg i(vmr) from=43u to=47u
meas tran ir_back_500kpa avg i(vmr) from=51u to=55u

echo "beyond_vout_500kpa = $&vout_500kpa"
echo "beyond_vout_600kpa = $&vout_600kpa"
echo "beyond_vout_700kpa = $&vout_700kpa"
echo "beyond_vout_800kpa = $&vout_800kpa"
echo "beyond_vout_1000kpa = $&vout_1000kpa"
echo "beyond_vout_back_500kpa = $&vout_back_500kpa"
echo "beyond_is_500kpa = $&is_500kpa"
echo "beyond_is_600kpa = $&is_600kpa"
echo "beyond_is_700kpa = $&is_700kpa"
echo "beyond_is_800kpa = $&is_800kpa"
echo "beyond_is_1000kpa = $&is_1000kpa"
echo "beyond_is_back_500kpa = $&is_back_500kpa"
echo "beyond_ir_500kpa = $&ir_500kpa"
echo "beyond_ir_600kpa = $&ir_600kpa"
echo "beyond_ir_700kpa = $&ir_700kpa"
echo "beyond_ir_800kpa = $&ir_800kpa"
echo "beyond_ir_1000kpa = $&ir_1000kpa"
echo "beyond_ir_back_500kpa = $&ir_back_500kpa"
.endc

.end
