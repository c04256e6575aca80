# vasgate_seq in the stock OpenROAD flow

## 1 Design

The sequencer vasgate_seq is placed, routed and written to GDS by the kit's stock OpenROAD flow for sky130hd. The routed block is then timed at a slow and at a fast corner, each in its own OpenROAD session, with a 5% derate early and late. `tclsh flow/seqflow.tcl`, run from the project root, does all of this and prints the figures that the sign-off rows seq_violations, seq_setup and seq_hold judge (signoff bench seqflow).

The flow does not synthesise. It takes build/vasgate_seq.v, which scripts/synth_seq.tcl writes with read_slang (`make seq`), through SYNTH_NETLIST_FILES. The routed block therefore holds the gates that the channel benches simulate: the buffered switch outputs, the SAMPLE_N inverter on the SAMPLE flop and the clock buffer on the pin. The flow's own front end never reads the SystemVerilog. The script stops if the netlist is missing or older than the RTL or the synthesis script.

The flow files are listed below.

| File | Contents |
|---|---|
| seqflow.tcl | the command: checks, flow run, report reading, figures |
| seqflow_sta.tcl | one corner in OpenROAD: extraction, slacks, electrical and antenna checks, cell count |
| config.mk | the flow's design settings |
| vasgate_seq.sdc | constraints, with the reason for every exception |

## 2 Operation

The script runs these steps and exits with status 1, after a message on stderr, if any of them fails:

1. It checks for make, yosys, openroad and klayout on PATH, for FLOW_HOME and PDK_ROOT, and for each corner's Liberty and extraction rules.
2. It empties the run folder's orfs/ and copies the netlist into the run folder, which is $SIGNOFF_DIR when signoff runs it and build/seqflow otherwise.
3. It runs `make -f $FLOW_HOME/Makefile finish drc` with flow/config.mk. The flow's KLayout deck is given as a run-time copy whose threads line is set to one.
4. It reads the detailed router's report (5_route_drc.rpt) and checks its count against the router's own metric (5_2_route.json), then reads the KLayout marker database (6_drc.lyrdb).
5. For each corner it runs flow/seqflow_sta.tcl on 6_final.odb with that corner's Liberty alone, the SDC, propagated clocks, the derates and OpenRCX parasitics from the kit's rules. Every driver with a load must be annotated.
6. It prints the figures as `name = value`.

NUM_CORES sets the threads of the flow and of OpenROAD, and defaults to what `nproc` gives. The run folder then holds orfs/ (6_final.odb and 6_final.gds under orfs/results/sky130hd/vasgate_seq/base), flow.log, and for each corner its log, path report, SPEF and summary.

## 3 Settings

The flow runs with the settings below. Everything else is the sky130hd platform's default.

| Variable | Value | Reason |
|---|---|---|
| SYNTH_NETLIST_FILES | run-time copy of build/vasgate_seq.v | the simulated netlist |
| CORNERS | slow fast | repair sees both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | as in the corner table | set by seqflow.tcl, so flow and timing agree |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero |
| CORE_UTILIZATION | 30% | room for repair buffers and the power straps |
| CORE_MARGIN | 2 um | |
| PLACE_DENSITY | 0.55 | |
| OR_SEED | 1 | fixed seed, repeatable runs |
| KLAYOUT_DRC_FILE | platform deck with threads(1) | shares the machine in a sign-off run |

Each corner is timed with the Liberty and extraction rules below.

| Corner | Liberty | Parasitics |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

At 1.60 V the cold slow library is slower than the hot one, and at 1.95 V the cold fast library is the faster, both checked on this netlist. The kit has no fast library above 1.95 V, so the fast corner stops 30 mV short of the 1.98 V top of the supply range, and the slow corner lies 20 mV below its 1.62 V bottom.

## 4 Constraints

The constraints are summarised below. The SDC gives the reason for each choice.

| Port | Constraint |
|---|---|
| clk | 500 ns period, 1.0 ns setup and 0.1 ns hold uncertainty |
| every input | 1.2 ns transition, the 20% to 80% time of the bench's 2 ns edge |
| rst_n, req, cont | asynchronous: 5 ns bound to every register pin, no hold or removal check |
| en | 0.20 pF load |
| reset, sample, sample_n | 0.05 pF load |
| valid | 0.10 pF load |
| every output | settled within 100 ns of the clock edge (output delay 400 ns), hold at 0 ns |

Port delays count from the ideal clock edge and not from the mean arrival at the registers, because the tree latency of under 1 ns is small beside the 5 ns and 100 ns budgets. The SDC holds the 5% derates, so the flow repairs with them, and seqflow_sta.tcl sets them again before any figure is taken.

## 5 Figures

The script prints the figures below. The first three are the sign-off rows.

| Figure | Meaning |
|---|---|
| violations | sum of the four counts below |
| setup_slack_ns | worse of the two corners; includes the asynchronous bounds and recovery |
| hold_slack_ns | worse of the two corners |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | each corner alone |
| route_drc_violations | markers in the detailed router's report, equal to the router's own count |
| klayout_drc_violations | markers in the flow's sky130hd KLayout deck, counted with their multiplicity |
| antenna_violations | nets that check_antennas finds on 6_final.odb |
| electrical_violations | max slew, capacitance and fanout violations of Liberty and SDC limits, added over both corners |
| cells, area_um2 | instances with a signal pin (fill, tap and decap cells left out), and their area |

Neither the Liberty nor the SDC sets a fanout limit, so the fanout part of electrical_violations is zero by construction. LVS is not run here, because the flow's `make lvs` fails as installed. No sign-off DRC deck beyond the flow's own is run, and the router skips the via enclosure rules of the kit's LEF (DRT-0349).

## 6 Results

The figures below come from `NUM_CORES=2 signoff sim signoff/vasgate.toml seqflow --out build/h_flow/sim`, on the flow's first version. Four such runs on 2 cores took 55 to 66 s each, with identical figures, and the sign-off run of commit 902b88a (`.ci/run`, 8 cores) printed the same figures.

| Figure | Value |
|---|---|
| violations | 0 |
| setup_slack_ns | 2.829 (slow) |
| hold_slack_ns | 0.108 (fast) |
| setup_slack_slow_ns | 2.829 |
| hold_slack_slow_ns | 0.597 |
| setup_slack_fast_ns | 4.486 |
| hold_slack_fast_ns | 0.108 |
| route_drc_violations | 0 |
| klayout_drc_violations | 0 |
| antenna_violations | 0 |
| electrical_violations | 0 |
| cells | 91 |
| area_um2 | 1027.24 |

The worst setup path is the 5 ns bound from rst_n to the SET_B pin of the interrupted flag. The worst hold paths, about 0.11 ns each at the fast corner, are direct links from one flop to the next: the second stages of the CONT and REQ synchronisers and the hold_age shift register.

## 7 Tests

tests/seqflow.test holds 29 tests of the report reading, which tests/all.tcl runs. Its inputs in tests/cases/seqflow were written by the flow on this design: a router report and metrics after two routing passes (10 violations), the flow's KLayout deck on that layout (3 markers), a clean report of each, and the corner summaries of the run in section 6. Cut and garbled copies of each must fail, as must a missing file, and the worst of two corners is checked with the corners in both orders. Two further tests start the script without FLOW_HOME and with a PDK_ROOT that holds no kit, and expect it to stop.
