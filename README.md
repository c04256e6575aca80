# vasgate

vasgate is a duty-cycled read-out macro in SKY130 for a suspended-gate FET pressure sensor on a tyre-pressure chip. An unreleased reference array, of the same geometry and bias as the sensing array, feeds a cascoded PMOS mirror that removes the common current, so that only the pressure difference current (0 to 1.2 uA on a 3 uA pedestal) is integrated. The held output spans about 0.5 V over 0 to 500 kPa, from a cold wake-up. Every block is hand-written SPICE on the kit's devices, and the sequencer is SystemVerilog synthesised into sky130_fd_sc_hd cells.

```
 sensing array --[cascode]--+-- SUM --> integrator --> sample-and-hold --> VOUT
  drain OTA S -------^      |              ^ reset          ^ sample       buffer
 reference array --[cascode]--> PMOS mirror (follower-driven), copies Ir into SUM
  drain OTA R -------^
 bias: beta multiplier, start-up, VD/VCM divider         sequencer: CLK, REQ, CONT
```

## 1 Results

The figures below are from `signoff run signoff/vasgate.toml`, as run by `.ci/run` in a fresh clone of commit 8dbb2a7 on 2026-12-25, next to a copy of the shared documents, with an empty HOME (build/signoff/vasgate/spec/table.md and values.csv of that run). Build and sign-off took 1291 s of wall time on 8 cores. The core (mirror, drain regulators, reset switches) is drawn, and every bench that contains it simulates its extraction (capacitance only). The bias, integrator and sample-and-hold blocks are not drawn, so those parts of each bench are the schematic, with junction areas and estimated wire loads between blocks. The last column says which. The model and sequencer rows are not measured because those parts are not built yet. The pending list, signoff/pending, holds every row and part still open, with its reason, so the run ends SIGNOFF OPEN and the macro is not signed off. The same run signed off the core alone (signoff/vasgate_core.toml): SIGNOFF PASS, with zero DRC errors, an LVS match, the mirror error row met and the planted layout fault caught.

The margin is the distance from the worst figure to the limit, at the corner that gives it.

| Row | Limit | Worst | Where | Margin | Netlist |
|---|---|---|---|---|---|
| Output span, 0 to 500 kPa | at least 400 mV | 451.4 mV | ff_hot | 51.4 mV | core extracted, rest schematic |
| Output ramp slope lost in the last quarter of integration at 500 kPa | at most 3 % | 0.142 % | ss_cold | 2.86 % | core extracted, rest schematic |
| Output at 250 kPa against the sensor difference current, typical | at most 2 % | 0.141 % | tt | 1.86 % | core extracted, rest schematic |
| Output at 250 kPa against the sensor difference current | at most 2 % | 0.451 % | ss_cold | 1.55 % | core extracted, rest schematic |
| Wake-up, REQ to the VALID of the first conversion within 1% of span | at most 20 us | 16.40 us | ss_cold | 3.60 us | core extracted, rest schematic |
| Zero-pressure offset before trim, 3 sigma of 30 samples | within ±40 kPa | 18.15 kPa | tt | 21.85 kPa | core extracted, rest schematic |
| Drain-regulation loop phase margin | at least 55 deg | 63.5 deg | ss_cold | 8.5 deg | core extracted, rest schematic |
| Integrator amplifier phase margin | at least 55 deg | 74.0 deg | tt | 19.0 deg | core extracted, rest schematic |
| Output buffer phase margin | at least 55 deg | 78.4 deg | ff_hot | 23.4 deg | core extracted, rest schematic |
| Bias start-up from zero current | at most 5 us | 2.67 us | ss_cold | 2.33 us | schematic (bias only) |
| Active supply current, sensor currents included | at most 35 uA | 28.88 uA | tt | 6.12 uA | core extracted, rest schematic |
| Power-down current, sequencer excluded | at most 1 uA | 0.0079 uA | ff_hot | 0.992 uA | core extracted, rest schematic |
| Model span against transistors | at most 3 % | not measured | | | pending, no model |
| Sequencer rows (self-checking bench, reset, flow, setup, hold) | as locked | not measured | | | pending, not built |
| Input-referred noise, rms (stretch) | at most 1 kPa | 0.294 kPa | ff_hot | 0.706 kPa | core extracted, rest schematic |
| Read-out nonlinearity (stretch, model) | at most 1 % | not measured | | | pending, no model |
| Subtracting mirror systematic error | within ±0.2 % | 0.0080 % | tt | 0.192 % | core extracted |
| Mirror follower loop phase margin | at least 55 deg | 66.3 deg | ss_cold | 11.3 deg | schematic mirror (the bench breaks the loop in its own copy) |
| Sample switch least conductance over 0.6 to 1.4 V | at least 50 uS | 81.9 uS | ss_cold | 31.9 uS | schematic (sample-and-hold only) |
| Held output droop over a 20 us hold from 1.4 V | at most 5 mV | 3.91 mV | ff_hot | 1.10 mV | schematic (sample-and-hold only) |
| First conversion from cold and after a 1 us sleep against the settled one | at most 1 % of span | 0.058 % | ss_cold | 0.94 % | core extracted, rest schematic |
| Output when VALID rises against the end of the hold | at most 0.2 % of span | 0.095 % | ff_hot | 0.105 % | core extracted, rest schematic |
| Least voltage on SUM, DS and DR after a stop in an integration | at least -0.1 V | -0.0039 V | ss_cold | 0.096 V | core extracted, rest schematic |
| Result error for a 10 mV VDDA step in an integration | within ±1 mV | -0.924 mV | ss_cold | 0.077 mV | core extracted, rest schematic |

The last four rows are the project's own, added after the review of the first channel (doc/design_review.rst, section 2). The supply step has the least margin. The channel bench also prints the lag of SAMPLE_N behind SAMPLE at every opening of the sample switch: 63 to 80 ps at tt, 147 to 170 ps at ss_cold and 69 to 82 ps at ff_hot, so SAMPLE always leads.

The crossings of the specification's ranges beyond these three corners are run outside CI by `make crossings` and recorded in doc/crossings.rst. The integrator and held output at tt are plotted in doc/plots/channel_tt.png (`make plots`, from a channel run on the netlists of commit 1c3cccb, before the repairs), and the core layout in doc/plots/core_layout.png (`make plot-layout`).

## 2 Use

Two commands serve day to day. The first runs the whole channel, sequencer included, at the typical corner and prints its figures. The second passes the project's own tests, and is the one that CI calls.

```
make channel          # or: make bench BENCH=loop CORNER=ss_cold
make test
```

`make layout` draws the core into build/layout/vasgate_core.gds, and `make crossings` runs the range crossings (51 min of wall time with `CROSSING_JOBS=7`).

`.ci/run` builds the sequencer netlist and the core layout, runs `signoff run` on every configuration in signoff/, prints signoff/pending and then runs `make test`.

## 3 Tools

The project needs the sign-off command `signoff`, which judges every row of the specification from the benches' figures. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, signoff/pending, with its reason. The other tools are ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen, KLayout, tclsh and make, and the SKY130 PDK under PDK_ROOT.

## 4 Contents

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level vasgate.spice |
| layout/ | the Magic script of the drawn core and its plot script |
| rtl/ | the sequencer vasgate_seq.sv |
| scripts/ | sequencer synthesis (synth_seq.tcl, seq2spice.tcl) and the bench measurements (measure.tcl) |
| bench/ | channel benches, the sensor array model, and one folder of block benches each with its results |
| signoff/ | the sign-off configurations (channel and drawn core), the locked limits and the pending list |
| crossings/ | the configuration and results script of the range crossings, run outside CI |
| doc/ | datasheet, design review, design failures, crossings results |
| tests/ | tests of the measurement and crossings code, the Icarus REQ test of the sequencer, planted faults |
