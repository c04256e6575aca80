# ------------------------------------------------------------------
# Makefile  build, benches and tests of vasgate
# ------------------------------------------------------------------

CONFIG   := signoff/vasgate.toml
CORNER   ?= tt
COMPARE_JOBS ?= 4
PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

.PHONY: all seq cosim layout plot-layout test channel bench gnuplot plots plot-offset plot-transfer model seqbench seqflow signoff crossings cosim-compare clean

all: seq cosim layout

# sequencer netlist in kit cells
seq: build/vasgate_seq.spice

build/vasgate_seq.spice: rtl/vasgate_seq.sv scripts/synth_seq.tcl scripts/seq2spice.tcl
	mkdir -p build
	yosys -q -c scripts/synth_seq.tcl

# sequencer RTL for the co-simulated decks
cosim: build/cosim/vasgate_seq_cosim.vvp

build/cosim/vasgate_seq_cosim.vvp: rtl/vasgate_seq.sv bench/cosim/vasgate_seq_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s vasgate_seq_cosim -o $@ $^

# drawn core, GDS only
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vasgate_core.gds

build/layout/vasgate_core.gds: layout/vasgate_core.tcl
	mkdir -p build/layout
	$(MAGIC) layout/vasgate_core.tcl > build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }

# layout plot; needs klayout
plot-layout: layout
	klayout -zz -r layout/plot_core.py -rd gds=build/layout/vasgate_core.gds -rd png=doc/plots/core_layout.png

# own tests
test: all
	tclsh tests/all.tcl

# whole channel at one corner, figures printed
channel: all
	signoff sim $(CONFIG) channel --corner $(CORNER)

# any bench at one corner: make bench BENCH=loop CORNER=ss_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# gnuplot for the datasheet plots, from the machine's packages
gnuplot:
	command -v gnuplot >/dev/null || { apt-get update -q && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }

# datasheet plot, from a channel run at tt
plots: all gnuplot
	signoff sim $(CONFIG) channel --corner tt --out build/plots
	tclsh scripts/plot_channel.tcl build/plots/spec/channel/tt doc/plots/channel_tt.png \
	    "vasgate channel at tt: 500, 250 and 0 kPa (core extracted)"

# offset histogram from the mismatch samples of a sign-off run
OFFSET_RUN ?= build/signoff/vasgate/spec/offset
plot-offset: gnuplot
	tclsh scripts/plot_offset.tcl $(OFFSET_RUN) doc/plots/offset_tt.png \
	    "vasgate offset at tt, 30 mismatch samples (core extracted)"

# VOUT against pressure from the model bench folders of a sign-off run
MODEL_RUN ?= build/signoff/vasgate/spec/model
plot-transfer: gnuplot
	tclsh scripts/plot_transfer.tcl doc/plots/transfer.png \
	    "vasgate VOUT against pressure: model and top-level transistor runs" \
	    $(MODEL_RUN)/tt $(MODEL_RUN)/ss_cold $(MODEL_RUN)/ff_hot

# model bench at one corner: block runs, fit, model against the top level
model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

# co-simulated whole-channel decks against kit-cell ones at one corner
cosim-compare: all
	tclsh bench/cosim/compare.tcl $(CORNER) $(COMPARE_JOBS)

# sequencer bench and stock flow, as sign-off runs them
seqbench: seq
	signoff sim $(CONFIG) seqbench

seqflow: seq
	signoff sim $(CONFIG) seqflow

signoff: all
	signoff run $(CONFIG)

# range crossings outside CI, three ngspice runs at a time by default
# Each crossing runs in its own folder, because one failed run in a
# multi-corner sim voids that row at every corner. The results step fails
# while a row misses, after writing the table.
CROSSINGS        := crossings/vasgate_crossings.toml
CROSSING_JOBS    ?= 3
CROSSING_BENCHES := startup bias ota_p ota_n core_dc core_loop core_sleep sh_switch sh_hold \
                    sh_buffer loop noise channel first_cold first_sleep overrange stop \
                    supply_step

crossings: all
	rm -rf build/crossings
	tclsh crossings/scale_rdeg.tcl $(CROSSINGS) build/crossings/bias
	tclsh crossings/results.tcl start build/crossings/run
	-tclsh crossings/results.tcl corners | xargs -P $(CROSSING_JOBS) -I{} sh -c 'signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner {} -j 1 --out build/crossings/run/{} > build/crossings/run/{}.log 2>&1'
	tclsh crossings/results.tcl build/crossings/run doc/crossings.rst "make crossings"

clean:
	rm -rf build
