# vasgate

vasgate is a duty-cycled read-out macro in SKY130 for a suspended-gate FET pressure sensor on a tyre-pressure chip. An unreleased reference array, of the same geometry and bias as the sensing array, feeds a cascoded PMOS mirror that removes the common current, so that only the pressure difference current (0 to 1.2 uA on a 3 uA pedestal) is integrated. The held output spans about 0.5 V over 0 to 500 kPa, from a cold wake-up. Every block is hand-written SPICE on the kit's devices, and the sequencer is SystemVerilog synthesised into sky130_fd_sc_hd cells. A real-number SystemVerilog model of the channel, with its parameters from block runs, serves chip simulation.

```
 sensing array --[cascode]--+-- SUM --> integrator --> sample-and-hold --> VOUT
  drain OTA S -------^      |              ^ reset          ^ sample       buffer
 reference array --[cascode]--> PMOS mirror (follower-driven), copies Ir into SUM
  drain OTA R -------^
 bias: beta multiplier, start-up, VD/VCM divider         sequencer: CLK, REQ, CONT
```

## 1 Results

The figures below are from `signoff run` on every configuration, as run by `.ci/run` in a fresh clone of commit 7ed7e02 on 2026-12-25, next to a copy of the shared documents, with an empty HOME, on a machine that ran nothing else (the sign-off table of that run). Both configurations ended SIGNOFF PASS, and the pending list holds no row, cell or fault of the specification; it holds one item outside the rows, the time of the two decks that keep the sequencer in kit cells. Build and sign-off took 933 s of wall time on 8 cores, and the whole of `.ci/run`, with `make test`, 15 min 37 s, against 25 min asked for (2326 s for build and sign-off on 991cee4, before the sequencer was co-simulated). The spec phase took 691 s and the planted faults 223 s. The longest runs of one corner were first_cold, which keeps the sequencer in kit cells at reltol 3e-5, 497 to 525 s, and the supply bench, which keeps it for the sequencer's share of the active current, 299 to 319 s; the co-simulated decks took 62 s or less (channel 57 to 62 s), against 775 to 1015 s for each whole-channel deck with the sequencer in kit cells on ffcfde7. The core (mirror, drain regulators, reset switches) is drawn, and every bench that contains it simulates its extraction (capacitance only). The bias, integrator and sample-and-hold blocks are not drawn, so those parts of each bench are the schematic, with junction areas and estimated wire loads between blocks. The last column says which. The core's own configuration (signoff/vasgate_core.toml) gave zero DRC errors, an LVS match and the mirror error row. The six planted faults were caught: a swap of SAMPLE and SAMPLE_N at the top level by model_span, a sample switch well on the wrong node by hold_droop, an early VALID by the sequencer bench, a mirror unit drawn on the wrong side by LVS, an over-range catcher drawn too wide by overrange_monotonic, and a reservoir on VD behind a resistor, whose settling tail spans several conversions, by the wake row (24.4 us at tt and ff_hot).

The margin is the distance from the worst figure to the limit, at the corner that gives it.

| Row | Limit | Worst | Where | Margin | Netlist |
|---|---|---|---|---|---|
| Output span, 0 to 500 kPa | at least 400 mV | 449.7 mV | ff_hot | 49.67 mV | core extracted, rest schematic |
| Output ramp slope lost in the last quarter of integration at 500 kPa | at most 3 % | 0.102 % | ss_cold | 2.898 % | core extracted, rest schematic |
| Output at 250 kPa against the sensor difference current, typical | at most 2 % | 0.2144 % | tt | 1.786 % | core extracted, rest schematic |
| Output at 250 kPa against the sensor difference current | at most 2 % | 0.6759 % | ss_cold | 1.324 % | core extracted, rest schematic |
| Wake-up, REQ to the VALID of the first conversion within 1% of span | at most 20 us | 16.4 us | ss_cold | 3.598 us | core extracted, rest schematic |
| Zero-pressure offset before trim at the pins, against 0.40 VDDA, mean and 3 sigma of 30 samples | within ±40 kPa | -24.03 kPa | tt | 15.97 kPa | core extracted, rest schematic |
| Drain-regulation loop phase margin | at least 55 deg | 63.47 deg | ss_cold | 8.468 deg | core extracted, rest schematic |
| Integrator amplifier phase margin, 0 and 500 kPa, reset and integrating | at least 55 deg | 69.3 deg | ss_cold | 14.3 deg | core extracted, rest schematic |
| Output buffer phase margin | at least 55 deg | 78.39 deg | ff_hot | 23.39 deg | core extracted, rest schematic |
| Bias start-up from zero current | at most 5 us | 2.67 us | ss_cold | 2.33 us | schematic (bias only) |
| Active supply current, sensor currents included | at most 35 uA | 28.88 uA | tt | 6.117 uA | core extracted, rest schematic |
| Power-down current, sequencer excluded | at most 1 uA | 0.008726 uA | ff_hot | 0.9913 uA | core extracted, rest schematic |
| Model span against transistors | at most 3 % | 0.0067 % | tt | 2.993 % | model against the top level, core extracted |
| Sequencer self-checking bench | 0 failures | 0 | logic |  | RTL and gate netlist in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | logic |  | RTL and gate netlist in Icarus |
| Sequencer routing and DRC violations | 0 | 0 | flow |  | stock flow, sky130hd |
| Sequencer worst setup slack, 5% derate | at least 0 ns | 2.829 ns | slow | 2.829 ns | stock flow, routed |
| Sequencer worst hold slack, 5% derate | at least 0 ns | 0.1079 ns | fast | 0.1079 ns | stock flow, routed |
| Input-referred noise, rms (stretch) | at most 1 kPa | 0.3154 kPa | ff_hot | 0.6846 kPa | .noise estimate with poly resistor noise added by hand, core extracted, rest schematic |
| Read-out nonlinearity (stretch) | at most 1 % | 0.2507 % | ss_cold | 0.7493 % | model |
| Subtracting mirror systematic error | within ±0.2 % | 0.008038 % | tt | 0.192 % | core extracted |
| Mirror follower loop phase margin | at least 55 deg | 66.34 deg | ss_cold | 11.34 deg | schematic mirror (the bench breaks the loop in its own copy) |
| Sample switch least conductance over 0.6 to 1.4 V | at least 50 uS | 74.08 uS | ss_cold | 24.08 uS | schematic (sample-and-hold only) |
| Held output droop over a 20 us hold from 1.4 V | at most 5 mV | 2.918 mV | ff_hot | 2.082 mV | schematic (sample-and-hold only) |
| First single-mode conversion from cold against the settled pair | at most 1 % of span | 0.06917 % | ff_hot | 0.9308 % | core extracted, rest schematic |
| First conversion after a 1 us sleep against the settled pair before it | at most 1 % of span | 0.02207 % | ff_hot | 0.9779 % | core extracted, rest schematic |
| First single-mode conversion from cold at a 2.2 MHz clock, against the settled pair | at most 1 % of span | 0.2687 % | ss_cold | 0.7313 % | core extracted, rest schematic |
| Output when VALID rises against the end of the hold, continuous | at most 0.2 % of span | 0.04385 % | ff_hot | 0.1562 % | core extracted, rest schematic |
| The same, first single-mode conversion from cold | at most 0.2 % of span | 0.1019 % | ff_hot | 0.09806 % | core extracted, rest schematic |
| The same, first conversion after a 1 us sleep | at most 0.2 % of span | 0.04383 % | ff_hot | 0.1562 % | core extracted, rest schematic |
| Least step between readings at 500, 600, 700, 800 and 1000 kPa, both modes | at least 0 mV | 38.64 mV | tt | 38.64 mV | core extracted, rest schematic |
| First reading back in range after 800 or 1000 kPa against the settled one | at most 1 % of span | 0.1536 % | ss_cold | 0.8464 % | core extracted, rest schematic |
| Model beyond the range against the blocks with both arrays, 600 to 1000 kPa and back at 500 kPa | at most 3 % of span | 2.527 % | tt | 0.4731 % | model against the blocks, core extracted |
| Least voltage on SUM, DS and DR after a stop in an integration | at least -0.1 V | -0.003227 V | ss_cold | 0.09677 V | core extracted, rest schematic |
| Result error for a 10 mV VDDA step in an integration | within ±1 mV | -0.9385 mV | ss_cold | 0.0615 mV | core extracted, rest schematic |

The first twenty rows are the specification's and the lock's; the rest are the project's own. The first four of those guard the blocks. The two first-conversion rows from cold and after a sleep, the three rows of the output at VALID, the stop and the supply step guard the repairs after the review of the first channel (design review, section 2). The first conversion at 2.2 MHz and the three rows beyond the range guard those of the third review (section 3). The whole channel is judged on four decks, each from its own cold start, and each judges its first conversions against a settled pair, two conversions at the reference pressure that agree within 0.1% of span, or stops with that message; span and mid-scale come from the second conversion after each pressure step. channel runs nine continuous conversions, five at 500 kPa (4 and 5 the pair), two at 250 and two at 0 kPa: span, ramp sag, mid-scale error and the wake, the VALID of the first conversion from which every later one at 500 kPa is within 1% of span of the pair. first_cold is a single-mode conversion from cold against the pair of conversions 2 and 3, then two at 0 kPa; first_sleep has three conversions at 500 kPa, a 1 us sleep and the first conversion after it against the pair before, then two at 0 kPa; first_fast is first_cold with a clock 10% fast. channel, first_sleep, first_fast and the model bench's reference co-simulate the sequencer's RTL in Icarus through ngspice's d_cosim, behind the kit cells that drive its pins, at ngspice's default tolerance; first_cold and the supply bench keep the whole sequencer in kit cells at reltol 3e-5 at every corner. At tt every figure of the co-simulated decks lies within 0.3% of its limit of the same deck with the sequencer in kit cells (`make cosim-compare`, recorded in the notes of bench/cosim). The channel bench also prints the lag of SAMPLE_N behind SAMPLE at every opening of the sample switch: 57 to 93 ps at tt, 168 to 208 ps at ss_cold and 59 to 91 ps at ff_hot in the sign-off run above, so SAMPLE always leads. As a share of its limit, the supply step has the least margin (6%), then the span at ff_hot (12%) and the drain loop's phase margin at ss_cold (15%).

The planted fault bias_vd_filter_tap hangs a 3.7 pF reservoir on VD behind a 2.8 MOhm res_xhigh_po, which charges from VD with a time constant near 11 us after a wake, so the reading at 500 kPa creeps up over several conversions. In the channel deck at tt with the fault, conversion 1 read 5.4 mV (1.09% of span) and conversion 2 2.7 mV (0.54%) below the same deck without it (run folder build/runs/ch_tt), conversions 4 and 5 agreed within 0.1% of span, and the wake was taken at conversion 2, 24.4 us, at tt and ff_hot (at ss_cold conversion 1 came within 0.94% of the pair, and the wake stood at 16.4 us). The split decks of ffcfde7, which judged conversion 1 against conversion 2 and the conversion after a sleep against the one straight after a step, pass it: with the patch applied to a copy of ffcfde7, its channel, first_cold, first_sleep and first_fast decks at tt met every row (wake 16.40 us from conversion 1, first_conversion 0.65%, first_conversion_sleep 0.32%, first_conversion_fast 0.75% of span), and its first_sleep deck met first_conversion_sleep at ss_cold (0.26%) and ff_hot (0.34%). At ss_cold and ff_hot the other three old rows compared conversions 1 and 2, whose times the new channel, first_cold and first_fast decks share; with the fault those differ by 0.51 and 0.64%, 0.59 and 0.79%, and 0.39 and 0.90% of span, all under the old 1%. These are runs on the working tree of commit 8f28a0c with the patch applied, kept in build/fx/vdf, and on a copy of ffcfde7 with the patch applied (build/wt/recfault), in its run folders build/oldfault_tt, build/oldfault_ss and build/oldfault_ff; the design failures notes (section 16) give the fault's first form, which the check did not count.

The crossings of the specification's ranges beyond these three corners are run outside CI by `make crossings` and recorded in the crossings results document in doc/. The last run was made on the committed tree of commit 8f28a0c, which the results document records (49 min of wall time with `CROSSING_JOBS=5`), and every row was met at all ten crossings; the whole-channel decks gave their figures at ss_hot_lv too, now that the benches start the divider at VSS for the top level's operating point. The commits after it change the docs, the crossings notes, the pending list, the plot scripts and the planted faults with their entry in the sign-off configuration. The datasheet in doc/ holds the sequence, the clock range, the behaviour beyond the range, the supply, noise, offset, model and sequencer figures, and four plots: the channel at tt (`make plots`), the offset spread (`make plot-offset`), VOUT against pressure from the model and the top level (`make plot-transfer`), and the core layout (`make plot-layout`). The channel plot comes from `make plots` on commit 8f28a0c, and the offset and transfer plots from the sign-off run of section 1, each named in the datasheet.

```
 sensing array --[cascode]--+-- SUM --> integrator --> sample-and-hold --> VOUT
  drain OTA S -------^      |              ^ reset          ^ sample       buffer
 reference array --[cascode]--> PMOS mirror (follower-driven), copies Ir into SUM
  drain OTA R -------^
 bias: beta multiplier, start-up, VD/VCM divider         sequencer: CLK, REQ, CONT
 real-number model: sequencer RTL plus fitted channel equations
```

## 2 Use

Two commands serve day to day. The first runs the whole channel, sequencer included, at the typical corner and prints its figures. The second passes the project's own tests, and is the one that CI calls.

```
make channel          # or: make bench BENCH=loop CORNER=ss_cold
make test
```

`make model CORNER=tt` fits the model at one corner and leaves its parameter file in build/signoff/vasgate.sim.model, for chip simulation with model/vasgate.sv (described in the model bench's notes in bench/model). `make seqbench` and `make seqflow` run the sequencer's testbench and its stock-flow run. `make layout` draws the core into build/layout/vasgate_core.gds, and `make crossings` runs the range crossings (49 min of wall time with `CROSSING_JOBS=5`, with other runs on the machine), and `make cosim-compare CORNER=tt` runs the whole-channel decks with the sequencer co-simulated and in kit cells and prints their figures side by side.

`.ci/run` builds the sequencer netlist and the core layout, runs `signoff run` on every configuration in signoff/, prints signoff/pending and then runs `make test`.

## 3 Tools

The project needs the sign-off command `signoff`, which judges every row of the specification from the benches' figures. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, signoff/pending, with its reason. The other tools are ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with the stock flow (OpenROAD-flow-scripts under FLOW_HOME), tclsh and make, and the SKY130 PDK under PDK_ROOT. The plot targets also need gnuplot; they install gnuplot-nox from the machine's packages when it is missing, and CI does not use them.

## 4 Contents

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level vasgate.spice |
| layout/ | the Magic script of the drawn core and its plot script |
| rtl/ | the sequencer vasgate_seq.sv |
| model/ | the real-number model vasgate.sv |
| flow/ | the sequencer's stock-flow script, constraints and settings |
| scripts/ | sequencer synthesis (synth_seq.tcl, seq2spice.tcl), the bench measurements (measure.tcl) and the plot scripts |
| bench/ | channel benches, the sensor array model, and one folder of block benches each with its results, the model bench (bench/model) and the sequencer testbench (bench/seq) |
| signoff/ | the sign-off configurations (channel and drawn core), the locked limits and the pending list |
| crossings/ | the configuration and results script of the range crossings, run outside CI |
| doc/ | datasheet, design review, design failures, crossings results, plots |
| tests/ | tests of the measurement, model fit, sequencer bench, flow and crossings code; test inputs in tests/cases; planted faults in tests/faults |
