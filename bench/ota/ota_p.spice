vasgate PMOS-input OTA testbench
* ------------------------------------------------------------------
* ota_p.spice  gain, margin, offset and swing of vasgate_ota_p
* ------------------------------------------------------------------

.include ../../spice/vasgate_bias.spice
.include ../../spice/vasgate_ota_p.spice

.option method=gear

* ------------------------------------------------------------------
* Active copy
* ------------------------------------------------------------------
* The real bias supplies IB and VD. A 0.4 V level shift in the feedback
* puts OUT where the cascode gate sits, so the follower runs at its
* working point. The loop is broken at INN (y) on the shifted output (x).

vdd_bias  vdda_bias 0 {vdd}
vdd_ota   vdda_ota  0 {vdd}
xbias     vdda_bias 0 vdda_bias vd vcm ibs ibr ibi ibb ibf  vasgate_bias
xdut      vdda_ota  0 vdda_ota vd y out ibs  vasgate_ota_p
cload     out 0 2p
vshift    out x 0.4
vprobe    y x dc 0 ac 1
iprobe    0 x dc 0 ac 0
vload_ibr vdda_bias ibr 0
vload_ibi vdda_bias ibi 0
vload_ibb vdda_bias ibb 0
vload_ibf vdda_bias ibf 0

* ------------------------------------------------------------------
* Sleeping copy
* ------------------------------------------------------------------

vdd_sleep vdda_sleep 0 {vdd}
xbias_off vdda_sleep 0 0 vd_off vcm_off ibs_off ibr_off ibi_off ibb_off ibf_off  vasgate_bias
xdut_off  vdda_sleep 0 0 vd_off out_off out_off ibs_off  vasgate_ota_p

.control
set num_threads=1

* operating point
op
let offset_mv = (v(y) - v(vd))*1e3
let idd_ua    = -i(vdd_ota)*1e6
let vd_v      = v(vd)
echo "ota_p_vd_v = $&vd_v"
echo "ota_p_offset_mv = $&offset_mv"
echo "ota_p_idd_ua = $&idd_ua"

* loop gain, follower into 2 pF
ac dec 40 10 1g
let vx1 = v(x)
set run1 = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let ib2 = -i(vprobe)
let vx = {$run1}.vx1
let tv  = -vx/(vx + 1)
let ti  = (1 - ib2)/ib2
let t   = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ota_p_gain_db find tdb at=10
meas ac ugf when tdb=0
meas ac phase find tph when tdb=0
let ota_p_ugf_mhz = ugf/1e6
let ota_p_pm_deg  = 180 + phase
echo "ota_p_ugf_mhz = $&ota_p_ugf_mhz"
echo "ota_p_pm_deg = $&ota_p_pm_deg"

* output swing: range where the follower keeps 40 dB of loop gain
alter vprobe acmag=0
alter iprobe acmag=0
dc vshift -0.2 1.8 0.005
let err  = v(y) - v(vd)
let gain = -deriv(v(out))/deriv(err)
meas dc ota_p_out_min_v find v(out) when gain=100 rise=1
meas dc ota_p_out_max_v find v(out) when gain=100 fall=last

* sleep current, from a transient because an operating point can hide a latch
* The uic start charges the divider taps through their capacitors to
* VDDA, so the average is taken after they have discharged.
tran 10n 24u uic
meas tran sleep avg i(vdd_sleep) from=20u to=24u
let ota_p_sleep_na = -sleep*1e9
echo "ota_p_sleep_na = $&ota_p_sleep_na"
.endc

.end
