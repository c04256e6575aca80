# ------------------------------------------------------------------
# seq_req.test  sequencer REQ pulses and resets in Icarus
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set bench [file join $root tests seq req_pulse_tb.sv]
set rtl   [file join $root rtl vasgate_seq.sv]

# VASGATE_SEQ_RTL runs the bench against another copy of the sequencer
if {[info exists ::env(VASGATE_SEQ_RTL)]} {
    set rtl [file normalize $::env(VASGATE_SEQ_RTL)]
}

# ------------------------------------------------------------------
# Sequence counts from the RTL
# ------------------------------------------------------------------

# The bench follows the localparams of the RTL, so a retuned count is
# checked as written. A missing one leaves the bench default in place and
# fails seq-params.
set names {
    WAKE_CYCLES SETTLE_CYCLES INTEGRATE_CYCLES HOLD_CYCLES
    SAMPLE_LEAD_CYCLES VALID_DELAY_CYCLES
}
set overrides {}
set missing   {}
if {[catch {open $rtl} handle]} {
    set source ""
    set missing $names
} else {
    set source [read $handle]
    close $handle
    foreach name $names {
        if {[regexp "localparam\\s+int\\s+$name\\s*=\\s*(\\d+)\\s*;" $source -> value]} {
            lappend overrides -Preq_pulse_tb.$name=$value
        } else {
            lappend missing $name
        }
    }
}

test seq-params "every sequence count is a localparam of the RTL" -body {
    set missing
} -result {}

# ------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    vasgate_seq_req_[pid]]
file mkdir $scratch
set image [file join $scratch req_pulse.vvp]

set compile_failed [catch {
    exec iverilog -g2012 -o $image {*}$overrides $bench $rtl 2>@1
} compile_log]

set run_failed 1
set run_log    ""
if {!$compile_failed} {
    set run_failed [catch {exec vvp -n $image 2>@1} run_log]
}
file delete -force $scratch

test seq-compile "bench and RTL compile in Icarus" -body {
    if {$compile_failed} {
        error $compile_log
    }
    return ok
} -result ok

test seq-run "bench runs to its end" -body {
    if {$run_failed} {
        error [string range $run_log end-2000 end]
    }
    return ok
} -result ok

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

set planned -1
set tally   {}
set cases   {}
set pattern {^case (\d+) ((single|continuous) (pulse|reset) (\w+) occurrence \d+ cycle \d+ width ([\d.]+) phase ([\d.]+)): (.*)$}
foreach line [split $run_log "\n"] {
    regexp {^planned (\d+)$} $line -> planned
    if {[regexp {^tally (\d+) cases (\d+) passed (\d+) failed$} $line -> total passed failed]} {
        set tally [list $total $passed $failed]
    }
    if {[regexp $pattern $line -> index name mode kind state width phase verdict]} {
        lappend cases [list $index $name $mode $kind $state $width $phase $verdict]
    }
}

foreach entry $cases {
    lassign $entry index name - - - - - verdict
    test seq-req-$index $name -body {
        set verdict
    } -result pass
}

test seq-tally "the tally covers every planned case" -body {
    if {[llength $tally] != 3} {
        error "no tally"
    }
    lassign $tally total passed failed
    set failures 0
    foreach entry $cases {
        if {[lindex $entry end] ne "pass"} {
            incr failures
        }
    }
    list [expr {$total == $planned}] [expr {$total == [llength $cases]}] \
        [expr {$passed + $failed == $total}] [expr {$failed == $failures}]
} -result {1 1 1 1}

# Every state in both modes gets low pulses of 0.1, 0.3 and 2 periods at
# four clock phases or more.
test seq-coverage "pulse widths and phases in every state and mode" -body {
    set phases [dict create]
    foreach entry $cases {
        lassign $entry - - mode kind state width phase
        if {$kind eq "pulse"} {
            dict lappend phases "$mode $state $width" $phase
        }
    }
    set short {}
    foreach mode {single continuous} {
        foreach state {SLEEP WAKE SETTLE INTEGRATE HOLD} {
            foreach width {0.1 0.3 2.0} {
                set key "$mode $state $width"
                if {![dict exists $phases $key] ||
                    [llength [lsort -unique [dict get $phases $key]]] < 4} {
                    lappend short $key
                }
            }
        }
    }
    set short
} -result {}

cleanupTests
