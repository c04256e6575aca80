# ------------------------------------------------------------------
# seqflow.test  report reading of the sequencer flow script
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases seqflow]
source [file join $root flow seqflow.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# ------------------------------------------------------------------
# Router DRC report
# ------------------------------------------------------------------

# route_drc_10.rpt was written by the detailed router on this design,
# stopped after two passes, and its metrics file counts 10 violations.
test route-drc-known {ten violations from the router's own report} -body {
    seqflow::read_route_drc [case route_drc_10.rpt]
} -result 10

test route-drc-metric {the router's own count of the same run} -body {
    seqflow::read_metric [case route_metrics_10.json] detailedroute__route__drc_errors
} -result 10

test route-drc-clean {a clean router leaves an empty report} -body {
    seqflow::read_route_drc [case route_drc_clean.rpt]
} -result 0

test route-drc-missing {a missing report fails} -body {
    seqflow::read_route_drc [case no_such.rpt]
} -returnCodes error -match glob -result "missing report *"

test route-drc-cut {a violation without its box fails} -body {
    seqflow::read_route_drc [case route_drc_cut.rpt]
} -returnCodes error -match glob -result "*cut short"

test route-drc-garbled {a foreign line fails} -body {
    seqflow::read_route_drc [case route_drc_garbled.rpt]
} -returnCodes error -match glob -result "*:4: unparsed line*"

test metric-cut {a cut metrics file fails} -body {
    seqflow::read_metric [case route_metrics_cut.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result "*unreadable metrics*"

test metric-absent {a missing key fails} -body {
    seqflow::read_metric [case route_metrics_10.json] detailedroute__no_such_count
} -returnCodes error -match glob -result "*no detailedroute__no_such_count"

# ------------------------------------------------------------------
# KLayout DRC database
# ------------------------------------------------------------------

# klayout_drc_3.lyrdb is the flow's own deck on the same two-pass route,
# which leaves three m1.2 markers.
test klayout-drc-known {three markers of the flow's deck} -body {
    seqflow::read_klayout_drc [case klayout_drc_3.lyrdb]
} -result 3

test klayout-drc-clean {a clean layout has an empty item list} -body {
    seqflow::read_klayout_drc [case klayout_drc_clean.lyrdb]
} -result 0

test klayout-drc-multiplicity {an item counts as many markers as it stands for} -body {
    seqflow::read_klayout_drc [case klayout_drc_4.lyrdb]
} -result 4

test klayout-drc-cut {a database cut short fails} -body {
    seqflow::read_klayout_drc [case klayout_drc_cut.lyrdb]
} -returnCodes error -match glob -result "*not a whole KLayout report database"

test klayout-drc-garbled {an item without a count fails} -body {
    seqflow::read_klayout_drc [case klayout_drc_garbled.lyrdb]
} -returnCodes error -match glob -result "*item without category or multiplicity"

test klayout-drc-missing {a missing database fails} -body {
    seqflow::read_klayout_drc [case no_such.lyrdb]
} -returnCodes error -match glob -result "missing report *"

# ------------------------------------------------------------------
# Corner summaries
# ------------------------------------------------------------------

test summary-known {every figure of a real slow summary} -body {
    set summary [seqflow::read_summary [case summary_slow.txt]]
    list [dict get $summary corner] [dict get $summary setup_slack_ns] \
        [dict get $summary hold_slack_ns] [dict get $summary cells] \
        [dict get $summary area_um2] [dict get $summary antenna_violations]
} -result {slow 2.8290 0.5971 91 1027.24 0}

test summary-cut {a summary without its end line fails} -body {
    seqflow::read_summary [case summary_cut.txt]
} -returnCodes error -match glob -result "*no end line*"

test summary-missing-figure {a summary without hold slack fails} -body {
    seqflow::read_summary [case summary_missing.txt]
} -returnCodes error -match glob -result "*no hold_slack_ns"

test summary-garbled {a malformed number fails} -body {
    seqflow::read_summary [case summary_garbled.txt]
} -returnCodes error -match glob -result "*hold_slack_ns is '0.59.71'"

test summary-unconstrained {the slack of an untimed design fails} -body {
    seqflow::read_summary [case summary_unconstrained.txt]
} -returnCodes error -match glob -result "*setup_slack_ns is '1.0e+30'"

test summary-missing-file {a missing summary fails} -body {
    seqflow::read_summary [case summary_none.txt]
} -returnCodes error -match glob -result "missing report *"

# ------------------------------------------------------------------
# Worst of two corners
# ------------------------------------------------------------------

proc combined {route_drc klayout_drc names} {
    set summaries {}
    foreach name $names {
        lappend summaries [seqflow::read_summary [case $name]]
    }
    set figures [seqflow::combine $route_drc $klayout_drc $summaries]
    return [list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
        [dict get $figures violations]]
}

# Setup is worse at slow and hold at fast. Violations are 10 from the
# router, 30 from KLayout, 3 antenna (the larger corner count) and
# 2 + 1 + 4 electrical.
test combine-slow-first {worst of each, slow read first} -body {
    combined 10 30 {summary_slow_faults.txt summary_fast_faults.txt}
} -result {1.2500 -0.0500 50}

test combine-fast-first {worst of each, fast read first} -body {
    combined 10 30 {summary_fast_faults.txt summary_slow_faults.txt}
} -result {1.2500 -0.0500 50}

# real summaries: setup worse at slow, hold worse at fast
test combine-real {worst of the clean run} -body {
    combined 0 0 {summary_fast.txt summary_slow.txt}
} -result {2.8290 0.1079 0}

# the other way round: setup worse at fast, hold worse at slow
test combine-swapped {worst when the corners trade places} -body {
    set slow [seqflow::read_summary [case summary_slow_faults.txt]]
    set fast [seqflow::read_summary [case summary_fast_faults.txt]]
    dict set slow setup_slack_ns 4.0
    dict set slow hold_slack_ns  -0.2
    dict set fast antenna_violations 5
    set forward  [seqflow::combine 0 0 [list $slow $fast]]
    set backward [seqflow::combine 0 0 [list $fast $slow]]
    list [dict get $forward setup_slack_ns] [dict get $forward hold_slack_ns] \
        [dict get $forward antenna_violations] \
        [dict get $backward setup_slack_ns] [dict get $backward hold_slack_ns] \
        [dict get $backward antenna_violations]
} -result {3.5000 -0.2 5 3.5000 -0.2 5}

test combine-corner-figures {each corner keeps its own slacks} -body {
    set figures [seqflow::combine 0 0 [list \
        [seqflow::read_summary [case summary_slow.txt]] \
        [seqflow::read_summary [case summary_fast.txt]]]]
    list [dict get $figures setup_slack_slow_ns] [dict get $figures hold_slack_fast_ns] \
        [dict get $figures cells] [dict get $figures area_um2]
} -result {2.8290 0.1079 91 1027.24}

test combine-cells-differ {corners that disagree on the layout fail} -body {
    combined 0 0 {summary_slow.txt summary_fast_cells.txt}
} -returnCodes error -match glob -result "cells differs*"

test combine-none {no corner fails} -body {
    seqflow::combine 0 0 {}
} -returnCodes error -result "no corner was timed"

# ------------------------------------------------------------------
# Missing kit or flow
# ------------------------------------------------------------------

# Both stop the script before it writes anything.
proc run_script {settings} {
    set saved [dict create]
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set code [catch {exec tclsh [file join $::root flow seqflow.tcl] 2>@1} output]
    foreach {name value} $settings {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    return [list $code [string trim $output]]
}

test script-no-flow {no FLOW_HOME fails} -body {
    run_script {FLOW_HOME ""}
} -match glob -result {1 {*FLOW_HOME is not set*}}

test script-no-kit {a PDK_ROOT without the kit fails} -body {
    run_script [list FLOW_HOME $cases PDK_ROOT [file join $cases nokit]]
} -match glob -result {1 {*PDK_ROOT is */nokit, which is not a folder*}}

cleanupTests
