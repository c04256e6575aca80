vasgate noise: input current noise of the channel while integrating
* ------------------------------------------------------------------
* noise.sp  input-referred noise estimate from .noise
* ------------------------------------------------------------------

.include ../spice/vasgate_bias.spice
.include ../spice/vasgate_core.spice
.include ../spice/vasgate_integ.spice
.include ../spice/vasgate_sh.spice
.include sgfet_array.spice

* ngspice has no periodic noise analysis, so this is an estimate: the
* channel is held in its integrating state by a noiseless 10 MOhm across
* Cint, the density is referred to a current at the sensing drain, and the
* post script weights it by the 4 us window. The arrays are noiseless
* bench models, so only the read-out's own noise is counted.

vdda vdda 0 {vdd}
von  on   0 {vdd}
voff off  0 0
vgate gate 0 {sgfet_vg}
vpress press 0 0
vref   pref  0 0

xbias  vdda 0 on vd vcm ibs ibr ibi ibb ibf vasgate_bias
xcore  vdda 0 on vd ibs ibr ibf ds ds dr dr sum integ off vasgate_core
xinteg vdda 0 on ibi vcm sum sum integ vasgate_integ
xsh    vdda 0 on ibb integ on off vout vout vasgate_sh
xs     ds gate 0 press sgfet_array
xr     dr gate 0 pref  sgfet_array
cload  vout 0 2p
rdc    integ sum 10meg noisy=0
iin    ds 0 dc 0 ac 1

* The body of the kit's res_xhigh_po is a resistor whose value is an
* expression of its own voltage, which ngspice makes a silent behavioural
* source, so the divider and xrdeg give no noise in .noise. The heads are
* plain resistors and stay in the .noise result. Each body (x0, from t1 to
* t2, in the kit's combined library) gets a current source across it. The
* deck writes the transfer from each source to INTEG and the body's
* resistance (V/I at the operating point), and the post script adds 4kT/R
* through that transfer, referred to the input and weighted by the same
* window.
irtop1 xbias.xrtop1.x0.t1 xbias.xrtop1.x0.t2 dc 0 ac 0
irtop2 xbias.xrtop2.x0.t1 xbias.xrtop2.x0.t2 dc 0 ac 0
irtop3 xbias.xrtop3.x0.t1 xbias.xrtop3.x0.t2 dc 0 ac 0
irtop4 xbias.xrtop4.x0.t1 xbias.xrtop4.x0.t2 dc 0 ac 0
irmid1 xbias.xrmid1.x0.t1 xbias.xrmid1.x0.t2 dc 0 ac 0
irmid2 xbias.xrmid2.x0.t1 xbias.xrmid2.x0.t2 dc 0 ac 0
irbot  xbias.xrbot.x0.t1  xbias.xrbot.x0.t2  dc 0 ac 0
irdeg  xbias.xrdeg.x0.t1  xbias.xrdeg.x0.t2  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse

* circuit noise
noise v(integ) iin dec 20 10 100meg
setplot noise1
let inoise = inoise_spectrum
wrdata noise.dat inoise

* operating point
op
print v(vcm) v(vd) v(xbias.top) v(xbias.src) v(sum) v(integ)

* input transfer
ac dec 20 10 100meg
let gain = abs(v(integ))
wrdata noise_input.dat gain
alter iin acmag=0

* resistor transfers
foreach name rtop1 rtop2 rtop3 rtop4 rmid1 rmid2 rbot rdeg
  op
  let body = @b.xbias.x{$name}.x0.brbody[v] / @b.xbias.x{$name}.x0.brbody[i]
  set body = "$&body"
  alter i$name acmag=1
  ac dec 20 10 100meg
  let gain = abs(v(integ))
  let resistance = real(frequency) * 0 + $body
  wrdata noise_{$name}.dat gain resistance
  alter i$name acmag=0
end
.endc
.end
