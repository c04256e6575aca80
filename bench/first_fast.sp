vasgate first_fast: the first conversion from a cold start with CLK at 2.2 MHz
* ------------------------------------------------------------------
* first_fast.sp  whole channel, first conversion, fast clock
* ------------------------------------------------------------------

.include cosim/vasgate_cosim.spice
.include sgfet_array.spice

* The first_cold sequence with the clock 10% fast (period 454.5 ns), so
* every phase is 10% shorter and the span 10% smaller. Conversion 1 is a
* single-mode conversion at 500 kPa from a cold start, CONT rises during
* its hold, and conversions 2 and 3 follow at 500 kPa as the settled pair
* that conversion 1 is judged against. The pressure steps to 0 kPa 1.1 us
* into SETTLE of conversion 4, while VALID still marks conversion 3, and
* the span is read from conversion 5, the second at 0 kPa.
.param tclk   = 454.545n
.param tcont  = 16.6u
.param tstep4 = 33.37u

* The sequencer runs in Icarus behind its kit-cell drivers, so the deck
* needs no tighter tolerance than ngspice's default.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* logic inputs through 1 kOhm with 2 ns edges
vclk   clk_s   0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
vrst   rst_s   0 pwl(0 0 0.3u 0 0.302u {vdd})
vreq   req_s   0 pwl(0 0 1.1u 0 1.102u {vdd})
vcont  cont_s  0 pwl(0 0 {tcont} 0 {tcont+2n} {vdd})
rclk   clk_s   clk   1k
rrst   rst_s   rst_n 1k
rreq   req_s   req   1k
rcont  cont_s  cont  1k

* sensing and reference arrays, sources through ammeters
vgate  gate 0 {sgfet_vg}
vpress press 0 pwl(0 5 {tstep4} 5 {tstep4+100n} 0)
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
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(req) v(xdut.reset) v(xdut.sample) v(xdut.sample_n) v(xdut.xchannel.integ) i(vms) i(vmr)
tran 5n 48.7u
let vout = v(vout)
let valid = v(valid)
let req = v(req)
let reset_sw = v(xdut.reset)
let sample_sw = v(xdut.sample)
let sample_n = v(xdut.sample_n)
let integ = v(xdut.xchannel.integ)
let ims = i(vms)
let imr = i(vmr)
wrdata first_fast.dat vout valid req reset_sw sample_sw sample_n integ ims imr
.endc
.end
