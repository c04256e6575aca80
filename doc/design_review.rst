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
     - row first_conversion (channel, conversions 1 and 2 against
       conversion 5); row wake, now REQ to the VALID of conversion 1
   * - L2
     - VALID rose while the buffer still lagged the held output, 15.9 mV
       short at ss_cold.
     - serious
     - VALID rises two cycles into HOLD, after the reset step of the
       integrator has passed.
     - row valid_settled (channel)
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
