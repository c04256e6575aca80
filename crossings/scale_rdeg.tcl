# ------------------------------------------------------------------
# scale_rdeg.tcl  bias copies with xrdeg at temperature
# ------------------------------------------------------------------

source [file join [file dirname [info script]] toml.tcl]

namespace eval rdeg {
    variable root $toml::root
    variable device sky130_fd_pr__res_xhigh_po_0p35
}

proc rdeg::lines {path} {
    return [split [toml::read_text $path] \n]
}

# signoff and .ci/run take the kit from /opt/pdk when PDK_ROOT is unset
proc rdeg::pdk {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

proc rdeg::kit {} {
    return [file join [pdk] sky130A libs.tech]
}

proc rdeg::short {path} {
    return [string map [list [file normalize [pdk]]/ {$PDK_ROOT/}] [file normalize $path]]
}

# Kit expressions are evaluated with expr, so only numbers and operators
# may remain once the names are replaced.
proc rdeg::evaluate {expression names} {
    set text [string map $names $expression]
    if {![regexp {^[-+*/.0-9eE() ]+$} $text]} {
        error "cannot evaluate kit expression '$expression'"
    }
    return [expr $text]
}

# cards of one .subckt as {line-number text}, continuation lines joined
proc rdeg::subckt {path name} {
    set cards {}
    set inside 0
    set number 0
    foreach line [lines $path] {
        incr number
        if {!$inside} {
            set inside [regexp "^\\.subckt\\s+$name\\s" $line]
            continue
        }
        if {[regexp {^\.ends} $line]} {
            return $cards
        }
        if {[regexp {^\+(.*)$} $line -> more] && [llength $cards] > 0} {
            lset cards end 1 "[lindex $cards end 1] [string trim $more]"
        } elseif {![regexp {^\s*(\*|$)} $line]} {
            lappend cards [list $number [string trim $line]]
        }
    }
    error "no .subckt $name in $path"
}

# ------------------------------------------------------------------
# Kit coefficients
# ------------------------------------------------------------------

# The ngspice models give the body of res_xhigh_po__base, which the 0p35
# device instantiates, its coefficients on the rbody card.
proc rdeg::ngspice_coefficient {} {
    variable device
    set index [file join [kit] ngspice sky130_fd_pr__model__linear.model.spice]
    set files [dict create]
    set number 0
    foreach line [lines $index] {
        incr number
        if {[regexp {^\.include\s+"([^"]+)"} $line -> name]} {
            dict set files [file rootname [file rootname [file tail $name]]] \
                [list [file normalize [file join [file dirname $index] $name]] $number]
        }
    }
    if {![dict exists $files $device]} {
        error "$index includes no model of $device"
    }
    lassign [dict get $files $device] path
    set body ""
    foreach card [subckt $path $device] {
        if {[regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+(\S+)} [lindex $card 1] -> body]} {
            break
        }
    }
    if {![dict exists $files $body]} {
        error "$device instantiates '$body', which $index does not include"
    }
    lassign [dict get $files $body] path include_line
    foreach card [subckt $path $body] {
        lassign $card number text
        if {[regexp {^rbody\s} $text] &&
                [regexp {\stc1\s*=\s*(\S+)} $text -> tc1] && [regexp {\stc2\s*=\s*(\S+)} $text -> tc2]} {
            return [dict create tc1 $tc1 tc2 $tc2 \
                where "[short $path] line $number (.subckt $body, card rbody), included by [short $index] line $include_line"]
        }
    }
    error "no rbody card with tc1 and tc2 in .subckt $body of $path"
}

# The combined library, which signoff loads, writes tc1 as a function of
# the corner's sheet resistance.
proc rdeg::combined_coefficient {res} {
    set path [file join [kit] combined continuous models_resistors.spice]
    foreach card [subckt $path sky130_fd_pr__res_xhigh_po] {
        lassign $card number text
        if {[regexp {^\.model\s+resbody\s+r\s+tc1\s*=\s*\{([^\}]+)\}\s+tc2\s*=\s*(\S+)} $text -> expression tc2]} {
            set sheet [sheet $res]
            set tc1 [evaluate $expression [list sw_sky130_fd_pr__res_xhigh_po_rs $sheet]]
            return [dict create tc1 $tc1 tc2 $tc2 \
                where "[short $path] line $number (.model resbody, tc1 = $expression at a sheet resistance of $sheet Ohm)"]
        }
    }
    error "no .model resbody with tc1 and tc2 in $path"
}

# body length trim and reference temperature of the simulated model
proc rdeg::simulated {} {
    set path [file join [kit] combined continuous models_resistors.spice]
    set found [dict create]
    foreach card [subckt $path sky130_fd_pr__res_xhigh_po] {
        lassign $card number text
        if {[regexp {leff\s*=\s*\{l\s*-\s*([0-9.]+)\}} $text -> trim]} {
            dict set found trim $trim
        }
        if {[regexp {^\.model\s+resbody\s.*\stnom\s*=\s*(\S+)} $text -> tnom]} {
            dict set found tnom $tnom
        }
    }
    foreach key {trim tnom} {
        if {![dict exists $found $key]} {
            error "no $key for res_xhigh_po in $path"
        }
    }
    dict set found model [short $path]
    return $found
}

# sheet resistance of a res corner (high, low or nom), corner_factor 1
proc rdeg::sheet {res} {
    set path [file join [kit] combined continuous parameters_res_$res.spice]
    foreach line [lines $path] {
        if {[regexp {^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([^\}]+)\}} $line -> value]} {
            return [evaluate $value {corner_factor 1}]
        }
    }
    error "no res_xhigh_po sheet resistance in $path"
}

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

# coefficient source of a corner by its name, "" for none
proc rdeg::source_of {corner} {
    set name [dict get $corner name]
    if {[string match *_rtc_combined $name]} {
        return combined
    }
    if {[string match *_rtc $name]} {
        return ngspice
    }
    return ""
}

proc rdeg::res_of {corner} {
    if {![dict exists $corner res] || [dict get $corner res] eq "typ"} {
        return nom
    }
    return [dict get $corner res]
}

# dict of the move at a corner: source, tc1, tc2, tnom, trim, factor, where
proc rdeg::move {corner} {
    set source [source_of $corner]
    if {$source eq ""} {
        return [dict create source "" factor 1.0]
    }
    set model [simulated]
    if {$source eq "ngspice"} {
        set coefficient [ngspice_coefficient]
    } else {
        set coefficient [combined_coefficient [res_of $corner]]
    }
    set delta [expr {[dict get $corner temp] - [dict get $model tnom]}]
    set factor [expr {1.0 + [dict get $coefficient tc1] * $delta + [dict get $coefficient tc2] * $delta * $delta}]
    return [dict merge $model $coefficient [dict create source $source factor $factor]]
}

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

# The body alone follows the coefficient, so leff (l less the kit's trim)
# is scaled and the heads are left as they are.
proc rdeg::scaled_length {length factor trim} {
    return [format %.4f [expr {$trim + ($length - $trim) * $factor}]]
}

proc rdeg::length {text} {
    set found [regexp -all -line -inline {^xrdeg\s.*\sl=([0-9.]+)} $text]
    if {[llength $found] != 2} {
        error "expected one xrdeg with l= in the bias netlist"
    }
    return [lindex $found 1]
}

proc rdeg::scale {text factor trim} {
    set length [length $text]
    set scaled [scaled_length $length $factor $trim]
    regsub -line {^(xrdeg\s.*\sl=)[0-9.]+} $text "\\1$scaled" text
    return [list $text $length $scaled]
}

proc rdeg::copy {corner text} {
    set move [move $corner]
    if {[dict get $move source] eq ""} {
        return $text
    }
    lassign [scale $text [dict get $move factor] [dict get $move trim]] text length scaled
    set note [format "* xrdeg l %s scaled to %s, body x %.5f at %s C: tc1 %.4g, tc2 %s, tnom %s from %s" \
        $length $scaled [dict get $move factor] [dict get $corner temp] [dict get $move tc1] \
        [dict get $move tc2] [dict get $move tnom] [dict get $move where]]
    if {![regsub {\n(\.subckt vasgate_bias )} $text "\n$note\n\n\\1" text]} {
        error "no .subckt vasgate_bias in the bias netlist"
    }
    return $text
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc rdeg::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        error "usage: tclsh scale_rdeg.tcl CONFIG FOLDER"
    }
    lassign $arguments config folder
    set text [toml::read_text [file join $root spice vasgate_bias.spice]]
    foreach corner [dict get [toml::load $config] corner] {
        set path [file join $folder [dict get $corner name] vasgate_bias.spice]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel [copy $corner $text]
        close $channel
        set move [move $corner]
        if {[dict get $move source] ne ""} {
            puts [format "%s: xrdeg body x %.5f (%s coefficient)" [dict get $corner name] \
                [dict get $move factor] [dict get $move source]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rdeg::main $argv} message]} {
        puts stderr "scale_rdeg: $message"
        exit 1
    }
}
