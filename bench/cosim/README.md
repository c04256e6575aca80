# vasgate co-simulated sequencer

## 1 Design

The whole-channel decks channel, first_sleep and first_fast, and the model bench's reference run, simulate the sequencer in Icarus Verilog through ngspice's d_cosim, behind the kit cells that drive its pins. The analog channel (spice/vasgate_channel.spice: bias, core, integrator, sample-and-hold and the wire loads between them) is the same subcircuit that the top level vasgate holds, so only the sequencer changes. first_cold keeps the top level vasgate with the whole sequencer in kit cells at every corner, and the supply bench keeps it too, because the active current includes the sequencer's.

The kit-cell sequencer needs reltol 3e-5, because its flip-flops lose their state at ngspice's default tolerance (design failures, note 1). Its cost is the device count, not the tolerance: the kit cells add about a thousand BSIM4 transistors to the analog channel's few hundred, and every time point evaluates them. In `signoff sim` runs of first_cold at tt on commit 6819feb, the co-simulated deck took 31 s at the default tolerance and 59 s at reltol 3e-5 for 10222 and 16797 time points, and the kit-cell deck 552 s at reltol 3e-5 and 487 s at reltol 1e-4 for 16052 and 12235 time points. The co-simulated decks therefore run at ngspice's default tolerance.

bench/cosim/vasgate_cosim.spice holds two subcircuits.

| Subcircuit | Contents |
|---|---|
| vasgate_seq_cosim | pins of vasgate_seq; clkbuf_4 on CLK, adc_bridge on CLK (after its buffer), RST_N, REQ and CONT, d_cosim running build/cosim/vasgate_seq_cosim.vvp, dac_bridge on its four outputs, then buf_2 on EN, RESET and SAMPLE, inv_1 and buf_2 on SAMPLE_N and and2_0 of the VALID flag with REQ, as in the gate netlist |
| vasgate_cosim | pins of vasgate; vasgate_seq_cosim and vasgate_channel |

bench/cosim/vasgate_seq_cosim.sv wraps rtl/vasgate_seq.sv unchanged. Its outputs are the flip-flops that feed the drivers (en, reset, sample and the VALID flag, read from the instance by name), so the drivers stay transistors. `make cosim` compiles it with `iverilog -g2012`. The d_cosim output delay of 0.4 ns stands for the flip-flops' clock-to-output time, the bridges switch at VDD/2, and an unknown output drives low, as the sequencer's reset leaves every output. The sequencer testbench in Icarus runs the same RTL and the gate netlist through the same cases (bench/seq), so the two agree cycle for cycle.

## 2 Comparison with the kit-cell sequencer

`make cosim-compare CORNER=tt` writes each whole-channel deck in both forms to build/compare (the co-simulated one at the default tolerance, the kit-cell one with the top level vasgate at reltol 3e-5), runs both at one corner through signoff/vasgate.toml's cells and prints every figure with its difference as a share of the row's limit. The model bench's reference gives the span that model_span judges, so its difference is shown against 3% of span.

The comparison below is `make cosim-compare CORNER=tt COMPARE_JOBS=5` on commit 8f28a0c, run folder build/compare/run (851 s in all, five runs at a time on a machine that ran nothing else). "Of limit" is the difference as a share of the row's limit; a figure without a row (the skews, wake_settle_pct, the span of first_cold, first_sleep and first_fast) has none.

| Deck | Figure | Co-simulated | Kit cells | Difference | Of limit | Row |
|---|---|---|---|---|---|---|
| channel | span_mv | 496.667 | 496.666 | 0.001 | 0.000% | span |
| channel | valid_step_pct | 0.0042698 | 0.0041932 | 7.7e-05 | 0.038% | valid_settled |
| channel | ramp_sag_pct | 0.0503354 | 0.0505741 | -0.00024 | 0.008% | span_unclipped |
| channel | mid_error_pct | 0.214348 | 0.220007 | -0.0057 | 0.283% | function_tt, function_corners |
| channel | wake_us | 16.4017 | 16.4005 | 0.0012 | 0.006% | wake |
| channel | wake_conversion | 1 | 1 | 0 | | |
| channel | wake_settle_pct | 0.0062887 | 0.0059649 | 0.00032 | | |
| channel | sample_skew_min_ns / max_ns | 0.0566 / 0.0929 | 0.0607 / 0.0968 | -0.0042 / -0.0040 | | |
| first_cold | span_mv | 496.68 | 496.69 | -0.01 | | |
| first_cold | valid_step_pct | 0.0090352 | 0.0089064 | 0.00013 | 0.064% | valid_settled_first |
| first_cold | first_error_pct | 0.0098591 | 0.0116695 | -0.0018 | 0.181% | first_conversion |
| first_sleep | span_mv | 496.625 | 496.635 | -0.01 | | |
| first_sleep | valid_step_pct | 0.0090338 | 0.0089081 | 0.00013 | 0.063% | valid_settled_sleep |
| first_sleep | sleep_error_pct | 0.0126956 | 0.0099316 | 0.0028 | 0.276% | first_conversion_sleep |
| first_fast | span_mv | 449.015 | 449.011 | 0.004 | | |
| first_fast | valid_step_pct | 0.0062707 | 0.0061259 | 0.00014 | | |
| first_fast | first_error_pct | 0.0134448 | 0.011983 | 0.0015 | 0.146% | first_conversion_fast |
| model_channel | span_mv (reference of model_span) | 496.741 | 496.746 | -0.005 | 0.034% of 3% of span | model_span |
| model_channel | vout_0kpa, vout_500kpa (V) | 0.719339, 1.21608 | 0.719344, 1.21609 | -4.8e-06, -5e-06 | | |

Every figure with a row lies within 0.3% of its limit of the kit-cell run; the largest differences, in mid_error_pct and sleep_error_pct, are near 0.003% of span. The skews differ by about 4 ps, and no row judges them. The runs' times were, co-simulated and then kit cells: channel 56 and 847 s, first_cold 37 and 496 s, first_sleep 48 and 717 s, first_fast 34 and 494 s, the model reference 19 and 280 s.
