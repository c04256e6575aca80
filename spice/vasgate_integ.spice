* ------------------------------------------------------------------
* vasgate_integ.spice  switched integrator amplifier and Cint
* ------------------------------------------------------------------

.include vasgate_ota_n.spice

.subckt vasgate_integ VDDA VSS EN IB VCM INM SUM OUT

* amplifier
* INM is the inverting input alone; the parent ties it to SUM, and the loop
* bench opens that tie to probe the loop.
xota VDDA VSS EN VCM INM OUT IB fold vasgate_ota_n

* over-range boost
* Beyond about 3 IB of output current the amplifier's input pair takes
* more than the folding sources on its FOLD side give, and FOLD falls by
* most of a volt. The catcher carries that excess, and two mirrors of it
* feed SUM and OUT. Up to 1000 kPa the SUM share holds SUM near VCM and
* the OUT share drives OUT on to its ceiling, so the reading rises or
* clips there. At 1500 kPa the sensing current is more than the catcher
* can take, SUM and the sensing drain leave their operating points, and
* the reading falls back. In range FOLD sits one source VSD below VDDA,
* far under the pfet_01v8 threshold, so none of the three conducts.
xcatch  fold  fold  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=10  l=0.5  ad=2.9   as=2.9   pd=20.58   ps=20.58   ; W/L 20, IB at ss_cold with FOLD still above the tail
xboost  SUM   fold  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=80  l=0.5  ad=23.2   as=23.2   pd=160.58  ps=160.58  ; eight catchers, holds SUM with 4 uA at ss_cold
xboosto OUT   fold  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=40  l=0.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   ; four catchers, OUT reaches its ceiling at ss_cold
xofffd  fold  EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1   l=0.5  ad=0.29  as=0.29   pd=2.58    ps=2.58    ; sleep clamp, boost off

* Cint, 9.06 pF nominal in four equal units
* 4 x 33.5 um square at 2 fF/um2 gives 0.53 V for 4.8 pC; top plate on SUM
* keeps the bottom plate's substrate capacitance on the driven output
xcint1 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xcint2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xcint3 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xcint4 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5

* estimated wire loads
cw_sum SUM VSS 30f
cw_out OUT VSS 40f

.ends vasgate_integ
