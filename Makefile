# ------------------------------------------------------------------
# Makefile  build, benches and tests of vasgate
# ------------------------------------------------------------------

CONFIG  := signoff/vasgate.toml
CORNER  ?= tt
export TMPDIR := /tmp

.PHONY: all seq test channel bench plots signoff clean

all: seq

# sequencer netlist in kit cells
seq: build/vasgate_seq.spice

build/vasgate_seq.spice: rtl/vasgate_seq.sv scripts/synth_seq.tcl scripts/seq2spice.tcl
	mkdir -p build
	yosys -q -c scripts/synth_seq.tcl

# own tests
test: all
	tclsh tests/all.tcl

# whole channel at one corner, figures printed
channel: all
	signoff sim $(CONFIG) channel --corner $(CORNER)

# any bench at one corner: make bench BENCH=loop CORNER=ss_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet plot, from a channel run at tt; needs gnuplot
plots: all
	signoff sim $(CONFIG) channel --corner tt --out build/plots
	tclsh scripts/plot_channel.tcl build/plots/spec/channel/tt doc/plots/channel_tt.png \
	    "vasgate channel at tt: 500, 0 and 250 kPa (schematic)"

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
