* ------------------------------------------------------------------
* vasgate_sh.spice  sample switch, hold capacitor and output buffer
* ------------------------------------------------------------------

.include vasgate_ota_n.spice

.subckt vasgate_sh VDDA VSS EN IB IN SAMPLE SAMPLE_N OUT FB

* sample switch
* The pfet n-well is tied to the hold node, never to IN. In HOLD the
* integrator is reset to VCM while the hold node stays up to 0.6 V higher,
* so a well on IN would forward-bias the hold-side p+ and drain Chold.
xswn   IN  SAMPLE    hold  VSS   sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  ; 80 uS at 0.9 V, ss_cold
xswp   IN  SAMPLE_N  hold  hold  sky130_fd_pr__pfet_01v8      w=12  l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58  ; carries 1.0 to 1.4 V with no body effect

* charge injection dummies
* Dummies with source and drain on the hold node, driven in antiphase,
* take back the charge that the switch leaves on Chold as it opens. The
* nfet dummy is half width (channel and overlap share). The pfet dummy is
* wider than half, because the whole gate-to-well charge of xswp lands on
* the hold node through its well. W 10 nulls the pedestal at VCM to within
* 1 mV at every corner, given that SAMPLE_N does not lead SAMPLE.
xdumn  hold  SAMPLE_N  hold  VSS   sky130_fd_pr__nfet_01v8_lvt  w=3   l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58
xdump  hold  SAMPLE    hold  hold  sky130_fd_pr__pfet_01v8      w=10  l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58

* hold capacitor
xchold  hold  VSS  sky130_fd_pr__cap_mim_m3_1  w=22.3  l=22.3  ; 1.0 pF at tt

* output buffer
xbuf  VDDA  VSS  EN  hold  FB  OUT  IB  vasgate_ota_n

.ends vasgate_sh
