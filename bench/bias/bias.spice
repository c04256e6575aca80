vasgate bias testbench
* ------------------------------------------------------------------
* bias.spice  bias currents, references, resistors and sleep
* ------------------------------------------------------------------

.include ../../spice/vasgate_bias.spice
.include ../../spice/vasgate_ota_p.spice
.include ../../spice/vasgate_ota_n.spice

.option method=gear

* ------------------------------------------------------------------
* Bias with its real loads
* ------------------------------------------------------------------
* Each output reaches its consumer through a 0 V source. The drain OTAs
* run as followers with a 0.4 V level shift, the integrator and buffer
* amplifiers as followers at VCM, and IBF feeds a pfet_01v8 diode.

.subckt loaded VDDA VDDA_LOAD EN VD VCM IBS IBR IBI IBB IBF
xbias   VDDA 0 EN VD VCM ibs_o ibr_o ibi_o ibb_o ibf_o  vasgate_bias
vibs    ibs_o IBS  0
vibr    ibr_o IBR  0
vibi    ibi_o IBI  0
vibb    ibb_o IBB  0
vibf    ibf_o IBF  0
xota_s  VDDA_LOAD 0 EN VD fb_s out_s IBS  vasgate_ota_p
vls_s   out_s fb_s 0.4
xota_r  VDDA_LOAD 0 EN VD fb_r out_r IBR  vasgate_ota_p
vls_r   out_r fb_r 0.4
xinteg  VDDA_LOAD 0 EN VCM out_i out_i IBI fold_i vasgate_ota_n
xbuf    VDDA_LOAD 0 EN VCM out_b out_b IBB fold_b vasgate_ota_n
xfollow IBF IBF VDDA_LOAD VDDA_LOAD  sky130_fd_pr__pfet_01v8  w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends loaded

vdd_on    vdda_on   0 {vdd}
vload_on  vload_on  0 {vdd}
xon       vdda_on vload_on vdda_on vd vcm ibs ibr ibi ibb ibf  loaded

vdd_off   vdda_off  0 {vdd}
vload_off vload_off 0 {vdd}
xoff      vdda_off vload_off 0 vd_off vcm_off ibs_off ibr_off ibi_off ibb_off ibf_off  loaded

* ------------------------------------------------------------------
* Output compliance
* ------------------------------------------------------------------
* A third bias drives every output into one swept source.

vdd_comp  vdda_comp 0 {vdd}
vout_comp out_comp  0 0.8
xcomp     vdda_comp 0 vdda_comp vd_comp vcm_comp out_comp out_comp out_comp out_comp out_comp  vasgate_bias

.control
set num_threads=1

* transient from zero current, for the settled state and the sleep current
tran 10n 30u uic
meas tran tran_ibi avg i(v.xon.vibi) from=28u to=30u
meas tran tran_vd avg v(vd) from=28u to=30u
meas tran sleep avg i(vdd_off) from=20u to=30u
let bias_sleep_na = -sleep*1e9
echo "bias_sleep_na = $&bias_sleep_na"
set ibi_tran = "$&tran_ibi"
set vd_tran  = "$&tran_vd"

* operating point, checked against the transient
op
let op_diff_pct = 100*max(abs(i(v.xon.vibi)/$ibi_tran - 1), abs(v(vd)/$vd_tran - 1))
echo "bias_op_diff_pct = $&op_diff_pct"

* output currents
foreach out ibs ibr ibi ibb ibf
  let current_ua = -i(v.xon.v$out)*1e6
  let pin_v = v($out)
  echo "bias_{$out}_ua = $&current_ua"
  echo "bias_{$out}_pin_v = $&pin_v"
end

* references
let vd_v      = v(vd)
let vcm_v     = v(vcm)
let vd_ratio  = v(vd)/v(vdda_on)
let vcm_ratio = v(vcm)/v(vdda_on)
echo "bias_vd_v = $&vd_v"
echo "bias_vcm_v = $&vcm_v"
echo "bias_vd_ratio = $&vd_ratio"
echo "bias_vcm_ratio = $&vcm_ratio"

* supply current of the bias alone, split into core and divider
let idd_ua     = -i(vdd_on)*1e6
let divider_ua = @m.xon.xbias.xdivsw.msky130_fd_pr__pfet_01v8[id]*1e6
let divider_ua = abs(divider_ua)
let core_ua    = idd_ua - divider_ua
echo "bias_idd_ua = $&idd_ua"
echo "bias_divider_ua = $&divider_ua"
echo "bias_core_ua = $&core_ua"

* resistor segments in place, from node voltages and branch currents
let i_div = divider_ua*1e-6
let r_top1_kohm = (v(xon.xbias.top) - v(xon.xbias.t1))/i_div/1e3
let r_top2_kohm = (v(xon.xbias.t1) - v(xon.xbias.t2))/i_div/1e3
let r_top3_kohm = (v(xon.xbias.t2) - v(xon.xbias.t3))/i_div/1e3
let r_top4_kohm = (v(xon.xbias.t3) - v(vcm))/i_div/1e3
let r_mid1_kohm = (v(vcm) - v(xon.xbias.m1))/i_div/1e3
let r_mid2_kohm = (v(xon.xbias.m1) - v(vd))/i_div/1e3
let r_bot_kohm  = v(vd)/i_div/1e3
let i_deg = @m.xon.xbias.xdeg1.msky130_fd_pr__nfet_01v8[id] + @m.xon.xbias.xdeg2.msky130_fd_pr__nfet_01v8[id] + @m.xon.xbias.xdeg3.msky130_fd_pr__nfet_01v8[id] + @m.xon.xbias.xdeg4.msky130_fd_pr__nfet_01v8[id]
let r_deg_kohm  = v(xon.xbias.src)/i_deg/1e3
foreach r top1 top2 top3 top4 mid1 mid2 bot deg
  let value = r_{$r}_kohm
  echo "bias_r_{$r}_kohm = $&value"
end

* every output between 0.4 V and 0.8 V on its drain
dc vout_comp 0.4 0.8 0.4
let i_comp = -i(vout_comp)
let out_drop_pct = 100*(1 - i_comp[0]/i_comp[1])
echo "bias_out_drop_pct = $&out_drop_pct"
.endc

.end
