* ------------------------------------------------------------------
* vasgate_sh.spice  sample switch, hold capacitor and output buffer
* ------------------------------------------------------------------

.include vasgate_ota_n.spice

.subckt vasgate_sh VDDA VSS EN IB IN SAMPLE SAMPLE_N OUT FB

* sample switch
* The pfet n-well is tied to the hold node, never to IN. In HOLD the
* integrator is reset to VCM while the hold node stays up to 0.6 V higher,
* so a well on IN would forward-bias the hold-side p+ and drain Chold.
* The nfet is longer than minimum because the kit's lvt threshold falls
* with length up to about 0.35 um, so L 0.35 conducts more in the middle
* of the window than L 0.15 at the same width and junction area. The pfet
* is not at minimum length either, because at L 0.15 its off leakage with
* the gate only 0.22 V above a 1.4 V hold at 1.62 V and 125 C drains Chold
* by 60 mV in 20 us.
xswn   IN  SAMPLE    hold  VSS   sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.35  ad=1.74  as=1.74  pd=12.58  ps=12.58  ; 74 uS at 0.95 V, ss_cold
xswp   IN  SAMPLE_N  hold  hold  sky130_fd_pr__pfet_01v8      w=16  l=0.2   ad=4.64  as=4.64  pd=32.58  ps=32.58  ; carries 1.0 to 1.4 V with no body effect

* charge injection dummies
* Dummies with source and drain on the hold node, driven in antiphase,
* take back the charge that the switch leaves on Chold as it opens. The
* nfet dummy is half width (channel and overlap share). The pfet dummy is
* wider than half, because the whole gate-to-well charge of xswp lands on
* the hold node through its well. W 14.3 nulls the pedestal at VCM to
* within 1.1 mV at every corner and crossing, given that SAMPLE_N does not
* lead SAMPLE.
xdumn  hold  SAMPLE_N  hold  VSS   sky130_fd_pr__nfet_01v8_lvt  w=3   l=0.35  ad=0.87  as=0.87  pd=6.58   ps=6.58
xdump  hold  SAMPLE    hold  hold  sky130_fd_pr__pfet_01v8      w=14.3 l=0.2  ad=4.147 as=4.147 pd=29.18  ps=29.18

* hold capacitor
xchold  hold  VSS  sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3  ; 1.5 pF at tt, droop under 3.7 mV in 20 us at every crossing

* output buffer
xbuf  VDDA  VSS  EN  hold  FB  OUT  IB  fold  vasgate_ota_n

.ends vasgate_sh
