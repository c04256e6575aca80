# ------------------------------------------------------------------
# model.test  known-answer tests of the model fit and the model
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases model]
source [file join $root bench model fit.tcl]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

proc grid {stop step} {
    set times {}
    set count [expr {int(round($stop / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        lappend times [expr {$n * $step}]
    }
    return $times
}

# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

test fit-linear "a line's intercept and slope" -body {
    lassign [modelfit::linear_fit {0 1 2 3 4} {2 -1 -4 -7 -10}] intercept slope
    list [near $intercept 2 1e-12] [near $slope -3 1e-12]
} -result {ok ok}

test fit-cubic-amperes "SUM shift in volts against current in amperes" -body {
    set currents {0 0.3e-6 0.6e-6 0.9e-6 1.2e-6}
    set levels {}
    foreach i $currents {
        lappend levels [expr {1e-4 - 2.2e4 * $i - 4.5e14 * $i ** 3}]
    }
    lassign [modelfit::poly_fit $currents $levels {0 1 3}] c0 c1 c3
    list [near $c0 1e-4 1e-12] [near $c1 -2.2e4 1e-6] [near $c3 -4.5e14 1e4]
} -result {ok ok ok}

test fit-singular "points that fix no slope fail" -body {
    modelfit::linear_fit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result "singular fit*"

test fit-short "fewer points than coefficients fail" -body {
    modelfit::poly_fit {1 2} {1 2} {0 1 2}
} -returnCodes error -match glob -result "*2 points for 3 coefficients"

test fit-exp "a negative decay keeps its sign and time constant" -body {
    set ts {}
    set ys {}
    foreach t {0 1e-6 2e-6 3e-6 4e-6 5e-6} {
        lappend ts $t
        lappend ys [expr {-3e-10 * exp(-$t / 1.1e-6)}]
    }
    lassign [modelfit::exp_fit $ts $ys] amplitude tau
    list [near $amplitude -3e-10 1e-15] [near $tau 1.1e-6 1e-12]
} -result {ok ok}

test fit-exp-two "two points fix a decay exactly" -body {
    lassign [modelfit::exp_fit {11e-6 11.5e-6} [list [expr {30.9 * exp(-11.0 / 0.4)}] [expr {30.9 * exp(-11.5 / 0.4)}]]] amplitude tau
    list [near $amplitude 30.9 1e-9] [near $tau 0.4e-6 1e-15]
} -result {ok ok}

test fit-exp-one "one point fails" -body {
    modelfit::exp_fit {11e-6} {30.9}
} -returnCodes error -match glob -result "*1 points, 2 or more needed"

test fit-exp-sign "a decay that changes sign fails" -body {
    modelfit::exp_fit {0 1 2 3} {-4 -2 1 0.5}
} -returnCodes error -match glob -result "*change sign*"

test fit-exp-growing "a growing error fails" -body {
    modelfit::exp_fit {0 1 2 3} {1 2 4 8}
} -returnCodes error -match glob -result "*do not decay"

test fit-exp-amplitude "amplitude at a given time constant" -body {
    set ys {}
    foreach t {1 2 3} {
        lappend ys [expr {5.0 * exp(-$t / 2.0)}]
    }
    near [modelfit::exp_amplitude {1 2 3} $ys 2.0] 5.0 1e-12
} -result ok

test fit-tail "the tail starts where the error stops growing backwards" -body {
    modelfit::decay_tail {1 2 3 4 5 6 7} {-0.5 -3 -2 -1 -0.5 -0.25 -0.001} 0.01
} -result {{2 3 4 5 6} {-3 -2 -1 -0.5 -0.25}}

# ------------------------------------------------------------------
# Nonlinearity
# ------------------------------------------------------------------

proc bumped {first second {sign 1}} {
    set ys {}
    for {set x 0} {$x <= 10} {incr x} {
        set y [expr {$sign * 2.0 * $x}]
        if {$x == 3} {set y [expr {$y + $first}]}
        if {$x == 7} {set y [expr {$y + $second}]}
        lappend ys $y
    }
    return $ys
}

test inl-endpoint "0.5 off a line of span 20 is 2.5%" -body {
    near [modelfit::endpoint_inl {0 1 2 3 4 5 6 7 8 9 10} [bumped 0.3 -0.5]] 2.5 1e-12
} -result ok

test inl-endpoint-swapped "the worse bump counts in either order" -body {
    near [modelfit::endpoint_inl {0 1 2 3 4 5 6 7 8 9 10} [bumped -0.5 0.3]] 2.5 1e-12
} -result ok

test inl-falling "a falling line gives the same figure" -body {
    near [modelfit::endpoint_inl {0 1 2 3 4 5 6 7 8 9 10} [bumped 0.3 -0.5 -1]] 2.5 1e-12
} -result ok

test inl-line "a straight line has none" -body {
    near [modelfit::endpoint_inl {0 1 2 3} {1 3 5 7}] 0 1e-12
} -result ok

test inl-flat "coinciding end points fail" -body {
    modelfit::endpoint_inl {0 1 2} {1 2 1}
} -returnCodes error -match glob -result "*coincide"

# ------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------

test wave-value "value between samples" -body {
    near [modelfit::value_at {0 1 2} {0 10 30} 1.5] 20 1e-12
} -result ok

test wave-outside "a time outside the record fails" -body {
    modelfit::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result "*outside the record"

test wave-mean "mean of a ramp over half of it" -body {
    near [modelfit::mean {0 1 2 3 4} {0 1 2 3 4} 1.5 3.5] 2.5 1e-12
} -result ok

test wave-mean-ringing "mean of a signal that alternates every step" -body {
    set times [grid 1.0 0.01]
    set values {}
    foreach t $times {
        lappend values [expr {round($t / 0.01) % 2 ? 3.0 : 1.0}]
    }
    near [modelfit::mean $times $values 0.2 0.8] 2.0 1e-9
} -result ok

test wave-extreme "largest and least, in both orders" -body {
    list [modelfit::extreme {0 1 2 3} {1 5 2 -3} 0 3 max] \
         [modelfit::extreme {0 1 2 3} {-3 2 5 1} 0 3 max] \
         [modelfit::extreme {0 1 2 3} {1 5 2 -3} 0 3 min] \
         [modelfit::extreme {0 1 2 3} {-3 2 5 1} 0 3 min]
} -result {5 5 -3 -3}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

test read-missing "a missing record fails" -body {
    modelfit::read_table [file join $cases no_such.dat]
} -returnCodes error -match glob -result "no data file*"

test read-garbled "a letter in a number fails" -body {
    modelfit::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result "*line 4: '7.1900O000e-01' is not a number"

test read-short "a short row fails" -body {
    modelfit::read_table [file join $cases short.dat]
} -returnCodes error -match glob -result "*line 3: 2 values, 3 expected"

test read-column "a missing column fails" -body {
    modelfit::column [dict create time {0 1}] vout
} -returnCodes error -match glob -result "no column vout*"

test figures-read "figures from a log" -body {
    modelfit::figures "Note: done\ndc_vd = 0.2518\ndc_isum = 2.4E-10\n" {dc_vd dc_isum}
} -result {dc_vd 0.2518 dc_isum 2.4e-10}

test figures-missing "a figure the log lacks fails" -body {
    modelfit::figures "dc_vd = 0.2518\n" {dc_vd dc_vcm}
} -returnCodes error -match glob -result "no figure dc_vcm*"

test figures-garbled "a figure that is no number fails" -body {
    modelfit::figures "dc_vd = nan(ind)\n" {dc_vd}
} -returnCodes error -match glob -result "*not a number"

# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

test block-divider "VCM ratio and offset" -body {
    set supply {1.62 1.71 1.8 1.89 1.98}
    set levels {}
    foreach v $supply {
        lappend levels [expr {0.402 * $v - 0.004}]
    }
    set result [modelfit::divider [dict create vdda_v $supply vcm $levels vd {0 0 0 0 0}]]
    list [near [dict get $result vcm_ratio] 0.402 1e-9] [near [dict get $result vcm_offset_mv] -4 1e-6]
} -result {ok ok}

test block-divider-false "a false operating point of the divider fails" -body {
    modelfit::divider [dict create vdda_v {1.7 1.8 1.9} vcm {0.68 152.0 0.76} vd {0 0 0}]
} -returnCodes error -match glob -result "*outside 0.38 to 0.42"

test block-mirror "mirror error and its sign" -body {
    list [near [dict get [modelfit::mirror 3e-6 3e-6 3e-10] mirror_error_pct] 0.01 1e-9] \
         [near [dict get [modelfit::mirror 3e-6 3e-6 -6e-10] mirror_error_pct] -0.02 1e-9]
} -result {ok ok}

proc array_table {count {dip -1}} {
    set pressures {}
    set currents {}
    for {set k 0} {$k < $count} {incr k} {
        lappend pressures [expr {500.0 * $k / ($count - 1)}]
        lappend currents [expr {$k == $dip ? 1e-6 : 3e-6 + 6e-8 * $k}]
    }
    return [dict create press_kpa $pressures iarray $currents]
}

test block-array "21 rising points are taken" -body {
    llength [lindex [modelfit::array_currents [array_table 21]] 1]
} -result 21

test block-array-short "20 points fail" -body {
    modelfit::array_currents [array_table 20]
} -returnCodes error -match glob -result "20 array points*"

test block-array-dip "a current that falls with pressure fails" -body {
    modelfit::array_currents [array_table 21 9]
} -returnCodes error -match glob -result "*does not rise*"

# Integrator record with the timing of integ.sp, at 20 ns steps. Each
# conversion is in reset until its start, then ramps for 4 us (8 us for
# the two past the ends) and is clipped at ceiling and floor.
proc integ_record {cint {ceiling 1.767} {floor 0.052}} {
    set vcm 0.72
    set starts   {11e-6 19e-6 27e-6 35e-6 43e-6 51e-6 63e-6}
    set lengths  {4e-6 4e-6 4e-6 4e-6 4e-6 8e-6 8e-6}
    set currents {0 0.3e-6 0.6e-6 0.9e-6 1.2e-6 1.8e-6 -1.8e-6}
    set table [dict create time {} integ {} sum {} vcm {} vout {}]
    foreach t [grid 72e-6 20e-9] {
        set k 0
        while {$k < 6 && $t >= [lindex $starts $k] + [lindex $lengths $k]} {
            incr k
        }
        set start [lindex $starts $k]
        set current [lindex $currents $k]
        if {$t < $start || $t >= $start + [lindex $lengths $k]} {
            set sum [expr {$vcm - 20e3 * $current}]
            set integ [expr {$vcm + 1e-4 - 19e3 * $current}]
        } else {
            set sum [expr {$vcm - 1e-5 - 22e3 * $current - 4.5e14 * $current ** 3}]
            set integ [expr {$sum + 1.2e-4 + 900.0 * $current + $current * ($t - $start) / $cint}]
            set integ [expr {min(max($integ, $floor), $ceiling)}]
        }
        dict lappend table time $t
        dict lappend table integ $integ
        dict lappend table sum $sum
        dict lappend table vcm $vcm
        dict lappend table vout $integ
    }
    return $table
}

set integ_starts   {11e-6 19e-6 27e-6 35e-6 43e-6}
set integ_currents {0 0.3e-6 0.6e-6 0.9e-6 1.2e-6}

test block-integrator "every integrator term of a known record" -body {
    set result [modelfit::integrator [integ_record 9e-12] $integ_starts $integ_currents \
        {51e-6 59e-6} {63e-6 71e-6} 1.8]
    set checks {}
    foreach {name expected tolerance} {
        cint_pf 9.0 1e-6  leak_na 0 1e-6
        sum_shift_mv -0.01 1e-6  sum_kohm -22 1e-6  sum_cubic_mv_per_ua3 -0.45 1e-6
        open_mv 0.12 1e-6  open_kohm 0.9 1e-6  reset_mv 0.1 1e-6  reset_kohm -19 1e-6
        integ_headroom_mv 33 1e-6  integ_floor_mv 52 1e-6
    } {
        lappend checks $name [near [dict get $result $name] $expected $tolerance]
    }
    set checks
} -result {cint_pf ok leak_na ok sum_shift_mv ok sum_kohm ok sum_cubic_mv_per_ua3 ok open_mv ok open_kohm ok reset_mv ok reset_kohm ok integ_headroom_mv ok integ_floor_mv ok}

test block-integrator-double "twice the capacitance is read as twice" -body {
    set result [modelfit::integrator [integ_record 18e-12 1.3] $integ_starts $integ_currents \
        {51e-6 59e-6} {63e-6 71e-6} 1.8]
    near [dict get $result cint_pf] 18.0 1e-6
} -result ok

test block-integrator-unclipped "a ramp past the top that never stops fails" -body {
    modelfit::integrator [integ_record 9e-12 5.0] $integ_starts $integ_currents \
        {51e-6 59e-6} {63e-6 71e-6} 1.8
} -returnCodes error -match glob -result "*did not reach a ceiling"

test block-integrator-falling "a ramp that falls with the current fails" -body {
    modelfit::integrator [integ_record -9e-12] $integ_starts $integ_currents \
        {51e-6 59e-6} {63e-6 71e-6} 1.8
} -returnCodes error -match glob -result "*does not rise*"

# Over-range record with the timing of overrange.sp. Conversion k is in
# reset until its start, then SUM stands at level plus slope times the
# current beyond edge, and the output ramps on 9 pF to the ceiling, where
# SUM jumps up by 0.2 V.
proc over_record {slope ceiling} {
    set vcm 0.72
    set edge 1.2e-6
    set level -0.03
    set starts   {11e-6 19e-6 27e-6 35e-6 43e-6 51e-6}
    set currents {1.6e-6 2.0e-6 2.4e-6 2.8e-6 3.2e-6 4.0e-6}
    set table [dict create time {} integ {} sum {} vcm {} vout {}]
    foreach t [grid 56e-6 20e-9] {
        set k 0
        while {$k < 5 && $t >= [lindex $starts $k] + 4e-6} {
            incr k
        }
        set start [lindex $starts $k]
        set current [lindex $currents $k]
        if {$t < $start || $t >= $start + 4e-6} {
            set sum $vcm
            set integ $vcm
        } else {
            set sum [expr {$vcm + $level + $slope * ($current - $edge)}]
            set integ [expr {$sum + $current * ($t - $start) / 9e-12}]
            if {$integ > $ceiling} {
                # the amplifier has run out of output swing and lets SUM go
                set integ $ceiling
                set sum [expr {$sum + 0.2}]
            }
        }
        dict lappend table time $t
        dict lappend table integ $integ
        dict lappend table sum $sum
        dict lappend table vcm $vcm
        dict lappend table vout $integ
    }
    return $table
}

set over_starts   {11e-6 19e-6 27e-6 35e-6 43e-6 51e-6}
set over_currents {1.6e-6 2.0e-6 2.4e-6 2.8e-6 3.2e-6 4.0e-6}

test block-overrange "slope beyond the edge and the shift of each current" -body {
    lassign [modelfit::overrange [over_record -15e3 1.767] $over_starts $over_currents \
        1.2e-6 -0.03 1.767] result used levels
    list [near [dict get $result sum_over_kohm] -15 1e-6] \
        [near [dict get $result sum_range_ua] 1.2 1e-9] \
        [near [lindex $levels 0] -0.036 1e-9] [near [lindex $levels end] -0.072 1e-9]
} -result {ok ok ok ok}

test block-overrange-ceiling "the part of a ramp near its ceiling is left out" -body {
    lassign [modelfit::overrange [over_record -15e3 1.767] $over_starts $over_currents \
        1.2e-6 -0.03 1.767] result used levels
    # 4 uA on 9 pF from 0.648 V reaches 1.617 V, 0.15 V under the ceiling,
    # 2.18 us into the integration and the ceiling 2.52 us in, where SUM
    # jumps; the mean stops at the first
    near [lindex $levels end] -0.072 1e-9
} -result ok

test block-overrange-early "a conversion that nears its ceiling within 1.5 us of the reset opening is left out" -body {
    # with the ceiling at 1.2 V, 2.4 uA comes within 0.15 V of it 1.42 us
    # into the integration, and every larger current sooner
    lassign [modelfit::overrange [over_record -15e3 1.2] $over_starts $over_currents \
        1.2e-6 -0.03 1.2] result used levels
    list [near [dict get $result sum_over_kohm] -15 1e-6] $used
} -result {ok {1.6e-6 2.0e-6}}

test block-overrange-none "fewer than two conversions under the ceiling fail" -body {
    modelfit::overrange [over_record -15e3 1.0] $over_starts $over_currents \
        1.2e-6 -0.03 1.0
} -returnCodes error -match glob -result "*0 conversions stay 150 mV under the ceiling*"

# Over-range record whose ramps carry the current that the bend towards
# 2.6 uA with a knee of 1 uA lets through, on 8 pF
proc limit_record {} {
    set starts   {11e-6 19e-6 27e-6 35e-6 43e-6 51e-6}
    set currents {1.6e-6 2.0e-6 2.4e-6 2.8e-6 3.2e-6 4.0e-6}
    set table [dict create time {} integ {} sum {} vcm {} vout {}]
    foreach t [grid 56e-6 20e-9] {
        set k 0
        while {$k < 5 && $t >= [lindex $starts $k] + 4e-6} {
            incr k
        }
        set start [lindex $starts $k]
        set taken [modelfit::bend [lindex $currents $k] 2.6e-6 1e-6]
        set sum 0.6
        set integ $sum
        if {$t >= $start && $t < $start + 4e-6} {
            set integ [expr {$sum + $taken * ($t - $start) / 8e-12}]
        }
        dict lappend table time $t
        dict lappend table integ $integ
        dict lappend table sum $sum
        dict lappend table vcm 0.65
        dict lappend table vout $integ
    }
    return $table
}

test limit-bend "the bend below, at and above its start, and hard" -body {
    list [modelfit::bend 1.5e-6 2.6e-6 1e-6] \
        [near [modelfit::bend 2.6e-6 2.6e-6 1e-6] [expr {2.6e-6 - 1e-6 * exp(-1)}] 1e-18] \
        [modelfit::bend 3e-6 2.6e-6 0]
} -result {1.5e-6 ok 2.6e-6}

test limit-fit "limit and knee are found again from the ramps" -body {
    lassign [modelfit::current_limit [limit_record] $over_starts $over_currents 8e-12 1.2e-6] result taken
    list [near [dict get $result cint_limit_ua] 2.6 1e-6] [near [dict get $result cint_knee_ua] 1.0 1e-6] \
        [near [lindex $taken 0] 1.6e-6 1e-12]
} -result {ok ok ok}

test knee-clip "the soft ceiling far below, at and far above the ceiling, and hard" -body {
    list [modelfit::soft_clip 1.0 1.8 0.01] \
        [near [modelfit::soft_clip 1.8 1.8 0.1] [expr {1.8 - 0.1 * log(2)}] 1e-12] \
        [near [modelfit::soft_clip 5.0 1.8 0.1] 1.8 1e-12] \
        [modelfit::soft_clip 2.5 1.8 0] [modelfit::soft_clip 1.5 1.8 0]
} -result {1.0 ok ok 1.8 1.5}

test knee-width "a width is found again from points on its curve" -body {
    set unlimited {1.5 1.65 1.72 1.8 1.9 2.1}
    set measured {}
    foreach v $unlimited {
        lappend measured [modelfit::soft_clip $v 1.8 0.0625]
    }
    near [modelfit::knee_width $unlimited $measured 1.8] 0.0625 1e-12
} -result ok

test knee-hard "points on a hard ceiling give a width of 0" -body {
    modelfit::knee_width {1.5 1.7 1.9 2.1} {1.5 1.7 1.8 1.8} 1.8
} -result 0.0

test block-overrange-inside "a current inside the fit fails" -body {
    modelfit::overrange [over_record -15e3 1.767] $over_starts {1.0e-6 2.0e-6 2.4e-6 2.8e-6 3.2e-6 4.0e-6} \
        1.2e-6 -0.03 1.767
} -returnCodes error -match glob -result "*is not above the edge*"

# Sample-and-hold record with the timing of sh.sp. The input stands at
# VCM + 0.1 V k until 0.5 us after opening k, and the output holds
# VCM + pedestal + gain x + curvature x^2 from the opening on.
proc sh_record {pedestal gain curvature} {
    set vcm 0.72
    set table [dict create time {} vin {} vcm {} vout {}]
    foreach t [grid 82e-6 20e-9] {
        set k [expr {int(floor(($t - 11e-6) / 8e-6))}]
        set open [expr {15e-6 + 8e-6 * $k}]
        set vin $vcm
        set vout $vcm
        if {$k >= 0 && $k <= 6} {
            set x [expr {0.1 * $k}]
            if {$t < $open + 0.5e-6} {
                set vin [expr {$vcm + $x}]
            }
            if {$t < $open} {
                set vout $vin
            } else {
                set vout [expr {$vcm + $pedestal + $gain * $x + $curvature * $x * $x}]
            }
        } elseif {$k == 7 && $t >= $open} {
            set vout 0.266
        } elseif {$k == 8 && $t >= $open} {
            set vout 1.767
        }
        dict lappend table time $t
        dict lappend table vin $vin
        dict lappend table vcm $vcm
        dict lappend table vout $vout
    }
    return $table
}

set sh_opens {15e-6 23e-6 31e-6 39e-6 47e-6 55e-6 63e-6}

test block-sample-hold "pedestal, gain, curvature and window" -body {
    set result [modelfit::sample_hold [sh_record 4e-4 0.9916 -0.02] $sh_opens 71e-6 79e-6 1.8]
    list [near [dict get $result sh_pedestal_mv] 0.4 1e-6] \
         [near [dict get $result sh_gain] 0.9916 1e-9] \
         [near [dict get $result sh_curvature_per_v] -0.02 1e-9] \
         [near [dict get $result vout_headroom_mv] 33 1e-6] \
         [near [dict get $result vout_floor_mv] 266 1e-6]
} -result {ok ok ok ok ok}

test block-sample-hold-negative "a negative pedestal keeps its sign" -body {
    set result [modelfit::sample_hold [sh_record -2e-3 1.0 0.0] $sh_opens 71e-6 79e-6 1.8]
    near [dict get $result sh_pedestal_mv] -2 1e-6
} -result ok

# Wake record: EN at 1 us, errors A exp(-t / tau) on both currents
proc wake_record {full_a zero_a tau} {
    set table [dict create time {} inet_full {} inet_zero {}]
    foreach t [grid 31e-6 10e-9] {
        set decay [expr {$t < 1e-6 ? 0.0 : exp(-($t - 1e-6) / $tau)}]
        dict lappend table time $t
        dict lappend table inet_full [expr {1.2e-6 + $full_a * $decay}]
        dict lappend table inet_zero [expr {$zero_a * $decay}]
    }
    return $table
}

test block-wake "time constant and both currents at the reference" -body {
    set result [modelfit::wake [wake_record -474e-9 -300e-9 1.1e-6] 1e-6 1.2e-6 10e-6]
    set decay [expr {exp(-10.0 / 1.1)}]
    list [near [dict get $result wake_tau_us] 1.1 1e-3] \
         [near [dict get $result wake_reference_us] 10 1e-9] \
         [near [dict get $result wake_zero_pa] [expr {-300e3 * $decay}] 0.2] \
         [near [dict get $result wake_gain_ppm] [expr {-145e3 * $decay}] 0.5]
} -result {ok ok ok ok}

test block-wake-positive "a positive error keeps its sign" -body {
    set result [modelfit::wake [wake_record 200e-9 0 1.5e-6] 1e-6 1.2e-6 5e-6]
    set decay [expr {exp(-5.0 / 1.5)}]
    list [near [dict get $result wake_tau_us] 1.5 1e-3] \
         [near [dict get $result wake_zero_pa] 0 1e-9] \
         [near [dict get $result wake_gain_ppm] [expr {1e6 * 200 / 1200.0 * $decay}] 50]
} -result {ok ok ok}

test block-wake-settled "a channel that never shows a decay fails" -body {
    modelfit::wake [wake_record 0 0 1e-6] 1e-6 1.2e-6 10e-6
} -returnCodes error -match glob -result "exp_fit*"

# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    vasgate_model_test_[pid]]
file mkdir $scratch

test params-write "every name is written in the model's order" -body {
    set values [dict create]
    foreach name [modelfit::parameter_names] {
        dict set values $name 1.5
    }
    set path [file join $scratch written.params]
    modelfit::write_parameters $path $values "test"
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    list [lindex $lines 0] [llength $lines] [lindex $lines 4]
} -result {{# test} 30 {cint_pf                = 1.5}}

test params-write-missing "a missing value is refused" -body {
    modelfit::write_parameters [file join $scratch missing.params] [dict create cint_pf 9] "test"
} -returnCodes error -match glob -result "no value for parameter vcm_ratio"

# ------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------

set image [file join $scratch model_tb.vvp]
set compile_failed [catch {
    exec iverilog -g2012 -o $image \
        [file join $root bench model model_tb.sv] \
        [file join $root model vasgate.sv] \
        [file join $root rtl vasgate_seq.sv] 2>@1
} compile_log]

proc run_model {params {stimulus steps.stim}} {
    global image cases scratch
    set result [file join $scratch result.txt]
    file delete $result
    set arguments [list +vasgate_result=$result +vasgate_vdda=1.8]
    if {$params ne ""} {
        lappend arguments +vasgate_params=[file join $cases $params]
    }
    if {$stimulus ne ""} {
        lappend arguments +vasgate_stimulus=[file join $cases $stimulus]
    }
    exec vvp -n $image {*}$arguments 2>@1
    set channel [open $result r]
    set rows [split [string trim [read $channel]] "\n"]
    close $channel
    set outputs {}
    foreach row $rows {
        lappend outputs [format %.6f [lindex $row 3]] [lindex $row 4]
    }
    return $outputs
}

test model-compile "model, bench and sequencer compile" -body {
    if {$compile_failed} {
        error $compile_log
    }
    return ok
} -result ok

test model-ideal "1 uA over 4 us on 10 pF is 0.4 V, VALID high" -body {
    run_model ideal.params
} -result {0.720000 1 1.120000 1 0.920000 1}

test model-shifted "SUM 20 kOhm below VCM takes 20 mV off 1 uA" -body {
    run_model shifted.params
} -result {0.720000 1 1.100000 1 0.910000 1}

test model-wake "a wake current lands on the first conversion alone" -body {
    run_model wake.params
} -result {0.720098 1 1.120000 1 0.920000 1}

test model-beyond "SUM falls 20 kOhm beyond 0.5 uA: 10 mV off 1 uA, none off 0.5 uA" -body {
    run_model beyond.params
} -result {0.720000 1 1.110000 1 0.920000 1}

test model-knee "a soft integrator ceiling of 50 mV at 1.12 V gives 1.12 V less 50 mV ln 2" -body {
    run_model knee.params
} -result {0.719983 1 1.085343 1 0.919093 1}

test model-limit "Cint that takes at most 0.8 uA gets 0.8 of 1 uA and all of 0.5 uA" -body {
    run_model limit.params
} -result {0.720000 1 1.040000 1 0.920000 1}

test model-limit-knee "a knee wider than the limit stops the model" -body {
    run_model kneeless.params
} -returnCodes error -match glob -result "*cint_knee_ua that is negative or above cint_limit_ua*"

test model-edgeless "an edge of the cubic fit at 0 stops the model" -body {
    run_model edgeless.params
} -returnCodes error -match glob -result "*sum_range_ua that is not positive*"

test model-no-plusarg "no parameter file stops the model" -body {
    run_model ""
} -returnCodes error -match glob -result "*no parameter file*"

test model-missing "a missing parameter file stops the model" -body {
    run_model no_such.params
} -returnCodes error -match glob -result "*cannot open parameter file*"

test model-incomplete "a parameter left out stops the model" -body {
    run_model incomplete.params
} -returnCodes error -match glob -result "*has no value for sh_gain*"

test model-garbled "a unit after a value stops the model" -body {
    run_model garbled.params
} -returnCodes error -match glob -result "*line 5 is not 'name = number'*"

test model-wordy "a word for a value stops the model" -body {
    run_model wordy.params
} -returnCodes error -match glob -result "*line 6 is not 'name = number'*"

test model-repeated "a parameter given twice stops the model" -body {
    run_model repeated.params
} -returnCodes error -match glob -result "*repeats cint_pf*"

test model-unknown "a name the model lacks stops it" -body {
    run_model unknown.params
} -returnCodes error -match glob -result "*names no parameter: cint_ff*"

test model-no-stimulus "the bench stops without its stimulus" -body {
    run_model ideal.params no_such.stim
} -returnCodes error -match glob -result "*cannot open*no_such.stim*"

file delete -force $scratch
cleanupTests
