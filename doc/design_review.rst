.. ------------------------------------------------------------------
.. design_review.rst  findings against the plan and their cover
.. ------------------------------------------------------------------

========================
vasgate design review
========================

1 Result
========

The plan was read against the customer request by reviewers who had no part
in it. Each finding below is a case worked through the plan that fails, with
the fix that the design takes and the bench that shows it. Findings 1 to 10
came from the first review, and R1 and R2 from a second reading of the plan.
Benches are named as declared in the sign-off configuration.

The following table lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - A diode-connected pfet_01v8 mirror input sits at 0.15 to 0.25 V at
       ss_cold and 1.62 V, below the reference drain, so the reference loop
       rails and the pedestal stays in the integrator.
     - fatal
     - The mirror gates are driven from the input node by an nfet_01v8_lvt
       source follower, which lifts the input to about 0.65 V. The
       follower's local loop is compensated.
     - channel and loop at ss_cold; core_dc prints the operating point
   * - 2
     - Mirror devices of 40 um2 give 42 to 50 kPa of 3-sigma offset.
     - serious
     - Each main mirror device is 150 um2 or more, split into separate
       interdigitated instances.
     - offset, 30 samples
   * - 3
     - The offset budget left out the mean, and a 1% systematic mirror error
       alone is 12.5 kPa.
     - serious
     - The systematic mirror error is held to 0.2% and printed as its own
       row.
     - offset; core_dc (mirror_error_pct)
   * - 4
     - A 6 uA integrator amplifier has about 1.1 uA of tail at ss_cold and
       can't source the 1.33 uA difference current.
     - fatal
     - The integrator amplifier's tail is at least twice the full-scale
       current at ss_cold (about 5 uA typical).
     - channel at ss_cold (ramp_sag_pct, mid_error_pct); supply
   * - 5
     - A transmission gate of nfet_01v8 and pfet_01v8 is off from about 0.8
       to 1.1 V at ss_cold, at the 250 kPa output.
     - serious
     - The sample switch is an nfet_01v8_lvt beside a pfet_01v8, conducting
       50 uS or more over 0.6 to 1.4 V. The reset switch is nfet_01v8_lvt.
     - sh_switch at ss_cold (sw_gmin_us); channel at ss_cold
   * - 6
     - The request rules could not hold a single conversion without
       repeating it, and the supply bench could not reach sleep.
     - serious
     - A CONT pin selects continuous mode. In single mode the output is held
       while REQ is high, and the macro sleeps when it falls.
     - supply (single mode); channel (continuous mode)
   * - 7
     - With the reset switch open, the .ac operating point of the integrator
       has no DC path and the amplifier rails.
     - serious
     - The integrate-state loop runs at 0 kPa with a bench-only 10 MOhm
       resistor across Cint.
     - loop (pm_integrator_deg)
   * - 8
     - Sixty whole-channel transients for the offset row need 24 to 32
       minutes on 8 cores.
     - minor
     - The pressure is a bench node. One offset run a sample steps 0 to
       500 kPa, and one channel run a corner covers 500, 0 and 250 kPa.
     - CI time printed by .ci/run
   * - 9
     - The third conversion may still carry the start-up transient, so wake
       time would be judged against a moving value.
     - minor
     - The settled value is conversion 5, which must agree with conversion 4
       within 0.1% of span, or the channel run fails.
     - channel (wake_us)
   * - 10
     - The lvt input pair and the 500 kPa output leave thin margins in the
       output window at ss_cold.
     - minor
     - Both output stages reach VDDA - 0.25 V, with PMOS cascode gates
       biased from a replica of the real threshold.
     - channel at ss_cold (ramp_sag_pct)
   * - R1
     - A sample switch pfet_01v8 with its n-well on the integrator side is
       forward biased from Chold during a single-mode hold at 500 kPa, once
       the integrator is reset to VCM. At 125 C about 10 nA discharges the
       1 pF Chold by some 80 mV in 20 us.
     - serious
     - The switch's n-well is tied to the Chold side, whose junctions then
       stay reverse biased in HOLD. The hold time is stated in the datasheet
       and the droop is measured over it at ff_hot.
     - sh_hold at ff_hot (droop_mv)
   * - R2
     - A REQ low pulse shorter than a clock period can fall between two
       clock edges, so the sequencer stays in HOLD with VALID high and an
       old result.
     - serious
     - A low REQ clears the first synchroniser stage asynchronously, so a
       pulse of any width ends the hold and the next rising edge starts a
       new conversion. VALID is also gated by the raw REQ, so it drops at
       once.
     - row seq_bench (sequencer testbench), REQ low pulses of 0.1 to 2
       clock periods at seven phases in every state of both modes

2 Review of the first whole channel
===================================

The first channel that met every transistor row on the schematic was read
again, netlist by netlist and from the waveforms of whole-channel runs.
Findings L1 to L7 are cases that the sign-off benches of that channel did
not show. Each repair has an own row of the sign-off configuration, judged
at tt, ss_cold and ff_hot in every sign-off run, and the README gives the
figures of the latest one.

The following table lists the findings with their fixes and cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - L1
     - The first conversion after a wake read 25% of span high at ss_cold,
       because integration started 5 us after EN, before the drain loops
       had closed. In single mode every conversion is a first one.
     - fatal
     - The load gates of the drain OTAs are held at VSS in sleep, their
       PMOS cascode bias runs at four times the current with a quarter of
       the gate area, and WAKE is 14 clock cycles, so the reset switch
       opens 10 us after EN. The channel bench starts with a single-mode
       conversion from cold, then a 1 us sleep.
     - rows first_conversion (first_cold bench: a single-mode conversion
       from cold against the next one, at the same pressure) and
       first_conversion_sleep (first_sleep bench: the first conversion
       after a 1 us sleep against the one before it); row wake (channel
       bench, REQ to the VALID of the first conversion from cold)
   * - L2
     - VALID rose while the buffer still lagged the held output, 15.9 mV
       short at ss_cold.
     - serious
     - VALID rises two cycles into HOLD, after the reset step of the
       integrator has passed.
     - rows valid_settled (channel bench), valid_settled_first
       (first_cold bench) and valid_settled_sleep (first_sleep bench)
   * - L3
     - A REQ low pulse in HOLD raised VALID again over the old result.
     - serious
     - A low REQ clears the registered VALID at once, and a flag set by any
       low REQ keeps VALID low until a conversion started after it has
       been held.
     - row seq_bench (sequencer testbench), 784 REQ pulse cases on the RTL
       and on the gate netlist; the 345 cases of the first Icarus REQ test,
       which failed 341 of them on the sequencer before the repair, are
       among them
   * - L4
     - A stop in an integration drove SUM to -0.333 V at ff_hot.
     - serious
     - A sleep reset switch shorts Cint whenever EN is low, and the
       integrator amplifier's output clamp was made weak, so the switch
       acts before the output is pulled down.
     - row stop_in_integration (stop bench)
   * - L5
     - A 10 mV VDDA step in an integration moved that result by -5.4 mV.
     - serious
     - The mirror follower's compensation capacitor returns to VDDA, and
       the VD and VCM decoupling is split between VDDA and VSS in the
       divider's ratio.
     - row supply_step (supply_step bench)
   * - L6
     - The integrator's gain is about 4% below Tint/Cint, which a model
       of the ideal equation would miss.
     - model
     - The model takes the shift of SUM against the difference current,
       linear and cubic, from a block run of the integrator at the same
       corner. At tt it takes 5.7% off the span.
     - row model_span (model bench against the top level at tt)
   * - L7
     - SAMPLE and SAMPLE_N came from two flip-flops with an unmeasured
       skew.
     - minor
     - SAMPLE_N is the inverse of the SAMPLE register, so it lags SAMPLE.
       The channel bench prints the lag at every opening of the switch.
     - channel figures sample_skew_min_ns and sample_skew_max_ns, every
       corner

3 Review of the built specification
===================================

The built specification was read again, netlist by netlist, bench by bench
and through the layout script, the model and the sequencer, and held-out
whole-channel runs were read beyond the pressure range and at a clock 10%
fast. Findings B1 to B9 are the result. B8 is the only serious one. Each
repair has its cover in a sign-off row or in the document named, and the
README gives the figures of the latest sign-off run.

The following table lists the findings with their fixes and cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - B1
     - The offset was measured against the internal VCM, which is not a pin,
       while the datasheet tells the host to refer a reading to 0.40 VDDA.
       VCM's systematic error and the divider's mismatch were left out.
     - minor
     - The offset bench also writes VDDA, and the offset of a sample is its
       output at 0 kPa less 0.40 VDDA, over its own span per 500 kPa. The
       figure against VCM is printed beside it as offset_vcm_kpa.
     - row offset (offset bench, 30 samples at tt), limit unchanged
   * - B2
     - The kit's res_xhigh_po is silent in .noise, so the divider's and the
       bias resistors' thermal noise was missing from the estimate, and the
       estimate did not say so.
     - minor
     - The noise bench adds 4kTR of every res_xhigh_po body by hand, each
       through its own transfer to the output, and prints that part apart
       as resistor_noise_kpa.
     - row noise (noise bench), figure resistor_noise_kpa
   * - B3
     - The kT/C terms of the noise estimate assumed 300 K at every corner.
     - minor
     - kT/C is taken at the corner's temperature.
     - noise bench, every corner
   * - B4
     - The integrator's loop was probed only at 0 kPa.
     - minor
     - The loop bench also opens the integrator's loop at 500 kPa, in reset
       and integrating, and pm_integrator_deg is the least of the four.
     - row pm_integrator (loop bench), every corner
   * - B5
     - The mirror is common-centroid in one row only, which cancels linear
       gradients but not quadratic ones, and the drain OTAs' input halves
       have no end dummies.
     - minor
     - Open. Not among the repairs of this stage; it goes with the drawing
       of the remaining blocks, where the core is drawn again. By the
       review's estimate both effects are small against the offset limit.
     - (open)
   * - B6
     - Two size comments of vasgate_ota_n disagreed with the sizes.
     - minor
     - The comments give the ratios by W/L.
     - reading of spice/vasgate_ota_n.spice
   * - B7
     - The README put the crossings on one commit while the crossings
       recorded another with uncommitted changes, and the model notes'
       tables named no kept run.
     - minor
     - The crossings are run on one committed tree, whose commit the
       crossings results document records, and every table of the model
       notes names its run.
     - README; crossings results document; model bench notes
   * - B8
     - Beyond the range the reading folded back: at ss_cold 1000 kPa read
       like about 350 kPa, and the first reading back at 500 kPa was 7% of
       span low. The integrator amplifier's folded cascode runs out of
       output current, its input pair steers the whole tail, SUM falls
       faster than Cint charges, and the sensing cascode then leaves
       saturation (design failures, note 13).
     - serious
     - An over-range catcher in the integrator amplifier: a diode on the
       folding node, mirrored eight times into SUM and four times into the
       output, off in range and clamped off in sleep. Beyond the range
       the model's SUM shift goes on with a slope of its own, the current
       that Cint takes bends towards a limit, and both output ceilings are
       soft, all fitted from a block run past full scale.
     - rows overrange_monotonic and overrange_recovery (overrange bench,
       continuous and single mode, every corner); planted fault
       overrange_catcher_width; row model_overrange (model bench against
       a block run with both arrays past full scale, at tt)
   * - B9
     - The datasheet gave no clock range, while the reading scales with the
       clock period and a fast clock shortens WAKE and SETTLE.
     - minor
     - The datasheet states the clock range, 1.8 to 2.2 MHz, and how the
       reading scales with the period. The first conversion is judged at
       2.2 MHz as well.
     - row first_conversion_fast (first_fast bench, every corner);
       datasheet, section on the clock

4 Review of the over-range repair
=================================

The landing of the over-range catcher and the split channel decks was read
again, its CI was reproduced in a fresh clone, and held-out whole-channel
runs were read beyond the range. Findings C1 to C12 are the result. C1, C7,
C8, C9 and C10 are repaired here; C2 to C6, C11 and C12 belong to the next
work, and their rows are named in the table as that work will add them.

The following table lists the findings with their fixes and cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - C1
     - The split channel decks lost their settled reference: conversion 1
       was judged against conversion 2, and the conversion after a sleep
       against the conversion straight after a step, so a settling tail
       longer than one conversion moved both alike and passed. Span and
       mid-scale came from the first conversion after each step.
     - serious
     - Every whole-channel deck judges its first conversions against a
       settled pair, two conversions at the reference pressure that agree
       within 0.1% of span, or the bench fails with that message; the
       wake is the VALID of the first conversion from which every later
       one at 500 kPa is within 1% of span of the pair. Span and mid-scale
       come from the second conversion after each step. channel runs nine
       conversions, first_cold and first_fast five, first_sleep six.
     - rows wake, first_conversion, first_conversion_sleep and
       first_conversion_fast, every corner; planted fault
       bias_vd_filter_tap (caught by wake on the channel bench)
   * - C2
     - The catcher leaks into SUM inside the range at ff_hot.
     - serious
     - Belongs to the next work: the path traced at ff and 125 C and cut.
     - row catcher_leak, every corner (next work)
   * - C3
     - The catcher's own loop is never shown stable.
     - serious
     - Belongs to the next work: loop copies with the catcher conducting.
     - row pm_catcher (next work)
   * - C4
     - The over-range bench tests the easiest case.
     - serious
     - Belongs to the next work: references from before any excursion,
       late steps, a single-mode return, points at 550 and 900 kPa.
     - over-range bench (next work)
   * - C5
     - The model beyond the range folds back.
     - serious
     - Belongs to the next work: the over-range branch from the catcher's
       equations.
     - row model_overrange, every corner (next work)
   * - C6
     - Over-pressure beyond 1000 kPa spoils the next reading.
     - serious
     - Belongs to the next work.
     - rows overpressure_floor and overrange_recovery from 2000 kPa (next
       work)
   * - C7
     - At the ss_hot_lv crossing the whole-channel decks gave no figure:
       ngspice printed an error in the body of the divider's lower
       res_xhigh_po in its first Newton solution of the operating point.
     - serious
     - The benches that start the channel in sleep hold the divider's top
       and taps at VSS, their level in sleep, with a .nodeset for that
       first solution (design failures, note 15).
     - make crossings, rerun on one commit (crossings results document)
   * - C8
     - The whole channel cost fifty times its analog part, because the
       sequencer's kit flip-flops need reltol 3e-5.
     - serious
     - channel, first_sleep, first_fast and the model bench's reference
       co-simulate the sequencer's RTL in Icarus through d_cosim, behind
       its kit-cell drivers, at ngspice's default tolerance; first_cold
       and the supply bench keep the sequencer in kit cells at every
       corner, and the crossings keep first_cold. Every figure of the
       co-simulated decks lies within 0.3% of its limit of the kit-cell
       form at tt.
     - comparison in the co-simulated sequencer's notes (make
       cosim-compare); CI time in the README
   * - C9
     - The channel, offset and transfer plots showed the circuit of an
       older commit, because gnuplot was not installed.
     - minor
     - The plot targets install gnuplot-nox from the machine's packages,
       and the plots are made again; the datasheet names the run of each.
     - datasheet, section on the plots
   * - C10
     - Minor: kT/C of Cint at one Cint and gain at every corner; the
       fit's message against its check; the datasheet's integrator input
       pair; a claim beyond the pressures run; measure::conversions
       dropping a VALID rise without a fall; run labels without a commit.
     - minor
     - kT/C of Cint at the corner's own Cint and gain; the message says
       0.5 us as the check does; the datasheet names nfet_01v8_lvt and
       claims only the pressures run; measure::conversions keeps a last
       rise without its fall as an open hold read at the run's end and
       stops on a fall without a rise; every run label names a commit.
       The wake fit's two points, the model's Cint sign check, the
       "never wind up" and "4 uA" comments and the catcher's own file and
       FOLD net go with C2 to C5 in the next work.
     - tests of measure::conversions; reading of the notes and datasheet
   * - C11
     - The supply-step rejection has no margin.
     - minor
     - Belongs to the next work.
     - row supply_step, with margin (next work)
   * - C12
     - A pressure jump moves the held output while VALID is high.
     - minor
     - Belongs to the next work.
     - row valid_step with an over-range step (next work)
   * - C13
     - The datasheet claimed more than held: readings above 1000 kPa, the
       span row at 2.2 MHz, the sleep clamp against the divider's false
       operating point.
     - minor
     - The datasheet states where each holds.
     - datasheet, sections 2, 3.4, 3.5, 11.1, 12
