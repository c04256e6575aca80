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

RESULTS_TABLE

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
