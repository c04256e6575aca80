vasgate core DC testbench
* ------------------------------------------------------------------
* core_dc.spice  mirror error and drain regulation of the core
* ------------------------------------------------------------------

.include ../../spice/vasgate_core.spice

* supplies and references
vdda    vdda   0     {vdd}
ven     en     0     {vdd}
vreset  reset  0     0
vvd     vd     0     {0.14*vdd}
vvcm    vcm    0     {0.40*vdd}

* bias sinks
iibs    ibs    0     0.25u
iibr    ibr    0     0.25u
iibf    ibf    0     0.25u

* arrays at 0 kPa
isense  ds     0     3u
iref    dr     0     3u
csense  ds     0     2p
cref    dr     0     2p

* sum node and integrator output held at VCM
* The difference current is read in vsum.
vsum    sum    vcm   0
vout    out    vcm   0

xcore   vdda 0 en vd ibs ibr ibf ds ds dr dr sum out reset  vasgate_core

.control
set num_threads=1

* 0 kPa
op
let iref_a        = 3u
let isense_a      = 3u
let mirror_error_pct = 100*(i(vsum) + isense_a - iref_a)/iref_a
let drain_s_0kpa_mv  = 1000*(v(ds) - v(vd))
let drain_r_0kpa_mv  = 1000*(v(dr) - v(vd))
let diff_0kpa_na     = -1e9*i(vsum)
let idd_core_ua      = -1e6*i(vdda)
let mirror_in_v      = v(xcore.mirror_in)
let mirror_gate_v    = v(xcore.xmirror.xloop.gate)
let gate_s_v         = v(xcore.gate_s)
let gate_r_v         = v(xcore.gate_r)
let mirror_vsd_in_v  = v(vdda) - v(xcore.xmirror.xloop.src_in)
let mirror_vsd_out_v = v(vdda) - v(xcore.xmirror.xloop.src_out)
echo "mirror_error_pct = $&mirror_error_pct"
echo "drain_s_0kpa_mv = $&drain_s_0kpa_mv"
echo "drain_r_0kpa_mv = $&drain_r_0kpa_mv"
echo "diff_0kpa_na = $&diff_0kpa_na"
echo "idd_core_ua = $&idd_core_ua"
echo "mirror_in_v = $&mirror_in_v"
echo "mirror_gate_v = $&mirror_gate_v"
echo "gate_s_v = $&gate_s_v"
echo "gate_r_v = $&gate_r_v"
echo "mirror_vsd_in_v = $&mirror_vsd_in_v"
echo "mirror_vsd_out_v = $&mirror_vsd_out_v"

* 0 kPa with the sum node at VDDA - 0.45 V
let top_a = 0.6*v(vdda) - 0.45
alter vsum $&top_a
op
let iref_a        = 3u
let isense_a      = 3u
let mirror_error_top_pct = 100*(i(vsum) + isense_a - iref_a)/iref_a
echo "mirror_error_top_pct = $&mirror_error_top_pct"
alter vsum 0

* 500 kPa
alter isense 4.2u
op
let drain_s_500kpa_mv = 1000*(v(ds) - v(vd))
let drain_r_500kpa_mv = 1000*(v(dr) - v(vd))
let diff_500kpa_na    = -1e9*i(vsum)
echo "drain_s_500kpa_mv = $&drain_s_500kpa_mv"
echo "drain_r_500kpa_mv = $&drain_r_500kpa_mv"
echo "diff_500kpa_na = $&diff_500kpa_na"
.endc

.end
