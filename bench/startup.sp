vasgate bias start-up testbench
* ------------------------------------------------------------------
* startup.sp  bias start-up, enable step and supply ramp
* ------------------------------------------------------------------

.include ../spice/vasgate_bias.spice
.include ../spice/vasgate_ota_p.spice
.include ../spice/vasgate_ota_n.spice

.option method=gear

* ------------------------------------------------------------------
* Bias with its real loads
* ------------------------------------------------------------------
* The bias outputs sink their currents through 0 V sources so that the
* start-up can be timed on each output.

.subckt loaded VDDA EN IBS IBR IBI IBB IBF
xbias   VDDA 0 EN vd vcm ibs_o ibr_o ibi_o ibb_o ibf_o  vasgate_bias
vibs    ibs_o IBS  0
vibr    ibr_o IBR  0
vibi    ibi_o IBI  0
vibb    ibb_o IBB  0
vibf    ibf_o IBF  0
xota_s  VDDA 0 EN vd  fb_s out_s IBS  vasgate_ota_p
vls_s   out_s fb_s 0.4
xota_r  VDDA 0 EN vd  fb_r out_r IBR  vasgate_ota_p
vls_r   out_r fb_r 0.4
xinteg  VDDA 0 EN vcm out_i out_i IBI fold_i vasgate_ota_n
xbuf    VDDA 0 EN vcm out_b out_b IBB fold_b vasgate_ota_n
xfollow IBF IBF VDDA VDDA  sky130_fd_pr__pfet_01v8  w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cl_i    out_i 0 9p
cl_b    out_b 0 2p
.ends loaded

* enable step, supply present
vdd_step  vdda_step 0 {vdd}
ven_step  en_src 0 pwl(0 0 1u 0 1.002u {vdd})
ren_step  en_src en_step 1k
xstep     vdda_step en_step s_ibs s_ibr s_ibi s_ibb s_ibf  loaded

* supply ramp, enable following the supply
vdd_ramp  vdda_ramp 0 pwl(0 0 10u {vdd})
ren_ramp  vdda_ramp en_ramp 1k
xramp     vdda_ramp en_ramp r_ibs r_ibr r_ibi r_ibb r_ibf  loaded

.control
set num_threads=1
tran 5n 40u uic

* settling to 2% of the final current on every output
let worst_step = 0
let worst_ramp = 0
foreach out ibs ibr ibi ibb ibf
  let is = -i(v.xstep.v$out)
  let ir = -i(v.xramp.v$out)
  let fin_s = is[length(is) - 1]
  let fin_r = ir[length(ir) - 1]
  let last_s = vecmax(time*(abs(is/fin_s - 1) gt 0.02))
  let last_r = vecmax(time*(abs(ir/fin_r - 1) gt 0.02))
  let fin_ua = fin_s*1e6
  echo "{$out}_ua = $&fin_ua"
  if last_s > worst_step
    let worst_step = last_s
  end
  if last_r > worst_ramp
    let worst_ramp = last_r
  end
end

* times from the middle of the enable edge and from 90% of the ramp
let en_start_us = (worst_step - 1.001u)*1e6
let ramp_start_us = (worst_ramp - 9u)*1e6
let bias_start_us = en_start_us
if ramp_start_us > en_start_us
  let bias_start_us = ramp_start_us
end
echo "en_start_us = $&en_start_us"
echo "ramp_start_us = $&ramp_start_us"
echo "bias_start_us = $&bias_start_us"
.endc

.end
