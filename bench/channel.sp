vasgate channel: continuous conversions from a cold start at 500, 250 and 0 kPa
* ------------------------------------------------------------------
* channel.sp  whole channel, wake, span and mid-scale
* ------------------------------------------------------------------

.include cosim/vasgate_cosim.spice
.include sgfet_array.spice

* REQ and CONT rise together, so conversion 1 is the first after a cold
* wake and the others follow every 8 us. Conversions 1 to 5 are at
* 500 kPa, and 4 and 5 are the settled pair that the wake is judged
* against. The pressure then steps to 250 kPa for conversions 6 and 7 and
* to 0 kPa for 8 and 9, each 1.2 us into SETTLE, while VALID still marks
* the result before the step. Span and mid-scale are read from the second
* conversion after each step.
.param tstep6 = 50.7u
.param tstep8 = 66.7u

* The sequencer runs in Icarus behind its kit-cell drivers, so the deck
* needs no tighter tolerance than ngspice's default.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* logic inputs through 1 kOhm with 2 ns edges
vclk   clk_s   0 pulse(0 {vdd} 0 2n 2n 248n 500n)
vrst   rst_s   0 pwl(0 0 0.3u 0 0.302u {vdd})
vreq   req_s   0 pwl(0 0 1.1u 0 1.102u {vdd})
vcont  cont_s  0 pwl(0 0 1.1u 0 1.102u {vdd})
rclk   clk_s   clk   1k
rrst   rst_s   rst_n 1k
rreq   req_s   req   1k
rcont  cont_s  cont  1k

* sensing and reference arrays, sources through ammeters
vgate  gate 0 {sgfet_vg}
vpress press 0 pwl(0 5 {tstep6} 5 {tstep6+100n} 2.5 {tstep8} 2.5 {tstep8+100n} 0)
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
tran 5n 83.5u
let vout = v(vout)
let valid = v(valid)
let req = v(req)
let reset_sw = v(xdut.reset)
let sample_sw = v(xdut.sample)
let sample_n = v(xdut.sample_n)
let integ = v(xdut.xchannel.integ)
let ims = i(vms)
let imr = i(vmr)
wrdata channel.dat vout valid req reset_sw sample_sw sample_n integ ims imr
.endc
.end
