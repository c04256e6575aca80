# ------------------------------------------------------------------
# seqbench.tcl  sequencer bench and reset test in Icarus
# ------------------------------------------------------------------

namespace eval seqbench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable here [file normalize [file dirname [info script]]]
}

# ------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------

# Any line that starts like a result line but does not parse is an error,
# as is a tally that disagrees with the plan, the case lines or the checks.
proc seqbench::parse_bench {text} {
    set planned  {}
    set tallies  {}
    set summary  {}
    set kinds    [dict create]
    set total    0
    set failing  0

    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {[regexp {^watchdog} $line]} {
            error "the bench stopped at its cycle limit: $line"
        } elseif {[regexp {^planned (\d+)$} $line -> count]} {
            lappend planned $count
        } elseif {[regexp {^tally (\d+) cases (\d+) passed (\d+) failed$} $line -> cases passed failed]} {
            lappend tallies [list $cases $passed $failed]
        } elseif {[regexp {^checks (\w+) made (\d+) failed (\d+)$} $line -> kind made failed]} {
            if {[dict exists $kinds $kind]} {
                error "check kind $kind is reported twice"
            }
            dict set kinds $kind [list $made $failed]
        } elseif {[regexp {^failures = (\d+)$} $line -> count]} {
            lappend summary $count
        } elseif {[regexp {^case \d+ .*: pass$} $line]} {
            incr total
        } elseif {[regexp {^case \d+ .*: FAIL} $line]} {
            incr total
            incr failing
        } elseif {[regexp {^(planned|tally|checks|failures|case)\M} $line]} {
            error "unparsed line: $line"
        }
    }

    if {[llength $summary] != 1} {
        error "[llength $summary] summary lines 'failures = N', one expected"
    }
    if {[llength $planned] != 1} {
        error "[llength $planned] plan lines, one expected"
    }
    if {[llength $tallies] != 1} {
        error "[llength $tallies] tally lines, one expected"
    }
    lassign [lindex $tallies 0] cases passed failed
    if {$cases != $planned || $cases != $total} {
        error "$planned cases planned, $cases in the tally, $total case lines"
    }
    if {$passed + $failed != $cases || $failed != $failing} {
        error "tally of $passed passed and $failed failed against $total cases, $failing failing"
    }
    if {[dict size $kinds] == 0} {
        error "no check kinds reported"
    }
    set sum 0
    set checks 0
    dict for {kind counts} $kinds {
        lassign $counts made count
        if {$made == 0 && $count == 0} {
            error "check kind $kind was never made and counts no failure"
        }
        incr sum $count
        incr checks $made
    }
    if {$sum != $summary} {
        error "failures = $summary, but the check kinds add up to $sum"
    }
    return [dict create failures $summary cases $cases failed_cases $failed \
                checks $checks kinds $kinds]
}

proc seqbench::parse_reset {text} {
    set summary {}
    set counts  {}

    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {[regexp {^watchdog} $line]} {
            error "the reset test stopped at its cycle limit: $line"
        } elseif {[regexp {^coverage short:(.*)$} $line -> missing]} {
            error "rst_n was never asserted in:$missing"
        } elseif {[regexp {^reset_unknowns = (\d+)$} $line -> count]} {
            lappend summary $count
        } elseif {[regexp {^resets (\d+) samples (\d+) cycles (\d+)$} $line -> resets samples cycles]} {
            lappend counts [list $resets $samples $cycles]
        } elseif {[regexp {^(reset_unknowns|resets|coverage)\M} $line]} {
            error "unparsed line: $line"
        }
    }

    if {[llength $summary] != 1} {
        error "[llength $summary] summary lines 'reset_unknowns = N', one expected"
    }
    if {[llength $counts] != 1} {
        error "[llength $counts] count lines, one expected"
    }
    lassign [lindex $counts 0] resets samples cycles
    if {$samples == 0 || $resets == 0} {
        error "$resets resets and $samples samples, so nothing was checked"
    }
    return [dict create unknowns [lindex $summary 0] resets $resets samples $samples]
}

# ------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------

proc seqbench::source_path {variable default} {
    variable root
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        return [file normalize $::env($variable)]
    }
    return [file join $root $default]
}

# Returns the run log. Compile and run logs stay in the work folder.
proc seqbench::simulate {work name top options sources arguments} {
    set image [file join $work $name.vvp]
    set compile_log [file join $work $name.compile.log]
    set run_log [file join $work $name.log]
    file delete -force $image $run_log

    if {[catch {exec iverilog -g2012 -s $top {*}$options -o $image {*}$sources >& $compile_log}]} {
        error "$name does not compile, see $compile_log:\n[tail $compile_log]"
    }
    if {[catch {exec vvp -n $image {*}$arguments >& $run_log}]} {
        error "$name run failed, see $run_log:\n[tail $run_log]"
    }
    set channel [open $run_log]
    set text [read $channel]
    close $channel
    return $text
}

proc seqbench::tail {path} {
    if {[catch {open $path} channel]} {
        return ""
    }
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return [join [lrange $lines end-15 end] "\n"]
}

proc seqbench::main {} {
    variable root
    variable here

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's cell models cannot be found"
    }

    # sources
    set rtl     [source_path VASGATE_SEQ_RTL rtl/vasgate_seq.sv]
    set model   [source_path VASGATE_MODEL model/vasgate.sv]
    set netlist [source_path VASGATE_SEQ_NETLIST build/vasgate_seq.v]
    set cells   [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set primitives [file join $cells primitives.v]
    set library    [file join $cells sky130_fd_sc_hd.v]
    set bench      [file join $here seqbench_tb.sv]
    set reset      [file join $here reset_tb.sv]
    set parameters [file join $here model.params]
    foreach path [list $rtl $model $netlist $primitives $library $bench $reset $parameters] {
        if {![file readable $path]} {
            error "missing $path"
        }
    }

    # work folder
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build seqbench]
    }
    file mkdir $work

    # runs
    set rtl_sources  [list $model $rtl]
    set gate_sources [list $model $netlist $primitives $library]
    set gate_options {-DFUNCTIONAL -DUNIT_DELAY=#1}
    set arguments    [list +vasgate_params=$parameters]
    set benches [dict create]
    set resets  [dict create]
    foreach view {rtl gate} sources [list $rtl_sources $gate_sources] \
            options [list {} $gate_options] {
        dict set benches $view [parse_bench \
            [simulate $work bench_$view seqbench_tb $options [list $bench {*}$sources] $arguments]]
        dict set resets $view [parse_reset \
            [simulate $work reset_$view reset_tb $options [list $reset {*}$sources] $arguments]]
    }

    # figures
    set failures 0
    set unknowns 0
    foreach view {rtl gate} title {RTL "gate netlist"} {
        set result [dict get $benches $view]
        set reset_result [dict get $resets $view]
        puts "bench, $title: [dict get $result cases] cases,\
              [dict get $result failed_cases] failed, [dict get $result checks] checks made"
        dict for {kind counts} [dict get $result kinds] {
            puts [format "  %-14s %8d made %6d failed" $kind {*}$counts]
        }
        puts "reset test, $title: [dict get $reset_result resets] resets,\
              [dict get $reset_result samples] samples, [dict get $reset_result unknowns] unknown"
        incr failures [dict get $result failures]
        incr unknowns [dict get $reset_result unknowns]
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {seqbench::main} message]} {
        puts stderr "seqbench: $message"
        exit 1
    }
}
