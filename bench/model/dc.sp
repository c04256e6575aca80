vasgate model: bias levels, mirror error and array currents
* ------------------------------------------------------------------
* dc.sp  operating points of the bias, the core and the arrays
* ------------------------------------------------------------------

* The bias and the core run with both arrays at 0 kPa and the sum node
* held at VCM, where the integrator keeps it. vsum reads what the sum
* node would pass to the integrator, which at equal array currents is the
* mirror error alone. EN is tied to VDDA, so that the sweep of VDDA keeps
* the channel enabled.

* supplies
vdda vdda 0 {vdd}

* arrays through ammeters
vgate  gate  0 {sgfet_vg}
vpress press 0 0
xsense ds gate sense_s press sgfet_array
xref   dr gate ref_s   press sgfet_array
vms    sense_s 0 0
vmr    ref_s   0 0

* bias and core
xbias vdda 0 vdda vd vcm ibs ibr ibi ibb ibf vasgate_bias
xcore vdda 0 vdda vd ibs ibr ibf ds ds dr dr sum out reset vasgate_core
vsum  sum vcm 0
vout  out vcm 0
vrst  reset 0 0

* integrator and buffer bias pins at their working levels
vlibi vdda ibi 0.9
vlibb vdda ibb 0.9

* a third array on its own drain source, set to VD after the operating point
vdsw  dsw  0 0.25
vpsw  psw  0 0
xsweep dsw gate 0 psw sgfet_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(vd) v(vcm) v(psw) i(vms) i(vmr) i(vsum) i(vdsw)

* mirror error at the working current
op
let vd_op = v(vd)
let vcm_op = v(vcm)
let is_op = i(vms)
let ir_op = i(vmr)
let isum_op = i(vsum)
set vd_level = "$&vd_op"
echo "dc_vd = $&vd_op"
echo "dc_vcm = $&vcm_op"
echo "dc_is = $&is_op"
echo "dc_ir = $&ir_op"
echo "dc_isum = $&isum_op"

* VCM and VD against VDDA, 0.9 to 1.1 of the corner supply
let vlow = 0.9 * v(vdda)
let vhigh = 1.1 * v(vdda)
let vstep = 0.05 * v(vdda)
dc vdda $&vlow $&vhigh $&vstep
let vdda_v = v(vdda)
let vcm = v(vcm)
let vd = v(vd)
wrdata divider.dat vdda_v vcm vd

* array current against pressure at VD, 0 to 500 kPa in 25 kPa steps
alter vdsw dc = $vd_level
dc vpsw 0 5 0.25
let press_kpa = 100 * v(psw)
let iarray = -i(vdsw)
wrdata array.dat press_kpa iarray
.endc

.end
