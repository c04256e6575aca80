# ------------------------------------------------------------------
# seqflow_sta.tcl  routed sequencer timed at one corner
# ------------------------------------------------------------------

foreach name {SEQFLOW_CORNER SEQFLOW_ODB SEQFLOW_LIBERTY SEQFLOW_RULES SEQFLOW_SDC
              SEQFLOW_SPEF SEQFLOW_PATHS SEQFLOW_SUMMARY} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
foreach name {SEQFLOW_ODB SEQFLOW_LIBERTY SEQFLOW_RULES SEQFLOW_SDC} {
    if {![file readable $::env($name)]} {
        error "cannot read $::env($name)"
    }
}
file delete -force $::env(SEQFLOW_SUMMARY)

# ------------------------------------------------------------------
# Design, one library, constraints
# ------------------------------------------------------------------

read_db $::env(SEQFLOW_ODB)
read_liberty $::env(SEQFLOW_LIBERTY)
read_sdc $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derates. They are set again here, so that every
# figure carries them whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQFLOW_RULES)
write_spef $::env(SEQFLOW_SPEF)
read_spef $::env(SEQFLOW_SPEF)

# Only a driver with nothing to drive may lack parasitics (the clock tree's
# dummy loads).
with_output_to_variable annotation {
    report_parasitic_annotation -report_unannotated
}
if {![regexp {Found (\d+) unannotated drivers\.} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers\.} $annotation -> partial]} {
    error "unread parasitic annotation report: $annotation"
}
if {$partial != 0} {
    error "$partial drivers are partly annotated"
}
set listed 0
foreach line [split $annotation "\n"] {
    set pin_name [string trim $line]
    if {$pin_name eq "" || [string match "Found *" $pin_name]} {
        continue
    }
    incr listed
    set pin [get_pins -quiet $pin_name]
    if {$pin eq ""} {
        set pin [get_ports -quiet $pin_name]
    }
    if {$pin eq ""} {
        error "unannotated driver $pin_name not found"
    }
    # get_nets gives the word NULL for a pin on no net
    set net [get_nets -quiet -of_objects $pin]
    if {$net ni {"" NULL}
        && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
        error "net of $pin_name has loads but no parasitics"
    }
}
if {$listed != $unannotated} {
    error "$unannotated unannotated drivers reported, $listed listed"
}

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

# unclocked registers, unconstrained ends, loops and the like
with_output_to_variable setup_report {
    check_setup -verbose
}
if {[string trim $setup_report] ne ""} {
    error "check_setup at corner $::env(SEQFLOW_CORNER):\n$setup_report"
}

set setup_paths [find_timing_paths -path_delay max]
set hold_paths  [find_timing_paths -path_delay min]
if {[llength $setup_paths] == 0 || [llength $hold_paths] == 0} {
    error "no timed path at corner $::env(SEQFLOW_CORNER)"
}
set setup_slack [worst_slack -max]
set hold_slack  [worst_slack -min]

# The fanout count crashes OpenROAD unless a fanout check has been reported
# first, so the report is made here and kept.
with_output_to_variable limits {
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}
set slew_violations        [sta::max_slew_violation_count]
set capacitance_violations [sta::max_capacitance_violation_count]
set fanout_violations      [sta::max_fanout_violation_count]
set antenna_violations     [check_antennas]

# logic cells, that is every instance with a signal pin
set cells 0
set area  0.0
set block [ord::get_db_block]
set dbu   [[$block getDataBase] getDbuPerMicron]
foreach instance [$block getInsts] {
    set signal 0
    foreach iterm [$instance getITerms] {
        if {[$iterm getSigType] ni {POWER GROUND}} {
            set signal 1
            break
        }
    }
    if {!$signal} {
        continue
    }
    set master [$instance getMaster]
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}

# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

with_output_to_variable paths {
    report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
    report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}
    report_clock_skew
}
set channel [open $::env(SEQFLOW_PATHS) w]
puts $channel $paths
puts $channel $limits
close $channel

set channel [open $::env(SEQFLOW_SUMMARY) w]
puts $channel [format "%-24s %s"   corner                 $::env(SEQFLOW_CORNER)]
puts $channel [format "%-24s %.4f" setup_slack_ns         $setup_slack]
puts $channel [format "%-24s %.4f" hold_slack_ns          $hold_slack]
puts $channel [format "%-24s %d"   slew_violations        $slew_violations]
puts $channel [format "%-24s %d"   capacitance_violations $capacitance_violations]
puts $channel [format "%-24s %d"   fanout_violations      $fanout_violations]
puts $channel [format "%-24s %d"   antenna_violations     $antenna_violations]
puts $channel [format "%-24s %d"   cells                  $cells]
puts $channel [format "%-24s %.2f" area_um2               $area]
puts $channel "end"
close $channel
