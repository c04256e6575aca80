# ------------------------------------------------------------------
# vasgate_seq.sdc  sequencer constraints, 2 MHz system clock
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

set period        500.0
set edge          1.2
set async_bound   5.0
set output_budget 100.0

create_clock -name clk -period $period [get_ports clk]

# The setup uncertainty of 1 ns (0.2% of the period) allows for cycle
# jitter of the system clock.
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# Every pin is driven from the bench through 1 kOhm with 2 ns edges. A
# linear 2 ns edge from rail to rail takes 1.2 ns between the 20% and 80%
# points that the Liberty slews use, and 1 kOhm on a few fF of pin adds
# only picoseconds.
set_input_transition $edge [all_inputs]

# ------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------

# EN reaches about 15 um2 of enable gates in the bias, the four OTAs and
# the mirror, plus 60 fF of wire.
set_load 0.20 [get_ports en]
set_load 0.05 [get_ports {reset sample sample_n}]

# VALID leaves the macro, so it is given a chip wire and a gate beyond the
# 20 fF of the benches.
set_load 0.10 [get_ports valid]

# ------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------

# REQ and CONT enter two-stage synchronisers. No clear comes from a
# register, so every recovery and removal check starts at a pin.
set async_inputs [get_ports {rst_n req cont}]
set async_ends   [concat [all_registers -data_pins] [all_registers -async_pins]]

# RST_N, REQ and CONT change at any phase of CLK, so the zero input delay
# only starts their paths.
set_input_delay 0.0 -clock clk $async_inputs

# The synchronisers resolve REQ and CONT, and a clear release lands on a
# synchroniser stage, on a flop whose D input equals its cleared value, or on
# the interrupted flag, which SLEEP clocks back to zero before it is read.
# Hold and removal against CLK therefore have no meaning.
set_false_path -hold -from $async_inputs

# Setup and recovery against CLK give way to a short bound from the pin, with
# the recovery time still counted, so that every register sees a release
# within the same few nanoseconds.
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs -to $async_ends

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

# Every output must settle within the first fifth of the cycle that its
# register starts, so that the cycle counts of the sequence hold, and VALID
# leaves the rest of the period to the logic on the same clock that reads it.
# The REQ path through the VALID gate keeps this setup check, so the same
# budget bounds it.
set_output_delay -max [expr {$period - $output_budget}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
