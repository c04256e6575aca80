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
holds the top of the chain at VSS, which leaves only the true solution.
An operating point of the channel deck at tt, run by hand outside the
benches, then gave the divider at VSS and 0.15 nA from VDDA, and the
supply bench in the sign-off run of commit 1c3cccb read 0.0078 uA of
sleep current at ff_hot.

5 Drain OTA bias slow to start
==============================

vasgate_ota_p generates its NMOS cascode bias with two stacked nfet_01v8
diodes of L 16 um at a few tens of nanoamps. Their gate capacitance takes
6 to 7 us to charge after EN, so the drain loops close late. This was seen
in a transient of the core, and the channel bench shows its effect: at
ss_cold the first conversion is not settled and wake_us is 18.4 us
(conversion 2), against 10.4 us at tt and ff_hot. The row is met, with
little margin. Not yet mended: a faster start of that bias (a short
precharge of the cascode gate from EN, or a shorter diode at more current)
belongs to the closing of the corners.
