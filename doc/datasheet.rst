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
exactly eight clock cycles the integrator output is sampled onto Chold and
buffered to VOUT.

    VOUT = VCM + (Is - Ir) Tint / Cint

With Tint = 4 us and Cint = 9.06 pF, the full-scale difference current of
1.2 uA gives 0.53 V. VD (0.14 VDDA) and VCM (0.40 VDDA) come from one
res_xhigh_po divider that is open in sleep. A SystemVerilog sequencer,
synthesised into sky130_fd_sc_hd cells, runs the phases from the system
clock.

2 Pins
======

The pins of the top level (spice/vasgate.spice) are listed below.

=========  =========  ===================================================
Pin        Direction  Description
=========  =========  ===================================================
VDDA, VSS  supply     analog supply, 1.62 to 1.98 V, and ground
VDDD       supply     sequencer supply, same level as VDDA
CLK        input      system clock, 2 MHz
RST_N      input      asynchronous sequencer reset, active low
REQ        input      a rising edge starts a conversion
CONT       input      high selects continuous conversions
DS, DR     analog     sensing and reference array drains
VOUT       output     held output, 2 pF load
VALID      output     high while VOUT holds a finished conversion
=========  =========  ===================================================

3 Operation
===========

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

In single mode (CONT low) the output is held while REQ stays high, and the
macro sleeps when REQ falls. In continuous mode HOLD lasts two cycles and
is followed by SETTLE, so a conversion is finished every 8 us, and VALID
stays high from the end of HOLD until the sample switch closes again,
1.5 us later. The first VALID comes 16.0 to 16.5 us after the REQ edge,
depending on the phase of REQ against CLK, and that first conversion is a
settled one at every corner (row first_conversion). Every conversion in
single mode is such a first conversion.

VALID falls with REQ. A low level on REQ of any width clears the first
synchroniser stage and the registered VALID at once, and VALID stays low
until a conversion that started after that low level has been held, so no
old result is ever shown as valid. A REQ that is high when RST_N is
released starts a conversion. If REQ falls during a conversion, the macro
goes to sleep on the next clock edge and Cint is shorted while EN is low,
so every node stays inside the rails (row stop_in_integration).

The held output droops by junction leakage of the sample switch. The hold
is specified for 20 us, over which the droop is held to 5 mV (hold_droop).

4 Results
=========

The figures below are those of the sign-off run named in the README
(commit 8dbb2a7, .ci/run in a fresh clone), at the corners of the sign-off
configuration: tt at 1.8 V and 27 C; ss_cold at 1.62 V, -40 C, high
resistance and low capacitance; ff_hot at 1.98 V, 125 C, low resistance and
high capacitance. The core is simulated from its extracted layout, and the
other blocks from the schematic with junction areas and estimated wire
loads between blocks.

The following table gives the worst figure of each row, where it occurs and
which netlist gave it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Netlist
   * - Output span, 0 to 500 kPa
     - at least 400 mV
     - 451.4 mV
     - ff_hot
     - core extracted, rest schematic
   * - Output ramp slope lost in the last quarter of integration at 500 kPa
     - at most 3 %
     - 0.142 %
     - ss_cold
     - core extracted, rest schematic
   * - Output at 250 kPa against the sensor difference current, typical
     - at most 2 %
     - 0.141 %
     - tt
     - core extracted, rest schematic
   * - Output at 250 kPa against the sensor difference current
     - at most 2 %
     - 0.451 %
     - ss_cold
     - core extracted, rest schematic
   * - Wake-up, REQ to the VALID of the first conversion within 1% of span
     - at most 20 us
     - 16.40 us
     - ss_cold
     - core extracted, rest schematic
   * - Zero-pressure offset before trim, 3 sigma of 30 samples
     - within ±40 kPa
     - 18.15 kPa
     - tt
     - core extracted, rest schematic
   * - Drain-regulation loop phase margin
     - at least 55 deg
     - 63.5 deg
     - ss_cold
     - core extracted, rest schematic
   * - Integrator amplifier phase margin
     - at least 55 deg
     - 74.0 deg
     - tt
     - core extracted, rest schematic
   * - Output buffer phase margin
     - at least 55 deg
     - 78.4 deg
     - ff_hot
     - core extracted, rest schematic
   * - Bias start-up from zero current
     - at most 5 us
     - 2.67 us
     - ss_cold
     - schematic (bias only)
   * - Active supply current, sensor currents included
     - at most 35 uA
     - 28.88 uA
     - tt
     - core extracted, rest schematic
   * - Power-down current, sequencer excluded
     - at most 1 uA
     - 0.0079 uA
     - ff_hot
     - core extracted, rest schematic
   * - Model span against transistors
     - at most 3 %
     - not measured
     - 
     - pending, no model
   * - Sequencer rows (self-checking bench, reset, flow, setup, hold)
     - as locked
     - not measured
     - 
     - pending, not built
   * - Input-referred noise, rms (stretch)
     - at most 1 kPa
     - 0.294 kPa
     - ff_hot
     - core extracted, rest schematic
   * - Read-out nonlinearity (stretch, model)
     - at most 1 %
     - not measured
     - 
     - pending, no model
   * - Subtracting mirror systematic error
     - within ±0.2 %
     - 0.0080 %
     - tt
     - core extracted
   * - Mirror follower loop phase margin
     - at least 55 deg
     - 66.3 deg
     - ss_cold
     - schematic mirror (the bench breaks the loop in its own copy)
   * - Sample switch least conductance over 0.6 to 1.4 V
     - at least 50 uS
     - 81.9 uS
     - ss_cold
     - schematic (sample-and-hold only)
   * - Held output droop over a 20 us hold from 1.4 V
     - at most 5 mV
     - 3.91 mV
     - ff_hot
     - schematic (sample-and-hold only)
   * - First conversion from cold and after a 1 us sleep against the settled one
     - at most 1 % of span
     - 0.058 %
     - ss_cold
     - core extracted, rest schematic
   * - Output when VALID rises against the end of the hold
     - at most 0.2 % of span
     - 0.095 %
     - ff_hot
     - core extracted, rest schematic
   * - Least voltage on SUM, DS and DR after a stop in an integration
     - at least -0.1 V
     - -0.0039 V
     - ss_cold
     - core extracted, rest schematic
   * - Result error for a 10 mV VDDA step in an integration
     - within ±1 mV
     - -0.924 mV
     - ss_cold
     - core extracted, rest schematic

The crossings of the supply, temperature and passive ranges beyond these
corners are given in the crossings results document, with the two misses of
the hold droop at 1.62 V and 125 C that remain open.

5 Block notes
=============

5.1 Bias
--------

The beta multiplier runs its NMOS pair in weak inversion, degenerated by
96 kOhm of res_xhigh_po, and its start-up holds no static current. Note
that ngspice drops the resistor's temperature coefficient, so in silicon
the bias currents will move further over temperature than simulated. Every
consumer was sized to meet its need at 0.55 of its typical current. In
sleep the top of the divider is clamped to VSS, which removes a false
operating point of the kit's resistor model (doc/failures.rst, note 4).

5.2 Core
--------

The mirror's main devices are four fingers of W 3.5 um, L 11 um each
(154 um2), in ABBAABBA order. The cascode gates share the main gate node,
which keeps the main devices' VSD between 0.27 and 0.40 V at every corner
and tracks the real 3 uA. The core is drawn in Magic (36,128 um2), and its
layout is described with its testbenches in bench/core. The block benches
and their tables are in bench/core, bench/bias, bench/ota and bench/sh.

6 Not yet done
==============

The following parts of the specification are not built yet, and each
stands in signoff/pending: the real-number model and its comparison, the
sequencer's self-checking bench and stock flow run, and the planted
circuit and logic faults. The bias, integrator and sample-and-hold blocks
are not drawn.
