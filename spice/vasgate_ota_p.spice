* ------------------------------------------------------------------
* vasgate_ota_p.spice  folded-cascode OTA with PMOS input pair
* ------------------------------------------------------------------

.subckt vasgate_ota_p VDDA VSS EN INP INN OUT IB

* enable inverter
xinvp  enn  EN  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; logic only, no static current
xinvn  enn  EN  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  ; logic only

* bias
xbias   IB   IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=5     l=2   ad=1.45    as=1.45    pd=10.58  ps=10.58  ; PMOS unit, IB pin stays above 0.4 V at ss_cold
xrefn   bn   IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=5     l=2   ad=1.45    as=1.45    pd=10.58  ps=10.58  ; one unit into the NMOS reference
xdion   bn   bn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=2     l=16  ad=0.58    as=0.58    pd=4.58   ps=4.58   ; NMOS unit, long for low gm/ID and offset
xrefc   cn   IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58  ; about half a unit
xdioc1  cn   cn  cnm   VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=16  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; weak stacked diode, fold nodes 0.18 to 0.34 V
xdioc2  cnm  cn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=16  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; second half of the stacked diode
xsinkc  cp   bn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=2     l=16  ad=0.58    as=0.58    pd=4.58   ps=4.58   ; one unit, pulls cp down within 2 us of wake
xdiop   cp   cp  cpm   VDDA  sky130_fd_pr__pfet_01v8  w=1.68  l=1   ad=0.4872  as=0.4872  pd=3.94   ps=3.94   ; same L as the PMOS cascodes, tracks their VSG; W keeps the density at the xsinkc current
xdiopt  cpm  cp  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=0.42  l=5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; self-cascode top sets the load VSD, short for little gate load on cp

* tail
xtail1  tail  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=5  l=2  ad=1.45  as=1.45  pd=10.58  ps=10.58  ; four units, 1 uA
xtail2  tail  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=5  l=2  ad=1.45  as=1.45  pd=10.58  ps=10.58  ; tail unit
xtail3  tail  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=5  l=2  ad=1.45  as=1.45  pd=10.58  ps=10.58  ; tail unit
xtail4  tail  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=5  l=2  ad=1.45  as=1.45  pd=10.58  ps=10.58  ; tail unit

* input pair
* Each device is drawn as two 20 um halves, placed ABBA.
xinp  fp  INP  tail  tail  sky130_fd_pr__pfet_01v8  w=40  l=2  nf=2  ad=11.6  as=11.6  pd=81.16  ps=81.16  ; weak inversion, 80 um2 for about 1 mV offset
xinn  fn  INN  tail  tail  sky130_fd_pr__pfet_01v8  w=40  l=2  nf=2  ad=11.6  as=11.6  pd=81.16  ps=81.16  ; matches xinp

* folding sinks
xsinkp1  fp  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; three units, 0.75 uA a side
xsinkp2  fp  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; sink unit
xsinkp3  fp  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; sink unit
xsinkn1  fn  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; sink unit
xsinkn2  fn  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; sink unit
xsinkn3  fn  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; sink unit

* cascodes
xcasnp  dp   cn  fp  VSS   sky130_fd_pr__nfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; weak inversion, low VGS leaves the fold headroom
xcasnn  OUT  cn  fn  VSS   sky130_fd_pr__nfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; matches xcasnp
xcaspp  dp   cp  ap  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; weak inversion, small VSD for the output swing
xcaspn  OUT  cp  an  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; matches xcaspp

* output mirror
* Drawn as two 4 um halves placed ABBA, so the model bin is that of 4 um.
xloadp  ap  dp  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=8  l=8  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16  ; 64 um2, long for offset
xloadn  an  dp  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=8  l=8  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16  ; matches xloadp

* sleep clamps
* The load gate dp is held at VSS, not VDDA, so the loads are fully on
* at wake and the output can pull the cascode gate up as soon as cp
* lets go. Released from VDDA it took about 3 us longer to start at
* ss_cold. The cascodes, off while cp is held high, block any current.
xoffib   IB   EN   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch, size not critical
xoffcp   cp   EN   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch
xoffdp   dp   enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch
xoffbn   bn   enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch
xoffcn   cn   enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch
xoffout  OUT  enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch, holds the cascode gate low

.ends vasgate_ota_p
