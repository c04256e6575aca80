vasgate model reference: the top level from a cold start, 0 kPa then 500 kPa
* ------------------------------------------------------------------
* channel.sp  transistor span that the model is compared with
* ------------------------------------------------------------------

* The analog channel runs as built, with the sequencer's RTL in Icarus
* behind its kit-cell drivers (vasgate_cosim), in continuous mode from a
* cold start. Conversion 1, the first after the
* wake, is at 0 kPa. The pressure steps to 500 kPa early in SETTLE of
* conversion 2, after VALID of conversion 1 has risen. Each output is read
* 0.5 us after its VALID rises.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* logic inputs through 1 kOhm with 2 ns edges
vclk   clk_s   0 pulse(0 {vdd} 0 2n 2n 248n 500n)
vrst   rst_s   0 pwl(0 0 0.3u 0 0.302u {vdd})
vreq   req_s   0 pwl(0 0 1.1u 0 1.102u {vdd})
vcont  cont_s  0 {vdd}
rclk   clk_s   clk   1k
rrst   rst_s   rst_n 1k
rreq   req_s   req   1k
rcont  cont_s  cont  1k

* arrays through ammeters
vgate  gate  0 {sgfet_vg}
vpress press 0 pwl(0 0 17.7u 0 17.8u 5)
vref   pref  0 0
xsense ds gate sense_s press sgfet_array
xref   dr gate ref_s   pref  sgfet_array
vms    sense_s 0 0
vmr    ref_s   0 0

xdut vdda 0 vddd clk rst_n req cont ds dr vout valid vasgate_cosim
cload vout 0 2p

* Start the divider at VSS, its level in sleep. A first Newton step can
* throw its top kilovolts out, where the res_xhigh_po model overflows.
.nodeset v(xdut.xchannel.xbias.top)=0 v(xdut.xchannel.vcm)=0 v(xdut.xchannel.vd)=0

.control
set num_threads=1
save v(vdda) v(vout) v(valid) v(xdut.reset) i(vms) i(vmr)
tran 5n 26.5u

* integration windows from the reset switch, outputs from VALID
let half = v(vdda)[0] / 2
meas tran open_1  when v(xdut.reset)=$&half fall=1
meas tran open_2  when v(xdut.reset)=$&half fall=2
meas tran valid_1 when v(valid)=$&half rise=1
meas tran valid_2 when v(valid)=$&half rise=2
let close_1 = open_1 + 4u
let close_2 = open_2 + 4u
let read_1 = valid_1 + 0.5u
let read_2 = valid_2 + 0.5u
meas tran vout_0kpa   find v(vout) at=$&read_1
meas tran vout_500kpa find v(vout) at=$&read_2
meas tran is_0kpa     avg  i(vms)  from=$&open_1 to=$&close_1
meas tran ir_0kpa     avg  i(vmr)  from=$&open_1 to=$&close_1
meas tran is_500kpa   avg  i(vms)  from=$&open_2 to=$&close_2
meas tran ir_500kpa   avg  i(vmr)  from=$&open_2 to=$&close_2

echo "channel_vout_0kpa = $&vout_0kpa"
echo "channel_vout_500kpa = $&vout_500kpa"
echo "channel_is_0kpa = $&is_0kpa"
echo "channel_ir_0kpa = $&ir_0kpa"
echo "channel_is_500kpa = $&is_500kpa"
echo "channel_ir_500kpa = $&ir_500kpa"
.endc

.end
