sgfet_iv  sensor array model at VDS 0.25 V
* ------------------------------------------------------------------
* sgfet_iv.sp  sensor model currents at 0 and 500 kPa
* ------------------------------------------------------------------

.include ../sgfet_array.spice

* arrays at 0 kPa, 500 kPa and with the gate bias removed
vdrain0   d0   0 0.25
vdrain500 d500 0 0.25
vdrainoff doff 0 0.25
vgate     g    0 {sgfet_vg}
vpress0   p0   0 0
vpress500 p500 0 5

xarray0   d0   g 0 p0   sgfet_array
xarray500 d500 g 0 p500 sgfet_array
xarrayoff doff 0 0 p0   sgfet_array

.control
set num_threads=1
op
let i0_ua = -i(vdrain0) * 1e6
let i500_ua = -i(vdrain500) * 1e6
let ratio = i500_ua / i0_ua
let ioff_na = -i(vdrainoff) * 1e9
echo "i0_ua = $&i0_ua"
echo "i500_ua = $&i500_ua"
echo "ratio = $&ratio"
echo "ioff_na = $&ioff_na"

* gate bias for 3.00 uA
dc vgate 0.2 0.6 0.1m
let id = -i(vdrain0)
meas dc vg_3ua find v(g) when id=3u
echo "vg_3ua = $&vg_3ua"

* current lost at VDS 0.15 V beyond channel-length modulation
dc vdrain0 0 0.4 1m
let id = -i(vdrain0)
meas dc id150 find id at=0.15
meas dc id250 find id at=0.25
let sat_error_pct = 100 * (1 - id150 / id250 * (1 + 0.2 * 0.25) / (1 + 0.2 * 0.15))
echo "sat_error_150mv_pct = $&sat_error_pct"

* gate capacitance
let cgate_ff = @c.xarray0.cgate[capacitance] * 1e15
echo "cgate_ff = $&cgate_ff"
.endc

.end
