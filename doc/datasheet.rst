.. ------------------------------------------------------------------
.. datasheet.rst  vasgate read-out macro datasheet
.. ------------------------------------------------------------------

=======================
vasgate datasheet
=======================

1 Design
========

vasgate reads a suspended-gate FET pressure sensor by pedestal subtraction.
The sensing array and an unreleased reference array of the same geometry
(sixteen cells of W 8 um, L 0.35 um each) sit outside the macro at the same
gate bias. Each array drain is held at VD by a regulated cascode: a
folded-cascode OTA with a pfet_01v8 input pair compares the drain with VD
and drives the gate of an nfet_01v8_lvt cascode. The reference current
enters a cascoded pfet_01v8 mirror whose gates are driven from its input
by an nfet_01v8_lvt source follower, and the mirror output sources the
same current into the sum node. Only the difference current leaves the sum
node, into the virtual ground of a switched integrator at VCM. After
exactly eight clock cycles the integrator output is sampled onto Chold
(1.5 pF) and buffered to VOUT.

    VOUT = VCM + (Is - Ir) Tint / Cint

With Tint = 4 us and Cint = 9.06 pF, the full-scale difference current of
1.2 uA gives 0.53 V, less about 6% that the integrator amplifier needs at
its input to deliver the current (section 9). VD (0.14 VDDA) and VCM
(0.40 VDDA) come from one res_xhigh_po divider that is open in sleep. A
SystemVerilog sequencer, synthesised into sky130_fd_sc_hd cells, runs the
phases from the system clock.

2 Pins
======

The pins of the top level (spice/vasgate.spice) are listed below.

=========  =========  ====================================================================
Pin        Direction  Description
=========  =========  ====================================================================
VDDA, VSS  supply     analog supply, 1.62 to 1.98 V, and ground
VDDD       supply     sequencer supply, same level as VDDA
CLK        input      system clock, 2 MHz nominal, 1.8 to 2.2 MHz (span row met at 2 MHz)
RST_N      input      asynchronous sequencer reset, active low
REQ        input      a rising edge starts a conversion
CONT       input      high selects continuous conversions
DS, DR     analog     sensing and reference array drains
VOUT       output     held output, 2 pF load
VALID      output     high while VOUT holds a finished conversion
=========  =========  ====================================================================

3 Operation
===========

3.1 Sequence
------------

A rising edge of REQ, synchronised to CLK, starts a conversion. The phases
are given in the following table, in cycles of a 2 MHz clock.

==========  ======  ==========================================================
Phase       Cycles  Action
==========  ======  ==========================================================
SLEEP       -       all analog off, divider open, switches open, Cint shorted
WAKE        14      bias and OTAs start, reset switch closed
SETTLE      6       drain loops settle, reset closed, sample closed for the
                    last 3 cycles
INTEGRATE   8       reset open, sample closed; Tint is exactly these 8 cycles
HOLD        2 or    sample open; the reset switch closes one cycle into HOLD,
            more    after Chold is isolated, and VALID rises one cycle later
==========  ======  ==========================================================

The timing of a single-mode conversion is drawn below, one character a
clock cycle, with cycle 0 at the rise of EN. The state row reads S for
SLEEP, W for WAKE, T for SETTLE, I for INTEGRATE and H for HOLD.

::

    state    SSSWWWWWWWWWWWWWWTTTTTTIIIIIIIIHHHHHHHHSS
    cycle       |    .    |    .    |    .    |    .
    REQ      _#####################################___
    EN       ___####################################__
    RESET    ___####################_________#######__
    SAMPLE   ____________________###########__________
    SAMPLE_N ####################___________##########
    VALID    _________________________________#####___

EN rises on the second or third clock edge after REQ, so the first VALID
comes 16.0 to 16.5 us after the REQ edge, depending on the phase of REQ
against CLK. The reset switch opens 10 us after EN, once the bias, the
drain loops and the mirror have settled, so the first conversion after a
wake is a settled one at every corner (row first_conversion).

3.2 Modes
---------

In single mode (CONT low) the output is held while REQ stays high, and the
macro sleeps when REQ falls. Every single-mode reading is a first
conversion after a wake. In continuous mode HOLD lasts two cycles and is
followed by SETTLE, so a conversion is finished every 8 us, and VALID stays
high from two cycles into HOLD until the sample switch closes again,
1.5 us later.

VALID falls with REQ. A low level on REQ of any width clears the first
synchroniser stage and the registered VALID at once, and VALID stays low
until a conversion that started after that low level has been held, so no
old result is ever shown as valid. A REQ that is high when RST_N is
released starts a conversion. If REQ falls during a conversion, the macro
goes to sleep on the next clock edge and Cint is shorted while EN is low,
so every node stays inside the rails (row stop_in_integration).

3.3 Hold time
-------------

The held output droops by the leakage of the hold node. The hold is
specified for 20 us from the rise of VALID, over which the droop is at
most 2.92 mV at ff_hot in the sign-off run and 3.65 mV at the worst range crossing (ff_hot_px) (row hold_droop, from 1.4 V). That is about 2.8 kPa at
1.06 mV/kPa. Over the 1 us HOLD of continuous mode it is below 0.2 mV. A
host that reads VOUT later than 20 us after VALID accepts a droop that
grows in proportion, about 0.15 mV/us at ff_hot.

3.4 Clock
---------

The clock may run from 1.8 to 2.2 MHz, 2 MHz ±10%, as on-chip RC
oscillators do. Every phase is a count of clock cycles, so the reading
scales with the clock period: Tint is eight periods, and the span is
proportional to Tint,

    VOUT - VCM = (Is - Ir) x 8 / (fCLK Cint)

At 2.2 MHz the span is close to 2/2.2 of its value at 2 MHz (449.0 mV
against 496.7 mV at tt, from the first_fast and channel benches of the
sign-off run of section 4). The span row (at least 400 mV) is met at
2 MHz. At 2.2 MHz it is not: at -40 C and 1.62 V with high MIM
capacitance the span falls below 400 mV. At 1.8 MHz the span is 2/1.8 of
its value at 2 MHz, about 552 mV at tt and 610 mV at ss_cold. The 500 kPa
reading then stays at least 0.3 V under the output ceiling at every corner
(computed from the spans and the model's output window, not run).
A host that converts the reading to pressure must use the clock of the
conversion, or trim at it. WAKE and SETTLE shrink with a fast clock, so
the first conversion after a wake is judged at 2.2 MHz too (row
first_conversion_fast, from cold in single mode): 0.271% of span at most,
at ss_cold, against 0.051% there and 0.069% at worst (ff_hot) at 2 MHz. REQ to the first VALID scales with the period as well,
32 to 33 periods: 14.5 to 15.0 us at 2.2 MHz and 17.8 to 18.3 us at
1.8 MHz, within the 20 us of the wake row (by the count of periods; the
wake row itself is judged at 2 MHz).

3.5 Beyond the range
--------------------

Above 500 kPa the reading goes on rising with the pressure until it meets
the output ceiling, VDDA less about 34 mV, and stays there up to
1000 kPa. At 1500 kPa the reading falls back below the ceiling, though it
stays above the 500 kPa reading, and the first reading after the pressure
returns into the range reads low, far outside the 1% of span of the
first-conversion rows; the second reading is right. A host discards the
first reading that follows an over-range reading. A host that has the reading of its
part at 500 kPa reads any VOUT above it as over-range. The readings at 500, 600, 700, 800 and
1000 kPa, in continuous mode with the pressure stepped between
conversions and in single mode, rise by at least 38.6 mV a step at tt,
39.6 mV at ss_cold and 136.6 mV at ff_hot (row overrange_monotonic), and
by 11.6 mV at the worst range crossing (ss_hot_lv). The first reading after the pressure
comes back from 800 or 1000 kPa into the range is within 0.154% of span
of the settled one, at ss_cold (row overrange_recovery). Both hold because the
integrator amplifier carries an over-range catcher that adds output
current once its own runs out (design failures, note 13); without it,
1000 kPa read like 350 kPa at ss_cold.

4 Results
=========

Every figure in this section comes from the sign-off run of commit 7ed7e02
(``.ci/run`` in a fresh clone, next to a copy of the shared documents, with
an empty HOME), unless another run is named. Both configurations ended
SIGNOFF PASS, and build and sign-off took 933 s on 8 cores. The corners are tt at
1.8 V and 27 C; ss_cold at 1.62 V, -40 C, high resistance and low
capacitance; ff_hot at 1.98 V, 125 C, low resistance and high capacitance.
The core is simulated from its extracted layout (capacitance only), and the
bias, integrator and sample-and-hold from the schematic with junction areas
and estimated wire loads between blocks.

The following table gives the worst figure of each row, where it occurs,
its distance from the limit and the netlist or model that gave it. The
first twenty rows are the specification's and the lock's, the rest the
project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - Output span, 0 to 500 kPa
     - at least 400 mV
     - 449.7 mV
     - ff_hot
     - 49.67 mV
     - core extracted, rest schematic
   * - Output ramp slope lost in the last quarter of integration at 500 kPa
     - at most 3 %
     - 0.102 %
     - ss_cold
     - 2.898 %
     - core extracted, rest schematic
   * - Output at 250 kPa against the sensor difference current, typical
     - at most 2 %
     - 0.2144 %
     - tt
     - 1.786 %
     - core extracted, rest schematic
   * - Output at 250 kPa against the sensor difference current
     - at most 2 %
     - 0.6759 %
     - ss_cold
     - 1.324 %
     - core extracted, rest schematic
   * - Wake-up, REQ to the VALID of the first conversion within 1% of span
     - at most 20 us
     - 16.4 us
     - ss_cold
     - 3.598 us
     - core extracted, rest schematic
   * - Zero-pressure offset before trim at the pins, against 0.40 VDDA, mean and 3 sigma of 30 samples
     - within ±40 kPa
     - -24.03 kPa
     - tt
     - 15.97 kPa
     - core extracted, rest schematic
   * - Drain-regulation loop phase margin
     - at least 55 deg
     - 63.47 deg
     - ss_cold
     - 8.468 deg
     - core extracted, rest schematic
   * - Integrator amplifier phase margin, 0 and 500 kPa, reset and integrating
     - at least 55 deg
     - 69.3 deg
     - ss_cold
     - 14.3 deg
     - core extracted, rest schematic
   * - Output buffer phase margin
     - at least 55 deg
     - 78.39 deg
     - ff_hot
     - 23.39 deg
     - core extracted, rest schematic
   * - Bias start-up from zero current
     - at most 5 us
     - 2.67 us
     - ss_cold
     - 2.33 us
     - schematic (bias only)
   * - Active supply current, sensor currents included
     - at most 35 uA
     - 28.88 uA
     - tt
     - 6.117 uA
     - core extracted, rest schematic
   * - Power-down current, sequencer excluded
     - at most 1 uA
     - 0.008726 uA
     - ff_hot
     - 0.9913 uA
     - core extracted, rest schematic
   * - Model span against transistors
     - at most 3 %
     - 0.0067 %
     - tt
     - 2.993 %
     - model against the top level, core extracted
   * - Sequencer self-checking bench
     - 0 failures
     - 0
     - logic
     -
     - RTL and gate netlist in Icarus
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     - logic
     -
     - RTL and gate netlist in Icarus
   * - Sequencer routing and DRC violations
     - 0
     - 0
     - flow
     -
     - stock flow, sky0hd
   * - Sequencer worst setup slack, 5% derate
     - at least 0 ns
     - 2.829 ns
     - slow
     - 2.829 ns
     - stock flow, routed
   * - Sequencer worst hold slack, 5% derate
     - at least 0 ns
     - 0.1079 ns
     - fast
     - 0.1079 ns
     - stock flow, routed
   * - Input-referred noise, rms (stretch)
     - at most 1 kPa
     - 0.3154 kPa
     - ff_hot
     - 0.6846 kPa
     - .noise estimate with poly resistor noise added by hand, core extracted, rest schematic
   * - Read-out nonlinearity (stretch)
     - at most 1 %
     - 0.2507 %
     - ss_cold
     - 0.7493 %
     - model
   * - Subtracting mirror systematic error
     - within ±0.2 %
     - 0.008038 %
     - tt
     - 0.192 %
     - core extracted
   * - Mirror follower loop phase margin
     - at least 55 deg
     - 66.34 deg
     - ss_cold
     - 11.34 deg
     - schematic mirror (the bench breaks the loop in its own copy)
   * - Sample switch least conductance over 0.6 to 1.4 V
     - at least 50 uS
     - 74.08 uS
     - ss_cold
     - 24.08 uS
     - schematic (sample-and-hold only)
   * - Held output droop over a 20 us hold from 1.4 V
     - at most 5 mV
     - 2.918 mV
     - ff_hot
     - 2.082 mV
     - schematic (sample-and-hold only)
   * - First single-mode conversion from cold against the settled pair
     - at most 1 % of span
     - 0.06917 %
     - ff_hot
     - 0.9308 %
     - core extracted, rest schematic
   * - First conversion after a 1 us sleep against the settled pair before it
     - at most 1 % of span
     - 0.02207 %
     - ff_hot
     - 0.9779 %
     - core extracted, rest schematic
   * - First single-mode conversion from cold at a 2.2 MHz clock
     - at most 1 % of span
     - 0.2687 %
     - ss_cold
     - 0.7313 %
     - core extracted, rest schematic
   * - Output when VALID rises against the end of the hold, continuous
     - at most 0.2 % of span
     - 0.04385 %
     - ff_hot
     - 0.1562 %
     - core extracted, rest schematic
   * - The same, first single-mode conversion from cold
     - at most 0.2 % of span
     - 0.1019 %
     - ff_hot
     - 0.09806 %
     - core extracted, rest schematic
   * - The same, first conversion after a 1 us sleep
     - at most 0.2 % of span
     - 0.04383 %
     - ff_hot
     - 0.1562 %
     - core extracted, rest schematic
   * - Least step between readings at 500, 600, 700, 800 and 1000 kPa, both modes
     - at least 0 mV
     - 38.64 mV
     - tt
     - 38.64 mV
     - core extracted, rest schematic
   * - First reading back in range after 800 or 1000 kPa against the settled one
     - at most 1 % of span
     - 0.1536 %
     - ss_cold
     - 0.8464 %
     - core extracted, rest schematic
   * - Model beyond the range against the blocks with both arrays, 600 to 1000 kPa and back at 500 kPa
     - at most 3 % of span
     - 2.527 %
     - tt
     - 0.4731 %
     - model against the blocks, core extracted
   * - Least voltage on SUM, DS and DR after a stop in an integration
     - at least -0.1 V
     - -0.003227 V
     - ss_cold
     - 0.09677 V
     - core extracted, rest schematic
   * - Result error for a 10 mV VDDA step in an integration
     - within ±1 mV
     - -0.9385 mV
     - ss_cold
     - 0.0615 mV
     - core extracted, rest schematic

The range crossings beyond these three corners (ten pairings of process,
supply, temperature and passives) were run once outside CI by ``make
crossings`` on commit 8f28a0c, whose netlists and benches are those of
this datasheet, and are given in the crossings results document. Every
row was met at all ten crossings. The least margins are the first
conversion at ss_cold_rtc_combined (0.567% of span from the settled pair,
with the bias resistor 18% above its room-temperature value), the hold
droop at ff_hot_px (3.65 mV) and the least step beyond the range at
ss_hot_lv (11.6 mV).

The channel at tt is plotted below, from the channel deck at tt on
commit 8f28a0c (``make plots``, run folder build/plots of that run). It
shows the continuous conversions from a cold start, five at 500 kPa, two at
250 kPa and two at 0 kPa, with the pressure stepped 1.2 us into SETTLE.

.. image:: plots/channel_tt.png

5 Supply
========

The active supply current is 28.88 uA at 1.8 V, 27 C and tt, from VDDA and
VDDD together with both sensor currents, over the active window of a
single-mode conversion at 500 kPa. At ff_hot the same bench gives
42.89 uA. In sleep, with the sensor gate bias removed and the sequencer
excluded, VDDA draws 0.15 nA at tt and 8.7 nA at ff_hot. Every gate is
pulled to its off rail in sleep, and the divider is open.

VCM follows VDDA (VCM = 0.402 VDDA - 4.1 mV at tt, 0.404 VDDA - 6.6 mV at
ss_cold and 0.401 VDDA - 3.1 mV at ff_hot, from the model's block run of the
bias). The zero-pressure output is therefore ratiometric to VDDA, while the
span is set by Tint, Cint and the sensor currents and does not follow VDDA.
A reading must be referred to 0.40 VDDA, or the VDDA of the conversion
must be known. For a 10 mV step of VDDA halfway through an integration the
result moved by -0.69 to -0.94 mV against 0.40 VDDA over the three corners
(row supply_step). The output window reaches from about 0.27 V to VDDA
less 34 mV at tt.

6 Noise
=======

ngspice has no periodic noise analysis, so the input-referred noise is an
estimate. The channel is held in its integrating state by a noiseless
10 MOhm across Cint, the output noise density of .noise is referred to a
current at the sensing drain, and the density is weighted by the
integrator's window, a sinc squared of 4 us (noise bandwidth 125 kHz).

The kit's res_xhigh_po bodies are silent in .noise: the kit writes each
body as a resistor whose value is an expression of its own voltage, which
ngspice turns into a noiseless behavioural source. Their thermal noise,
4kT/R at the corner's temperature for every poly resistor of the bias and
the divider, is therefore added by hand. The noise bench finds each body's
transfer to the output with a unit current source across it, and the
resistance from its operating point, and sums the parts in power. The kT/C
noise of Chold (1.5 pF) and of Cint at reset is added at the corner's
temperature as well.

The parts are given in the following table, in kPa rms at the input, from
the sign-off run of commit 7ed7e02.

======================================  ========  ========  ========
Part                                    tt        ss_cold   ff_hot
======================================  ========  ========  ========
Devices, from .noise                    0.243     0.212     0.301
Poly resistors, added by hand           0.055     0.045     0.067
kT/C of Chold and Cint                  0.053     0.042     0.068
Total, in power                         0.255     0.221     0.315
======================================  ========  ========  ========

The sensor arrays are noiseless bench models, so their own noise is not in
these figures. Both arrays work in weak inversion, so each carries about
the full shot noise 2qI. Over the same 125 kHz the two arrays give
0.49 nA rms at 0 kPa (6.0 uA in all) and 0.54 nA at 500 kPa (7.2 uA),
0.20 to 0.22 kPa at 2.4 nA/kPa. This is a hand estimate and was not
simulated. Added in quadrature, the estimate at ff_hot is about 0.38 kPa.

7 Offset
========

The zero-pressure offset before trim was run as 30 mismatch samples with
fixed seeds at tt, one conversion at 0 kPa from a cold wake and one at
500 kPa each. The offset of a sample is read at the pins, as the host
reads it: its output at 0 kPa less 0.40 VDDA, the zero that this datasheet
gives the host, over its own span per 500 kPa. It thus holds the divider's
mismatch and VCM's systematic error as well as the channel's own offset.
The mean is -0.85 kPa and the sample standard deviation 7.73 kPa, so mean
and 3 sigma reach -24.03 kPa and 22.33 kPa, against ±40 kPa (sign-off run
of section 4). Read against the internal VCM instead, the same samples give
a mean of -0.23 kPa and a standard deviation of 6.21 kPa, so the divider's
mismatch and VCM's systematic error add about 4.6 kPa of sigma in power. The spread below is that of
the same sign-off run, read at the host's zero (``make plot-offset`` on the
run folder of that run, build/signoff/vasgate/spec/offset).

.. image:: plots/offset_tt.png

A one-point trim with the reference array is later work.

8 Model
=======

model/vasgate.sv is a real-number model of the channel for chip
simulation. It instantiates the sequencer RTL, so its VALID and switch
timing are those of the product, and it computes VOUT from the difference
current with the terms that the transistors show: the VCM line against
VDDA, the mirror error, the effective Cint, the shift of SUM below VCM
while the integrator amplifier delivers the current (5.7% of the span at
tt), the levels at reset and at its opening, the sample-and-hold's
pedestal, gain and curvature, both output windows with their soft
ceilings, and a wake error that decays with the time since EN. Beyond the
range the SUM shift goes on along a slope of its own and the current that
Cint takes bends towards a limit, both fitted from a block run past full
scale, so up to the current of 1000 kPa, the largest fitted, the model
rises to its ceiling as the transistors do. Above about 1.3 times that
current its output falls (design review, finding C5), so it is not to be
used there. Its 29 parameters come from block runs that the model bench
makes at the corner wanted. The bench then compares the model's span with
a transistor run of the top level as built, from a cold start, and its
readings at 600, 700, 800 and 1000 kPa and back at 500 kPa with a run of
the analog blocks with both arrays, and computes the read-out's
nonlinearity from the model over 21 pressures.

The model bench's figures are given in the following table, from the
sign-off run of commit 7ed7e02.

=======================================  ========  ========  ========
Figure                                   tt        ss_cold   ff_hot
=======================================  ========  ========  ========
Span, model, mV                          496.77    548.71    449.59
Span, top-level transistors, mV          496.74    549.19    449.78
Span error, %                            0.0067    -0.0885   -0.0414
Output at 0 kPa, model less run, mV      0.248     0.870     0.114
Nonlinearity, endpoint line, %           0.092     0.251     0.014
Over-range error, worst, % of span       2.53      3.42      0.96
Least over-range step, model, mV         48.2      30.6      135.9
Least over-range step, transistors, mV   38.9      39.9      136.6
=======================================  ========  ========  ========

VOUT against pressure is plotted below for the model at the three corners,
with the transistor points at 0 and 500 kPa, from the model bench runs of
the same sign-off run (``make plot-transfer`` on its run folder,
build/signoff/vasgate/spec/model); the plot stops at 500 kPa. The curve
against pressure follows the sensor's capacitance law. Against the
difference current the read-out is straight within the nonlinearity above.

.. image:: plots/transfer.png

The model's parameters, their runs and its limits are described with the
model bench (bench/model). The hold droop, the divider's pole and noise
are not modelled.

9 Sequencer
===========

The sequencer is checked in two ways. A self-checking testbench around the
model and the sequencer RTL runs 1161 cases (REQ low pulses of 0.1 to 2
clock periods at seven phases in every state of both modes, RST_N in every
state, REQ rises at 16 phases, CONT changes including HOLD, and random
sequences), once on the RTL and once on the gate netlist in
sky130_fd_sc_hd cells. It checks EN, RESET, SAMPLE, SAMPLE_N and VALID
cycle by cycle against a reference of the sequence, and that VALID marks
only a settled result of a conversion that began after the last REQ rise.
It found no failure. A reset test in Icarus asserts RST_N from an unknown
power-up state and in every state, and found no unknown output on either
view.

The sequencer was also taken through the stock OpenROAD flow for sky130hd
(91 cells, 1027 um2), routed with no router DRC, KLayout DRC, antenna or
electrical violation, and timed alone at a slow corner (ss, -40 C, 1.60 V)
and a fast one (ff, -40 C, 1.95 V) with a 5% derate. The worst setup slack
is 2.829 ns and the worst hold slack 0.108 ns. The kit's libraries stop at
1.60 and 1.95 V, 20 mV below and 30 mV short of the supply range. The flow,
its constraints and their reasons are described with the flow (flow).

10 Planted faults
=================

Each fault is a patch applied by sign-off to a copy of the project, and
must turn a passing row into a failing one. All six were caught in the
sign-off run of commit 7ed7e02, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Figure under the fault
   * - top_sample_swap
     - SAMPLE and SAMPLE_N swapped at the sample-and-hold pins of the top level
     - model_span
     - 21898 % at tt
   * - sh_switch_well
     - the sample switch pfet's n-well tied to IN instead of the hold node
     - hold_droop
     - 82 to 155 mV
   * - seq_valid_early
     - VALID one cycle into HOLD instead of two
     - seq_bench
     - 13858 failures
   * - core_layout_mirror_side
     - one output unit of the mirror drawn on the input side (vasgate_core configuration)
     - LVS of the core
     - widths differ
   * - overrange_catcher_width
     - the over-range catcher drawn at the width of the boost device it
       feeds, so that the mirrors into SUM and into the output copy one
       and one half of the caught current in place of eight and four
     - overrange_monotonic
     - -209.0 mV at ss_cold
   * - bias_vd_filter_tap
     - a 3.7 pF reservoir added on VD behind a 2.8 MOhm res_xhigh_po, as
       if the resistor kept it out of the wake-up; it charges from VD over
       several conversions after a wake
     - wake
     - 24.4 us at tt and ff_hot (conversion 2)

The first fault leaves every block as it was, so the model, whose
parameters come from block runs, keeps its span while the top level loses
it.

11 Block notes
==============

11.1 Bias
---------

The beta multiplier runs its NMOS pair in weak inversion, degenerated by
96 kOhm of res_xhigh_po, and its start-up holds no static current. Note
that ngspice drops the resistor's temperature coefficient, so in silicon
the bias currents will move further over temperature than simulated. The
rtc crossings move the resistor to the corner's temperature by hand. Every
consumer was sized to meet its need at 0.55 of its typical current. In
sleep the top of the divider is clamped to VSS, which removes a false
operating point of the kit's resistor model in the benches of this
datasheet (design failures, note 4). ngspice can still settle on it, with
VD and VCM at hundreds of volts, so a simulation of the macro checks VCM
after its operating point.

11.2 Core
---------

The mirror's main devices are four fingers of W 3.5 um, L 11 um each
(154 um2), in ABBAABBA order. The cascode gates share the main gate node,
which keeps the main devices' VSD between 0.27 and 0.40 V at every corner
and tracks the real 3 uA. The core is drawn in Magic (36,128 um2), with
zero DRC errors and an LVS match in the sign-off run, and its layout is
described with its testbenches in bench/core.

.. image:: plots/core_layout.png

11.3 Sample-and-hold
--------------------

The sample switch is an nfet_01v8_lvt (W 6 um, L 0.35 um) beside a
pfet_01v8 (W 16 um, L 0.2 um) whose well is tied to the hold node, with
antiphase dummies and a 1.5 pF Chold. Neither device is at minimum
length. The longer nfet conducts more in the middle of the window, and the
longer pfet leaks less at 1.62 V and 125 C (design failures, note 12).

11.4 Integrator
---------------

The integrator amplifier is a folded cascode with an nfet_01v8_lvt input
pair (vasgate_ota_n).
Its over-range catcher is a diode-connected pfet_01v8 (W 10 um, L 0.5 um)
on the folding node, mirrored eight times into SUM and four times into the
output. In range the folding node sits about one VSD below VDDA, under the
pfet threshold, so the three devices are off; past about 600 kPa at
ss_cold the amplifier's own output current runs out, the folding node
falls and the catcher takes over. The current that it feeds into SUM
holds SUM and the sensing cascode but bypasses Cint, so the reading rises
more slowly beyond the range. Up to 1000 kPa the reading did not fall
back (design failures, note 13). At 1500 kPa the sensing array draws more
current than the amplifier and its catcher can take, SUM and the sensing
drain leave their operating points, and the reading falls back
(section 3.5). A pfet clamp holds the folding node at VDDA in sleep.

12 Not verified
===============

The following is not verified, or verified only in part.

- The bias, integrator and sample-and-hold are not drawn, so those parts
  of every bench are the schematic with estimated wire loads. The
  over-range catcher in the integrator is among them.
- The mirror is common-centroid in one row only, and the drain OTAs' input
  halves have no end dummies (design review, finding B5, open).
- The clock's slow end, 1.8 MHz, was not run. Its span and wake time are
  computed from the counts of periods.
- Beyond the range only 600, 700, 800 and 1000 kPa were run, in both modes,
  and the recovery only from 800 and 1000 kPa. At 1500 kPa the reading
  falls back from the ceiling and the first reading back in range is
  wrong (section 3.5).
- The sequencer's routed layout has no LVS, and no sign-off DRC deck beyond
  the flow's own was run on it. The kit has no timing library at 1.62 V or
  1.98 V.
- The sequencer testbench never moves REQ or CONT within 2% of a period
  of a clock edge, so the synchronisers' metastability is not exercised.
- The noise figures are estimates from .noise, the poly resistors' part
  and the kT/C terms are added by hand, and the sensor's own noise is a
  hand estimate.
- The model does not hold the droop of the hold node, the divider's pole
  or noise. At ss_cold its wake term is fitted through two points and was
  not compared with the transistors' first conversion. Beyond the range
  it is 3.4% of span off the transistors at ss_cold, where no row judges
  it.
- REQ to the first VALID is 16.4 us. A wake near 12 us would need a
  precharge of the drain OTAs' cascode gates, which is not built.
- The temperature coefficient of res_xhigh_po differs between the kit's
  ngspice model files and its combined library, and ngspice drops it. Both
  were tried as range crossings.
- At ff_hot the integrator fit finds 0.94 nA flowing into Cint at zero
  difference current, against 0.003 nA before the over-range catcher was
  added; that is 0.37 mV on a conversion. Its path was not traced.
