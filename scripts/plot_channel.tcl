# ------------------------------------------------------------------
# plot_channel.tcl  channel waveform plot for the datasheet
# ------------------------------------------------------------------
#
# Usage: tclsh scripts/plot_channel.tcl RUN_FOLDER OUTPUT.png TITLE
# RUN_FOLDER holds channel.dat from a channel bench run. Needs gnuplot.

lassign $argv folder output title
set data [file join $folder channel.dat]
if {![file readable $data]} {
    puts stderr "plot_channel: no $data"
    exit 1
}

# columns by the names that wrdata writes in its first line
set handle [open $data]
set names [gets $handle]
close $handle
foreach name {vout valid integ} {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        puts stderr "plot_channel: no column $name in $data"
        exit 1
    }
    set column($name) [expr {$index + 1}]
}

set script [string map [list @DATA@ $data @OUT@ $output @TITLE@ $title \
    @VOUT@ $column(vout) @VALID@ $column(valid) @INTEG@ $column(integ)] {
set terminal pngcairo size 900,420 font ",10"
set output "@OUT@"
set title "@TITLE@"
set xlabel "time (us)"
set ylabel "V"
set key top left
set grid
set yrange [0:1.9]
plot "@DATA@" every ::1 using ($1*1e6):@INTEG@ with lines lw 1 title "integrator output", \
     "" every ::1 using ($1*1e6):@VOUT@ with lines lw 2 title "VOUT", \
     "" every ::1 using ($1*1e6):($@VALID@*0.2) with lines lw 1 title "VALID (x0.2)"
}]
set gnuplot [open "|gnuplot" w]
puts $gnuplot $script
close $gnuplot
