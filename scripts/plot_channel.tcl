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

# columns of wrdata: time vout valid req reset_sw sample_sw integ ims imr
set script [string map [list @DATA@ $data @OUT@ $output @TITLE@ $title] {
set terminal pngcairo size 900,420 font ",10"
set output "@OUT@"
set title "@TITLE@"
set xlabel "time (us)"
set ylabel "V"
set key top left
set grid
set yrange [0:1.9]
plot "@DATA@" every ::1 using ($1*1e6):7 with lines lw 1 title "integrator output", \
     "" every ::1 using ($1*1e6):2 with lines lw 2 title "VOUT", \
     "" every ::1 using ($1*1e6):($3*0.2) with lines lw 1 title "VALID (x0.2)"
}]
set gnuplot [open "|gnuplot" w]
puts $gnuplot $script
close $gnuplot
