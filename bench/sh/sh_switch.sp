sh_switch  sample switch conductance over the output range
* ------------------------------------------------------------------
* sh_switch.sp  sample switch conductance, gates on
* ------------------------------------------------------------------

.include ../../spice/vasgate_sh.spice

vdda    vdda    0  {vdd}
ibias   ib      0  0.35u
vin     in      0  dc 1.0 ac 1
vsample sample  0  {vdd}
vsampn  sample_n 0 0

* The buffer is kept off, so that the hold node is a plain capacitance. A
* working follower adds a negative real part to the input admittance.
xsh  vdda 0 0 ib in sample sample_n out out  vasgate_sh
cload  out  0  2p

.control
set num_threads=1

* The switch and the hold node form R in series with C, so R is the real
* part of 1/Y seen from IN. At 1 MHz the parasitics on IN are negligible.
set g_least = 1e9
set v_least = 0
let k = 0
while k < 81
  let vi = 0.6 + 0.01 * k
  alter vin dc = $&vi
  ac lin 1 1meg 1meg
  let g_us = 1e6 / real(v(in) / -i(vin))
  if g_us < $g_least
    set g_least = "$&g_us"
    set v_least = "$&vi"
  end
  let k = k + 1
end

echo "sw_gmin_us = $g_least"
echo "sw_gmin_at_v = $v_least"
.endc

.end
