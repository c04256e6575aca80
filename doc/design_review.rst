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
     - an Icarus run of the RTL with 300 ns REQ pulses, outside CI; the
       self-checking sequencer bench with REQ edges at arbitrary clock
       phases is not built yet and is listed as pending
