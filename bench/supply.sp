vasgate supply: one single-mode conversion at 500 kPa, then sleep
* ------------------------------------------------------------------
* supply.sp  active and sleep supply current
* ------------------------------------------------------------------

.include ../spice/vasgate.spice
.include sgfet_array.spice

* The kit's flip-flops in the sequencer lose their state on a clock edge at
* ngspice's default tolerance, so this deck runs at a tighter one.
.option reltol=3e-5

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* logic inputs through 1 kOhm with 2 ns edges; REQ falls in HOLD
vclk   clk_s   0 pulse(0 {vdd} 0 2n 2n 248n 500n)
vrst   rst_s   0 pwl(0 0 0.3u 0 0.302u {vdd})
vreq   req_s   0 pwl(0 0 1.1u 0 1.102u {vdd} 17u {vdd} 17.002u 0)
vcont  cont_s  0 0
rclk   clk_s   clk   1k
rrst   rst_s   rst_n 1k
rreq   req_s   req   1k
rcont  cont_s  cont  1k

* arrays; the gate bias is removed after REQ falls
vgate  gate 0 pwl(0 {sgfet_vg} 18u {sgfet_vg} 18.1u 0)
vpress press 0 5
vref   pref  0 0
xsense ds gate 0 press sgfet_array
xref   dr gate 0 pref  sgfet_array

xdut vdda 0 vddd clk rst_n req cont ds dr vout valid vasgate
cload vout 0 2p

* Start the divider at VSS, its level in sleep. A first Newton step can
* throw its top kilovolts out, where the res_xhigh_po model overflows.
.nodeset v(xdut.xchannel.xbias.top)=0 v(xdut.xchannel.vcm)=0 v(xdut.xchannel.vd)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(req) v(xdut.reset) v(xdut.sample) i(vdda) i(vddd)
tran 5n 34u
let req = v(req)
let reset_sw = v(xdut.reset)
let sample_sw = v(xdut.sample)
let idda = -i(vdda)
let iddd = -i(vddd)
wrdata supply.dat req reset_sw sample_sw idda iddd
.endc
.end
