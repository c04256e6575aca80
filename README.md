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

The figures below are from `signoff run signoff/vasgate.toml`, as run by `.ci/run` in a fresh clone of commit 1c3cccb on 2026-12-24 (build/signoff/vasgate/spec/table.md of that run). Every figure is from the schematic, with junction areas and estimated wire loads; the core is not drawn yet, so none is from an extracted layout, and the model rows are not measured because the model is not built yet. The pending list, signoff/pending, holds every row and part still open, with its reason, so the run ends SIGNOFF OPEN and the macro is not signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output span, 0 to 500 kPa | at least 400 | 451.92 | mV | ff_hot | 451.92 | 553.04 | met on the schematic |
| Output ramp slope lost in the last quarter of integration at 500 kPa (clipping) | at most 3 | 0.1141 | % | ss_cold | 0.017207 | 0.1141 | met on the schematic |
| Output at 250 kPa against the sensor difference current, typical | at most 2 | 0.12001 | % | tt | 0.12001 | 0.12001 | met on the schematic |
| Output at 250 kPa against the sensor difference current | at most 2 | 0.37529 | % | ss_cold | 0.0388 | 0.37529 | met on the schematic |
| Wake-up, enable to output within 1% of span of its settled value | at most 20 | 18.401 | us | ss_cold | 10.4 | 18.401 | met on the schematic |
| Zero-pressure offset before trim, referred to pressure | at least -40, at most 40 | 21.926 | kPa | tt, 3sigma of 30 samples | -21.007 | 21.926 | met on the schematic |
| Drain-regulation loop phase margin, worse of the two loops | at least 55 | 62.836 | deg | ss_cold | 62.836 | 66.96 | met on the schematic |
| Integrator amplifier phase margin, in reset and in integration | at least 55 | 74.187 | deg | tt | 74.187 | 74.415 | met on the schematic |
| Output buffer phase margin, into its load | at least 55 | 78.361 | deg | ff_hot | 78.361 | 79.281 | met on the schematic |
| Bias start-up from zero current, worse of an enable step and a supply ramp | at most 5 | 2.6733 | us | ss_cold | 1.7255 | 2.6733 | met on the schematic |
| Active supply current, sensor currents included | at most 35 | 28.411 | uA | tt | 28.411 | 28.411 | met on the schematic |
| Power-down current, sensor gate bias removed, sequencer excluded | at most 1 | 0.0077963 | uA | ff_hot | 0.0077963 | 0.0077963 | met on the schematic |
| Model span against transistors | at most 3 |  | % |  |  |  | not measured |
| Sequencer self-checking bench | at most 0 |  | failures |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Sequencer routing and DRC violations | at most 0 |  | violations |  |  |  | not measured |
| Sequencer worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Input-referred noise, rms, an estimate from .noise | at most 1 | 0.29388 | kPa | ff_hot | 0.21802 | 0.29388 | met on the schematic (stretch) |
| Read-out nonlinearity against sensor difference current, % of full scale (model) | at most 1 |  | % |  |  |  | not measured (stretch) |
| Subtracting mirror systematic error, output at VCM | at least -0.2, at most 0.2 | 0.0083285 | % | ff_hot | 0.0062637 | 0.0083285 | met on the schematic |
| Mirror follower loop phase margin | at least 55 | 66.309 | deg | ss_cold | 66.309 | 67.456 | met on the schematic |
| Sample switch least conductance over 0.6 to 1.4 V | at least 50 | 81.855 | uS | ss_cold | 81.855 | 2071.4 | met on the schematic |
| Held output droop over a 20 us hold from 1.4 V with the integrator at VCM | at most 5 | 3.905 | mV | ff_hot | 0.09 | 3.905 | met on the schematic |

The following table gives the CPU time of each bench in that run, one ngspice thread a run. The whole sign-off took 692 s of wall time on 8 cores.

| Bench | Runs | Longest run, s | Total, s |
|---|---|---|---|
| channel | 3 | 692 | 2022 |
| supply | 2 | 259 | 517 |
| offset | 30 | 9 | 241 |
| loop | 3 | 41 | 117 |
| startup | 3 | 20 | 55 |
| core_loop | 3 | 2 | 5 |
| sh_hold | 3 | 2 | 5 |
| noise | 3 | 1 | 3 |
| sh_switch | 3 | 1 | 3 |
| core_dc | 3 | 1 | 1 |

The channel bench is the longest because it runs the sequencer's kit cells at a tight tolerance (doc/failures.rst, note 1). The integrator and held output at tt are plotted in doc/plots/channel_tt.png, which `make plots` generates (with gnuplot) from a `signoff sim` run of the channel bench at tt; the committed plot came from such a run on the netlists of commit 1c3cccb.


## 2 Use

Two commands serve day to day. The first runs the whole channel, sequencer included, at the typical corner and prints its figures. The second passes the project's own tests, and is the one that CI calls.

```
make channel          # or: make bench BENCH=loop CORNER=ss_cold
make test
```

`.ci/run` builds the sequencer netlist, runs `signoff run` on every configuration in signoff/, prints signoff/pending and then runs `make test`.

## 3 Tools

The project needs the sign-off command `signoff`, which judges every row of the specification from the benches' figures. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, signoff/pending, with its reason. The other tools are ngspice, Yosys (with read_slang), Icarus Verilog, tclsh and make, and the SKY130 PDK under PDK_ROOT.

## 4 Contents

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level vasgate.spice |
| rtl/ | the sequencer vasgate_seq.sv |
| scripts/ | sequencer synthesis (synth_seq.tcl, seq2spice.tcl) and the bench measurements (measure.tcl) |
| bench/ | channel benches, the sensor array model, and one folder of block benches each with its results |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures |
| tests/ | tests of the measurement code |
