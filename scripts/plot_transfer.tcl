# ------------------------------------------------------------------
# plot_transfer.tcl  VOUT against pressure, model and transistors
# ------------------------------------------------------------------
#
# Usage: tclsh scripts/plot_transfer.tcl OUTPUT.png TITLE FOLDER...
# Each FOLDER is spec/model/CORNER of a model bench run, holding array.dat,
# result.txt and channel.log. Needs gnuplot.

lassign $argv output title
set folders [lrange $argv 2 end]
if {[llength $folders] == 0} {
    puts stderr "plot_transfer: no model run folder given"
    exit 1
}

proc fail {message} {
    puts stderr "plot_transfer: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} handle]} { fail "no $path" }
    set text [read $handle]
    close $handle
    return $text
}

set work [file join [file dirname $output] transfer.tmp]
file mkdir $work
set plots {}
set index 0
foreach folder $folders {
    set corner [file tail $folder]

    # pressures of the sweep, in the order the model converted them
    set pressures {}
    foreach line [lrange [split [string trim [read_file [file join $folder array.dat]]] "\n"] 1 end] {
        set pressure [lindex $line 1]
        if {![string is double -strict $pressure]} { fail "bad line in $folder/array.dat: $line" }
        lappend pressures $pressure
    }

    # model outputs of the sweep, after the transistor pair and the five
    # conversions beyond the range (bench/model, model against the top level)
    set rows [lrange [split [string trim [read_file [file join $folder result.txt]]] "\n"] 7 end]
    if {[llength $rows] != [llength $pressures]} {
        fail "$folder: [llength $rows] model outputs for [llength $pressures] pressures"
    }
    set model [file join $work model_$corner.dat]
    set handle [open $model w]
    foreach pressure $pressures row $rows {
        puts $handle "$pressure [lindex $row 3]"
    }
    close $handle

    # transistor outputs of the reference run
    set log [read_file [file join $folder channel.log]]
    set transistor [file join $work transistor_$corner.dat]
    set handle [open $transistor w]
    foreach {name pressure} {channel_vout_0kpa 0 channel_vout_500kpa 500} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            fail "no $name in $folder/channel.log"
        }
        puts $handle "$pressure $value"
    }
    close $handle

    incr index
    lappend plots "\"$model\" using 1:2 with lines lw 2 lc $index title \"model, $corner\""
    lappend plots "\"$transistor\" using 1:2 with points pt 7 ps 1.5 lc $index title \"transistors, $corner\""
}

set script [string map [list @OUT@ $output @TITLE@ $title @PLOTS@ [join $plots ", \\\n    "]] {
set terminal pngcairo size 700,450 font ",10" noenhanced
set output "@OUT@"
set title "@TITLE@"
set xlabel "pressure (kPa)"
set ylabel "VOUT (V)"
set key top left
set grid
set xrange [-10:510]
plot @PLOTS@
}]
set gnuplot [open "|gnuplot" w]
puts $gnuplot $script
close $gnuplot
file delete -force $work
