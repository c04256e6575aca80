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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse
noise v(integ) iin dec 20 10 100meg
setplot noise1
let inoise = inoise_spectrum
wrdata noise.dat inoise
.endc
.end
