* ------------------------------------------------------------------
* vasgate_core.spice  drain regulators, subtracting mirror, reset
* ------------------------------------------------------------------

.include vasgate_mirror.spice
.include vasgate_ota_p.spice

.subckt vasgate_core VDDA VSS EN VD IBS IBR IBF DS DSS DR DRS SUM OUT RESET

* sensing drain regulator
* INN senses the drain, so a drain above VD pulls the cascode gate down.
xota_s     VDDA VSS EN VD DSS gate_s IBS  vasgate_ota_p
xcomp_s    gate_s VSS     sky130_fd_pr__cap_mim_m3_1  w=32 l=32  ; 2 pF, crossover near 1 MHz
xcas_s     SUM gate_s DS VSS  sky130_fd_pr__nfet_01v8_lvt  w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; weak inversion, gm/C(drain) near 6 MHz

* reference drain regulator
xota_r     VDDA VSS EN VD DRS gate_r IBR  vasgate_ota_p
xcomp_r    gate_r VSS     sky130_fd_pr__cap_mim_m3_1  w=32 l=32  ; as xcomp_s
xcas_r     mirror_in gate_r DR VSS  sky130_fd_pr__nfet_01v8_lvt  w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as xcas_s

* subtracting mirror
xmirror    VDDA VSS EN mirror_in SUM IBF  vasgate_mirror

* integrator reset
xreset     OUT RESET SUM VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; W/L 10, least charge to inject

* sleep reset
* Cint is shorted whenever EN is low. A stop in an integration then
* discharges Cint through this switch as the integrator output is clamped,
* and SUM cannot be pulled below VSS.
xsleep_p   en_n  EN   VDDA VDDA sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; logic only
xsleep_n   en_n  EN   VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; logic only
xreset_off OUT   en_n SUM  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; as xreset, faster than the OTA output clamp

.ends vasgate_core
