# ------------------------------------------------------------------
# fit.tcl  model parameters from the block runs
# ------------------------------------------------------------------

namespace eval modelfit {
    # integration time, 8 cycles of 2 MHz
    variable tint 4e-6
}

# The bench measurements read the same records, so their readers serve
# here too. The mean is trapezoidal, which cancels the step-to-step
# ringing that ngspice's trapezoidal rule leaves on the ammeter currents.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    scripts measure.tcl]
foreach name {read_table column value_at mean} {
    interp alias {} modelfit::$name {} measure::$name
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

# "name = number" lines of an ngspice log, every name required
proc modelfit::figures {text names} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name in the log"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# ------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------

# largest (max) or least (min) sample in a window
proc modelfit::extreme {times values start stop which} {
    if {$which ni {max min}} {
        error "extreme: '$which' is neither max nor min"
    }
    set found {}
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "no sample between $start and $stop"
    }
    return [tcl::mathfunc::$which {*}$found]
}

proc modelfit::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "columns of [llength $first] and [llength $second] samples"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

# least squares y = sum of c_i x^p_i, one coefficient per power
proc modelfit::poly_fit {xs ys powers} {
    set count [llength $powers]
    if {[llength $xs] != [llength $ys]} {
        error "poly_fit: [llength $xs] x values and [llength $ys] y values"
    }
    if {[llength $xs] < $count} {
        error "poly_fit: [llength $xs] points for $count coefficients"
    }

    # x scaled to at most 1, so that the normal equations stay well posed
    # for currents in amperes
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs(double($x)))}]
    }
    if {$scale == 0} {
        error "poly_fit: every x is zero"
    }
    set units {}
    foreach x $xs {
        lappend units [expr {$x / $scale}]
    }

    # normal equations
    set matrix {}
    set vector {}
    foreach p $powers {
        set row {}
        foreach q $powers {
            set sum 0.0
            foreach u $units {
                set sum [expr {$sum + $u ** ($p + $q)}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach u $units y $ys {
            set sum [expr {$sum + $u ** $p * $y}]
        }
        lappend vector $sum
    }
    set result {}
    foreach coefficient [solve $matrix $vector] p $powers {
        lappend result [expr {$coefficient / $scale ** $p}]
    }
    return $result
}

proc modelfit::linear_fit {xs ys} {
    return [poly_fit $xs $ys {0 1}]
}

# Gaussian elimination with partial pivoting
proc modelfit::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "singular fit: the points do not fix every coefficient"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# y = amplitude exp(-t / tau), from ln|y|; every y must have the same sign
proc modelfit::exp_fit {ts ys} {
    if {[llength $ts] < 2} {
        error "exp_fit: [llength $ts] points, 2 or more needed"
    }
    set sign [expr {[lindex $ys 0] < 0 ? -1.0 : 1.0}]
    set logs {}
    foreach y $ys {
        if {$y * $sign <= 0} {
            error "exp_fit: the values change sign or reach zero"
        }
        lappend logs [expr {log(abs($y))}]
    }
    lassign [linear_fit $ts $logs] intercept slope
    if {$slope >= 0} {
        error "exp_fit: the values do not decay"
    }
    return [list [expr {$sign * exp($intercept)}] [expr {-1.0 / $slope}]]
}

# amplitude of y = amplitude exp(-t / tau) at a given tau, least squares
proc modelfit::exp_amplitude {ts ys tau} {
    set top 0.0
    set bottom 0.0
    foreach t $ts y $ys {
        set shape [expr {exp(-$t / $tau)}]
        set top [expr {$top + $y * $shape}]
        set bottom [expr {$bottom + $shape * $shape}]
    }
    if {$bottom <= 0} {
        error "exp_amplitude: no points"
    }
    return [expr {$top / $bottom}]
}

# worst distance from the line through the first and last points, as a
# percentage of the span between them
proc modelfit::endpoint_inl {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "endpoint_inl: needs three or more x, y pairs of equal count"
    }
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    set span [expr {[lindex $ys end] - $y0}]
    set run [expr {[lindex $xs end] - $x0}]
    if {$span == 0 || $run == 0} {
        error "endpoint_inl: the end points coincide"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set line [expr {$y0 + $span * ($x - $x0) / $run}]
        set worst [expr {max($worst, abs($y - $line))}]
    }
    return [expr {100.0 * $worst / abs($span)}]
}

# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

# VCM against VDDA; a tap off its ratio marks a false operating point
proc modelfit::divider {table} {
    set supply [column $table vdda_v]
    set vcm [column $table vcm]
    lassign [linear_fit $supply $vcm] offset ratio
    foreach v $supply c $vcm {
        set share [expr {$c / $v}]
        if {$share < 0.38 || $share > 0.42} {
            error "VCM is [format %.4f $share] of VDDA at $v V, outside 0.38 to 0.42"
        }
    }
    return [dict create vcm_ratio $ratio vcm_offset_mv [expr {1e3 * $offset}]]
}

# isum is the current from SUM into the source that holds it at VCM
proc modelfit::mirror {isense iref isum} {
    if {$iref <= 0} {
        error "reference current $iref is not positive"
    }
    return [dict create mirror_error_pct [expr {100.0 * ($isum + $isense - $iref) / $iref}]]
}

# array current against pressure, rising, 21 points or more
proc modelfit::array_currents {table} {
    set pressures [column $table press_kpa]
    set currents [column $table iarray]
    if {[llength $pressures] < 21} {
        error "[llength $pressures] array points, 21 or more needed"
    }
    if {abs([lindex $pressures 0]) > 1e-6 || abs([lindex $pressures end] - 500) > 1e-6} {
        error "the array sweep runs from [lindex $pressures 0] to [lindex $pressures end] kPa, not 0 to 500"
    }
    set previous -1.0
    foreach current $currents {
        if {$current <= $previous} {
            error "the array current does not rise with pressure"
        }
        set previous $current
    }
    return [list $pressures $currents]
}

# Integrator transfer. starts: times at which the reset opens for the
# linear conversions; currents: their difference currents into Cint;
# high, low: windows of the conversions driven past each end.
proc modelfit::integrator {table starts currents high low vdda} {
    variable tint
    set times [column $table time]
    set integ [column $table integ]
    set sum [column $table sum]
    set vcm [column $table vcm]
    set shift [difference $sum $vcm]
    set across [difference $integ $sum]
    if {[llength $starts] != [llength $currents] || [llength $starts] < 4} {
        error "integrator: [llength $starts] starts for [llength $currents] currents, 4 or more needed"
    }

    # each conversion
    set reset_levels {}
    set sum_levels {}
    set slopes {}
    set opens {}
    foreach start $starts {
        set before [expr {$start - 20e-9}]
        lappend reset_levels [expr {[value_at $times $integ $before] - [value_at $times $vcm $before]}]
        set early [expr {$start + 1e-6}]
        set late [expr {$start + $tint - 20e-9}]
        lappend sum_levels [mean $times $shift $early $late]
        set first [value_at $times $across $early]
        set slope [expr {([value_at $times $across $late] - $first) / ($late - $early)}]
        lappend slopes $slope
        lappend opens [expr {$first - $slope * ($early - $start)}]
    }

    # fits against the difference current
    lassign [linear_fit $currents $slopes] leak_slope per_amp
    if {$per_amp <= 0} {
        error "integrator: the ramp does not rise with the difference current"
    }
    set cint [expr {1.0 / $per_amp}]
    lassign [poly_fit $currents $sum_levels {0 1 3}] sum0 sum1 sum3
    lassign [linear_fit $currents $opens] open0 open1
    lassign [linear_fit $currents $reset_levels] reset0 reset1

    # output window
    lassign $high high_start high_stop
    lassign $low low_start low_stop
    set ceiling [extreme $times $integ $high_start $high_stop max]
    set floor [extreme $times $integ $low_start $low_stop min]
    set settled [value_at $times $integ [expr {$high_stop - 0.5e-6}]]
    if {$ceiling - $settled > 0.01} {
        error "integrator: the ramp past the top did not reach a ceiling"
    }
    set settled [value_at $times $integ [expr {$low_stop - 0.5e-6}]]
    if {$settled - $floor > 0.01} {
        error "integrator: the ramp past the bottom did not reach a floor"
    }

    return [dict create \
        cint_pf              [expr {1e12 * $cint}] \
        leak_na              [expr {1e9 * $leak_slope * $cint}] \
        sum_shift_mv         [expr {1e3 * $sum0}] \
        sum_kohm             [expr {1e-3 * $sum1}] \
        sum_cubic_mv_per_ua3 [expr {1e3 * $sum3 * 1e-18}] \
        open_mv              [expr {1e3 * $open0}] \
        open_kohm            [expr {1e-3 * $open1}] \
        reset_mv             [expr {1e3 * $reset0}] \
        reset_kohm           [expr {1e-3 * $reset1}] \
        integ_headroom_mv    [expr {1e3 * ($vdda - $ceiling)}] \
        integ_floor_mv       [expr {1e3 * $floor}]]
}

# SUM shift beyond the currents of the integrator fit. starts are the reset
# openings of the over-range conversions and currents their difference
# currents into Cint, all above edge, the largest current of the cubic fit,
# where the cubic gives level. The shift is the mean of V(SUM) - V(VCM) from
# 1 us after the opening to the end of the integration, or to the point
# where the output comes within margin of ceiling if it gets there first.
# A conversion whose part before that point is shorter than 0.5 us is left
# out, and at least two must be left. The slope is fitted through the point
# (edge, level). Returns the parameters, then the currents used and their
# shifts, in V.
proc modelfit::overrange {table starts currents edge level ceiling {margin 0.15}} {
    variable tint
    set times [column $table time]
    set integ [column $table integ]
    set shift [difference [column $table sum] [column $table vcm]]
    if {[llength $starts] != [llength $currents]} {
        error "overrange: [llength $starts] starts for [llength $currents] currents"
    }
    set used {}
    set levels {}
    set numerator 0.0
    set denominator 0.0
    foreach start $starts current $currents {
        if {$current <= $edge} {
            error "overrange: current [format %.4g $current] A is not above the edge of the fit, [format %.4g $edge] A"
        }
        set early [expr {$start + 1e-6}]
        set late [expr {$start + $tint - 20e-9}]
        foreach time $times value $integ {
            if {$time > $early && $time < $late && $value > $ceiling - $margin} {
                set late $time
                break
            }
        }
        if {$late - $early < 0.5e-6} {
            continue
        }
        set mean [mean $times $shift $early $late]
        lappend used $current
        lappend levels $mean
        set numerator [expr {$numerator + ($current - $edge) * ($mean - $level)}]
        set denominator [expr {$denominator + ($current - $edge) ** 2}]
    }
    if {[llength $used] < 2} {
        error "overrange: [llength $used] conversions stay [format %.0f [expr {1e3 * $margin}]] mV under the ceiling for 0.5 us from 1 us after the reset opens, 2 or more needed"
    }
    return [list [dict create \
        sum_range_ua  [expr {1e6 * $edge}] \
        sum_over_kohm [expr {1e-3 * $numerator / $denominator}]] $used $levels]
}

# Current that Cint takes past the range. Each over-range conversion
# gives the slope of V(OUT) - V(SUM) from 1 to 2 us after its reset
# opening, times cint; currents are the difference currents. The model
# takes all of a current up to limit - knee and bends above it towards
# limit; limit and knee are fitted with least squares on a grid of
# 0.01 uA, with limit - knee at or above edge so that the range itself is
# left as the integrator fit gave it. Returns the parameters and the
# currents taken, in A.
proc modelfit::current_limit {table starts currents cint edge} {
    set times [column $table time]
    set across [difference [column $table integ] [column $table sum]]
    set taken {}
    foreach start $starts {
        set first [value_at $times $across [expr {$start + 1e-6}]]
        set second [value_at $times $across [expr {$start + 2e-6}]]
        lappend taken [expr {($second - $first) / 1e-6 * $cint}]
    }
    set best {}
    set top [expr {max(2.0 * [tcl::mathfunc::max {*}$currents], $edge + 0.01e-6)}]
    for {set limit [expr {$edge + 0.01e-6}]} {$limit <= $top} {set limit [expr {$limit + 0.01e-6}]} {
        for {set knee 0.0} {$knee <= $limit - $edge + 1e-15} {set knee [expr {$knee + 0.01e-6}]} {
            set sum 0.0
            foreach current $currents value $taken {
                set sum [expr {$sum + ([bend $current $limit $knee] - $value) ** 2}]
            }
            if {$best eq "" || $sum < $best} {
                set best $sum
                set chosen [list $limit $knee]
            }
        }
    }
    lassign $chosen limit knee
    return [list [dict create \
        cint_limit_ua [expr {1e6 * $limit}] \
        cint_knee_ua  [expr {1e6 * $knee}]] $taken]
}

# The model's bend of the current into Cint towards limit
proc modelfit::bend {current limit knee} {
    if {$knee <= 0} {
        return [expr {min($current, $limit)}]
    }
    if {$current <= $limit - $knee} {
        return $current
    }
    return [expr {$limit - $knee * exp(-($current - $limit + $knee) / $knee)}]
}

# The model's soft ceiling: the smooth minimum of v and high,
# high - width ln(1 + exp((high - v) / width)); a width of 0 gives min
proc modelfit::soft_clip {v high width} {
    if {$width <= 0} {
        return [expr {min($v, $high)}]
    }
    set x [expr {($high - $v) / $width}]
    if {$x > 40.0} {
        return $v
    }
    return [expr {$high - $width * log(1.0 + exp($x))}]
}

# Width, in V from 0 to 0.4 in steps of 0.5 mV, that fits the soft ceiling
# high to the pairs of unlimited and measured values with least squares
proc modelfit::knee_width {unlimited measured high} {
    set best {}
    for {set k 0} {$k <= 800} {incr k} {
        set width [expr {0.5e-3 * $k}]
        set sum 0.0
        foreach v $unlimited m $measured {
            set sum [expr {$sum + ([soft_clip $v $high $width] - $m) ** 2}]
        }
        if {$best eq "" || $sum < $best} {
            set best $sum
            set chosen $width
        }
    }
    return $chosen
}

# Soft ceilings of the integrator and the buffer from the over-range
# conversions, whose outputs run into both. The integrator output that an
# unlimited amplifier would give at the sample switch's opening is the
# ramp from 1 to 2 us after the reset opening, carried on to the end of the
# integration; it is set against the output there. The held output that an
# unlimited buffer would give follows from that output by the fitted
# sample-and-hold, and is set against VOUT 2 us after the opening.
# parameters must hold the integrator and sample-and-hold terms.
proc modelfit::knees {table starts vdda parameters} {
    variable tint
    set times [column $table time]
    set integ [column $table integ]
    set vout [column $table vout]
    set vcm [column $table vcm]
    set integ_high [expr {$vdda - 1e-3 * [dict get $parameters integ_headroom_mv]}]
    set vout_high [expr {$vdda - 1e-3 * [dict get $parameters vout_headroom_mv]}]
    set pedestal [expr {1e-3 * [dict get $parameters sh_pedestal_mv]}]
    set gain [dict get $parameters sh_gain]
    set curvature [dict get $parameters sh_curvature_per_v]
    set ramps {}
    set outputs {}
    set holds {}
    set helds {}
    foreach start $starts {
        set opening [expr {$start + $tint - 20e-9}]
        set first [value_at $times $integ [expr {$start + 1e-6}]]
        set second [value_at $times $integ [expr {$start + 2e-6}]]
        if {$second <= $first} {
            error "knees: the ramp from [format %.1f [expr {1e6 * $start}]] us does not rise"
        }
        set output [value_at $times $integ $opening]
        set common [value_at $times $vcm $opening]
        set x [expr {$output - $common}]
        lappend ramps [expr {$first + ($second - $first) * ($opening - $start - 1e-6) / 1e-6}]
        lappend outputs $output
        lappend holds [expr {$common + $pedestal + $gain * $x + $curvature * $x * $x}]
        lappend helds [value_at $times $vout [expr {$opening + 2e-6}]]
    }
    return [dict create \
        integ_knee_mv [expr {1e3 * [knee_width $ramps $outputs $integ_high]}] \
        vout_knee_mv  [expr {1e3 * [knee_width $holds $helds $vout_high]}]]
}

# Sample-and-hold transfer. opens: times at which the sample switch opens,
# inside the window; below, above: the same for samples past each end.
proc modelfit::sample_hold {table opens below above vdda} {
    set times [column $table time]
    set vin [column $table vin]
    set vcm [column $table vcm]
    set vout [column $table vout]
    if {[llength $opens] < 4} {
        error "sample_hold: [llength $opens] samples, 4 or more needed"
    }
    set inputs {}
    set outputs {}
    foreach open $opens {
        set before [expr {$open - 1e-9}]
        set read [expr {$open + 2e-6}]
        lappend inputs [expr {[value_at $times $vin $before] - [value_at $times $vcm $before]}]
        lappend outputs [expr {[value_at $times $vout $read] - [value_at $times $vcm $read]}]
    }
    lassign [poly_fit $inputs $outputs {0 1 2}] pedestal gain curvature
    set floor [value_at $times $vout [expr {$below + 2e-6}]]
    set ceiling [value_at $times $vout [expr {$above + 2e-6}]]
    return [dict create \
        sh_pedestal_mv     [expr {1e3 * $pedestal}] \
        sh_gain            $gain \
        sh_curvature_per_v $curvature \
        vout_headroom_mv   [expr {1e3 * ($vdda - $ceiling)}] \
        vout_floor_mv      [expr {1e3 * $floor}]]
}

# Wake error. Each column is the net current drawn from SUM after EN rises
# at enable; full carries the difference current full_current, zero none.
# The error of an integration that starts t after EN is the mean of the
# current over the next tint, less the settled mean of the last tint. Its
# tail is fitted as B exp(-t / tau), and the error current A exp(-t / tau)
# that gives it is A = B tint / (tau (1 - exp(-tint / tau))). The current
# is reported at reference, the sequencer's start of integration, because
# A itself extrapolates the tail back through the ringing of the loops.
proc modelfit::wake {table enable full_current reference {step 0.5e-6} {floor 2e-6}} {
    variable tint
    set times [column $table time]
    set end [lindex $times end]
    set tails [dict create]
    foreach name {inet_full inet_zero} {
        set values [column $table $name]
        set settled [mean $times $values [expr {$end - $tint}] $end]
        set offsets {}
        set errors {}
        for {set t $step} {$enable + $t + 2 * $tint <= $end + 1e-12} {set t [expr {$t + $step}]} {
            set window [mean $times $values [expr {$enable + $t}] [expr {$enable + $t + $tint}]]
            lappend offsets $t
            lappend errors [expr {$window - $settled}]
        }
        dict set tails $name [decay_tail $offsets $errors [expr {$floor * $full_current}]]
    }

    # tau from the channel at full scale, amplitude of each at that tau
    lassign [dict get $tails inet_full] offsets errors
    lassign [exp_fit $offsets $errors] full_b tau
    lassign [dict get $tails inet_zero] offsets errors
    set zero_b 0.0
    if {[llength $offsets] > 0} {
        set zero_b [exp_amplitude $offsets $errors $tau]
    }
    set factor [expr {$tint / ($tau * (1.0 - exp(-$tint / $tau))) * exp(-$reference / $tau)}]
    set full_a [expr {$full_b * $factor}]
    set zero_a [expr {$zero_b * $factor}]
    return [dict create \
        wake_reference_us [expr {1e6 * $reference}] \
        wake_zero_pa      [expr {1e12 * $zero_a}] \
        wake_gain_ppm     [expr {1e6 * ($full_a - $zero_a) / $full_current}] \
        wake_tau_us       [expr {1e6 * $tau}]]
}

# The decaying tail of a settling error: from the last point at or above
# floor, back for as long as the error grows without changing sign.
proc modelfit::decay_tail {offsets errors floor} {
    set last -1
    for {set k [expr {[llength $errors] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k]) >= $floor} {
            set last $k
            break
        }
    }
    if {$last < 0} {
        return {{} {}}
    }
    set first $last
    while {$first > 0} {
        set here [lindex $errors $first]
        set before [lindex $errors [expr {$first - 1}]]
        if {$before * $here <= 0 || abs($before) <= abs($here)} break
        incr first -1
    }
    return [list [lrange $offsets $first $last] [lrange $errors $first $last]]
}

# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------

# the names that model/vasgate.sv reads, in its order
proc modelfit::parameter_names {} {
    return {
        vcm_ratio vcm_offset_mv mirror_error_pct cint_pf leak_na
        cint_limit_ua cint_knee_ua
        sum_shift_mv sum_kohm sum_cubic_mv_per_ua3 sum_range_ua sum_over_kohm
        open_mv open_kohm
        reset_mv reset_kohm integ_headroom_mv integ_floor_mv integ_knee_mv
        sh_pedestal_mv sh_gain sh_curvature_per_v vout_headroom_mv
        vout_floor_mv vout_knee_mv wake_reference_us wake_zero_pa wake_gain_ppm wake_tau_us
    }
}

proc modelfit::write_parameters {path parameters header} {
    set lines {}
    foreach line [split $header "\n"] {
        lappend lines "# $line"
    }
    foreach name [parameter_names] {
        if {![dict exists $parameters $name]} {
            error "no value for parameter $name"
        }
        lappend lines [format "%-22s = %.9g" $name [dict get $parameters $name]]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}
