vasgate NMOS-input OTA testbench
* ------------------------------------------------------------------
* ota_n.spice  integrator and buffer use of vasgate_ota_n
* ------------------------------------------------------------------

.include ../../spice/vasgate_bias.spice
.include ../../spice/vasgate_ota_n.spice

.option method=gear

* ------------------------------------------------------------------
* Active copies
* ------------------------------------------------------------------
* The real bias supplies IBI, IBB and VCM. Each OTA is a unity-gain
* follower broken at INN (y) on its output side (x). The level shift and
* the load current stay at zero except in the swing sweeps.

vdd_bias  vdda_bias 0 {vdd}
xbias     vdda_bias 0 vdda_bias vd vcm ibs ibr ibi ibb ibf  vasgate_bias
vload_ibs vdda_bias ibs 0
vload_ibr vdda_bias ibr 0
vload_ibf vdda_bias ibf 0

* integrator amplifier, IB = IBI, input at VCM
vdd_integ vdda_integ 0 {vdd}
xinteg    vdda_integ 0 vdda_integ vcm y_integ out_integ ibi fold_integ vasgate_ota_n
cl_integ  out_integ 0 1p
iload     out_integ 0 dc 0
vshift    out_integ x_integ 0
vprobe_i  y_integ x_integ dc 0 ac 1
iprobe_i  0 x_integ dc 0 ac 0

* output buffer, IB = IBB, input from a source
vdd_buf   vdda_buf 0 {vdd}
vin_buf   in_buf 0 {0.4*vdd}
xbuf      vdda_buf 0 vdda_buf in_buf y_buf out_buf ibb fold_buf vasgate_ota_n
cl_buf    out_buf 0 1p
vprobe_b  y_buf out_buf dc 0 ac 0
iprobe_b  0 out_buf dc 0 ac 0

* ------------------------------------------------------------------
* Sleeping copy
* ------------------------------------------------------------------

vdd_sleep vdda_sleep 0 {vdd}
xbias_off vdda_sleep 0 0 vd_off vcm_off ibs_off ibr_off ibi_off ibb_off ibf_off  vasgate_bias
xinteg_off vdda_sleep 0 0 vcm_off out_ioff out_ioff ibi_off fold_ioff vasgate_ota_n
xbuf_off  vdda_sleep 0 0 vcm_off out_boff out_boff ibb_off fold_boff vasgate_ota_n

.control
set num_threads=1

* operating point
op
let integ_offset_mv = (v(y_integ) - v(vcm))*1e3
let buf_offset_mv   = (v(y_buf) - v(in_buf))*1e3
let integ_idd_ua    = -i(vdd_integ)*1e6
let buf_idd_ua      = -i(vdd_buf)*1e6
let vcm_v           = v(vcm)
echo "ota_n_vcm_v = $&vcm_v"
echo "ota_n_integ_offset_mv = $&integ_offset_mv"
echo "ota_n_buf_offset_mv = $&buf_offset_mv"
echo "ota_n_integ_idd_ua = $&integ_idd_ua"
echo "ota_n_buf_idd_ua = $&buf_idd_ua"

* loop gain of each follower: 1 pF and 3 pF, buffer at both ends of its range
set pm_worst = 180
let vtop = v(vdda_buf) - 0.25
let vlow = v(in_buf)
set v_low = "$&vlow"
set v_top = "$&vtop"

foreach cap 1p 3p
  alter cl_integ = $cap
  alter vprobe_i acmag=1
  alter iprobe_i acmag=0
  ac dec 40 10 1g
  let vx1 = v(x_integ)
  set run1 = $curplot
  alter vprobe_i acmag=0
  alter iprobe_i acmag=1
  ac dec 40 10 1g
  let ib2 = -i(vprobe_i)
  let vx  = {$run1}.vx1
  let tv  = -vx/(vx + 1)
  let ti  = (1 - ib2)/ib2
  let t   = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac gain find tdb at=10
  meas ac ugf when tdb=0
  meas ac phase find tph when tdb=0
  let pm = 180 + phase
  let ugf_mhz = ugf/1e6
  echo "ota_n_integ_{$cap}_gain_db = $&gain"
  echo "ota_n_integ_{$cap}_ugf_mhz = $&ugf_mhz"
  echo "ota_n_integ_{$cap}_pm_deg = $&pm"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
end
alter vprobe_i acmag=0
alter iprobe_i acmag=0

foreach index 1 2
  if $index = 1
    set level = low
    alter vin_buf dc = $v_low
  else
    set level = top
    alter vin_buf dc = $v_top
  end
  foreach cap 1p 3p
    alter cl_buf = $cap
    alter vprobe_b acmag=1
    alter iprobe_b acmag=0
    ac dec 40 10 1g
    let vx1 = v(out_buf)
    set run1 = $curplot
    alter vprobe_b acmag=0
    alter iprobe_b acmag=1
    ac dec 40 10 1g
    let ib2 = -i(vprobe_b)
    let vx  = {$run1}.vx1
    let tv  = -vx/(vx + 1)
    let ti  = (1 - ib2)/ib2
    let t   = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac gain find tdb at=10
    meas ac ugf when tdb=0
    meas ac phase find tph when tdb=0
    let pm = 180 + phase
    let ugf_mhz = ugf/1e6
    echo "ota_n_buf_{$level}_{$cap}_gain_db = $&gain"
    echo "ota_n_buf_{$level}_{$cap}_ugf_mhz = $&ugf_mhz"
    echo "ota_n_buf_{$level}_{$cap}_pm_deg = $&pm"
    if pm < $pm_worst
      set pm_worst = "$&pm"
    end
  end
end
echo "ota_n_pm_deg = $pm_worst"
alter vprobe_b acmag=0
alter iprobe_b acmag=0
alter vin_buf dc = $v_low

* buffer swing: range where the follower keeps 40 dB of loop gain
dc vin_buf 0.2 1.98 0.005
let gain = deriv(v(out_buf))/deriv(v(in_buf) - v(y_buf))
meas dc ota_n_buf_out_min_v find v(out_buf) when gain=100 rise=1
meas dc ota_n_buf_out_max_v find v(out_buf) when gain=100 fall=last

* integrator swing while sourcing the full-scale 1.33 uA into its load
alter iload dc = 1.33u
dc vshift -0.3 1.4 0.005
let gain = deriv(v(out_integ))/deriv(v(vcm) - v(y_integ))
meas dc ota_n_integ_out_max_v find v(out_integ) when gain=100 fall=last

* sleep current, from a transient
* The uic start charges the divider taps through their capacitors to
* VDDA, so the average is taken after they have discharged.
tran 10n 24u uic
meas tran sleep avg i(vdd_sleep) from=20u to=24u
let ota_n_sleep_na = -sleep*1e9
echo "ota_n_sleep_na = $&ota_n_sleep_na"
.endc

.end
