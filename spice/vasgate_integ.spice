* ------------------------------------------------------------------
* vasgate_integ.spice  switched integrator amplifier and Cint
* ------------------------------------------------------------------

.include vasgate_ota_n.spice

.subckt vasgate_integ VDDA VSS EN IB VCM INM SUM OUT

* amplifier
* INM is the inverting input alone; the parent ties it to SUM, and the loop
* bench opens that tie to probe the loop.
xota VDDA VSS EN VCM INM OUT IB vasgate_ota_n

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
