# ------------------------------------------------------------------
# plot_offset.tcl  offset histogram of the mismatch samples
# ------------------------------------------------------------------
#
# Usage: tclsh scripts/plot_offset.tcl OFFSET_FOLDER OUTPUT.png TITLE
# OFFSET_FOLDER is spec/offset of a sign-off run, one tt_sample_N folder a
# sample, each with the post.log that measure.tcl wrote. Needs gnuplot.

lassign $argv folder output title

# one figure a sample
set values {}
set samples [lsort -dictionary [glob -nocomplain -directory $folder -type d tt_sample_*]]
foreach sample $samples {
    set path [file join $sample post.log]
    if {[catch {open $path} handle]} {
        puts stderr "plot_offset: no $path"
        exit 1
    }
    set text [read $handle]
    close $handle
    if {![regexp -line {^offset_kpa = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        puts stderr "plot_offset: no offset_kpa in $path"
        exit 1
    }
    lappend values $value
}
if {[llength $values] < 30} {
    puts stderr "plot_offset: [llength $values] samples in $folder, 30 expected"
    exit 1
}

# mean and sample standard deviation
set count [llength $values]
set sum 0.0
foreach value $values { set sum [expr {$sum + $value}] }
set mean [expr {$sum / $count}]
set squares 0.0
foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
set sigma [expr {sqrt($squares / ($count - 1))}]
puts [format "samples = %d  mean = %.3f kPa  sigma = %.3f kPa  3 sigma = %.3f kPa" \
    $count $mean $sigma [expr {3 * $sigma}]]

# histogram in 2 kPa bins
set data [file join [file dirname $output] offset_samples.tmp]
set handle [open $data w]
foreach value $values { puts $handle $value }
close $handle

set script [string map [list @DATA@ $data @OUT@ $output @TITLE@ $title \
    @LOW@ [format %.3f [expr {$mean - 3 * $sigma}]] \
    @HIGH@ [format %.3f [expr {$mean + 3 * $sigma}]]] {
set terminal pngcairo size 700,400 font ",10"
set output "@OUT@"
set title "@TITLE@"
set xlabel "zero-pressure offset (kPa)"
set ylabel "samples"
set grid
set key top center
set xrange [-45:45]
set yrange [0:*]
set offsets 0, 0, 2, 0
set style fill solid 0.5
set arrow from @LOW@, graph 0 to @LOW@, graph 1 nohead dt 2
set arrow from @HIGH@, graph 0 to @HIGH@, graph 1 nohead dt 2
set arrow from -40, graph 0 to -40, graph 1 nohead lw 2 lc rgb "red"
set arrow from 40, graph 0 to 40, graph 1 nohead lw 2 lc rgb "red"
set label "limit" at 40, graph 0.92 right offset -0.5,0 tc rgb "red"
set label "mean + 3 sigma" at @HIGH@, graph 0.72 left offset 0.5,0
set label "mean - 3 sigma" at @LOW@, graph 0.72 right offset -0.5,0
bin(x) = 2 * floor(x / 2) + 1
plot "@DATA@" using (bin($1)):(1) smooth frequency with boxes title "samples, 2 kPa bins"
}]
set gnuplot [open "|gnuplot" w]
puts $gnuplot $script
close $gnuplot
file delete $data
