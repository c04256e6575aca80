vasgate core loop-gain testbench
* ------------------------------------------------------------------
* core_loop.spice  drain and follower loop gains of the core
* ------------------------------------------------------------------

.include ../../spice/vasgate_core.spice

* supplies and references
vdda      vdda    0      {vdd}
ven       en      0      {vdd}
vreset    reset   0      0
vvd       vd      0      {0.14*vdd}
vvcm      vcm     0      {0.40*vdd}

* bias sinks
iibs      ibs     0      0.25u
iibr      ibr     0      0.25u
iibf      ibf     0      0.25u

* arrays at 0 kPa
isense    ds      0      3u
iref      dr      0      3u
csense    ds      0      2p
cref      dr      0      2p

* drain loops broken between force and sense pins
vprobe_s  dss     ds     dc 0 ac 0
iprobe_s  0       ds     dc 0 ac 0
vprobe_r  drs     dr     dc 0 ac 0
iprobe_r  0       dr     dc 0 ac 0

* sum node and integrator output held at VCM
vsum      sum     vcm    0
vout      out     vcm    0

xcore     vdda 0 en vd ibs ibr ibf ds dss dr drs sum out reset  vasgate_core

* follower loop of a second mirror, broken at the follower gate
* The reference cascode is a current source seen from IN, so it is
* replaced by imirror here.
iibf_m    ibf_m   0      0.25u
imirror   min     0      3u
vprobe_m  msense  min    dc 0 ac 0
iprobe_m  0       min    dc 0 ac 0
vmout     mout    vcm    0

xmirror   vdda 0 en min msense mout ibf_m  vasgate_mirror_open

.control
set num_threads=1
set worst_s = 1000
set worst_r = 1000
set worst_m = 1000
set fc_max = 0

* run-1 vector names
* ngspice reads $first.vx_s as one variable name, so the plot name and
* the vector name are joined from two variables instead.
set vx_s = .vx_s
set vx_m = .vx_m
set vx_r = .vx_r

* bias currents at 0.55, 1 and 1.5 of typical
foreach scale 0.55 1 1.5
  let ib_a = 0.25u*$scale
  alter iibs   $&ib_a
  alter iibr   $&ib_a
  alter iibf   $&ib_a
  alter iibf_m $&ib_a

  * sensing loop at 0 and 500 kPa, follower loop alongside
  foreach is_a 3u 4.2u
    alter isense $is_a
    alter vprobe_s acmag=1
    alter vprobe_m acmag=1
    ac dec 50 1k 1g
    set first = $curplot
    let vx_s = v(ds)
    let vx_m = v(min)
    alter vprobe_s acmag=0
    alter vprobe_m acmag=0
    alter iprobe_s acmag=1
    alter iprobe_m acmag=1
    ac dec 50 1k 1g
    alter iprobe_s acmag=0
    alter iprobe_m acmag=0
    let ib_s = -i(vprobe_s)
    let tv_s = -$first$vx_s/($first$vx_s + 1)
    let ti_s = (1 - ib_s)/ib_s
    let t_s = (tv_s*ti_s - 1)/(tv_s + ti_s + 2)
    let tmag_s = mag(t_s)
    let tph_s = 180/pi*cph(t_s)
    meas ac fc_s when tmag_s=1 fall=1
    meas ac ph_s find tph_s when tmag_s=1 fall=1
    let pm_s = 180 + ph_s
    let ib_m = -i(vprobe_m)
    let tv_m = -$first$vx_m/($first$vx_m + 1)
    let ti_m = (1 - ib_m)/ib_m
    let t_m = (tv_m*ti_m - 1)/(tv_m + ti_m + 2)
    let tmag_m = mag(t_m)
    let tph_m = 180/pi*cph(t_m)
    meas ac fc_m when tmag_m=1 fall=1
    meas ac ph_m find tph_m when tmag_m=1 fall=1
    let pm_m = 180 + ph_m
    echo "case scale $scale isense $is_a: pm_s $&pm_s fc_s $&fc_s pm_m $&pm_m fc_m $&fc_m"
    if $&pm_s < $worst_s
      set worst_s = "$&pm_s"
    end
    if $&pm_m < $worst_m
      set worst_m = "$&pm_m"
    end
    if $&fc_s > $fc_max
      set fc_max = "$&fc_s"
    end
  end
  alter isense 3u

  * reference loop
  alter vprobe_r acmag=1
  ac dec 50 1k 1g
  set first = $curplot
  let vx_r = v(dr)
  alter vprobe_r acmag=0
  alter iprobe_r acmag=1
  ac dec 50 1k 1g
  alter iprobe_r acmag=0
  let ib_r = -i(vprobe_r)
  let tv_r = -$first$vx_r/($first$vx_r + 1)
  let ti_r = (1 - ib_r)/ib_r
  let t_r = (tv_r*ti_r - 1)/(tv_r + ti_r + 2)
  let tmag_r = mag(t_r)
  let tph_r = 180/pi*cph(t_r)
  meas ac fc_r when tmag_r=1 fall=1
  meas ac ph_r find tph_r when tmag_r=1 fall=1
  let pm_r = 180 + ph_r
  echo "case scale $scale iref 3u: pm_r $&pm_r fc_r $&fc_r"
  if $&pm_r < $worst_r
    set worst_r = "$&pm_r"
  end
  if $&fc_r > $fc_max
    set fc_max = "$&fc_r"
  end
end

* worst cases
let pm_drain_s_deg = $worst_s
let pm_drain_r_deg = $worst_r
let pm_drain_deg = min(pm_drain_s_deg, pm_drain_r_deg)
let fc_drain_mhz = $fc_max/1e6
let pm_mirror_deg = $worst_m
echo "pm_drain_s_deg = $&pm_drain_s_deg"
echo "pm_drain_r_deg = $&pm_drain_r_deg"
echo "pm_drain_deg = $&pm_drain_deg"
echo "fc_drain_mhz = $&fc_drain_mhz"
echo "pm_mirror_deg = $&pm_mirror_deg"
.endc

.end
