# Sequencer bench

## 1 Design

The bench `seqbench_tb` drives the real-number channel model (`vasgate`) with its sequencer, and checks the sequencer against a reference of the specified sequence, written in the bench with the cycle counts of the datasheet's section 3 (WAKE 14, SETTLE 6, INTEGRATE 8, HOLD 2, sample switch closed 3 cycles before the end of SETTLE, VALID 2 cycles into HOLD). The counts are not read from the RTL, so a retuned count fails. The reference sees REQ and CONT through the same two-stage synchronisers as the design, with the first REQ stage cleared by a low REQ. It gives EN, RESET, SAMPLE, SAMPLE_N and VALID for every clock cycle, and these are compared with the pins of the sequencer inside the model (`dut.seq`) and with the model's own VALID a quarter cycle after each rising clock edge.

A second, independent tracker follows the switch pins alone and judges each rise of VALID: it must come exactly 2 cycles after a HOLD entry that ended 8 cycles of integration, and that conversion must have started after the last rise of REQ.

Each conversion gets its own sensor difference current, so that the value under VALID names the conversion it came from. IDR is 3 uA, and IDS is IDR plus one of 16 levels in steps of 80 nA (0 to 1.2 uA). Conversion n takes level 7n modulo 16, so neighbouring conversions never share a level. Between conversions, in SLEEP and from the HOLD entry on, the difference current is 600 nA, halfway between two levels. The first case runs 17 continuous conversions and records VOUT under VALID for each level. The levels must be in order, with no step below half the mean step, and every later VOUT under VALID must lie within a quarter of the least step of the level of its conversion. VOUT must also stay within 1 mV of its value at the rise of VALID for as long as VALID is high.

The model is run with the round parameters of model.params in this folder (VCM of 0.40 VDDA, Cint of 9 pF, ideal sample-and-hold, no wake error current). They are not a fit of block runs, because the bench judges the sequence and which conversion VOUT holds, not the accuracy of VOUT.

## 2 Checks

Every check below counts once each time it is made, and each failure adds one to the bench figure. A kind that is never checked also counts as one failure.

| Kind | Check |
|---|---|
| pins | EN, RESET, SAMPLE, SAMPLE_N and VALID of the sequencer equal the reference, every cycle |
| valid_pin | VALID of the model equals the reference, every cycle |
| unknown | no output of the sequencer or the model is X or Z while RST_N is high |
| valid_req_low | VALID of the sequencer and of the model is low 5 ns after REQ falls, and VALID never rises while REQ is low |
| valid_timing | VALID rises 2 cycles after a HOLD entry that ended a whole 8-cycle integration |
| stale_valid | the conversion under a rising VALID began after the last REQ rise |
| no_valid | after the event of a case the reference raises VALID at least once, and the design as often |
| reset_outputs | every output is at its reset level 5 ns after RST_N falls |
| asleep | EN and VALID are low half a cycle after the fourth clock edge that follows the fall of REQ at the end of a case |
| vout_number | VOUT is a finite number, every cycle |
| vout_still | VOUT stays within 1 mV of its value at the rise of VALID while VALID is high |
| vout_result | VOUT at the rise of VALID is that of the level of the held conversion |
| calibration | the 16 recorded levels are in order and evenly spread |
| slot | the reference reached the state and cycle where the case acts |

## 3 Cases

Each case starts from RST_N low, releases it, raises REQ and acts at a slot, given by mode, state, entry of that state and cycle within it. There are 28 slots: 14 in single mode and 14 in continuous mode, the latter mostly in the second conversion, where VALID of the first is still high. Every state of both modes has slots. Phases are fractions of the 500 ns clock period after a rising edge. Random phases come from `$random` with fixed seeds, and no edge is placed within 2% of a period of a clock edge. The case kinds are listed below.

| Kind | Cases | Event |
|---|---|---|
| calibration | 1 | 17 continuous conversions through every level |
| pulse | 784 | REQ low for 0.1, 0.3, 1 and 2 periods at phases 0.05, 0.30, 0.55, 0.80, 0.97 and two random phases, in each slot |
| reset | 224 | RST_N low for 0.3 and 2.5 periods at phases 0.30, 0.97 and two random phases, in each slot, with REQ kept high |
| rise | 32 | REQ rising at 8 evenly spread and 8 random phases, in each mode |
| cont | 96 | CONT inverted, or inverted for 0.3 periods, at phases 0.05, 0.55, 0.97 and one random phase, in 6 slots of each mode, HOLD included |
| random | 24 | 160 cycles of REQ edges, REQ low pulses, CONT changes and RST_N pulses at random phases |

Every case ends with REQ falling at a random phase. A case runs long enough for the conversion that follows its event to be held and marked valid (54 cycles in continuous mode). The bench stops with an error once it has run 400 cycles for each planned case.

## 4 Reset test

The reset test `reset_tb` counts unknown outputs around every reset. RST_N is unknown for 1 ns after power-up, with every register unknown, and then asserted for about 4 cycles while the clock runs and REQ and CONT take random levels at random phases. RST_N is then asserted again, for 0.2 to 3 periods at a random phase, at 14 points of a conversion in each mode. These land in every state, and the bench counts the pin states that they reach (EN low, reset closed, reset and sample closed, sample closed, both switches open, VALID high). Each of these must be met in both modes, or the run fails. From 20 ns after the first fall of RST_N on, the outputs are sampled a quarter and three quarters into every cycle and 20 ns after each fall of RST_N. An X or Z on EN, RESET, SAMPLE, SAMPLE_N, the sequencer's VALID or the model's VALID, or a VOUT that is not a number, adds one to the figure.

## 5 Running

`tclsh bench/seq/seqbench.tcl`, started from the project root, compiles and runs both benches in Icarus Verilog, first on the RTL and then on the gate netlist in sky130_fd_sc_hd cells (with the kit's functional cell models, `-DFUNCTIONAL -DUNIT_DELAY=#1`). It prints failures, the sum of both bench runs, and reset_unknowns, the sum of both reset runs. It works in $SIGNOFF_DIR, or in build/seqbench when that is unset. It exits with status 1, and prints no figure, if a tool, a source or PDK_ROOT is missing, if a compile or a run fails, if a bench stops at its cycle limit, or if a summary line is missing, does not parse or disagrees with the case and check counts.

The gate netlist is build/vasgate_seq.v as written by `make seq`. The runner does not rebuild it. The sources can be moved with the variables below.

| Variable | Default |
|---|---|
| VASGATE_SEQ_RTL | rtl/vasgate_seq.sv |
| VASGATE_MODEL | model/vasgate.sv |
| VASGATE_SEQ_NETLIST | build/vasgate_seq.v |

tests/seqbench.test checks the parsing of the logs against the known answers in tests/cases/seq/, and that a missing or broken source ends the run with status 1.

## 6 Results

The figures below were printed by the seqbench command in the sign-off run of commit 902b88a (`.ci/run` in a fresh clone), with model/vasgate.sv and the netlist of `make seq`. A `signoff sim` run of the same bench took 40 s on one core.

| Run | Cases | Failed cases | Checks made | Failures | Reset unknowns |
|---|---|---|---|---|---|
| RTL | 1161 | 0 | 421239 | 0 | 0 in 2215 samples, 29 resets |
| gate netlist | 1161 | 0 | 421240 | 0 | 0 in 2215 samples, 29 resets |

Both rows seq_bench (failures = 0) and seq_reset (reset_unknowns = 0) were met. The checks of the RTL run are counted by kind in the following table.

| Kind | Made | Kind | Made |
|---|---|---|---|
| pins | 96222 | reset_outputs | 1406 |
| valid_pin | 96222 | asleep | 1161 |
| unknown | 94708 | vout_number | 96222 |
| valid_req_low | 4311 | vout_still | 21020 |
| valid_timing | 2209 | vout_result | 2194 |
| stale_valid | 2209 | calibration | 1 |
| no_valid | 2250 | slot | 1104 |

The calibration case recorded VOUT from 0.720 V at level 0 to 1.232 V at level 15, with a least step of 34.1 mV, so VOUT under VALID had to lie within 8.5 mV of its level.

## 7 Planted fault

tests/faults/seq_valid_early.patch sets VALID_DELAY_CYCLES to 1, so VALID rises on the edge that closes the reset switch, one cycle early. Applied with `patch -p1` to a copy of the project outside the tree, the bench printed failures = 6929 with the netlist left as built (all from the RTL run: 2299 pins, 2299 valid_pin, 2318 valid_timing, 13 no_valid), and failures = 13858 after `make seq` rebuilt the netlist from the patched RTL. The sign-off run of 902b88a plants it with `make seq` as its build and gave the same 13858. 1156 of the 1161 cases failed in each run. reset_unknowns stayed at 0.

## 8 Limits

REQ and CONT never change within 2% of a period of a clock edge, so the bench does not exercise metastability in the synchronisers. The gate-level runs use unit flip-flop delays and no timing checks, so they test the function of the netlist, not its timing. VALID at the pin and VOUT are judged at the model's ports with the nominal parameters above only.
