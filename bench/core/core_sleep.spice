vasgate core sleep-current testbench
* ------------------------------------------------------------------
* core_sleep.spice  core supply current with EN low
* ------------------------------------------------------------------

.include ../../spice/vasgate_core.spice

* supplies, bias and divider off
vdda    vdda   0     {vdd}
ven     en     0     0
vreset  reset  0     0
vvd     vd     0     0
vvcm    vcm    0     0

* bias sinks off
iibs    ibs    0     0
iibr    ibr    0     0
iibf    ibf    0     0

* arrays with their gate bias removed
isense  ds     0     0
iref    dr     0     0
csense  ds     0     2p
cref    dr     0     2p

* integrator off, its input and output at VCM
vsum    sum    vcm   0
vout    out    vcm   0

xcore   vdda 0 en vd ibs ibr ibf ds ds dr dr sum out reset  vasgate_core

.control
set num_threads=1
tran 0.1u 20u
meas tran vdda_avg_a avg i(vdda) from=10u to=20u
let idd_sleep_core_na = -1e9*vdda_avg_a
echo "idd_sleep_core_na = $&idd_sleep_core_na"
.endc

.end
