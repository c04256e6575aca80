sh_buffer  output buffer as a follower of the hold node
* ------------------------------------------------------------------
* sh_buffer.sp  follower error, settling and loop gain into 2 pF
* ------------------------------------------------------------------

.include ../../spice/vasgate_bias.spice
.include ../../spice/vasgate_sh.spice

* bias, for IBB
vdd_bias  vdda_bias 0 {vdd}
xbias     vdda_bias 0 vdda_bias vd vcm ibs ibr ibi ibb ibf  vasgate_bias
vload_ibs vdda_bias ibs 0
vload_ibr vdda_bias ibr 0
vload_ibi vdda_bias ibi 0
vload_ibf vdda_bias ibf 0
vib       ibb_sh ibb 0

* sample-and-hold, switch closed
* The loop is broken between OUT (x) and FB (y). Both probes are zero at DC.
vdda     vdda     0  {vdd}
vin      in       0  dc 0.7 pwl(0 0.7 20u 0.7 20.01u 1.3 40u 1.3 40.01u 0.7)
vsample  sample   0  {vdd}
vsampn   sample_n 0  0
xsh      vdda 0 vdda ibb_sh in sample sample_n out fb  vasgate_sh
vprobe   fb  out  dc 0 ac 0
iprobe   0   out  dc 0 ac 0
cload    out 0    2p

* sleeping copy, with the integrator output pulled to VSS
vdd_bias_off  vdda_bias_off 0 {vdd}
xbias_off     vdda_bias_off 0 0 vd_off vcm_off ibs_off ibr_off ibi_off ibb_off ibf_off  vasgate_bias
vdda_off      vdda_off 0 {vdd}
xsh_off       vdda_off 0 0 ibb_off 0 0 vdda_off out_off out_off  vasgate_sh
cload_off     out_off 0 2p

.control
set num_threads=1

* follower error and supply
op
let err_07_mv = (v(out) - v(in)) * 1e3
let ib_ua = i(vib) * 1e6
echo "err_07_mv = $&err_07_mv"
echo "ib_ua = $&ib_ua"
alter vin dc = 1.3
op
let err_13_mv = (v(out) - v(in)) * 1e3
let idd_ua = -i(vdda) * 1e6
echo "err_13_mv = $&err_13_mv"
echo "idd_ua = $&idd_ua"

* loop gain at both ends of the output range
set pm_least = 360
foreach level 0.7 1.3
  alter vin dc = $level
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 100 1g
  let vx1 = v(out)
  set run1 = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 100 1g
  let ib2 = -i(vprobe)
  let tv = -{$run1}.vx1 / ({$run1}.vx1 + 1)
  let ti = (1 - ib2) / ib2
  let tloop = (tv * ti - 1) / (tv + ti + 2)
  let tmag = db(tloop)
  let tph = cph(tloop) * 180 / pi
  let tph = tph - 360 * floor((tph[0] + 180) / 360)
  let tdc = tmag[0]
  meas ac f_unity when tmag=0 fall=1
  meas ac ph_unity find tph at=f_unity
  let pm = 180 + ph_unity
  let ugf_mhz = f_unity / 1e6
  echo "loop at $level V: dc gain $&tdc dB, unity $&ugf_mhz MHz, margin $&pm deg"
  if pm < $pm_least
    set pm_least = "$&pm"
  end
end
echo "pm_deg = $pm_least"

* settling of a 0.6 V step, to 1 mV
tran 10n 60u 0 20n
meas tran v_high find v(out) at=39.9u
meas tran v_low  find v(out) at=59.9u
let band_high = v_high - 1m
let band_low = v_low + 1m
meas tran t_rise when v(out)=band_high cross=last from=20u to=40u
meas tran t_fall when v(out)=band_low cross=last from=40u to=60u
let settle_rise_us = (t_rise - 20u) * 1e6
let settle_fall_us = (t_fall - 40u) * 1e6
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"

* sleep current
meas tran idd_off avg i(vdda_off) from=50u to=60u
let idd_sleep_na = -idd_off * 1e9
echo "idd_sleep_na = $&idd_sleep_na"
.endc

.end
