# ------------------------------------------------------------------
# all.tcl  runs every test file and prints the tally
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set passed 0
set failed 0
set folder [file dirname [file normalize [info script]]]
foreach path [lsort [glob -directory $folder *.test]] {
    set output [exec tclsh $path 2>@1]
    puts $output
    if {![regexp {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> good bad]} {
        puts "[file tail $path]: no tally found"
        incr failed
        continue
    }
    incr passed $good
    incr failed $bad
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
