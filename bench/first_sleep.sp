vasgate first_sleep: continuous conversions from a cold start, a 1 us sleep, three more
* ------------------------------------------------------------------
* first_sleep.sp  whole channel, first conversion after a sleep
* ------------------------------------------------------------------

.include cosim/vasgate_cosim.spice
.include sgfet_array.spice

* REQ and CONT rise together, and conversions 1 to 3 are at 500 kPa from
* a cold start, with 2 and 3 as the settled pair. REQ falls 0.7 us after
* VALID of conversion 3 rises and comes back 0.6 us later, which keeps EN
* low for exactly 1 us, so conversion 4 is the first after the sleep, at
* the same 500 kPa. The pressure steps to 0 kPa 1.2 us into SETTLE of
* conversion 5, while VALID still marks conversion 4, and the span is read
* from conversion 6, the second at 0 kPa. Every REQ edge lies between
* clock edges to avoid a race with the synchroniser.
.param treq_off = 34.2u
.param treq_on  = 34.8u
.param tstep5   = 52.2u

* The sequencer runs in Icarus behind its kit-cell drivers, so the deck
* needs no tighter tolerance than ngspice's default.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* logic inputs through 1 kOhm with 2 ns edges
vclk   clk_s   0 pulse(0 {vdd} 0 2n 2n 248n 500n)
vrst   rst_s   0 pwl(0 0 0.3u 0 0.302u {vdd})
vreq   req_s   0 pwl(0 0 1.1u 0 1.102u {vdd} {treq_off} {vdd} {treq_off+2n} 0 {treq_on} 0 {treq_on+2n} {vdd})
vcont  cont_s  0 pwl(0 0 1.1u 0 1.102u {vdd})
rclk   clk_s   clk   1k
rrst   rst_s   rst_n 1k
rreq   req_s   req   1k
rcont  cont_s  cont  1k

* sensing and reference arrays, sources through ammeters
vgate  gate 0 {sgfet_vg}
vpress press 0 pwl(0 5 {tstep5} 5 {tstep5+100n} 0)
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
tran 5n 69u
let vout = v(vout)
let valid = v(valid)
let req = v(req)
let reset_sw = v(xdut.reset)
let sample_sw = v(xdut.sample)
let sample_n = v(xdut.sample_n)
let integ = v(xdut.xchannel.integ)
let ims = i(vms)
let imr = i(vmr)
wrdata first_sleep.dat vout valid req reset_sw sample_sw sample_n integ ims imr
.endc
.end
