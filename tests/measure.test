# ------------------------------------------------------------------
# measure.test  known-answer tests of the bench measurements
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts measure.tcl]

# ------------------------------------------------------------------
# Synthetic channel record
# ------------------------------------------------------------------

# One conversion of 8 us per held output from 10 us on, REQ high at 1 us,
# VCM 0.72 V. outputs: held VOUT of each conversion; sense: sensing current
# of each; squash: share of the slope kept in the last quarter of the
# conversion that options name as squashed (index from 0; 4 unless given,
# conversion 5, the settled one of the channel bench).
# Options: delay, VALID rising this long after SAMPLE falls; skew, SAMPLE_N
# rising this many 50 ns steps after SAMPLE falls (negative: before);
# early, per conversion, how far VOUT stands off its held value until
# 100 ns after VALID rises.
proc channel_record {outputs sense {squash 1.0} {valid_high 1.8} {options {}}} {
    set count [llength $outputs]
    set delay 0.0
    set skew 0
    set squashed 4
    set early [lrepeat $count 0]
    dict with options {}
    set names {time req valid reset_sw sample_sw sample_n vout integ ims imr vcm}
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set samples {}
    set previous 0.72
    set last_sample [expr {int((8e-6 * $count + 8e-6) / 50e-9)}]
    for {set n 0} {$n <= $last_sample} {incr n} {
        set t [expr {$n * 50e-9}]
        set req [expr {$t >= 1e-6 ? 1.8 : 0.0}]
        set valid 0.0
        set reset 1.8
        set sample 1.8
        set vout $previous
        set integ 0.72
        set current 3e-6
        for {set k 0} {$k < $count} {incr k} {
            set start [expr {10e-6 + 8e-6 * $k - 0.5e-9}]
            set stop [expr {$start + 4e-6}]
            set end [expr {$stop + 1e-6}]
            set level [lindex $outputs $k]
            if {$t >= $start - 3e-6 && $t < $end} {
                set current [lindex $sense $k]
            }
            if {$t >= $start && $t < $stop} {
                set reset 0.0
                set share [expr {($t - $start) / 4e-6}]
                if {$k == $squashed && $share > 0.75} {
                    set share [expr {0.75 + $squash * ($share - 0.75)}]
                }
                set integ [expr {0.72 + ($level - 0.72) * $share}]
                set vout $integ
            }
            if {$t >= $stop && $t < $end} {
                set sample 0.0
                set vout $level
                if {$t < $stop + $delay + 100e-9} {
                    set vout [expr {$level + [lindex $early $k]}]
                }
                if {$t >= $stop + $delay} {
                    set valid $valid_high
                }
            }
        }
        lappend samples $sample
        set previous $vout
        foreach name [lsearch -all -inline -not -exact $names sample_n] \
            value [list $t $req $valid $reset $sample $vout $integ $current 3e-6 0.72] {
            dict lappend table $name $value
        }
    }
    set last [expr {[llength $samples] - 1}]
    for {set n 0} {$n <= $last} {incr n} {
        set from [expr {min(max($n - $skew, 0), $last)}]
        dict lappend table sample_n [expr {1.8 - [lindex $samples $from]}]
    }
    return $table
}

# channel bench: 1 to 5 at 500 kPa, 6 and 7 at 250, 8 and 9 at 0
set full   {1.26 1.26 1.26 1.26 1.26 0.99 0.99 0.72 0.72}
set sense  {4.2e-6 4.2e-6 4.2e-6 4.2e-6 4.2e-6 3.6e-6 3.6e-6 3e-6 3e-6}

# first_cold: 1 single-mode at 500 kPa, 2 and 3 at 500, 4 and 5 at 0
set cold       {1.26 1.26 1.26 0.72 0.72}
set cold_sense {4.2e-6 4.2e-6 4.2e-6 3e-6 3e-6}

# first_sleep: 1 to 3 at 500 kPa, 4 at 500 after a sleep, 5 and 6 at 0
set sleep       {1.26 1.26 1.26 1.26 0.72 0.72}
set sleep_sense {4.2e-6 4.2e-6 4.2e-6 4.2e-6 3e-6 3e-6}

proc figure {figures name} {
    return [format %.4g [dict get $figures $name]]
}

proc cut_record {table seconds} {
    set cut [expr {int($seconds / 50e-9)}]
    dict for {name values} $table {
        dict set table $name [lrange $values 0 $cut]
    }
    return $table
}

set cases [file join [file dirname [file normalize [info script]]] cases channel]

# ------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------

test channel-span "span is conversion 5 less conversion 9" -body {
    figure [measure::channel [channel_record $full $sense]] span_mv
} -result 540

test channel-span-second "span is read from the second conversion after each step" -body {
    # conversions 6 and 8, the first after each step, off by 10 mV
    set outputs [lreplace $full 5 5 1.0]
    set outputs [lreplace $outputs 7 7 0.73]
    figure [measure::channel [channel_record $outputs $sense]] span_mv
} -result 540

test channel-span-double "twice the swing gives twice the span" -body {
    set doubled {}
    foreach value $full {
        lappend doubled [expr {0.72 + 2 * ($value - 0.72)}]
    }
    figure [measure::channel [channel_record $doubled $sense]] span_mv
} -result 1080

test channel-span-sign "an output that falls with pressure is refused" -body {
    set flipped {}
    foreach value $full {
        lappend flipped [expr {0.72 - ($value - 0.72)}]
    }
    measure::channel [channel_record $flipped $sense]
} -returnCodes error -match glob -result "*not above*"

test channel-mid "a linear channel has no mid-scale error" -body {
    expr {[dict get [measure::channel [channel_record $full $sense]] mid_error_pct] < 1e-6}
} -result 1

test channel-mid-high "250 kPa reading 2% high in conversion 7" -body {
    set outputs [lreplace $full 6 6 [expr {0.72 + 0.27 * 1.02}]]
    figure [measure::channel [channel_record $outputs $sense]] mid_error_pct
} -result 2

test channel-mid-low "250 kPa reading 2% low gives the same figure" -body {
    set outputs [lreplace $full 6 6 [expr {0.72 + 0.27 * 0.98}]]
    figure [measure::channel [channel_record $outputs $sense]] mid_error_pct
} -result 2

test channel-mid-second "mid-scale is read from conversion 7, not 6" -body {
    set outputs [lreplace $full 5 5 [expr {0.72 + 0.27 * 1.02}]]
    expr {[dict get [measure::channel [channel_record $outputs $sense]] mid_error_pct] < 1e-6}
} -result 1

test channel-mid-current "the error follows the sensor current, not pressure" -body {
    # a sensor whose 250 kPa current is 10% below mid-scale, read exactly
    set sense_bent [lreplace $sense 6 6 3.54e-6]
    set outputs [lreplace $full 6 6 0.963]
    expr {[dict get [measure::channel [channel_record $outputs $sense_bent]] mid_error_pct] < 1e-6}
} -result 1

test channel-wake "a settled conversion 1 gives the wake from its VALID" -body {
    set figures [measure::channel [channel_record $full $sense]]
    list [figure $figures wake_conversion] [format %.3f [dict get $figures wake_us]]
} -result {1 13.000}

test channel-wake-close "conversion 1 0.05% of span off still ends the wake" -body {
    set outputs [lreplace $full 0 0 [expr {1.26 - 0.00027}]]
    set figures [measure::channel [channel_record $outputs $sense]]
    list [figure $figures wake_conversion] [format %.3f [dict get $figures wake_us]]
} -result {1 13.000}

test channel-wake-settle "conversion 1 0.556% of span low is printed and ends the wake" -body {
    set figures [measure::channel [channel_record [lreplace $full 0 0 1.257] $sense]]
    list [figure $figures wake_settle_pct] [figure $figures wake_conversion]
} -result {0.5556 1}

test channel-wake-second "conversion 1 1.85% of span low moves the wake to conversion 2" -body {
    set figures [measure::channel [channel_record [lreplace $full 0 0 1.25] $sense]]
    list [figure $figures wake_settle_pct] [figure $figures wake_conversion] \
        [format %.3f [dict get $figures wake_us]]
} -result {1.852 2 21.000}

test channel-wake-tail "a tail over three conversions is judged against the settled pair" -body {
    # 3%, 2% and 1.2% of span low in conversions 1 to 3: each agrees with
    # the next within 1%, and only the settled pair 4 and 5 shows the tail
    set outputs [lreplace $full 0 3 1.2438 1.2492 1.25352 1.25973]
    set figures [measure::channel [channel_record $outputs $sense]]
    list [figure $figures wake_settle_pct] [figure $figures wake_conversion] \
        [format %.3f [dict get $figures wake_us]]
} -result {3 4 37.000}

test channel-unsettled "conversions 4 and 5 must agree within 0.1% of span" -body {
    measure::channel [channel_record [lreplace $full 3 3 1.257] $sense]
} -returnCodes error -match glob -result "conversions 4 and 5 differ by 0.556% of span, so the output has not settled"

test wake-guard "over three conversions the last two must agree within 0.1%" -body {
    set table [channel_record {1.26 1.257 1.26 0.72} $sense]
    measure::wake $table [measure::conversions $table] 3 0.54
} -returnCodes error -match glob -result "conversions 2 and 3 differ by 0.556% of span*"

test wake-late "over three conversions a late settling moves wake to conversion 2" -body {
    set table [channel_record {1.25 1.26 1.26 0.72} $sense]
    set list [measure::conversions $table]
    set result [measure::wake $table $list 3 0.54]
    list [format %.3f [lindex $result 0]] [lindex $result 1]
} -result {21.000 2}

test wake-late-both "a conversion within 1% before one outside it does not count" -body {
    set table [channel_record {1.26 1.25 1.26 1.26} $sense]
    set list [measure::conversions $table]
    lindex [measure::wake $table $list 4 0.54] 1
} -result 3

test channel-valid-settled "a settled output gives no step at VALID" -body {
    set figures [measure::channel [channel_record $full $sense 1.0 1.8 {delay 0.5e-6}]]
    expr {[dict get $figures valid_step_pct] < 1e-6}
} -result 1

test channel-valid-step "5.4 mV short at VALID is 1% of span" -body {
    set options {delay 0.5e-6 early {0 -0.0054 0 0 0 0 0 0 0}}
    figure [measure::channel [channel_record $full $sense 1.0 1.8 $options]] valid_step_pct
} -result 1

test channel-valid-step-worst "the worst step is taken, conversion 2 worse" -body {
    set options {delay 0.5e-6 early {0 0.0054 0 0 0 0 0 0 0.0027}}
    figure [measure::channel [channel_record $full $sense 1.0 1.8 $options]] valid_step_pct
} -result 1

test channel-valid-step-worst-swapped "the worst step is taken, conversion 9 worse" -body {
    set options {delay 0.5e-6 early {0 0.0027 0 0 0 0 0 0 -0.0054}}
    figure [measure::channel [channel_record $full $sense 1.0 1.8 $options]] valid_step_pct
} -result 1

test channel-skew-lag "SAMPLE_N one step behind SAMPLE is +50 ns" -body {
    set figures [measure::channel [channel_record $full $sense 1.0 1.8 {skew 1}]]
    list [figure $figures sample_skew_min_ns] [figure $figures sample_skew_max_ns]
} -result {50 50}

test channel-skew-lead "SAMPLE_N one step ahead of SAMPLE is -50 ns" -body {
    set figures [measure::channel [channel_record $full $sense 1.0 1.8 {skew -1}]]
    list [figure $figures sample_skew_min_ns] [figure $figures sample_skew_max_ns]
} -result {-50 -50}

test channel-skew-missing "a record without SAMPLE_N fails" -body {
    set table [channel_record $full $sense]
    dict unset table sample_n
    measure::channel $table
} -returnCodes error -match glob -result "no column sample_n*"

test channel-sleep-reset "a RESET fall on the way into sleep is not an integration" -body {
    # RESET high from 90 us to 100 ns before conversion 2 and low between,
    # as when the channel sleeps between conversions 1 and 2
    set table [channel_record $full $sense]
    set reset {}
    foreach t [dict get $table time] value [dict get $table reset_sw] {
        if {$t > 15.2e-6 && $t < 17e-6} {
            set value 0.0
        }
        lappend reset $value
    }
    dict set table reset_sw $reset
    set second [lindex [measure::conversions $table] 1]
    format "%.1f %.1f" [expr {1e6 * [dict get $second start]}] [expr {1e6 * [dict get $second stop]}]
} -result {18.0 22.0}

test channel-sag "half the slope lost in the last quarter of conversion 5" -body {
    # the 50 ns grid of the record rounds the knee, hence the tolerance
    set sag [dict get [measure::channel [channel_record $full $sense 0.5]] ramp_sag_pct]
    expr {abs($sag - 50) < 2}
} -result 1

test channel-sag-other "a sag in conversion 1 is not the settled one" -body {
    set sag [dict get [measure::channel [channel_record $full $sense 0.5 1.8 {squashed 0}]] ramp_sag_pct]
    expr {$sag < 1e-6}
} -result 1

test channel-straight "a straight ramp has no sag" -body {
    expr {[dict get [measure::channel [channel_record $full $sense]] ramp_sag_pct] < 1e-6}
} -result 1

test channel-valid-inverted "an active-low VALID is refused" -body {
    set table [channel_record $full $sense]
    set inverted {}
    foreach value [dict get $table valid] {
        lappend inverted [expr {1.8 - $value}]
    }
    dict set table valid $inverted
    measure::channel $table
} -returnCodes error -match glob -result "*before it rises*"

test channel-valid-high-at-start "a VALID high from the start falls once more than it rises" -body {
    set table [channel_record $full $sense]
    dict set table valid [lreplace [dict get $table valid] 0 9 {*}[lrepeat 10 1.8]]
    measure::channel $table
} -returnCodes error -result "VALID falls 10 times but rises 9 times"

test channel-sample-late "SAMPLE falling just after VALID rises still pairs" -body {
    # hold SAMPLE high one more 50 ns step at every falling edge
    set table [channel_record $full $sense]
    set sample [dict get $table sample_sw]
    set shifted {}
    set previous 0.0
    foreach value $sample {
        lappend shifted [expr {$value < 0.9 && $previous > 0.9 ? 1.8 : $value}]
        set previous $value
    }
    dict set table sample_sw $shifted
    figure [measure::channel $table] span_mv
} -result 540

test channel-no-valid "a VALID that never rises fails" -body {
    measure::channel [channel_record $full $sense 1.0 0.0]
} -returnCodes error -result "VALID never goes high"

test channel-short "eight conversions are too few" -body {
    measure::channel [cut_record [channel_record $full $sense] 77e-6]
} -returnCodes error -result "8 conversions found, 9 expected"

test channel-long "ten conversions are one too many" -body {
    measure::channel [channel_record [linsert $full 0 1.26] [linsert $sense 0 4.2e-6]]
} -returnCodes error -result "10 conversions found, 9 expected"

test channel-open "a run that ends in the last hold keeps it, read at the run's end" -body {
    set table [cut_record [channel_record $full $sense] 78.5e-6]
    set last [lindex [measure::conversions $table] end]
    list [dict get $last open] [format %.2f [dict get $last vout]] \
        [figure [measure::channel $table] span_mv]
} -result {1 0.72 540}

test channel-closed "a hold that ends before the run is not open" -body {
    dict get [lindex [measure::conversions [channel_record $full $sense]] end] open
} -result 0

# ------------------------------------------------------------------
# First conversion from cold
# ------------------------------------------------------------------

test first-cold-high "conversion 1 1% of span high" -body {
    set figures [measure::first_cold [channel_record [lreplace $cold 0 0 1.2654] $cold_sense]]
    list [figure $figures first_error_pct] [figure $figures span_mv]
} -result {1 540}

test first-cold-low "conversion 1 1% of span low gives the same figure" -body {
    figure [measure::first_cold [channel_record [lreplace $cold 0 0 1.2546] $cold_sense]] first_error_pct
} -result 1

test first-cold-reference "the error is against conversion 3, not 2" -body {
    figure [measure::first_cold [channel_record [lreplace $cold 0 1 1.2627 1.2603] $cold_sense]] first_error_pct
} -result 0.5

test first-cold-unsettled "conversions 2 and 3 must agree within 0.1% of span" -body {
    measure::first_cold [channel_record [lreplace $cold 1 1 1.257] $cold_sense]
} -returnCodes error -result "conversions 2 and 3 differ by 0.556% of span, so the output has not settled"

test first-cold-span "span is conversion 3 less conversion 5" -body {
    figure [measure::first_cold [channel_record [lreplace $cold 3 3 0.75] $cold_sense]] span_mv
} -result 540

test first-cold-sign "a 0 kPa output above the 500 kPa one is refused" -body {
    measure::first_cold [channel_record {0.72 0.72 0.72 1.26 1.26} $cold_sense]
} -returnCodes error -match glob -result "*not above*"

test first-cold-valid-worst "the worst step at VALID over every conversion" -body {
    set options {delay 0.5e-6 early {0.0027 0 0 0 -0.0054}}
    figure [measure::first_cold [channel_record $cold $cold_sense 1.0 1.8 $options]] valid_step_pct
} -result 1

test first-cold-short "four conversions are too few" -body {
    measure::first_cold [cut_record [channel_record $cold $cold_sense] 45e-6]
} -returnCodes error -result "4 conversions found, 5 expected"

# ------------------------------------------------------------------
# First conversion after a sleep
# ------------------------------------------------------------------

test first-sleep-high "conversion 4 1% of span high" -body {
    set figures [measure::first_sleep [channel_record [lreplace $sleep 3 3 1.2654] $sleep_sense]]
    list [figure $figures sleep_error_pct] [figure $figures span_mv]
} -result {1 540}

test first-sleep-low "conversion 4 1% of span low gives the same figure" -body {
    figure [measure::first_sleep [channel_record [lreplace $sleep 3 3 1.2546] $sleep_sense]] sleep_error_pct
} -result 1

test first-sleep-reference "the error is against conversion 3, not 2" -body {
    set outputs [lreplace $sleep 1 1 1.2603]
    set outputs [lreplace $outputs 3 3 1.2627]
    figure [measure::first_sleep [channel_record $outputs $sleep_sense]] sleep_error_pct
} -result 0.5

test first-sleep-unsettled "conversions 2 and 3 must agree within 0.1% of span" -body {
    measure::first_sleep [channel_record [lreplace $sleep 1 1 1.257] $sleep_sense]
} -returnCodes error -result "conversions 2 and 3 differ by 0.556% of span, so the output has not settled"

test first-sleep-span "span is conversion 3 less conversion 6" -body {
    figure [measure::first_sleep [channel_record [lreplace $sleep 4 4 0.75] $sleep_sense]] span_mv
} -result 540

test first-sleep-sign "a 0 kPa output above the 500 kPa one is refused" -body {
    measure::first_sleep [channel_record {0.72 0.72 0.72 0.72 1.26 1.26} $sleep_sense]
} -returnCodes error -match glob -result "*not above*"

test first-sleep-valid-worst "the worst step at VALID, conversion 4 worse" -body {
    set options {delay 0.5e-6 early {0.0027 0 0 0.0054 0 0}}
    figure [measure::first_sleep [channel_record $sleep $sleep_sense 1.0 1.8 $options]] valid_step_pct
} -result 1

test first-sleep-short "five conversions are too few" -body {
    measure::first_sleep [cut_record [channel_record $sleep $sleep_sense] 53e-6]
} -returnCodes error -result "5 conversions found, 6 expected"

# ------------------------------------------------------------------
# Whole-channel data files
# ------------------------------------------------------------------

foreach bench {channel first_cold first_fast first_sleep} {
    test main-garbled-$bench "a garbled $bench record fails" -body {
        measure::main [list $bench [file join $cases garbled.dat]]
    } -returnCodes error -match glob -result "*line 3: '0.7x2' is not a number"

    test main-missing-$bench "a missing $bench record fails" -body {
        measure::main [list $bench [file join $cases none.dat]]
    } -returnCodes error -match glob -result "no data file*"
}

# ------------------------------------------------------------------
# Offset and supply
# ------------------------------------------------------------------

# channel record with VDDA and VCM held at the given levels
proc offset_record {outputs supply common} {
    set table [channel_record $outputs $::sense]
    set count [llength [dict get $table time]]
    dict set table vdda [lrepeat $count $supply]
    dict set table vcm [lrepeat $count $common]
    return $table
}

test offset-known "10 mV above 0.40 VDDA at 0.54 V span is 9.26 kPa" -body {
    set outputs {0.73 1.27 1.27 1.27 1.27 0.73 0.73 0.73 0.73}
    set figures [measure::offset [offset_record $outputs 1.8 0.72]]
    list [figure $figures offset_kpa] [figure $figures offset_mv] [figure $figures offset_vcm_kpa]
} -result {9.259 10 9.259}

test offset-below "an output below 0.40 VDDA gives a negative offset" -body {
    set outputs {0.71 1.25 1.25 1.25 1.25 0.71 0.71 0.71 0.71}
    figure [measure::offset [offset_record $outputs 1.8 0.72]] offset_kpa
} -result -9.259

test offset-pins "a high VCM counts at the pins, not against VCM" -body {
    set outputs {0.73 1.27 1.27 1.27 1.27 0.73 0.73 0.73 0.73}
    set figures [measure::offset [offset_record $outputs 1.8 0.725]]
    list [figure $figures offset_kpa] [figure $figures offset_vcm_kpa] [figure $figures offset_vcm_mv]
} -result {9.259 4.63 5}

test offset-supply "the zero follows VDDA, 1.75 V puts it at 0.70 V" -body {
    set outputs {0.72 1.26 1.26 1.26 1.26 0.72 0.72 0.72 0.72}
    set figures [measure::offset [offset_record $outputs 1.75 0.72]]
    list [figure $figures offset_kpa] [figure $figures offset_vcm_kpa]
} -result {18.52 0}

test offset-no-supply "a record without VDDA fails" -body {
    set outputs {0.73 1.27 1.27 1.27 1.27 0.73 0.73 0.73 0.73}
    measure::offset [channel_record $outputs $sense]
} -returnCodes error -match glob -result "no column vdda*"

proc supply_record {analog digital leak} {
    set table [dict create]
    for {set n 0} {$n <= 400} {incr n} {
        set t [expr {$n * 100e-9}]
        set req [expr {$t >= 1e-6 && $t < 20e-6 ? 1.8 : 0.0}]
        set reset [expr {$t >= 6e-6 && $t < 10e-6 ? 0.0 : 1.8}]
        set sample [expr {$t >= 3e-6 && $t < 10e-6 ? 1.8 : 0.0}]
        set on [expr {$t >= 1e-6 && $t < 20e-6}]
        foreach name {time req reset_sw sample_sw idda iddd} \
            value [list $t $req $reset $sample [expr {$on ? $analog : $leak}] [expr {$on ? $digital : 1e-6}]] {
            dict lappend table $name $value
        }
    }
    return $table
}

test supply-known "both supplies while active, VDDA alone asleep" -body {
    set figures [measure::supply [supply_record 30e-6 1e-6 0.2e-6]]
    list [figure $figures idd_active_ua] [figure $figures idd_sleep_ua]
} -result {31 0.2}

test supply-order "unequal supplies in the other order" -body {
    set figures [measure::supply [supply_record 1e-6 30e-6 0.4e-6]]
    list [figure $figures idd_active_ua] [figure $figures idd_sleep_ua]
} -result {31 0.4}

# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

# T = A / ((1 + s/p1)(1 + s/p2)), with its magnitude and continuous phase
proc two_pole {gain first second} {
    set frequency {}
    set magnitude {}
    set phase {}
    for {set n 0} {$n <= 160} {incr n} {
        set f [expr {10.0 ** (1 + $n / 20.0)}]
        lappend frequency $f
        lappend magnitude [expr {$gain / sqrt((1 + ($f / $first) ** 2) * (1 + ($f / $second) ** 2))}]
        lappend phase [expr {-atan($f / $first) - atan($f / $second)}]
    }
    return [list $frequency $magnitude $phase]
}

# the exact margin, from the crossover of the same function
proc two_pole_margin {gain first second} {
    set low 1.0
    set high 1e12
    for {set n 0} {$n < 200} {incr n} {
        set f [expr {sqrt($low * $high)}]
        set m [expr {$gain / sqrt((1 + ($f / $first) ** 2) * (1 + ($f / $second) ** 2))}]
        if {$m > 1} { set low $f } else { set high $f }
    }
    return [expr {180 - (atan($f / $first) + atan($f / $second)) * 180 / acos(-1)}]
}

test loop-known "two-pole margin within 0.5 degree" -body {
    lassign [two_pole 1000 1e3 1e6] frequency magnitude phase
    set margin [lindex [measure::phase_margin $frequency $magnitude $phase] 0]
    expr {abs($margin - [two_pole_margin 1000 1e3 1e6]) < 0.5}
} -result 1

test loop-inverted "a phase that starts at -360 degrees reads the same" -body {
    lassign [two_pole 1000 1e3 1e6] frequency magnitude phase
    set shifted {}
    foreach value $phase {
        lappend shifted [expr {$value - 2 * acos(-1)}]
    }
    set margin [lindex [measure::phase_margin $frequency $magnitude $shifted] 0]
    expr {abs($margin - [two_pole_margin 1000 1e3 1e6]) < 0.5}
} -result 1

# Injection runs of a known loop: a source -A(s) v(y) behind 10 kOhm drives
# x, loaded by 20 kOhm, and the loop input y is 30 kOhm to ground. Its
# return ratio is A(s) times 12k/22k.
set divider [expr {12.0 / 22.0}]

proc write_loop {folder name gain first second} {
    set zo 10e3
    set zx 20e3
    set zy 30e3
    set voltage [open [file join $folder ${name}_v.dat] w]
    set current [open [file join $folder ${name}_i.dat] w]
    puts $voltage " frequency x_re x_im"
    puts $current " frequency i_re i_im"
    for {set n 0} {$n <= 160} {incr n} {
        set f [expr {10.0 ** (1 + $n / 20.0)}]
        set a [measure::complex_divide [list $gain 0.0] \
                   [measure::complex_multiply [list 1.0 [expr {$f / $first}]] [list 1.0 [expr {$f / $second}]]]]
        set a_over [list [expr {[lindex $a 0] / $zo}] [expr {[lindex $a 1] / $zo}]]
        # run 1: v(y) = v(x) + 1
        set pull [measure::complex_add $a_over [list [expr {1.0 / $zy}] 0.0]]
        set total [measure::complex_add $pull [list [expr {1.0 / $zo + 1.0 / $zx}] 0.0]]
        lassign [measure::complex_divide $pull $total] re im
        puts $voltage "$f [expr {-$re}] [expr {-$im}]"
        # run 2: 1 A into x, v(x) = v(y)
        set node [measure::complex_divide {1.0 0.0} $total]
        puts $current "$f [expr {-[lindex $node 0] / $zy}] [expr {-[lindex $node 1] / $zy}]"
    }
    close $voltage
    close $current
}

proc loop_folder {sense reference} {
    set folder [makeDirectory loop_[join [concat $sense $reference] _]]
    foreach {name poles} [list sense $sense reference $reference sense_full $sense \
                              reset {1e3 1e8} integrate {1e3 1e8} reset_full {1e3 1e8} \
                              integrate_full {1e3 1e8} buffer {1e3 1e8}] {
        write_loop $folder $name 1000 {*}$poles
    }
    return $folder
}

test loop-tian "injection runs give the known return ratio" -body {
    set figures [measure::loop [loop_folder {1e3 1e6} {1e3 1e6}]]
    expr {abs([dict get $figures pm_drain_deg] - [two_pole_margin [expr {1000 * $divider}] 1e3 1e6]) < 0.5}
} -result 1

test loop-worst "the worse drain loop is taken, sense loop worse" -body {
    set figures [measure::loop [loop_folder {1e3 0.3e6} {1e3 3e6}]]
    expr {abs([dict get $figures pm_drain_deg] - [two_pole_margin [expr {1000 * $divider}] 1e3 0.3e6]) < 0.5}
} -result 1

test loop-worst-swapped "the worse drain loop is taken, reference loop worse" -body {
    set figures [measure::loop [loop_folder {1e3 3e6} {1e3 0.3e6}]]
    expr {abs([dict get $figures pm_drain_deg] - [two_pole_margin [expr {1000 * $divider}] 1e3 0.3e6]) < 0.5}
} -result 1

test loop-missing-run "a loop without its current run fails" -body {
    set folder [loop_folder {1e3 1e6} {1e3 2e6}]
    file delete [file join $folder buffer_i.dat]
    measure::loop $folder
} -returnCodes error -match glob -result "no data file*buffer_i.dat"

test loop-no-gain "a loop gain below 1 is refused" -body {
    lassign [two_pole 0.5 1e3 1e6] frequency magnitude phase
    measure::phase_margin $frequency $magnitude $phase
} -returnCodes error -match glob -result "*not above 1*"

test loop-no-crossing "a loop gain that never falls to 1 is refused" -body {
    lassign [two_pole 1e12 1e3 1e6] frequency magnitude phase
    measure::phase_margin $frequency $magnitude $phase
} -returnCodes error -match glob -result "*never falls*"

# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

test noise-white "white density over a 4 us window has 125 kHz bandwidth" -body {
    set frequency {}
    set density {}
    for {set n 0} {$n <= 100000} {incr n} {
        lappend frequency [expr {$n * 250.0}]
        lappend density 1e-12
    }
    set rms [measure::window_noise $frequency $density 4e-6]
    expr {abs($rms / (1e-12 * sqrt(125e3)) - 1) < 0.02}
} -result 1

test noise-double "twice the window halves the noise power" -body {
    set frequency {}
    set density {}
    for {set n 0} {$n <= 100000} {incr n} {
        lappend frequency [expr {$n * 250.0}]
        lappend density 1e-12
    }
    set ratio [expr {[measure::window_noise $frequency $density 4e-6] / [measure::window_noise $frequency $density 8e-6]}]
    expr {abs($ratio - sqrt(2)) < 0.03}
} -result 1

# flat density of 1e-12 A/sqrt(Hz) to 25 MHz in 250 Hz steps
proc white_table {column value} {
    set table [dict create frequency {} $column {}]
    for {set n 0} {$n <= 100000} {incr n} {
        dict lappend table frequency [expr {$n * 250.0}]
        dict lappend table $column $value
    }
    return $table
}

# transfer to INTEG of one current source, flat, with its resistance
proc transfer_table {frequency gain resistance} {
    set count [llength $frequency]
    return [dict create frequency $frequency gain [lrepeat $count $gain] \
                resistance [lrepeat $count $resistance]]
}

proc with_temperature {value script} {
    set saved [array get ::env SIGNOFF_TEMP]
    if {$value eq ""} {
        unset -nocomplain ::env(SIGNOFF_TEMP)
    } else {
        set ::env(SIGNOFF_TEMP) $value
    }
    set code [catch {uplevel 1 $script} result]
    unset -nocomplain ::env(SIGNOFF_TEMP)
    array set ::env $saved
    return -code $code $result
}

test noise-kelvin "125 C is 398.15 K" -body {
    format %.2f [with_temperature 125 { measure::corner_kelvin }]
} -result 398.15

test noise-kelvin-cold "-40 C is 233.15 K" -body {
    format %.2f [with_temperature -40 { measure::corner_kelvin }]
} -result 233.15

test noise-kelvin-missing "no SIGNOFF_TEMP is an error, not 300 K" -body {
    with_temperature "" { measure::corner_kelvin }
} -returnCodes error -result "SIGNOFF_TEMP is not set"

test noise-kelvin-garbled "a temperature that is not a number fails" -body {
    with_temperature hot { measure::corner_kelvin }
} -returnCodes error -match glob -result "*not a temperature*"

test noise-sampled "kT/C of 1.5 pF and 9 pF at 27 C over 4 us is 0.0532 kPa" -body {
    figure [dict create sampled [measure::sampled_noise_kpa 300.15 9e-12 4e-6]] sampled
} -result 0.05322

test noise-sampled-hot "kT/C power scales with kelvin, 125 C against 27 C" -body {
    set ratio [expr {[measure::sampled_noise_kpa 398.15 9e-12 4e-6] / [measure::sampled_noise_kpa 300.15 9e-12 4e-6]}]
    format %.4f [expr {$ratio ** 2}]
} -result 1.3265

test noise-sampled-cint "a larger Cint lowers the gain, so kT/C grows in kPa" -body {
    set small [measure::sampled_noise_kpa 300.15 8e-12 4e-6]
    set large [measure::sampled_noise_kpa 300.15 10.2e-12 4e-6]
    format %.4f [expr {$large / $small}]
} -result 1.2531

# an ideal integrator of capacitance farads behind the input
proc integrator_table {farads} {
    set table [dict create frequency {} gain {}]
    foreach f {1e4 3.16e4 1e5 3.16e5 1e6} {
        dict lappend table frequency $f
        dict lappend table gain [expr {1.0 / (2.0 * acos(-1) * $f * $farads)}]
    }
    return $table
}

test noise-cint "the transfer of 9 pF gives 9 pF, not 4.5 or 18" -body {
    format %.4f [expr {[measure::integrator_capacitance [integrator_table 9e-12]] * 1e12}]
} -result 9.0000

test noise-cint-far "a transfer with no point near 100 kHz is refused" -body {
    measure::integrator_capacitance [dict create frequency {10.0 1e3 1e7} gain {1 1 1}]
} -returnCodes error -match glob -result "*no frequency near*"

test noise-cint-zero "a zero transfer is refused" -body {
    measure::integrator_capacitance [dict create frequency {1e5} gain {0.0}]
} -returnCodes error -match glob -result "the input transfer is 0.0 V/A*"

test noise-resistor-input "1 MOhm across the input adds 128.7 fA/sqrt(Hz) at 300 K" -body {
    set frequency {10.0 100.0 1000.0}
    set input [transfer_table $frequency 1e7 0]
    set resistors [dict create across [transfer_table $frequency 1e7 1e6]]
    set density [measure::resistor_density $input $resistors 300.0]
    lmap value $density { format %.4g [expr {$value * 1e15}] }
} -result {128.7 128.7 128.7}

test noise-resistor-sum "two resistors add in power, each through its own transfer" -body {
    set frequency {10.0 100.0}
    set input [transfer_table $frequency 1e7 0]
    set resistors [dict create first [transfer_table $frequency 2e5 1e6] \
                       second [transfer_table $frequency 4e5 4e6]]
    set density [measure::resistor_density $input $resistors 300.0]
    format %.4g [expr {[lindex $density 0] * 1e15}]
} -result 3.641

test noise-resistor-negative "a negative body resistance is refused" -body {
    set frequency {10.0 100.0}
    set input [transfer_table $frequency 1e7 0]
    set resistors [dict create rtop1 [transfer_table $frequency 1e5 -2e5]]
    measure::resistor_density $input $resistors 300.0
} -returnCodes error -match glob -result "rtop1 is -2e5 Ohm*"

test noise-resistor-frequencies "a transfer on other frequencies is refused" -body {
    set input [transfer_table {10.0 100.0} 1e7 0]
    set resistors [dict create rbot [transfer_table {10.0 200.0} 1e5 2e5]]
    measure::resistor_density $input $resistors 300.0
} -returnCodes error -match glob -result "the transfer of rbot has other frequencies*"

test noise-total "resistor noise of 1 pA/sqrt(Hz) is 0.147 kPa, added to kT/C" -body {
    set table [white_table inoise 0.0]
    set frequency [dict get $table frequency]
    set input [transfer_table $frequency 1e7 0]
    set kelvin 300.0
    set resistance [expr {4.0 * 1.380649e-23 * $kelvin / 1e-24}]
    set resistors [dict create across [transfer_table $frequency 1e7 $resistance]]
    set figures [measure::noise $table $input $resistors 4e-6 $kelvin]
    set expected [expr {1e-12 * sqrt(125e3) / 2.4e-9}]
    set sampled [measure::sampled_noise_kpa $kelvin [measure::integrator_capacitance $input] 4e-6]
    list [expr {abs([dict get $figures resistor_noise_kpa] / $expected - 1) < 0.02}] \
        [figure $figures circuit_noise_kpa] \
        [expr {abs([dict get $figures input_noise_kpa] ** 2 - $expected ** 2 - $sampled ** 2) < 0.04 * $expected ** 2}]
} -result {1 0 1}

# ------------------------------------------------------------------
# Over-range
# ------------------------------------------------------------------

# Conversions of 8 us from 10 us on, VALID high for the last 0.8 us of
# each hold; outputs: held VOUT of each conversion.
proc overrange_record {outputs} {
    set table [dict create]
    foreach name {time valid reset_sw sample_sw vout} {
        dict set table $name {}
    }
    set count [llength $outputs]
    set last [expr {int((10e-6 + 8e-6 * $count) / 100e-9)}]
    for {set n 0} {$n <= $last} {incr n} {
        set t [expr {$n * 100e-9}]
        set valid 0.0
        set reset 1.8
        set sample 1.8
        set vout 0.72
        for {set k 0} {$k < $count} {incr k} {
            set start [expr {10e-6 + 8e-6 * $k - 50e-9}]
            set stop [expr {$start + 4e-6}]
            set end [expr {$stop + 1.5e-6}]
            if {$t >= $start && $t < $stop} {
                set reset 0.0
            }
            if {$t >= $stop && $t < $end} {
                set sample 0.0
                set vout [lindex $outputs $k]
            }
            if {$t >= $stop + 0.5e-6 && $t < $end} {
                set valid 1.8
            }
        }
        foreach name {time valid reset_sw sample_sw vout} value [list $t $valid $reset $sample $vout] {
            dict lappend table $name $value
        }
    }
    return $table
}

# continuous 500 0 500 600 700 800 1000 500 500 1000 0 0 800 0 kPa, then
# single 500 600 700 800 1000 kPa
set overrange_good {1.20 0.70 1.20 1.40 1.55 1.58 1.58 1.201 1.20 1.58 0.70 0.70 1.58 0.702
                    1.20 1.40 1.55 1.58 1.58}

test overrange-monotonic "a series that rises and clips has a least step of zero" -body {
    figure [measure::overrange [overrange_record $overrange_good]] least_step_mv
} -result 0

test overrange-fold "a series that folds back at 1000 kPa in single mode steps down" -body {
    set outputs [lreplace $overrange_good end end 1.50]
    figure [measure::overrange [overrange_record $outputs]] least_step_mv
} -result -80

test overrange-recovery "1 mV after 1000 kPa and 2 mV after 800 kPa at 0.5 V span" -body {
    set figures [measure::overrange [overrange_record $overrange_good]]
    list [format %.3f [dict get $figures after_1000_500_pct]] \
         [format %.3f [dict get $figures recovery_pct]]
} -result {0.200 0.400}

test overrange-count "a record with a conversion missing fails" -body {
    measure::overrange [overrange_record [lrange $overrange_good 0 end-1]]
} -returnCodes error -match glob -result "18 conversions found, 19 expected"

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

set folder [makeDirectory measure_cases]

test read-missing "a missing file fails" -body {
    measure::read_table [file join $folder absent.dat]
} -returnCodes error -match glob -result "no data file*"

test read-garbled "a garbled value fails" -body {
    set path [makeFile " time v(a)\n 0 1\n 1e-9 x2\n 2e-9 3\n" garbled.dat $folder]
    measure::read_table $path
} -returnCodes error -match glob -result "*'x2' is not a number"

test read-short-row "a row with a value missing fails" -body {
    set path [makeFile " time v(a)\n 0 1\n 1e-9\n 2e-9 3\n" short.dat $folder]
    measure::read_table $path
} -returnCodes error -match glob -result "*1 values, 2 expected"

test read-column "a missing column fails" -body {
    set path [makeFile " time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n" plain.dat $folder]
    measure::channel [measure::read_table $path]
} -returnCodes error -match glob -result "no column*"

test read-good "a good file reads" -body {
    set path [makeFile " time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n" good.dat $folder]
    dict get [measure::read_table $path] v(a)
} -result {1 2 3}

cleanupTests
