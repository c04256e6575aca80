# ------------------------------------------------------------------
# measure.tcl  figures of the vasgate benches from ngspice data
# ------------------------------------------------------------------
#
# Usage: tclsh scripts/measure.tcl BENCH [FILE]
# FILE defaults to $SIGNOFF_DIR/BENCH.dat. Figures print as "name = value".
# Any missing column, short record or unreadable line is an error, and the
# script then exits with status 1 so that the run fails.

namespace eval measure {
    # full-scale difference current over the full pressure range
    variable full_scale_ua  1.2
    variable full_scale_kpa 500.0

    # the host's zero, as a share of VDDA
    variable zero_ratio 0.40

    # greatest difference of a settled pair, % of span
    variable settled_pct 0.1

    # poly resistors of vasgate_bias that .noise leaves silent
    variable noise_resistors {rtop1 rtop2 rtop3 rtop4 rmid1 rmid2 rbot rdeg}
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

# wrdata with wr_singlescale and wr_vecnames: one header line, then rows
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, too few for a record"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "$path line $number: [llength $values] values, $count expected"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------

# times where the signal crosses level in the given direction (rise or fall)
proc measure::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up   [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# value at a time, linear between samples
proc measure::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the record"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            set share [expr {($at - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous + $share * ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
}

# time average over a window, trapezoidal
proc measure::mean {times values start stop} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    set area 0.0
    set previous_time $start
    set previous [value_at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} continue
        if {$time >= $stop} break
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($last + $previous) * ($stop - $previous_time)}]
    return [expr {$area / ($stop - $start)}]
}

proc measure::need {list count what} {
    if {[llength $list] < $count} {
        error "[llength $list] $what found, $count needed"
    }
}

# ------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------

# half the high level of VALID, the threshold for every logic signal
proc measure::logic_level {table} {
    set level [expr {0.5 * [lindex [lsort -real [column $table valid]] end]}]
    if {$level <= 0.2} {
        error "VALID never goes high"
    }
    return $level
}

# Conversion k is held from the k-th rise of VALID to its k-th fall. It was
# integrated from the last fall of RESET before the last fall of SAMPLE
# before VALID rose. RESET also falls on the way into sleep, so the window is
# found from the VALID end, never by counting edges from the start. A last
# rise that the run ends before its fall is kept as a conversion held to the
# run's end and marked open, so a bench's count still sees it.
proc measure::conversions {table} {
    set level [logic_level $table]
    set time   [column $table time]
    set valid  [column $table valid]
    set reset  [column $table reset_sw]
    set sample [column $table sample_sw]
    set vout   [column $table vout]
    set rises  [crossings $time $valid $level rise]
    set falls  [crossings $time $valid $level fall]
    set starts [crossings $time $reset $level fall]
    set stops  [crossings $time $sample $level fall]
    set result {}
    if {[llength $falls] > [llength $rises]} {
        error "VALID falls [llength $falls] times but rises [llength $rises] times"
    }
    foreach rise $rises fall $falls {
        set open 0
        if {$fall eq ""} {
            set fall [lindex $time end]
            set open 1
            if {$fall <= $rise} {
                error "VALID rises at $rise as the run ends"
            }
        }
        if {$fall <= $rise} {
            error "VALID falls at $fall before it rises at $rise"
        }
        # SAMPLE and VALID may switch on the same clock edge, in either order
        set stop [latest_before $stops [expr {$rise + 0.5 * ($fall - $rise)}]]
        if {$stop eq ""} {
            error "the conversion held from $rise has no integration window"
        }
        set start [latest_before $starts $stop]
        if {$start eq ""} {
            error "the integration that ends at $stop has no start"
        }
        # read just before the end of the hold, where the output is settled;
        # an open hold is read at the run's end
        set at [expr {$open ? $fall : $fall - 0.1 * ($fall - $rise)}]
        lappend result [dict create valid $rise end $fall open $open start $start stop $stop \
                            vout [value_at $time $vout $at] \
                            vout_valid [value_at $time $vout $rise]]
    }
    return $result
}

# last of the sorted times before a limit, or empty
proc measure::latest_before {times limit} {
    set found ""
    foreach time $times {
        if {$time >= $limit} break
        set found $time
    }
    return $found
}

proc measure::difference_current {table conversion} {
    set time [column $table time]
    set sense [column $table ims]
    set reference [column $table imr]
    set start [dict get $conversion start]
    set stop [dict get $conversion stop]
    return [expr {[mean $time $sense $start $stop] - [mean $time $reference $start $stop]}]
}

# held output of conversion k, counting from 1
proc measure::output {list k} {
    need $list $k "conversions"
    return [dict get [lindex $list [expr {$k - 1}]] vout]
}

# a bench's sequence has an exact number of conversions
proc measure::count {list count} {
    if {[llength $list] != $count} {
        error "[llength $list] conversions found, $count expected"
    }
}

proc measure::span {full zero} {
    set span [expr {$full - $zero}]
    if {$span <= 0} {
        error "the output at 500 kPa is not above the one at 0 kPa"
    }
    return $span
}

# Ramp slope, second quarter against fourth. Each span stops short of the
# quarter's end because the ramp ends as SAMPLE and RESET switch.
proc measure::ramp_sag {table conversion} {
    set time [column $table time]
    set ramp [column $table integ]
    set start [dict get $conversion start]
    set length [expr {[dict get $conversion stop] - $start}]
    foreach share {0.25 0.45 0.75 0.95} {
        lappend at [value_at $time $ramp [expr {$start + $share * $length}]]
    }
    set early [expr {[lindex $at 1] - [lindex $at 0]}]
    set late [expr {[lindex $at 3] - [lindex $at 2]}]
    if {$early <= 0} {
        error "the integrator does not ramp up at 500 kPa"
    }
    return [expr {abs(100.0 * (1.0 - $late / $early))}]
}

# 250 kPa against 500 kPa, each as output per difference current
proc measure::mid_error {table zero mid full} {
    foreach name {zero mid full} {
        set out($name) [dict get [set $name] vout]
        set current($name) [difference_current $table [set $name]]
    }
    set mid_current [expr {$current(mid) - $current(zero)}]
    set full_current [expr {$current(full) - $current(zero)}]
    if {$mid_current <= 0 || $full_current <= 0} {
        error "the sensor difference current does not grow with pressure"
    }
    set mid_gain [expr {($out(mid) - $out(zero)) / $mid_current}]
    set full_gain [expr {($out(full) - $out(zero)) / $full_current}]
    return [expr {abs(100.0 * ($mid_gain / $full_gain - 1.0))}]
}

# Two conversions at one pressure are a settled reference when they
# agree within settled_pct of span. Returns the later one.
proc measure::settled {list first second span} {
    variable settled_pct
    set earlier [output $list $first]
    set later [output $list $second]
    set apart [expr {100.0 * abs($later - $earlier) / $span}]
    if {$apart > $settled_pct} {
        error [format "conversions %d and %d differ by %.3f%% of span, so the output has not settled" \
                   $first $second $apart]
    }
    return $later
}

# Conversions 1 to count are at one pressure from a cold wake, and the
# last two are the settled pair. Wake ends at the VALID of the first
# conversion from which every later one is within 1% of span of the last.
proc measure::wake {table list count span} {
    set reference [settled $list [expr {$count - 1}] $count $span]
    set first $count
    for {set k [expr {$count - 1}]} {$k >= 1} {incr k -1} {
        if {abs([output $list $k] - $reference) > 0.01 * $span} break
        set first $k
    }
    set level [logic_level $table]
    set requests [crossings [column $table time] [column $table req] $level rise]
    need $requests 1 "REQ rising edges"
    set ready [dict get [lindex $list [expr {$first - 1}]] valid]
    return [list [expr {1e6 * ($ready - [lindex $requests 0])}] $first]
}

# output when VALID rises against the held result, worst of every conversion
proc measure::valid_step {list span} {
    set step 0.0
    foreach conversion $list {
        set moved [expr {100.0 * abs([dict get $conversion vout_valid] - [dict get $conversion vout]) / $span}]
        set step [expr {max($step, $moved)}]
    }
    return $step
}

# figures that every whole-channel deck prints
proc measure::common {table list span} {
    set figures [dict create span_mv [expr {1000.0 * $span}]]
    dict set figures valid_step_pct [valid_step $list $span]
    lassign [sample_skew $table] least greatest
    dict set figures sample_skew_min_ns $least
    dict set figures sample_skew_max_ns $greatest
    return $figures
}

# 1 to 5 at 500 kPa from a cold wake, 6 and 7 at 250, 8 and 9 at 0
proc measure::channel {table} {
    set list [conversions $table]
    count $list 9
    set span [span [output $list 5] [output $list 9]]
    lassign [wake $table $list 5 $span] wake_us first
    set full [lindex $list 4]
    set mid [lindex $list 6]
    set zero [lindex $list 8]
    set figures [common $table $list $span]
    dict set figures ramp_sag_pct [ramp_sag $table $full]
    dict set figures mid_error_pct [mid_error $table $zero $mid $full]
    dict set figures wake_settle_pct \
        [expr {100.0 * abs([output $list 1] - [output $list 5]) / $span}]
    dict set figures wake_us $wake_us
    dict set figures wake_conversion $first
    return $figures
}

# 1 single-mode at 500 kPa from cold, 2 and 3 at 500, 4 and 5 at 0
proc measure::first_cold {table} {
    set list [conversions $table]
    count $list 5
    set span [span [output $list 3] [output $list 5]]
    set reference [settled $list 2 3 $span]
    set figures [common $table $list $span]
    dict set figures first_error_pct [expr {100.0 * abs([output $list 1] - $reference) / $span}]
    return $figures
}

# 1 to 3 at 500 kPa from cold, 4 at 500 as the first after a 1 us sleep,
# 5 and 6 at 0
proc measure::first_sleep {table} {
    set list [conversions $table]
    count $list 6
    set span [span [output $list 3] [output $list 6]]
    set reference [settled $list 2 3 $span]
    set figures [common $table $list $span]
    dict set figures sleep_error_pct [expr {100.0 * abs([output $list 4] - $reference) / $span}]
    return $figures
}

# SAMPLE_N rise less SAMPLE fall at each opening of the sample switch, in
# ns, least and greatest; positive when SAMPLE_N lags
proc measure::sample_skew {table} {
    set level [logic_level $table]
    set time [column $table time]
    set opens [crossings $time [column $table sample_sw] $level fall]
    set rises [crossings $time [column $table sample_n] $level rise]
    need $opens 1 "SAMPLE falling edges"
    set skews {}
    foreach open $opens {
        set nearest ""
        foreach rise $rises {
            if {$nearest eq "" || abs($rise - $open) < abs($nearest - $open)} {
                set nearest $rise
            }
        }
        if {$nearest eq "" || abs($nearest - $open) > 100e-9} {
            error "no SAMPLE_N rise within 100 ns of the SAMPLE fall at $open"
        }
        lappend skews [expr {1e9 * ($nearest - $open)}]
    }
    set skews [lsort -real $skews]
    return [list [lindex $skews 0] [lindex $skews end]]
}

# ------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------

# Conversion 1 is at 0 kPa from a cold start, conversion 2 at 500 kPa. The
# offset is taken at the pins, against 0.40 of VDDA over the hold of
# conversion 1, and also against VCM for comparison.
proc measure::offset {table} {
    variable full_scale_kpa
    variable zero_ratio
    set time [column $table time]
    set list [conversions $table]
    need $list 2 "conversions"
    set zero [dict get [lindex $list 0] vout]
    set full [dict get [lindex $list 1] vout]
    set held [lindex $list 0]
    set start [dict get $held valid]
    set stop [dict get $held end]
    set supply [mean $time [column $table vdda] $start $stop]
    set common [mean $time [column $table vcm] $start $stop]
    if {$supply <= 0} {
        error "VDDA is $supply V over the hold"
    }
    if {$full - $zero <= 0} {
        error "the output at 500 kPa is not above the one at 0 kPa"
    }
    set per_kpa [expr {($full - $zero) / $full_scale_kpa}]
    set pin [expr {$zero_ratio * $supply}]
    return [dict create offset_kpa [expr {($zero - $pin) / $per_kpa}] \
                offset_mv [expr {1000.0 * ($zero - $pin)}] \
                offset_vcm_kpa [expr {($zero - $common) / $per_kpa}] \
                offset_vcm_mv [expr {1000.0 * ($zero - $common)}]]
}

# ------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------

# Active: both supplies over the integration of the single conversion.
# Sleep: VDDA alone over the last quarter of the record, after REQ fell.
proc measure::supply {table} {
    set time [column $table time]
    set level [expr {0.5 * [lindex [lsort -real [column $table req]] end]}]
    set analog [column $table idda]
    set digital [column $table iddd]
    set starts [crossings $time [column $table reset_sw] $level fall]
    set stops [crossings $time [column $table sample_sw] $level fall]
    set releases [crossings $time [column $table req] $level fall]
    need $starts 1 "integration starts"
    need $stops 1 "integration ends"
    need $releases 1 "REQ falling edges"
    set start [lindex $starts 0]
    set stop [lindex $stops 0]
    if {$stop <= $start} {
        error "SAMPLE falls before RESET"
    }
    set active [expr {1e6 * ([mean $time $analog $start $stop] + [mean $time $digital $start $stop])}]
    set end [lindex $time end]
    set sleep_start [expr {$end - 0.25 * ($end - [lindex $releases 0])}]
    set sleep [expr {1e6 * [mean $time $analog $sleep_start $end]}]
    return [dict create idd_active_ua $active idd_sleep_ua $sleep]
}

# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

# Phase margin from |T| and its continuous phase in radians.
proc measure::phase_margin {frequency magnitude phase} {
    if {[lindex $magnitude 0] <= 1.0} {
        error "the loop gain is [lindex $magnitude 0] at the lowest frequency, not above 1"
    }
    # a loop of negative feedback starts near 0 or near -360 degrees
    set offset [expr {360.0 * round([lindex $phase 0] * 180.0 / acos(-1) / 360.0)}]
    set previous_f [lindex $frequency 0]
    set previous_m [lindex $magnitude 0]
    set previous_p [lindex $phase 0]
    foreach f [lrange $frequency 1 end] m [lrange $magnitude 1 end] p [lrange $phase 1 end] {
        if {$m <= 1.0} {
            set share [expr {log($previous_m) / (log($previous_m) - log($m))}]
            set crossing [expr {$previous_p + $share * ($p - $previous_p)}]
            set degrees [expr {$crossing * 180.0 / acos(-1) - $offset}]
            set hertz [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
            return [list [expr {180.0 + $degrees}] $hertz]
        }
        set previous_f $f
        set previous_m $m
        set previous_p $p
    }
    error "the loop gain never falls to 1"
}

# complex arithmetic on {re im} pairs
proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::complex_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# Return ratio by voltage and current injection at one break. The probe is
# a source vprobe from y (the loop's input side) to x (its driving side) and
# a current source into x. Run 1 injects 1 V and gives v(x); run 2 injects
# 1 A and gives i(vprobe), which flows from y to x inside the source.
#   Tv = -vx / (vx + 1),  Ti = (1 - ib) / ib with ib = -i(vprobe)
#   T  = (Tv Ti - 1) / (Tv + Ti + 2)
proc measure::return_ratio {voltage_x probe_current} {
    set one {1.0 0.0}
    set vx $voltage_x
    set ib [list [expr {-[lindex $probe_current 0]}] [expr {-[lindex $probe_current 1]}]]
    set tv [complex_divide [list [expr {-[lindex $vx 0]}] [expr {-[lindex $vx 1]}]] [complex_add $vx $one]]
    set ti [complex_divide [complex_add $one [list [expr {-[lindex $ib 0]}] [expr {-[lindex $ib 1]}]]] $ib]
    set product [complex_multiply $tv $ti]
    set top [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
    set bottom [complex_add [complex_add $tv $ti] {2.0 0.0}]
    return [complex_divide $top $bottom]
}

# magnitude and continuous phase (radians) of T over frequency
proc measure::loop_response {voltage_table current_table} {
    set frequency [column $voltage_table frequency]
    if {$frequency ne [column $current_table frequency]} {
        error "the two injection runs have different frequencies"
    }
    set magnitude {}
    set phase {}
    set previous {}
    set pi [expr {acos(-1)}]
    foreach xr [column $voltage_table x_re] xi [column $voltage_table x_im]         ir [column $current_table i_re] ii [column $current_table i_im] {
        lassign [return_ratio [list $xr $xi] [list $ir $ii]] re im
        lappend magnitude [expr {hypot($re, $im)}]
        set angle [expr {atan2($im, $re)}]
        if {$previous ne ""} {
            while {$angle - $previous > $pi} { set angle [expr {$angle - 2 * $pi}] }
            while {$previous - $angle > $pi} { set angle [expr {$angle + 2 * $pi}] }
        }
        lappend phase $angle
        set previous $angle
    }
    return [list $frequency $magnitude $phase]
}

# Each loop NAME leaves NAME_v.dat and NAME_i.dat; a figure is the worse of
# its loops.
proc measure::loop {folder} {
    set groups {
        pm_drain_deg      {sense reference sense_full}
        pm_integrator_deg {reset integrate reset_full integrate_full}
        pm_buffer_deg     {buffer}
    }
    set figures [dict create]
    dict for {figure loops} $groups {
        set worst {}
        foreach name $loops {
            set voltage [read_table [file join $folder ${name}_v.dat]]
            set current [read_table [file join $folder ${name}_i.dat]]
            lassign [loop_response $voltage $current] frequency magnitude phase
            lassign [phase_margin $frequency $magnitude $phase] margin hertz
            dict set figures ${name}_ugf_khz [expr {$hertz / 1e3}]
            dict set figures ${name}_pm_deg $margin
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
        dict set figures $figure $worst
    }
    return $figures
}

# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

# Input current noise of an integrator that sums over a window T: the
# density is weighted by |sinc(pi f T)|^2, whose noise bandwidth is 1/(2T).
proc measure::window_noise {frequency density window} {
    set pi [expr {acos(-1)}]
    set total 0.0
    set previous_f [lindex $frequency 0]
    set previous_w {}
    foreach f $frequency d $density {
        set x [expr {$pi * $f * $window}]
        set sinc [expr {$x == 0 ? 1.0 : sin($x) / $x}]
        set weighted [expr {$d * $d * $sinc * $sinc}]
        if {$previous_w ne ""} {
            set total [expr {$total + 0.5 * ($weighted + $previous_w) * ($f - $previous_f)}]
        }
        set previous_f $f
        set previous_w $weighted
    }
    return [expr {sqrt($total)}]
}

# corner temperature in kelvin, from SIGNOFF_TEMP in degrees Celsius
proc measure::corner_kelvin {} {
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    set celsius [string trim $::env(SIGNOFF_TEMP)]
    if {![string is double -strict $celsius] || $celsius < -273.15} {
        error "SIGNOFF_TEMP '$::env(SIGNOFF_TEMP)' is not a temperature in degrees Celsius"
    }
    return [expr {$celsius + 273.15}]
}

# Cint of the corner from the input transfer, where Cint's reactance is
# far below the deck's 10 MOhm and the amplifier's loop gain is high
proc measure::integrator_capacitance {input {at 1e5}} {
    set best ""
    foreach f [column $input frequency] gain [column $input gain] {
        if {$f > 0 && ($best eq "" || abs(log($f / $at)) < abs(log([lindex $best 0] / $at)))} {
            set best [list $f $gain]
        }
    }
    if {$best eq "" || abs(log([lindex $best 0] / $at)) > log(1.5)} {
        error "the input transfer has no frequency near $at Hz"
    }
    lassign $best f gain
    if {$gain <= 0} {
        error "the input transfer is $gain V/A at $f Hz"
    }
    return [expr {1.0 / (2.0 * acos(-1) * $f * $gain)}]
}

# difference current of 1 kPa, A
proc measure::current_per_kpa {} {
    variable full_scale_ua
    variable full_scale_kpa
    return [expr {$full_scale_ua * 1e-6 / $full_scale_kpa}]
}

# kT/C of Chold (1.5 pF) and of Cint, both read through the corner's own
# gain, the full-scale current per kPa over the window on Cint
proc measure::sampled_noise_kpa {kelvin cint window} {
    set kt [expr {1.380649e-23 * $kelvin}]
    set per_kpa [expr {[current_per_kpa] * $window / $cint}]
    return [expr {sqrt($kt / 1.5e-12 + $kt / $cint) / $per_kpa}]
}

# Thermal noise of the kit's poly resistors, referred to the input current.
# The bodies of res_xhigh_po are silent in .noise, so the deck gives, for
# each resistor, the transfer from a current across its body to INTEG and
# the body's resistance at the operating point; input holds the transfer
# from the input current. Returns the density on the input's frequencies.
proc measure::resistor_density {input resistors kelvin} {
    if {[dict size $resistors] == 0} {
        error "no resistor transfers"
    }
    set frequency [column $input frequency]
    set power [lrepeat [llength $frequency] 0.0]
    dict for {name table} $resistors {
        if {[column $table frequency] ne $frequency} {
            error "the transfer of $name has other frequencies than the input's"
        }
        set sum {}
        foreach p $power gain [column $table gain] resistance [column $table resistance] {
            if {$resistance <= 0} {
                error "$name is $resistance Ohm at the operating point"
            }
            lappend sum [expr {$p + 4.0 * 1.380649e-23 * $kelvin / $resistance * $gain * $gain}]
        }
        set power $sum
    }
    set density {}
    foreach p $power gain [column $input gain] {
        if {$gain <= 0} {
            error "the input transfer is $gain V/A"
        }
        lappend density [expr {sqrt($p) / $gain}]
    }
    return $density
}

# Circuit noise from .noise, resistor noise added by hand and kT/C, each
# weighted by the window and added in power.
proc measure::noise {table input resistors window kelvin} {
    set frequency [column $table frequency]
    if {[column $input frequency] ne $frequency} {
        error "the input transfer has other frequencies than the noise run's"
    }
    set per_kpa [current_per_kpa]
    set current [window_noise $frequency [column $table inoise] $window]
    set circuit [expr {$current / $per_kpa}]
    set resistor [expr {[window_noise $frequency [resistor_density $input $resistors $kelvin] $window] / $per_kpa}]
    set cint [integrator_capacitance $input]
    set sampled [sampled_noise_kpa $kelvin $cint $window]
    set total [expr {sqrt($circuit ** 2 + $resistor ** 2 + $sampled ** 2)}]
    return [dict create input_noise_na [expr {$current * 1e9}] circuit_noise_kpa $circuit \
                resistor_noise_kpa $resistor cint_pf [expr {$cint * 1e12}] \
                sampled_noise_kpa $sampled input_noise_kpa $total]
}

# ------------------------------------------------------------------
# Over-range
# ------------------------------------------------------------------

namespace eval measure {
    # pressure of each conversion of the over-range bench, in kPa, in order
    variable overrange_continuous {500 0 500 600 700 800 1000 500 500 1000 0 0 800 0}
    variable overrange_single     {500 600 700 800 1000}
}

# Least step between consecutive readings, in mV.
proc measure::least_step {readings} {
    need $readings 2 "readings"
    set least ""
    foreach lower [lrange $readings 0 end-1] upper [lrange $readings 1 end] {
        set step [expr {1000.0 * ($upper - $lower)}]
        if {$least eq "" || $step < $least} {
            set least $step
        }
    }
    return $least
}

# Conversions 3 to 7 of continuous mode and the five single-mode ones are
# the rising series 500 to 1000 kPa. Each return into range (8 after 1000,
# 11 after 1000, 14 after 800) is held against the next conversion at the
# same pressure, or against 12 for the last one.
proc measure::overrange {table} {
    variable overrange_continuous
    variable overrange_single
    set list [conversions $table]
    set count [expr {[llength $overrange_continuous] + [llength $overrange_single]}]
    if {[llength $list] != $count} {
        error "[llength $list] conversions found, $count expected"
    }
    set k 0
    foreach conversion $list {
        set out([incr k]) [dict get $conversion vout]
    }

    set figures [dict create]
    set span [expr {$out(9) - $out(12)}]
    if {$span <= 0} {
        error "the output at 500 kPa is not above the one at 0 kPa"
    }
    dict set figures span_mv [expr {1000.0 * $span}]

    set continuous {}
    foreach k {3 4 5 6 7} {
        set pressure [lindex $overrange_continuous [expr {$k - 1}]]
        dict set figures continuous_${pressure}_v $out($k)
        lappend continuous $out($k)
    }
    set single {}
    set offset [llength $overrange_continuous]
    foreach pressure $overrange_single {
        set value $out([incr offset])
        dict set figures single_${pressure}_v $value
        lappend single $value
    }
    set continuous_step [least_step $continuous]
    set single_step [least_step $single]
    dict set figures continuous_step_mv $continuous_step
    dict set figures single_step_mv $single_step
    dict set figures least_step_mv [expr {min($continuous_step, $single_step)}]

    set worst 0.0
    foreach {name first settled} {after_1000_500 8 9 after_1000_0 11 12 after_800_0 14 12} {
        set error [expr {100.0 * ($out($first) - $out($settled)) / $span}]
        dict set figures ${name}_v $out($first)
        dict set figures ${name}_pct $error
        set worst [expr {max($worst, abs($error))}]
    }
    dict set figures settled_500_v $out(9)
    dict set figures settled_0_v $out(12)
    dict set figures recovery_pct $worst
    return $figures
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc measure::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

proc measure::main {arguments} {
    lassign $arguments bench path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no data file given and SIGNOFF_DIR is not set"
        }
        set path [file join $::env(SIGNOFF_DIR) $bench.dat]
    }
    if {$bench eq "loop"} {
        print [loop [file dirname $path]]
        return
    }
    set table [read_table $path]
    switch -- $bench {
        channel { print [channel $table] }
        first_cold -
        first_fast { print [first_cold $table] }
        first_sleep { print [first_sleep $table] }
        offset  { print [offset $table] }
        overrange { print [overrange $table] }
        supply  { print [supply $table] }
        noise   {
            variable noise_resistors
            set folder [file dirname $path]
            set input [read_table [file join $folder noise_input.dat]]
            set resistors [dict create]
            foreach name $noise_resistors {
                dict set resistors $name [read_table [file join $folder noise_$name.dat]]
            }
            print [noise $table $input $resistors 4e-6 [corner_kelvin]]
        }
        default { error "unknown bench '$bench'" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
