vasgate loop: drain, integrator and buffer loop gains at their real loads
* ------------------------------------------------------------------
* loop.sp  loop gains by voltage and current injection
* ------------------------------------------------------------------

.include ../spice/vasgate_bias.spice
.include ../spice/vasgate_core.spice
.include ../spice/vasgate_integ.spice
.include ../spice/vasgate_sh.spice
.include sgfet_array.spice

* Each probe is vp_NAME from y_NAME (loop input) to x_NAME (driving side)
* with ip_NAME into x_NAME. Four copies of the channel hold the operating
* points: A at 0 kPa in reset, B at 500 kPa in reset, C at 0 kPa
* integrating, with a noiseless 10 MOhm across Cint as its only DC path,
* and D at 500 kPa integrating.
*
* D carries the full 1.2 uA difference current, so its DC path across Cint
* is 430 kOhm. That holds INTEG about 0.5 V above VCM, near where a 500 kPa
* conversion ends and inside the output window at tt and ss_cold. With Cint
* it gives a corner near 41 kHz, some sixty times below the integrator's
* crossover, where Cint alone sets the feedback.

vdda vdda 0 {vdd}
von  on   0 {vdd}
voff off  0 0
vgate gate 0 {sgfet_vg}
vzero kpa0   0 0
vfull kpa500 0 5

* copy A
xbias_a  vdda 0 on vd_a vcm_a ibs_a ibr_a ibi_a ibb_a ibf_a vasgate_bias
xcore_a  vdda 0 on vd_a ibs_a ibr_a ibf_a x_sense y_sense x_reference y_reference
+        x_reset integ_a on vasgate_core
xinteg_a vdda 0 on ibi_a vcm_a y_reset x_reset integ_a vasgate_integ
xsh_a    vdda 0 on ibb_a integ_a on off x_buffer y_buffer vasgate_sh
xs_a     x_sense     gate 0 kpa0 sgfet_array
xr_a     x_reference gate 0 kpa0 sgfet_array
cload_a  x_buffer 0 2p
vp_sense     y_sense     x_sense     dc 0 ac 0
ip_sense     0           x_sense     dc 0 ac 0
vp_reference y_reference x_reference dc 0 ac 0
ip_reference 0           x_reference dc 0 ac 0
vp_reset     y_reset     x_reset     dc 0 ac 0
ip_reset     0           x_reset     dc 0 ac 0
vp_buffer    y_buffer    x_buffer    dc 0 ac 0
ip_buffer    0           x_buffer    dc 0 ac 0

* copy B
xbias_b  vdda 0 on vd_b vcm_b ibs_b ibr_b ibi_b ibb_b ibf_b vasgate_bias
xcore_b  vdda 0 on vd_b ibs_b ibr_b ibf_b x_sense_full y_sense_full dr_b dr_b
+        x_reset_full integ_b on vasgate_core
xinteg_b vdda 0 on ibi_b vcm_b y_reset_full x_reset_full integ_b vasgate_integ
xsh_b    vdda 0 on ibb_b integ_b on off vout_b vout_b vasgate_sh
xs_b     x_sense_full gate 0 kpa500 sgfet_array
xr_b     dr_b         gate 0 kpa0   sgfet_array
cload_b  vout_b 0 2p
vp_sense_full y_sense_full x_sense_full dc 0 ac 0
ip_sense_full 0            x_sense_full dc 0 ac 0
vp_reset_full y_reset_full x_reset_full dc 0 ac 0
ip_reset_full 0            x_reset_full dc 0 ac 0

* copy C
xbias_c  vdda 0 on vd_c vcm_c ibs_c ibr_c ibi_c ibb_c ibf_c vasgate_bias
xcore_c  vdda 0 on vd_c ibs_c ibr_c ibf_c ds_c ds_c dr_c dr_c
+        x_integrate integ_c off vasgate_core
xinteg_c vdda 0 on ibi_c vcm_c y_integrate x_integrate integ_c vasgate_integ
xsh_c    vdda 0 on ibb_c integ_c on off vout_c vout_c vasgate_sh
xs_c     ds_c gate 0 kpa0 sgfet_array
xr_c     dr_c gate 0 kpa0 sgfet_array
cload_c  vout_c 0 2p
rdc_c    integ_c x_integrate 10meg noisy=0
vp_integrate y_integrate x_integrate dc 0 ac 0
ip_integrate 0           x_integrate dc 0 ac 0

* copy D
xbias_d  vdda 0 on vd_d vcm_d ibs_d ibr_d ibi_d ibb_d ibf_d vasgate_bias
xcore_d  vdda 0 on vd_d ibs_d ibr_d ibf_d ds_d ds_d dr_d dr_d
+        x_integrate_full integ_d off vasgate_core
xinteg_d vdda 0 on ibi_d vcm_d y_integrate_full x_integrate_full integ_d vasgate_integ
xsh_d    vdda 0 on ibb_d integ_d on off vout_d vout_d vasgate_sh
xs_d     ds_d gate 0 kpa500 sgfet_array
xr_d     dr_d gate 0 kpa0   sgfet_array
cload_d  vout_d 0 2p
rdc_d    integ_d x_integrate_full 430k noisy=0
vp_integrate_full y_integrate_full x_integrate_full dc 0 ac 0
ip_integrate_full 0                x_integrate_full dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach name sense reference sense_full reset integrate reset_full integrate_full buffer
  alter vp_$name acmag=1
  ac dec 20 10 1g
  let x_re = real(v(x_$name))
  let x_im = imag(v(x_$name))
  wrdata {$name}_v.dat x_re x_im
  alter vp_$name acmag=0
  alter ip_$name acmag=1
  ac dec 20 10 1g
  let i_re = real(i(vp_$name))
  let i_im = imag(i(vp_$name))
  wrdata {$name}_i.dat i_re i_im
  alter ip_$name acmag=0
end
op
print v(x_sense) v(x_reference) v(x_sense_full) v(vd_a) v(x_reset) v(vcm_a) v(integ_c)
print v(x_reset_full) v(integ_b) v(vcm_d) v(x_integrate_full) v(integ_d)
.endc
.end
