* ------------------------------------------------------------------
* vasgate_bias.spice  beta-multiplier bias, VD and VCM divider
* ------------------------------------------------------------------

.subckt vasgate_bias VDDA VSS EN VD VCM IBS IBR IBI IBB IBF

* enable inverter
xinvp  enn  EN  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; logic only, no static current
xinvn  enn  EN  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  ; logic only

* beta multiplier
* The NMOS pair runs in weak inversion, so the current is n UT ln(4) / R
* and falls to about 0.64 of typical at ss_cold.
xmirl   ng  pg  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=4  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; long for supply rejection, VSG under 1.2 V at ss_cold
xmirr   pg  pg  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=4  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; matches xmirl
xdiode  ng  ng  VSS   VSS   sky130_fd_pr__nfet_01v8  w=20  l=4  ad=5.8  as=5.8  pd=40.58  ps=40.58  ; 0.5 uA, weak inversion, also the output reference
xdeg1   pg  ng  src   VSS   sky130_fd_pr__nfet_01v8  w=20  l=4  ad=5.8  as=5.8  pd=40.58  ps=40.58  ; four units, K = 4
xdeg2   pg  ng  src   VSS   sky130_fd_pr__nfet_01v8  w=20  l=4  ad=5.8  as=5.8  pd=40.58  ps=40.58  ; degenerated unit
xdeg3   pg  ng  src   VSS   sky130_fd_pr__nfet_01v8  w=20  l=4  ad=5.8  as=5.8  pd=40.58  ps=40.58  ; degenerated unit
xdeg4   pg  ng  src   VSS   sky130_fd_pr__nfet_01v8  w=20  l=4  ad=5.8  as=5.8  pd=40.58  ps=40.58  ; degenerated unit
xrdeg  src  VSS  VSS  sky130_fd_pr__res_xhigh_po_0p35  l=13  ; about 96 kOhm, sets 0.5 uA

* start-up
* The kick node sits at VDDA in sleep and is lifted with the supply by
* xkick during a ramp. It pulls pg low until ng rises, then xdetect holds
* it at VSS, so nothing flows once the bias runs.
xstart   pg    kick  sten  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; strong enough to pull pg down in nanoseconds
xsten    sten  EN    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; series off device in sleep
xdetect  kick  ng    VSS   VSS  sky130_fd_pr__nfet_01v8  w=4     l=4  ad=1.16    as=1.16    pd=8.58  ps=8.58  ; trips once ng is near its working level
xkick    kick  VDDA  sky130_fd_pr__cap_mim_m3_1  w=8  l=8  ; 130 fF, outweighs the kick node parasitics

* bias outputs
xibs   IBS  ng  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10  l=4  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; half of xdiode, 0.25 uA
xibr   IBR  ng  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10  l=4  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; 0.25 uA
xibf   IBF  ng  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10  l=4  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; 0.25 uA
xibb   IBB  ng  VSS  VSS  sky130_fd_pr__nfet_01v8  w=14  l=4  ad=4.06  as=4.06  pd=28.58  ps=28.58  ; 0.35 uA
xibi1  IBI  ng  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10  l=4  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; four units, 1.0 uA
xibi2  IBI  ng  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10  l=4  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; IBI unit
xibi3  IBI  ng  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10  l=4  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; IBI unit
xibi4  IBI  ng  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10  l=4  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; IBI unit

* divider
xdivsw  top  enn  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; opens the divider in sleep, drops about 5 mV
xrtop1  top  t1   VSS  sky130_fd_pr__res_xhigh_po_0p35  l=36.5   ; four segments, 0.60 of 1.8 MOhm
xrtop2  t1   t2   VSS  sky130_fd_pr__res_xhigh_po_0p35  l=36.5   ; upper segment
xrtop3  t2   t3   VSS  sky130_fd_pr__res_xhigh_po_0p35  l=36.5   ; upper segment
xrtop4  t3   VCM  VSS  sky130_fd_pr__res_xhigh_po_0p35  l=36.5   ; upper segment
xrmid1  VCM  m1   VSS  sky130_fd_pr__res_xhigh_po_0p35  l=31.72  ; two segments, 0.26 of 1.8 MOhm
xrmid2  m1   VD   VSS  sky130_fd_pr__res_xhigh_po_0p35  l=31.72  ; middle segment
xrbot   VD   VSS  VSS  sky130_fd_pr__res_xhigh_po_0p35  l=34.16  ; 0.14 of 1.8 MOhm

* reference decoupling
* Each tap is a few hundred kOhm, so the OTA input pairs would couple their
* tail nodes into it. These capacitors keep VD and VCM still above 100 kHz.
* Each tap's capacitance is split between VDDA and VSS in the ratio of the
* divider, so a supply step moves the tap at once to its new level. A cap to
* VSS alone made VCM lag VDDA by about 0.9 us and moved an integration that
* a step fell into.
xdecvdh  VD    VDDA  sky130_fd_pr__cap_mim_m3_1  w=11.85  l=11.85  ; 0.29 pF, 0.14 of the tap's 2.07 pF
xdecvdl  VD    VSS   sky130_fd_pr__cap_mim_m3_1  w=29.66  l=29.66  ; 1.78 pF, pole near 0.4 MHz
xdecvcmh VCM   VDDA  sky130_fd_pr__cap_mim_m3_1  w=20     l=20.4   ; 0.83 pF, 0.40 of the tap's 2.07 pF
xdecvcml VCM   VSS   sky130_fd_pr__cap_mim_m3_1  w=24.75  l=24.75  ; 1.24 pF, pole near 0.2 MHz

* sleep clamps
xoffpg  pg    EN   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch, size not critical
xoffng  ng    enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch, turns every output off
xoffk   kick  EN   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch, arms the start-up

* divider sleep clamp
* With the divider open, the channel's operating point can settle on a false
* solution with the res_xhigh_po chain at hundreds of volts, where the
* model's voltage coefficient turns the body resistance negative. Holding
* the top of the chain at VSS in sleep removed it in the project's benches,
* but ngspice can still find it at ff, 1.62 V and 125 C.
xofftop top   enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch, size not critical

.ends vasgate_bias
