.. ------------------------------------------------------------------
.. failures.rst  design failures met on the first cut
.. ------------------------------------------------------------------

==========================
vasgate design failures
==========================

Each note gives what failed, its cause and the fix. The runs named are
``signoff sim`` runs of the bench given, at the corner given.

1 Sequencer state lost in ngspice
=================================

The sequencer netlist in kit cells left SLEEP for no state at all (all five
one-hot flip-flops low) on the first request, in the channel bench at tt.
The same netlist passed its gate-level run in Icarus. At ngspice's default
truncation and relative tolerances, the step across a clock edge is too
coarse for the flip-flops' internal nodes, and one flip-flop misses its D.
A toggle flip-flop alone works, so the fault shows only where several
flip-flops capture at once. The decks that simulate the sequencer (channel,
supply) run at ``reltol=3e-5``, which matched the RTL sequence over a 62 us
run with single and continuous conversions. ``trtol=1`` alone was not
enough. The cost is about 2.7 s of CPU per microsecond of the sequencer.

2 Offset bench too slow with the sequencer
==========================================

At that tolerance a 30-sample offset run through the sequencer would take
most of the CI time. The offset deck drives the enable and switch controls
from bench sources through the same kit buffers (sky130_fd_sc_hd__buf_2)
that drive them in the sequencer netlist, with the phase times of
continuous mode, and runs at the default tolerance.

3 Short REQ low pulse left an old result valid
==============================================

A REQ low pulse shorter than a clock period could fall between two samples
of the synchroniser, so the sequencer stayed in HOLD and VALID came back
high over the old result. A low REQ now clears the first synchroniser
stage asynchronously, so a pulse of any width reaches the state machine as
a low cycle, ends the hold, and the next rising edge starts a conversion.
VALID is also gated by the raw REQ, so it drops at once. As a side effect
a REQ that is already high when RST_N is released starts a conversion.

4 Floating divider gave a false operating point
===============================================

In sleep the VD/VCM divider is open at its top. With no current in it, the
initial operating point of the channel bench found a solution with the
res_xhigh_po chain at several hundred volts and 1.7 mA from VDDA, because
the kit's resistor model has a voltage coefficient that turns its body
resistance negative above a few hundred volts. In sleep an nfet_01v8 now
holds the top of the chain at VSS, which removed the false solution in
the project's benches; ngspice can still find it at ff, 1.62 V and 125 C.
An operating point of the channel deck at tt, run by hand outside the
benches, then gave the divider at VSS and 0.15 nA from VDDA, and the
supply bench in the sign-off run of commit 1c3cccb read 0.0078 uA of
sleep current at ff_hot.

5 Drain OTA bias slow to start
==============================

vasgate_ota_p generates its NMOS cascode bias with two stacked nfet_01v8
diodes of L 16 um at a few tens of nanoamps. Their gate capacitance takes
6 to 7 us to charge after EN, so the drain loops close late. This was seen
in a transient of the core, and the channel bench showed its effect: at
ss_cold the first conversion was not settled and wake_us was 18.4 us
(conversion 2), against 10.4 us at tt and ff_hot. Note 6 gives the
repair on the schematic, and note 11 the one that the extracted core
needed.

6 First conversion wrong after a wake
=====================================

At ss_cold the first single-mode conversion from cold read 138 mV (25% of
span) above the settled result. Integration began 5 us after EN, while the
drain loops were still closing: the sensor currents start to flow about
3.5 us after EN (bias start-up and the cascode bias of note 5), then the
loops slew and ring for about 4 us more. Two changes mend it. The load
gate of each drain OTA (dp) is held at VSS in sleep instead of VDDA, so
the loads are fully on at wake and the output can lift the cascode gate as
soon as the PMOS cascode bias lets go, which saved about 3 us at ss_cold.
WAKE was then lengthened from 4 to 10 cycles of the 2 MHz clock, with a
4-bit counter, so the reset switch opens 8 us after EN.

The length was chosen from channel runs at ss_cold (``signoff sim``, run
folders not kept) with the reset switch opening 5, 6, 7 and 8 us after EN.
The first conversion then read +148 mV, -13 mV, +0.9 mV and 0 mV against
the settled one. The 7 us setting left too little margin, so 8 us was
taken, and the schematic then met the row at every corner with REQ to the
first VALID at 14.4 us. The extracted core needed more (note 11).

7 VALID before the output had settled
=====================================

VALID rose at the start of HOLD, while the output buffer still lagged the
ramp that had just stopped (15.9 mV short at ss_cold). The reset switch
then closed half a cycle later and its step coupled into the hold node.
VALID now rises two cycles into HOLD, after the reset step, and the
channel bench compares VOUT at that edge with its value at the end of the
hold.

8 Stale VALID after a short REQ low pulse
=========================================

The repair of note 3 still left a case open. A REQ low pulse in HOLD
dropped VALID through the REQ gate, but the registered VALID was cleared
only when the state machine saw the low REQ, so VALID came back high over
the old result for up to a clock period. A low REQ now clears the
registered VALID asynchronously and sets a flag that only SLEEP clears,
and VALID is set only where that flag is clear, so it stays low until a
conversion started after the pulse has been held. The Icarus test of REQ
pulses fails 341 of its 345 cases on the sequencer before this repair
(commit e20db55) and passes all of them after it.

9 Stop in an integration pulled SUM below VSS
=============================================

When REQ fell in an integration at 500 kPa, EN fell with the reset switch
open, the integrator output was clamped to VSS while Cint still held the
ramp, and SUM was driven to -0.333 V at ff_hot. A sleep reset switch
(nfet_01v8_lvt, W 1.5 um, L 0.15 um, gated by the inverse of EN) now
shorts Cint whenever EN is low. With the amplifier's output clamp as it
was (nfet_01v8, W 1 um, L 0.5 um) the clamp still won the race, and the
stop bench read -67 mV at tt, -87 mV at ss_cold and -40 mV at ff_hot. The
clamp is now W 0.42 um, L 4 um, so Cint is shorted before the output
falls, and the same bench read -2.5 mV, -3.0 mV and -0.9 mV. These were
``signoff sim`` runs of the stop bench during the repair, not kept. The
sign-off run judges the row again at every corner.

10 Supply step in an integration
================================

A 10 mV VDDA step halfway through an integration at 500 kPa moved that
result by -5.4 mV at tt. Three attempts were made, each judged on the
supply_step bench at tt, ss_cold and ff_hot (``signoff sim`` runs during
the repair, not kept).

1. The mirror follower's compensation capacitor was returned to VDDA
   instead of VSS, so the mirror gate follows a supply step at once. The
   error fell to -1.38 mV at tt, -1.48 mV at ss_cold and -1.17 mV at
   ff_hot, still outside 1 mV.
2. Capacitors from the drain cascode gates to VDDA were tried on top and
   gained only 0.09 mV, so they were not kept.
3. The rest came from VD and VCM, which are taps of a VDDA divider but
   were decoupled to VSS alone, so they lagged a VDDA step by about
   0.9 us. Each decoupling capacitor is now split between VDDA and VSS in
   the divider's ratio, so both taps move at once. The error became
   -0.76 mV at tt, -0.83 mV at ss_cold and -0.61 mV at ff_hot.

11 Drain loops slow to wake on the extracted core
=================================================

With the core drawn and extracted, the channel at ss_cold failed its
first conversion again (4.3% of span, with wake_us at 30.9 us from
conversion 2), while tt still passed. A probe run of the first conversion
showed that the PMOS cascode bias cp of each drain OTA was the slow node.
In sleep cp is held at VDDA, so that the cascodes block the loads, and at
wake only xsinkc pulled it down, with about 60 nA into the gate of the
L 20 um self-cascode top and some 82 fF of wiring. cp reached its level
about 7 us after EN, and only then could the OTA output slew the cascode
gate up. The drain loops settled 11 to 12 us after EN, after the reset
switch had opened.

Two changes mend it. The cp replica now runs at four times the current
with a quarter of its gate area: xsinkc is one sink unit (W 2 um,
L 16 um), the self-cascode top is L 5 um instead of 20 um, and xdiop is
four times wider, so the current densities and so the level of cp are
kept. The OTA's gain rose from 77.4 to 80.9 dB at ss_cold, its phase
margin from 65.9 to 68.8 degrees, and its current by 0.12 to 0.31 uA. cp
then settles within 4 us of EN. The cascode gate still has to slew about
0.5 V on its 2 pF at some 0.4 uA, so WAKE was lengthened again, to 14
cycles, and the reset switch opens 10 us after EN.

The count was chosen from two channel runs at ss_cold on a copy of the
extracted netlist with the three devices resized by hand (``signoff sim``
runs, folders not kept). With 14 cycles the first conversion read 0.058%
of span from the settled one and wake_us was 16.4 us; with 16 cycles it
read 0.045% and 17.4 us. A shorter run of the same copy with the 10
cycles of note 6 held its first result 51 mV below the settled result of
the schematic. 14 cycles were taken. REQ to the first VALID is 16.4 us, above the
12 us that was aimed for. A shorter wake needs the cascode gate to start
near its working level, which a precharge from a reference that exists in
sleep could give; none is built.

12 Held output droop at 1.62 V and 125 C
========================================

The range crossings (``make crossings`` on c69cdf2) missed the hold droop
row at two of them: 60.821 mV at ff_hot_lv and 5.049 mV at ss_hot_lv,
against at most 5 mV over 20 us from 1.4 V. At 1.62 V the gate of the
sample switch's pfet sits only 0.22 V above a 1.4 V hold, and at L 0.15
that leaves 3.25 nA of subthreshold current into the integrator, which is
reset to VCM in HOLD. At ss_hot_lv the junctions of the nfet switch and
its dummy added most of the rest.

Three sizings were run on the sample-and-hold benches alone (sh_hold at
ff_hot_lv and ss_hot_lv from the crossings configuration, sh_switch and
sh_hold at tt, ss_cold and ff_hot, on a copy of the tree):

1. pfet and its dummy at L 0.3 with twice the width (W 24 and 20), Chold
   1 pF. The droop at ff_hot_lv fell to 5.03 mV, but the least switch
   conductance at ss_cold fell from 81.9 to 25.5 uS, against at least
   50, and the droop at ff_hot rose to 5.00 mV.
2. pfet at L 0.2, W 16, dummy W 13.3, Chold 1 pF. Droops 4.31, 4.74 and
   4.26 mV at ff_hot_lv, ss_hot_lv and ff_hot, but 49.1 uS at ss_cold.
   The pfet at L 0.15 had carried about a third of the conductance at
   0.91 V, where the nfet is weakest. A wider nfet (W 7, 8) bought the
   conductance back at the price of junction leakage, and ss_hot_lv went
   over 5 mV again.
3. Taken: the nfet switch and its dummy at L 0.35 (W 6 and 3), the pfet
   at L 0.2 (W 16, dummy W 14.3) and Chold 1.5 pF. The kit's
   nfet_01v8_lvt has a lower threshold at L 0.35 than at L 0.15, so the
   longer nfet conducts 74 uS at 0.95 V at ss_cold with the same
   junction area. The droop is 2.95 mV at ff_hot_lv, 3.26 mV at
   ss_hot_lv and at most 3.65 mV (ff_hot_px) over every crossing, and the
   pedestal at VCM stays within 1.1 mV. The sample-and-hold benches were
   run at all ten crossings with this sizing.

The larger Chold takes 0.2 uA from the integrator at full scale, against
0.13 uA before, and the model's fit of the SUM shift follows it.

13 Readings that fold back beyond the range
===========================================

Held-out whole-channel runs with the pressure stepped in SETTLE read 1.197,
1.358, 1.387, 1.127 and 1.032 V at 500, 600, 700, 800 and 1000 kPa at
ss_cold, so 1000 kPa read like about 350 kPa, and the first reading back at
500 kPa after 1000 kPa was 36.7 mV low. The over-range bench (``overrange``)
repeated this on the unchanged circuit, with a least step of -183 mV at tt
and -264 mV at ss_cold and a recovery error of 10.9% and 11.6% of span.

The cause lies in the integrator amplifier, not in the drain loops. Its
folded cascode can source about 3 IB into OUT, because the tail carries
five units and each folding source four. Near that current the INP-side
input device takes the whole tail, the folding node (FOLD) falls by most
of a volt and the INM-side device cuts off, so the loop gain is gone and
SUM falls below VCM by 0.1 to 0.2 V. The reading is SUM plus the charge on
Cint, and SUM falls faster than the charge grows, so it folds back. Further
on SUM is pulled to the compliance of the mirror output, the sensing
cascode leaves saturation, the drain OTA winds its cascode gate up, and
that gate slews back slower than SETTLE. The drain loops are a consequence.

Three repairs were run on the over-range bench, on copies of the tree:

1. A catcher diode on FOLD (W 5, L 1) mirrored ten times into SUM. tt rose
   by 19 mV a step and ss_cold still fell by 51.6 mV, with a recovery
   error of 0.36%.
2. A catcher of W 10, L 0.5 mirrored eight times into SUM. The least step
   at ss_cold was -10.8 mV. Sixteen times into SUM gave -3.2 mV, and the
   mirror without its diode -8.3 mV, so more current into SUM alone did
   not close the gap.
3. Taken: the same catcher mirrored eight times into SUM and four times
   into OUT (xcatch, xboost and xboosto in vasgate_integ). In range FOLD
   sits about one VSD below VDDA, under the pfet threshold, so the boost
   is meant to stay off there. A sleep clamp on FOLD (xofffd) keeps the
   three devices off with EN low.

With the taken repair the readings at 500 to 1000 kPa are 1.197, 1.358,
1.472, 1.533 and 1.573 V at ss_cold (least step 39.6 mV, recovery error
0.154% of span, run or_ss_cold on commit ffcfde7) and 1.239, 1.376, 1.538, 1.732 and 1.933 V
at ff_hot (least step 136.6 mV, run or_ff_hot on commit ffcfde7). The integrator's phase margin
at 500 kPa in reset fell from 75.6 to 69.3 deg at ss_cold (run
loop_ss_cold on commit ffcfde7), 14.3 deg above the limit. Its cause was not analysed. The planted fault
overrange_catcher_width draws the catcher at the boost's width and brings
the fold-back back (-209 mV at ss_cold, run fd_ss_cold on a copy of commit
ffcfde7 with the patch applied).

14 A model that reached its ceiling too early beyond the range
==============================================================

The first model beyond the range carried the SUM shift past the cubic fit
along a fitted line, and clipped the integrator and the buffer hard at
their ceilings. At tt it read 1.764 V at 800 kPa against 1.724 V from the
transistors, 40.3 mV high (run m1_tt below). The transistor outputs bend well before their ceilings: near the top the
integrator amplifier loses gain and SUM falls, and the buffer compresses
in the same way. The block run past full scale shows it, with the
integrator output 18 mV short of its ramp at 1.71 V, 86 mV under a
ceiling of 1.796 V.

Three forms of the ceiling were tried at tt. The runs named here are
model bench runs at tt of commit 34aef10, which holds the third form, the
first two with the form changed in the fit and the model. Their reference
beyond the range is the block run with both arrays (beyond.sp).

1. Hard clips, the fitted widths held at 0: 40.3 mV high at 800 kPa, 8.1%
   of span (run m1_tt).
2. An exponential approach over the last knee volts, with slope 1 at the
   knee, the form of commit 738dc23: 13.7 mV high at 800 kPa, 2.76% of
   span (run m2_tt). The output follows the ramp exactly up to the knee
   and bends too late.
3. Taken: the smooth minimum of the ramp and the ceiling,
   high - knee ln(1 + exp((high - v) / knee)), whose departure from the
   ramp grows as exp(-(high - v) / knee): 5.8 mV high at 800 kPa, 1.18% of
   span, and 2.0 mV low at 1000 kPa (run m3_tt).

At ss_cold the same model read 68.9 mV high at 700 kPa, 12.5% of span (run
m3_ss_cold of commit 34aef10). There the ramps past full scale are slower
than the difference current allows: Cint took 1.84 uA of 2.0 uA and 2.51 uA of
4.0 uA, because the amplifier and its catcher run out of output current
and the sensing cascode leaves saturation. The current that Cint takes was
then made to bend towards a fitted limit above the range. The worst
errors became 18.8 mV high at 800 kPa at ss_cold (3.42% of span), 12.6 mV
low at 800 kPa at tt (2.53%) and 4.3 mV low at ff_hot (0.96%), in the
sign-off run of commit 991cee4. At tt the bend costs 6.8 mV against the
model without it; the bend and the soft ceiling are fitted
apart, and no joint fit was tried. The row model_overrange judges tt
alone, as model_span does.

A top-level reference run on to 1000 kPa and back, with the tight
tolerance that the sequencer's flip-flops need, took 26 min at tt and,
on a loaded machine, did not finish within the bench's 30 min in a
second run. Neither run folder was kept and neither run was repeated. The
reference beyond the range is now a run of the analog blocks with both
arrays at the default tolerance, which took 21 s and read 1.7237 V at
800 kPa (run m3_tt) where the first of those top-level runs read 1.7235 V.

15 Divider overflow in the first step of the operating point
============================================================

The range crossings (``make crossings`` on e27a855) gave no figure from
the channel, first_cold and first_sleep benches at ss_hot_lv. In its first
Newton solution of the operating point ngspice stopped with "Error:
3.87305e+303, 2 out of range for ^" in the body of the divider's lower
res_xhigh_po (xbias.xrbot), and then found the point by gmin stepping.
Sign-off counts any ngspice error line as a failed run.

The point itself is the sleep state. EN is low, xofftop holds the top of
the divider at VSS, and every node of the chain lies within 0.1 uV of VSS.
The fault lies in the first step towards it. Every MOSFET is then
evaluated at the simulator's starting bias, so the sequencer's EN output
lands far outside the rails. The divider top is the output of an inverter
(xdivsw and xofftop) driven by the enable inverter, and its only load is
the 1.8 MOhm chain. A probe read 159 V on EN and
31.4 kV on the top after the first step at ss_hot_lv. ngspice limits the
step of every MOSFET terminal voltage but not that of a resistor body. The
body's resistance falls with the voltage across it and reaches zero near
360 V in xrbot, and beyond that its current reverses and its incremental
conductance falls towards zero. The chain then has no path to VSS, the
matrix is singular at VD, and the next step overflows the square term of
the model.

The other crossings passed by margin alone. The same probe put the top at
1.0 kV in the first steps at ff_hot and at both ff_hot rtc crossings, and
at 1.96 kV at ff_hot_lv. With mismatch drawn, the channel benches and the
supply bench failed in the same way at ff_hot_lv.

Every bench that starts the channel in sleep now sets the divider top, VCM
and VD to VSS with a .nodeset. These are the channel, first_cold,
first_sleep, first_fast, supply, overrange, stop, supply_step and offset
benches. ngspice holds those nodes only until the first solution has
converged, so the operating point does not move (by at most 0.2 mV on any
node in the runs below). With the .nodeset the probe kept the top below
3 V through the whole first solution at ss_hot_lv. A .nodeset on VD and
VCM alone was not enough, because the error moved to the upper segment
xrtop4.

The runs are listed in the following table. They were made on commit
ffcfde7, the runs after the fix with the .nodeset lines of commit c5b429a
added. The short runs cut every bench
to 20 ns in a copy of the crossings configuration, at the three sign-off
corners and the ten crossings, each also with two mismatch samples, and
again at the sign-off corners in a copy of the sign-off configuration.
The full first_cold run at ss_hot_lv read a first-conversion error of
0.072% of span and a VALID step of 0.105% of span.

==================================  ==========================================================  ===================================
Run folder                          Runs                                                        Error lines
==================================  ==========================================================  ===================================
build/runs/c7_debug                 channel at ss_hot_lv, operating point only, with probes     the fault, and the probes' own
build/runs/c7_before                338 short runs before the fix                               17 runs, at ss_hot_lv and ff_hot_lv
build/runs/c7_after                 338 short runs with the .nodeset                            none
build/runs/c7_after_signoff         78 short runs with the .nodeset, sign-off configuration     none
build/runs/c7_first_cold_ss_hot_lv  first_cold in full at ss_hot_lv with the .nodeset           none
==================================  ==========================================================  ===================================

16 A planted settling fault that stopped the bench instead of failing it
=========================================================================

The first form of the planted fault bias_vd_filter_tap put a 6.3 pF
reservoir on VD behind a 3 MOhm res_xhigh_po, a time constant near 20 us.
In the channel deck its conversions 4 and 5 still differed by 0.165% of
span at tt (0.145% at ss_cold, 0.184% at ff_hot), so the bench stopped
with "conversions 4 and 5 differ by 0.165% of span, so the output has not
settled" and gave no wake figure. Sign-off's fault check needs an item of
the named row to go from pass to fail, and a run that gives no value is
an error, not a fail, so the check failed in ``.ci/run`` on a fresh clone
of commit ad670d1: "no item of spec:wake went from pass to fail".

The fault now has a shorter tail, 3.7 pF behind 2.8 MOhm (near 11 us):
conversions 4 and 5 agree within 0.1% of span, and the wake is taken at
conversion 2, 24.4 us, at tt and ff_hot. The tail had to stay small
enough that the split decks of ffcfde7 still pass it, because those
judged conversion 1 against conversion 2; their tightest case is the
first_fast deck at ff_hot, where conversions 1 and 2 of the new record
differ by 0.90% of span against the old 1%. The tuning runs are kept in
build/fx on the working tree of commit 8f28a0c with the patch applied.
