# ------------------------------------------------------------------
# seqbench.test  log parsing and failure exits of seqbench.tcl
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set runner [file join $root bench seq seqbench.tcl]
set cases  [file join $root tests cases seq]

source $runner

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_figures {name} {
    set result [seqbench::parse_bench [case_text $name]]
    dict with result {}
    list $failures $cases $failed_cases $checks
}

# ------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------

test bench-pass "a clean log gives no failures" -body {
    bench_figures bench_pass.log
} -result {0 3 0 524}

test bench-fail "failures and failed cases are counted as printed" -body {
    bench_figures bench_fail.log
} -result {5 3 2 524}

test bench-no-summary "a log without its summary line fails" -body {
    seqbench::parse_bench [case_text bench_no_summary.log]
} -returnCodes error -match glob -result {0 summary lines*}

test bench-garbled "a garbled summary line fails" -body {
    seqbench::parse_bench [case_text bench_garbled.log]
} -returnCodes error -result {unparsed line: failures = 0x}

test bench-short "a bench that ran fewer cases than planned fails" -body {
    seqbench::parse_bench [case_text bench_short.log]
} -returnCodes error -result {3 cases planned, 2 in the tally, 2 case lines}

test bench-sum "a summary that disagrees with the check kinds fails" -body {
    seqbench::parse_bench [case_text bench_sum.log]
} -returnCodes error -result {failures = 4, but the check kinds add up to 5}

test bench-watchdog "a bench stopped at its cycle limit fails" -body {
    seqbench::parse_bench [case_text bench_watchdog.log]
} -returnCodes error -match glob -result {the bench stopped at its cycle limit*}

test bench-empty "an empty log fails" -body {
    seqbench::parse_bench ""
} -returnCodes error -match glob -result {0 summary lines*}

# ------------------------------------------------------------------
# Reset logs
# ------------------------------------------------------------------

test reset-pass "a clean reset log gives no unknowns" -body {
    dict get [seqbench::parse_reset [case_text reset_pass.log]] unknowns
} -result 0

test reset-unknowns "unknowns are counted as printed" -body {
    dict get [seqbench::parse_reset [case_text reset_unknowns.log]] unknowns
} -result 7

test reset-no-summary "a reset log without its summary line fails" -body {
    seqbench::parse_reset [case_text reset_no_summary.log]
} -returnCodes error -match glob -result {0 summary lines*}

test reset-coverage "a state never reset in fails" -body {
    seqbench::parse_reset [case_text reset_coverage.log]
} -returnCodes error -result {rst_n was never asserted in: single sample closed}

test reset-no-samples "a reset test that sampled nothing fails" -body {
    seqbench::parse_reset [case_text reset_no_samples.log]
} -returnCodes error -match glob -result {29 resets and 0 samples*}

# ------------------------------------------------------------------
# Exits
# ------------------------------------------------------------------

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    vasgate_seqbench_[pid]]
file mkdir $scratch

proc run_runner {model} {
    set code [catch {
        exec env VASGATE_MODEL=$model SIGNOFF_DIR=$::scratch tclsh $::runner 2>@1
    } output]
    list $code [lindex [split [string trim $output] "\n"] 0]
}

test exit-missing "a missing model exits non-zero" -body {
    run_runner [file join $cases absent.sv]
} -match glob -result [list 1 "seqbench: missing *absent.sv"]

test exit-compile "a model that does not compile exits non-zero" -body {
    run_runner [file join $cases garbled_model.sv]
} -match glob -result [list 1 "seqbench: bench_rtl does not compile*"]

file delete -force $scratch

cleanupTests
