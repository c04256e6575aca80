* ------------------------------------------------------------------
* vasgate_ota_n.spice  folded-cascode OTA with NMOS input pair
* ------------------------------------------------------------------

.subckt vasgate_ota_n VDDA VSS EN INP INN OUT IB FOLD

* enable inverter
xinvp  enn  EN  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; logic only, no static current
xinvn  enn  EN  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  ; logic only

* bias
xbias   IB   IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10    l=2   ad=2.9     as=2.9     pd=20.58  ps=20.58  ; PMOS unit, IB pin stays above 0.4 V at ss_cold
xrefn   bn   IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10    l=2   ad=2.9     as=2.9     pd=20.58  ps=20.58  ; one unit into the NMOS reference
xdion   bn   bn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58   ps=8.58   ; NMOS unit, same as a tail unit
xrefc   cn   IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10    l=8   ad=2.9     as=2.9     pd=20.58  ps=20.58  ; a quarter of a unit, W/L 1.25 against 5
xdioc1  cn   cn  cnm   VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=16  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; weak stacked diode, mirror drains 0.2 to 0.4 V
xdioc2  cnm  cn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=16  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; second half of the stacked diode
xsinkc  cp   bn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=2     l=8   ad=0.58    as=0.58    pd=4.58   ps=4.58   ; an eighth of a unit, W/L 0.25 against 2
xdiop   cp   cp  cpm   VDDA  sky130_fd_pr__pfet_01v8  w=1     l=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   ; same L and density as the PMOS cascodes
xdiopt  cpm  cp  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1     l=12  ad=0.29    as=0.29    pd=2.58   ps=2.58   ; self-cascode top sets the folding source VSD

* tail
xtail1  tail  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; five units, 5 x IB
xtail2  tail  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; tail unit
xtail3  tail  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; tail unit
xtail4  tail  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; tail unit
xtail5  tail  bn  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; tail unit

* input pair
xinp  FOLD  INP  tail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=20  l=2  ad=5.8  as=5.8  pd=40.58  ps=40.58  ; weak inversion, 40 um2 for 1 to 2 mV offset
xinn  fn  INN  tail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=20  l=2  ad=5.8  as=5.8  pd=40.58  ps=40.58  ; matches xinp

* folding sources
xtopp1  FOLD  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; four units, 4 x IB a side
xtopp2  FOLD  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; source unit
xtopp3  FOLD  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; source unit
xtopp4  FOLD  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; source unit
xtopn1  fn  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; source unit
xtopn2  fn  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; source unit
xtopn3  fn  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; source unit
xtopn4  fn  IB  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58  ; source unit

* cascodes
xcaspp  dp   cp  FOLD  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; weak inversion, small VSD so OUT reaches VDDA - 0.25 V
xcaspn  OUT  cp  fn  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; matches xcaspp
xcasnp  dp   cn  ap  VSS   sky130_fd_pr__nfet_01v8  w=4   l=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   ; weak inversion, low VGS
xcasnn  OUT  cn  an  VSS   sky130_fd_pr__nfet_01v8  w=4   l=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   ; matches xcasnp

* output mirror
xbotp  ap  dp  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; 16 um2, moderate inversion
xbotn  an  dp  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; matches xbotp

* sleep clamps
xoffib   IB   EN   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch, size not critical
xoffcp   cp   EN   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch
xoffbn   bn   enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch
xoffcn   cn   enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch
xoffdp   dp   enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch
* The output clamp is weak on purpose. On a stop in an integration the
* sleep reset switch must short Cint before the output is pulled down,
* or SUM is dragged below VSS (-87 mV at ss_cold with W 1, L 0.5).
xoffout  OUT  enn  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=4  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; long, about 100 kOhm

.ends vasgate_ota_n
