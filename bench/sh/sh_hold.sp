sh_hold  hold droop and sampling pedestal
* ------------------------------------------------------------------
* sh_hold.sp  Chold droop over 20 us and pedestal at VCM
* ------------------------------------------------------------------

.include ../../spice/vasgate_bias.spice
.include ../../spice/vasgate_sh.spice

.param t_open = 10u

* switch drive
* Edges of 0.2 ns, with SAMPLE_N 0.1 ns behind SAMPLE as the sequencer
* netlist gives at tt.
vsample  sample   0  pwl(0 {vdd} {t_open} {vdd} {t_open + 0.2n} 0)
vsampn   sample_n 0  pwl(0 0 {t_open + 0.1n} 0 {t_open + 0.3n} {vdd})

* full scale
* IN holds 1.4 V until the switch opens, then falls to VCM as the
* integrator is reset.
vdd_bias  vdda_bias 0 {vdd}
xbias     vdda_bias 0 vdda_bias vd vcm ibs ibr ibi ibb ibf  vasgate_bias
vload_ibs vdda_bias ibs 0
vload_ibr vdda_bias ibr 0
vload_ibi vdda_bias ibi 0
vload_ibf vdda_bias ibf 0

vdda   vdda  0  {vdd}
vin    in    0  pwl(0 1.4 {t_open + 100n} 1.4 {t_open + 200n} {0.4 * vdd})
xsh    vdda 0 vdda ibb in sample sample_n out out  vasgate_sh
cload  out   0  2p

* zero scale, IN at VCM throughout
vdd_bias0  vdda_bias0 0 {vdd}
xbias0     vdda_bias0 0 vdda_bias0 vd0 vcm0 ibs0 ibr0 ibi0 ibb0 ibf0  vasgate_bias
vload_ibs0 vdda_bias0 ibs0 0
vload_ibr0 vdda_bias0 ibr0 0
vload_ibi0 vdda_bias0 ibi0 0
vload_ibf0 vdda_bias0 ibf0 0

vdda0   vdda0  0  {vdd}
vin0    in0    0  {0.4 * vdd}
xsh0    vdda0 0 vdda0 ibb0 in0 sample sample_n out0 out0  vasgate_sh
cload0  out0   0  2p

.control
set num_threads=1
save v(out) v(out0) i(vdda)
tran 5n 32u 0 20n

meas tran v_track   find v(out) at=9.9u
meas tran v_start   find v(out) at=11u
meas tran v_end     find v(out) at=31u
meas tran v_track0  find v(out0) at=9.9u
meas tran v_start0  find v(out0) at=11u
meas tran idd_sh    avg i(vdda) from=8u to=9.9u

let droop_mv = (v_start - v_end) * 1e3
let pedestal_mv = (v_start0 - v_track0) * 1e3
let pedestal_fs_mv = (v_start - v_track) * 1e3
let idd_ua = -idd_sh * 1e6
echo "droop_mv = $&droop_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_fs_mv = $&pedestal_fs_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
