# ------------------------------------------------------------------
# model.tcl  block runs, fit and real-number model of the channel
# ------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench model fit.tcl]

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

# reset opening of each linear conversion in integ.sp, and its current
# less the 3 uA that both sinks share
set integ_starts   {11e-6 19e-6 27e-6 35e-6 43e-6}
set integ_currents {0 0.3e-6 0.6e-6 0.9e-6 1.2e-6}
set integ_iref     3e-6
set integ_high     {51e-6 59e-6}
set integ_low      {63e-6 71e-6}

# reset opening of each conversion in overrange.sp, and its current less
# the 3 uA of the reference sink
set over_starts   {11e-6 19e-6 27e-6 35e-6 43e-6 51e-6}
set over_currents {1.6e-6 2.0e-6 2.4e-6 2.8e-6 3.2e-6 4.0e-6}

# pressures of the transistor reference beyond the range (beyond.sp) after
# 500 kPa: those of the over-range bench, then back to 500 kPa
set over_names {600kpa 700kpa 800kpa 1000kpa back_500kpa}

# sample switch opening of each cycle in sh.sp
set sh_opens {15e-6 23e-6 31e-6 39e-6 47e-6 55e-6 63e-6}
set sh_below 71e-6
set sh_above 79e-6

# EN at the buffer output in wake.sp, and the sequencer's start of
# integration after EN (WAKE and SETTLE, 20 cycles)
set wake_enable    1e-6
set wake_reference 10e-6

# the channel's array currents must match the array sweep this closely
set sensor_tolerance_pct 0.1

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Writes the bench deck with the corner's header, the cells under test, the
# array model and any parent levels in front of it, and runs it in the run
# folder. outputs are the data files that the deck must write. A parent
# level is copied without its .include lines, because the leaf cells come
# from the netlist that signoff made.
proc run_deck {name outputs {parents {}}} {
    global root
    set folder [environment SIGNOFF_DIR]
    set source [file join $root bench model $name.sp]
    set channel [open $source r]
    set lines [split [read $channel] "\n"]
    close $channel

    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts $channel ".include [file join $root bench sgfet_array.spice]"
    foreach parent $parents {
        set input [open [file join $root $parent] r]
        foreach line [split [read $input] "\n"] {
            if {![regexp -nocase {^\s*\.include\M} $line]} {
                puts $channel [cosim_image $line $folder]
            }
        }
        close $input
    }
    puts $channel [join [lrange $lines 1 end] "\n"]
    close $channel

    foreach output $outputs {
        file delete [file join $folder $output]
    }
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "ngspice $name failed: $message (see $log)"
    }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR)\M|[Tt]imestep too small|simulations? aborted} $line]} {
            error "ngspice $name: $line (see $log)"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "ngspice $name wrote no $output (see $log)"
        }
    }
    return $text
}

# A d_cosim image named from the project's root is linked into the run
# folder and named from there, because ngspice lowers the case of a path in
# sim_args.
proc cosim_image {line folder} {
    global root
    if {![regexp {^(.*sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(".*)$} $line -> head path tail]} {
        return $line
    }
    set image [file join $root $path]
    if {![file exists $image]} {
        error "no co-simulation image $image; run make cosim"
    }
    set link [file join $folder [file tail $path]]
    file delete $link
    file link -symbolic $link $image
    return "$head./[file tail $path]$tail"
}

# Each named array current of a reference run must match the array sweep
# within sensor_tolerance_pct. pairs: figure name, expected current.
proc check_sweep {figures pairs} {
    global sensor_tolerance_pct
    foreach {name expected} $pairs {
        set deviation [expr {100.0 * abs([dict get $figures $name] / $expected - 1.0)}]
        if {$deviation > $sensor_tolerance_pct} {
            error "$name is [format %.3f $deviation]% off the array sweep"
        }
    }
}

proc data {name} {
    return [modelfit::read_table [file join [environment SIGNOFF_DIR] $name]]
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc main {} {
    global root integ_starts integ_currents integ_iref integ_high integ_low
    global over_starts over_currents over_names
    global sh_opens sh_below sh_above wake_enable wake_reference
    set vdda [environment SIGNOFF_VDD]
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]

    # bias, mirror and arrays
    set log [run_deck dc {divider.dat array.dat}]
    set levels [modelfit::figures $log {dc_vd dc_vcm dc_is dc_ir dc_isum}]
    set parameters [modelfit::divider [data divider.dat]]
    set parameters [dict merge $parameters [modelfit::mirror \
        [dict get $levels dc_is] [dict get $levels dc_ir] [dict get $levels dc_isum]]]
    lassign [modelfit::array_currents [data array.dat]] pressures currents
    set zero_current [lindex $currents 0]
    set full_current [lindex $currents end]
    set error_share [expr {[dict get $parameters mirror_error_pct] / 100.0}]

    # integrator
    run_deck integ integ.dat
    set into_cint {}
    foreach current $integ_currents {
        lappend into_cint [expr {$current - $error_share * $integ_iref}]
    }
    set parameters [dict merge $parameters [modelfit::integrator [data integ.dat] \
        $integ_starts $into_cint $integ_high $integ_low $vdda]]

    # sample-and-hold
    run_deck sh sh.dat
    set parameters [dict merge $parameters [modelfit::sample_hold [data sh.dat] \
        $sh_opens $sh_below $sh_above $vdda]]

    # SUM shift beyond the range, from the edge of the cubic fit
    run_deck overrange overrange.dat
    set over_table [data overrange.dat]
    set edge [tcl::mathfunc::max {*}$into_cint]
    set level [expr {1e-3 * [dict get $parameters sum_shift_mv]
        + 1e3 * [dict get $parameters sum_kohm] * $edge
        + 1e15 * [dict get $parameters sum_cubic_mv_per_ua3] * $edge ** 3}]
    set over_into {}
    foreach current $over_currents {
        lappend over_into [expr {$current - $error_share * $integ_iref}]
    }
    set ceiling [expr {$vdda - 1e-3 * [dict get $parameters integ_headroom_mv]}]
    lassign [modelfit::overrange $over_table $over_starts $over_into \
        $edge $level $ceiling] over_parameters over_used over_levels
    set parameters [dict merge $parameters $over_parameters]

    # current that Cint takes beyond the range, from the same run
    lassign [modelfit::current_limit $over_table $over_starts $over_into \
        [expr {1e-12 * [dict get $parameters cint_pf]}] $edge] limit_parameters over_taken
    set parameters [dict merge $parameters $limit_parameters]

    # soft ceilings of the integrator and the buffer, from the same run
    set parameters [dict merge $parameters \
        [modelfit::knees $over_table $over_starts $vdda $parameters]]

    # wake
    run_deck wake wake.dat
    set parameters [dict merge $parameters [modelfit::wake [data wake.dat] \
        $wake_enable [expr {$full_current - $zero_current}] $wake_reference]]

    # transistor reference, the analog channel as built with the sequencer
    # co-simulated
    set log [run_deck channel {} {spice/vasgate_channel.spice bench/cosim/vasgate_cosim.spice}]
    set reference [modelfit::figures $log {
        channel_vout_0kpa channel_vout_500kpa
        channel_is_0kpa channel_ir_0kpa channel_is_500kpa channel_ir_500kpa
    }]
    check_sweep $reference [list \
        channel_is_0kpa $zero_current channel_ir_0kpa $zero_current \
        channel_is_500kpa $full_current channel_ir_500kpa $zero_current]

    # transistor reference beyond the range, the blocks with both arrays
    set log [run_deck beyond {}]
    set names {}
    foreach pressure [list 500kpa {*}$over_names] {
        lappend names beyond_vout_$pressure beyond_is_$pressure beyond_ir_$pressure
    }
    set beyond [modelfit::figures $log $names]
    check_sweep $beyond [list beyond_is_500kpa $full_current beyond_ir_500kpa $zero_current]

    # parameter file
    set parameter_file [file join $folder vasgate.params]
    modelfit::write_parameters $parameter_file $parameters \
        "vasgate model parameters at $corner, fitted by bench/model/model.tcl"

    # model run: the transistor pair, the pressures beyond the range, then
    # every pressure of the sweep
    set stimulus [file join $folder stimulus.txt]
    set channel [open $stimulus w]
    puts $channel "$zero_current $zero_current"
    puts $channel "$full_current $zero_current"
    foreach pressure $over_names {
        puts $channel "[dict get $beyond beyond_is_$pressure] [dict get $beyond beyond_ir_$pressure]"
    }
    foreach current $currents {
        puts $channel "$current $zero_current"
    }
    close $channel

    set image [file join $folder model_tb.vvp]
    set result_file [file join $folder result.txt]
    file delete $image $result_file
    exec iverilog -g2012 -o $image \
        [file join $root bench model model_tb.sv] \
        [file join $root model vasgate.sv] \
        [file join $root rtl vasgate_seq.sv] 2>@1
    set log [exec vvp -n $image +vasgate_params=$parameter_file \
        +vasgate_stimulus=$stimulus +vasgate_result=$result_file +vasgate_vdda=$vdda 2>@1]
    if {[regexp -nocase {fatal|error} $log]} {
        error "model run: $log"
    }

    # model results
    set channel [open $result_file r]
    set rows [split [string trim [read $channel]] "\n"]
    close $channel
    set expected [expr {[llength $currents] + 2 + [llength $over_names]}]
    if {[llength $rows] != $expected} {
        error "model run gave [llength $rows] conversions, $expected expected"
    }
    set outputs {}
    foreach row $rows {
        if {[llength $row] != 6} {
            error "model result line '$row' is not six fields"
        }
        lassign $row index sense refer vout valid
        if {![string is double -strict $vout] || $valid ne "1"} {
            error "model conversion $index: VOUT '$vout' with VALID '$valid'"
        }
        lappend outputs $vout
    }

    # figures
    set span_model [expr {[lindex $outputs 1] - [lindex $outputs 0]}]
    set span_transistor [expr {[dict get $reference channel_vout_500kpa] - [dict get $reference channel_vout_0kpa]}]
    if {$span_transistor == 0} {
        error "transistor span is exactly zero"
    }
    set signed [expr {100.0 * ($span_model - $span_transistor) / abs($span_transistor)}]
    set differences {}
    foreach current $currents {
        lappend differences [expr {$current - $zero_current}]
    }
    set first_sweep [expr {2 + [llength $over_names]}]
    set inl [modelfit::endpoint_inl $differences [lrange $outputs $first_sweep end]]

    # beyond the range: the model against the transistors at 600 to 1000 kPa
    # and back at 500 kPa, and the least step of each over 500 to 1000 kPa
    set over_error 0.0
    set model_readings [list [lindex $outputs 1]]
    set transistor_readings [list [dict get $beyond beyond_vout_500kpa]]
    foreach pressure $over_names model [lrange $outputs 2 [expr {$first_sweep - 1}]] {
        set transistor [dict get $beyond beyond_vout_$pressure]
        set error [expr {$model - $transistor}]
        if {abs($error) > abs($over_error)} {
            set over_error $error
        }
        if {$pressure ne "back_500kpa"} {
            lappend model_readings $model
            lappend transistor_readings $transistor
        }
    }
    set least_model [measure::least_step $model_readings]
    set least_transistor [measure::least_step $transistor_readings]
    set recovery [expr {100.0 * ([dict get $beyond beyond_vout_back_500kpa]
        - [dict get $beyond beyond_vout_500kpa]) / abs($span_transistor)}]

    puts "span_error_pct = [format %.4f [expr {abs($signed)}]]"
    puts "span_error_signed_pct = [format %.4f $signed]"
    puts "inl_pct = [format %.4f $inl]"
    puts "span_model_mv = [format %.3f [expr {1e3 * $span_model}]]"
    puts "span_transistor_mv = [format %.3f [expr {1e3 * $span_transistor}]]"
    puts "zero_error_mv = [format %.3f [expr {1e3 * ([lindex $outputs 0] - [dict get $reference channel_vout_0kpa])}]]"
    puts "full_scale_na = [format %.2f [expr {1e9 * ($full_current - $zero_current)}]]"
    puts "overrange_error_pct = [format %.4f [expr {100.0 * abs($over_error) / abs($span_transistor)}]]"
    puts "overrange_error_mv = [format %.3f [expr {1e3 * abs($over_error)}]]"
    puts "overrange_error_signed_mv = [format %.3f [expr {1e3 * $over_error}]]"
    puts "overrange_least_step_model_mv = [format %.3f $least_model]"
    puts "overrange_least_step_transistor_mv = [format %.3f $least_transistor]"
    puts "overrange_recovery_transistor_pct = [format %.4f $recovery]"
    foreach pressure [list 500kpa {*}[lrange $over_names 0 end-1]] model $model_readings transistor $transistor_readings {
        puts "overrange_vout_${pressure}_model_v = [format %.5f $model]"
        puts "overrange_vout_${pressure}_transistor_v = [format %.5f $transistor]"
    }
    foreach current $over_currents taken $over_taken {
        puts "overrange_taken_[format %.2f [expr {1e6 * $current}]]ua_ua = [format %.4f [expr {1e6 * $taken}]]"
    }
    foreach current $over_used shift $over_levels {
        puts "overrange_sum_shift_[format %.2f [expr {1e6 * $current}]]ua_mv = [format %.3f [expr {1e3 * $shift}]]"
    }
    foreach name [modelfit::parameter_names] {
        puts "$name = [format %.6g [dict get $parameters $name]]"
    }
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
