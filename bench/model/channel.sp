vasgate model reference: the top level from a cold start, 0 and 500 kPa, then beyond the range
* ------------------------------------------------------------------
* channel.sp  transistor span that the model is compared with
* ------------------------------------------------------------------

* The top level runs as built, with its sequencer in kit cells, in
* continuous mode from a cold start. Conversion 1, the first after the
* wake, is at 0 kPa. The pressure steps to 500 kPa early in SETTLE of
* conversion 2, after VALID of conversion 1 has risen, and so on to 600,
* 700, 800 and 1000 kPa in conversions 3 to 6, the pressures of the
* over-range bench, and back to 500 kPa in conversion 7. Each output is
* read 0.5 us after its VALID rises.

* The kit's flip-flops in the sequencer lose their state on a clock edge at
* ngspice's default tolerance, so this deck runs at a tighter one.
.option reltol=3e-5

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
vpress press 0 pwl(0 0 17.7u 0 17.8u 5 25.7u 5 25.8u 6 33.7u 6 33.8u 7
+  41.7u 7 41.8u 8 49.7u 8 49.8u 10 57.7u 10 57.8u 5)
vref   pref  0 0
xsense ds gate sense_s press sgfet_array
xref   dr gate ref_s   pref  sgfet_array
vms    sense_s 0 0
vmr    ref_s   0 0

xdut vdda 0 vddd clk rst_n req cont ds dr vout valid vasgate
cload vout 0 2p

.control
set num_threads=1
save v(vdda) v(vout) v(valid) v(xdut.reset) i(vms) i(vmr)
tran 5n 66.5u

* integration windows from the reset switch, outputs from VALID
let half = v(vdda)[0] / 2
meas tran open_1  when v(xdut.reset)=$&half fall=1
meas tran valid_1 when v(valid)=$&half rise=1
let close_1 = open_1 + 4u
let read_1 = valid_1 + 0.5u
meas tran vout_0kpa find v(vout) at=$&read_1
meas tran is_0kpa   avg  i(vms)  from=$&open_1 to=$&close_1
meas tran ir_0kpa   avg  i(vmr)  from=$&open_1 to=$&close_1
meas tran open_2  when v(xdut.reset)=$&half fall=2
meas tran valid_2 when v(valid)=$&half rise=2
let close_2 = open_2 + 4u
let read_2 = valid_2 + 0.5u
meas tran vout_500kpa find v(vout) at=$&read_2
meas tran is_500kpa   avg  i(vms)  from=$&open_2 to=$&close_2
meas tran ir_500kpa   avg  i(vmr)  from=$&open_2 to=$&close_2
meas tran open_3  when v(xdut.reset)=$&half fall=3
meas tran valid_3 when v(valid)=$&half rise=3
let close_3 = open_3 + 4u
let read_3 = valid_3 + 0.5u
meas tran vout_600kpa find v(vout) at=$&read_3
meas tran is_600kpa   avg  i(vms)  from=$&open_3 to=$&close_3
meas tran ir_600kpa   avg  i(vmr)  from=$&open_3 to=$&close_3
meas tran open_4  when v(xdut.reset)=$&half fall=4
meas tran valid_4 when v(valid)=$&half rise=4
let close_4 = open_4 + 4u
let read_4 = valid_4 + 0.5u
meas tran vout_700kpa find v(vout) at=$&read_4
meas tran is_700kpa   avg  i(vms)  from=$&open_4 to=$&close_4
meas tran ir_700kpa   avg  i(vmr)  from=$&open_4 to=$&close_4
meas tran open_5  when v(xdut.reset)=$&half fall=5
meas tran valid_5 when v(valid)=$&half rise=5
let close_5 = open_5 + 4u
let read_5 = valid_5 + 0.5u
meas tran vout_800kpa find v(vout) at=$&read_5
meas tran is_800kpa   avg  i(vms)  from=$&open_5 to=$&close_5
meas tran ir_800kpa   avg  i(vmr)  from=$&open_5 to=$&close_5
meas tran open_6  when v(xdut.reset)=$&half fall=6
meas tran valid_6 when v(valid)=$&half rise=6
let close_6 = open_6 + 4u
let read_6 = valid_6 + 0.5u
meas tran vout_1000kpa find v(vout) at=$&read_6
meas tran is_1000kpa   avg  i(vms)  from=$&open_6 to=$&close_6
meas tran ir_1000kpa   avg  i(vmr)  from=$&open_6 to=$&close_6
meas tran open_7  when v(xdut.reset)=$&half fall=7
meas tran valid_7 when v(valid)=$&half rise=7
let close_7 = open_7 + 4u
let read_7 = valid_7 + 0.5u
meas tran vout_back_500kpa find v(vout) at=$&read_7
meas tran is_back_500kpa   avg  i(vms)  from=$&open_7 to=$&close_7
meas tran ir_back_500kpa   avg  i(vmr)  from=$&open_7 to=$&close_7

echo "channel_vout_0kpa = $&vout_0kpa"
echo "channel_is_0kpa = $&is_0kpa"
echo "channel_ir_0kpa = $&ir_0kpa"
echo "channel_vout_500kpa = $&vout_500kpa"
echo "channel_is_500kpa = $&is_500kpa"
echo "channel_ir_500kpa = $&ir_500kpa"
echo "channel_vout_600kpa = $&vout_600kpa"
echo "channel_is_600kpa = $&is_600kpa"
echo "channel_ir_600kpa = $&ir_600kpa"
echo "channel_vout_700kpa = $&vout_700kpa"
echo "channel_is_700kpa = $&is_700kpa"
echo "channel_ir_700kpa = $&ir_700kpa"
echo "channel_vout_800kpa = $&vout_800kpa"
echo "channel_is_800kpa = $&is_800kpa"
echo "channel_ir_800kpa = $&ir_800kpa"
echo "channel_vout_1000kpa = $&vout_1000kpa"
echo "channel_is_1000kpa = $&is_1000kpa"
echo "channel_ir_1000kpa = $&ir_1000kpa"
echo "channel_vout_back_500kpa = $&vout_back_500kpa"
echo "channel_is_back_500kpa = $&is_back_500kpa"
echo "channel_ir_back_500kpa = $&ir_back_500kpa"
.endc

.end
