* ------------------------------------------------------------------
* vasgate_mirror.spice  follower-driven cascoded PMOS mirror, 1:1
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Mirror with the follower gate on its own pin
* ------------------------------------------------------------------
* SENSE is the follower gate. vasgate_mirror ties it to IN, and the
* loop bench breaks the follower loop between the two.

.subckt vasgate_mirror_open VDDA VSS EN IN SENSE OUT IBF

* enable inverter
xinv_p      en_n  EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic only
xinv_n      en_n  EN    VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic only

* follower bias from IBF
xbias_in    IBF   IBF   VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  ; long L, VSG near 1.3 V at 0.25 uA
xbias_copy  nbias IBF   VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  ; 1:1 copy of xbias_in
xbias_diode nbias nbias VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; long L for ratio accuracy
xbias_sink  gate  nbias VSS   VSS   sky130_fd_pr__nfet_01v8      w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  ; 4x IBF, saturated down to 0.1 V

* sleep clamps
xsleep_ibf  IBF   EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; switch only
xsleep_bias nbias en_n  VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; switch only
xsleep_gate gate  EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; switch only

* sleep precharge
* IN and both cascode sources are held at VDDA in sleep, so the wake-up
* runs downhill with the follower in control and without a gate
* undershoot. The switches are long because their leakage into IN adds
* to the mirror error at ff_hot.
xsleep_in   IN      EN  VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; under 0.1 nA off at ff_hot
xsleep_sin  src_in  EN  VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; as xsleep_in
xsleep_sout src_out EN  VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; as xsleep_in

* gate follower
* The lvt follower lifts IN one VGS above the mirror gate. A diode
* input would sit near 0.2 V at ss_cold, below the reference cascode.
xfollow     VDDA  SENSE gate  VSS   sky130_fd_pr__nfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 ; weak inversion, VGS 0.5 V at ss_cold

* main devices, ABBAABBA with A = input and B = output
xmain_in1   src_in  gate VDDA VDDA  sky130_fd_pr__pfet_01v8      w=3.5  l=11   ad=1.015 as=1.015 pd=7.58  ps=7.58  ; 4 x 38.5 um2 = 154 um2 for matching
xmain_out1  src_out gate VDDA VDDA  sky130_fd_pr__pfet_01v8      w=3.5  l=11   ad=1.015 as=1.015 pd=7.58  ps=7.58  ; as xmain_in1
xmain_out2  src_out gate VDDA VDDA  sky130_fd_pr__pfet_01v8      w=3.5  l=11   ad=1.015 as=1.015 pd=7.58  ps=7.58  ; as xmain_in1
xmain_in2   src_in  gate VDDA VDDA  sky130_fd_pr__pfet_01v8      w=3.5  l=11   ad=1.015 as=1.015 pd=7.58  ps=7.58  ; as xmain_in1
xmain_in3   src_in  gate VDDA VDDA  sky130_fd_pr__pfet_01v8      w=3.5  l=11   ad=1.015 as=1.015 pd=7.58  ps=7.58  ; as xmain_in1
xmain_out3  src_out gate VDDA VDDA  sky130_fd_pr__pfet_01v8      w=3.5  l=11   ad=1.015 as=1.015 pd=7.58  ps=7.58  ; as xmain_in1
xmain_out4  src_out gate VDDA VDDA  sky130_fd_pr__pfet_01v8      w=3.5  l=11   ad=1.015 as=1.015 pd=7.58  ps=7.58  ; as xmain_in1
xmain_in4   src_in  gate VDDA VDDA  sky130_fd_pr__pfet_01v8      w=3.5  l=11   ad=1.015 as=1.015 pd=7.58  ps=7.58  ; as xmain_in1

* cascodes, same order
* The cascode gates share the main gate node. Their VSG sits about
* 0.28 V below the main VSG at ss_cold, which sets the main VSD, and
* this tracks the real 3 uA where a bias from IBF would not. Each
* cascode sits in its own well tied to its source.
xcas_in1    IN    gate  src_in  src_in  sky130_fd_pr__pfet_01v8  w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 ; wide and short, keeps main VSD above 0.25 V
xcas_out1   OUT   gate  src_out src_out sky130_fd_pr__pfet_01v8  w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 ; as xcas_in1
xcas_out2   OUT   gate  src_out src_out sky130_fd_pr__pfet_01v8  w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 ; as xcas_in1
xcas_in2    IN    gate  src_in  src_in  sky130_fd_pr__pfet_01v8  w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 ; as xcas_in1
xcas_in3    IN    gate  src_in  src_in  sky130_fd_pr__pfet_01v8  w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 ; as xcas_in1
xcas_out3   OUT   gate  src_out src_out sky130_fd_pr__pfet_01v8  w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 ; as xcas_in1
xcas_out4   OUT   gate  src_out src_out sky130_fd_pr__pfet_01v8  w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 ; as xcas_in1
xcas_in4    IN    gate  src_in  src_in  sky130_fd_pr__pfet_01v8  w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 ; as xcas_in1

* follower loop compensation
* IN is the dominant pole and the mirror gate (about 2 pF) the second.
* The capacitor returns to VDDA, not VSS, so that IN and the gate move
* with a supply step and the main VSG stays where it was.
xcomp       IN    VDDA  sky130_fd_pr__cap_mim_m3_1  w=48 l=48  ; 4.6 pF, 66 deg margin at ss_cold

.ends vasgate_mirror_open

* ------------------------------------------------------------------
* Mirror
* ------------------------------------------------------------------

.subckt vasgate_mirror VDDA VSS EN IN OUT IBF
xloop VDDA VSS EN IN IN OUT IBF vasgate_mirror_open
.ends vasgate_mirror
