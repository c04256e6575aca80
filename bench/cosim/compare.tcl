# ------------------------------------------------------------------
# compare.tcl  co-simulated decks against kit-cell decks
# ------------------------------------------------------------------
#
# Usage: tclsh bench/cosim/compare.tcl CORNER [JOBS]
# Writes each whole-channel deck in both forms to build/compare, runs both
# at one corner and prints every figure with its difference as a share of
# the row's limit. Exits 1 when a run or a figure is missing.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source crossings/toml.tcl

set corner [lindex $argv 0]
set jobs [expr {[llength $argv] > 1 ? [lindex $argv 1] : 4}]
if {$corner eq ""} {
    puts stderr "usage: tclsh bench/cosim/compare.tcl CORNER \[JOBS\]"
    exit 2
}

set config  signoff/vasgate.toml
set folder  build/compare
set decks   {channel first_cold first_sleep first_fast model_channel}

# the kit-cell tolerance of design failures note 1
set kit_reltol 3e-5

# ------------------------------------------------------------------
# Deck forms
# ------------------------------------------------------------------

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A deck is in one form or the other. The other form swaps the top level
# and its include, and adds or drops the kit-cell tolerance.
proc other_form {text} {
    global kit_reltol
    set cosim [regexp -line {^xdut .* vasgate_cosim$} $text]
    set kit [regexp -line {^xdut .* vasgate$} $text]
    if {$cosim == $kit} {
        error "the deck has no xdut line of either form"
    }
    if {$cosim} {
        regsub -line {^\.include cosim/vasgate_cosim\.spice$} $text \
            ".include ../spice/vasgate.spice\n.option reltol=$kit_reltol" text
        regsub -line {^(xdut .*) vasgate_cosim$} $text {\1 vasgate} text
        return [list kit $text]
    }
    regsub -line {^\.option reltol=\S+$} $text "" text
    regsub -line {^\.include \.\./spice/vasgate\.spice$} $text \
        ".include cosim/vasgate_cosim.spice" text
    regsub -line {^(xdut .*) vasgate$} $text {\1 vasgate_cosim} text
    return [list cosim $text]
}

# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

# figure -> list of {row min max} from every [[spec]] of the configuration
proc limits {} {
    global config
    set found [dict create]
    foreach row [dict get [toml::load $config] spec] {
        set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
        set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
        dict lappend found [dict get $row figure] [list [dict get $row name] $low $high]
    }
    return $found
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# figures "name = value" of one run folder, from the post script or the deck
proc figures {run} {
    set log [file join $run post.log]
    if {![file exists $log]} {
        set log [file join $run run.log]
    }
    if {![file exists $log]} {
        error "no log in $run"
    }
    set found [dict create]
    foreach line [split [toml::read_text $log] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    if {[dict size $found] == 0} {
        error "no figures in $log"
    }
    return $found
}

file delete -force $folder
file mkdir $folder/bench
# The sign-off configuration gives the cells, the rows and the corners; the
# decks of both forms are added to it as benches of their own.
set toml "include = \"$config\"\n\n"
set loaded [toml::load $config]
set benches {}
foreach deck $decks {
    set post ""
    if {$deck eq "model_channel"} {
        # The model bench writes the includes of its reference deck itself.
        set lines [split [toml::read_text bench/model/channel.sp] "\n"]
        set text [join [linsert $lines 1 ".include cosim/vasgate_cosim.spice" ".include sgfet_array.spice"] "\n"]
    } else {
        set text [toml::read_text bench/$deck.sp]
        set bench [toml::named $loaded bench $deck]
        if {[dict exists $bench post]} {
            set post "post = \"[dict get $bench post]\""
        }
    }
    lassign [other_form $text] form other
    set given [expr {$form eq "kit" ? "cosim" : "kit"}]
    foreach {name body} [list ${deck}_$given $text ${deck}_$form $other] {
        # the decks include their files relative to bench/
        regsub -all -line {^\.include (?!/)(\S+)$} $body {.include ../../../bench/\1} body
        write_file $folder/bench/$name.sp $body
        append toml "\[\[bench\]\]\nname = \"$name\"\ndeck = \"$folder/bench/$name.sp\"\n$post\n\n"
        lappend benches $name
    }
}
write_file $folder/compare.toml $toml

set start [clock seconds]
set status [catch {exec signoff sim $folder/compare.toml {*}$benches --corner $corner -j $jobs \
                       --out $folder/run >& $folder/run.log} message]
set seconds [expr {[clock seconds] - $start}]

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

set limits [limits]
set failed 0
puts [format "%-12s %-22s %12s %12s %12s %10s %s" deck figure cosim kit difference "of limit" row]
foreach deck $decks {
    foreach form {cosim kit} {
        set run $folder/run/spec/${deck}_$form/$corner
        if {[catch {figures $run} result]} {
            puts "$deck $form: $result"
            set failed 1
            set values($form) {}
        } else {
            set values($form) $result
        }
    }
    # the model bench's reference gives the span that model_span judges
    if {$deck eq "model_channel"} {
        foreach form {cosim kit} {
            if {[dict exists $values($form) channel_vout_500kpa] && [dict exists $values($form) channel_vout_0kpa]} {
                dict set values($form) span_mv [expr {1e3 * ([dict get $values($form) channel_vout_500kpa]
                                                            - [dict get $values($form) channel_vout_0kpa])}]
            }
        }
        if {[dict exists $values(kit) span_mv]} {
            dict set limits model_channel.span_mv [list [list model_span "" [expr {0.03 * [dict get $values(kit) span_mv]}]]]
        }
    }
    dict for {name value} $values(cosim) {
        if {![dict exists $values(kit) $name]} {
            puts "$deck: $name missing from the kit-cell run"
            set failed 1
            continue
        }
        set kit [dict get $values(kit) $name]
        set difference [expr {$value - $kit}]
        set share ""
        set rows ""
        if {[dict exists $limits $deck.$name]} {
            foreach limit [dict get $limits $deck.$name] {
                lassign $limit row low high
                lappend rows $row
                # share of the limit's distance from zero, or of the band
                if {$low ne "" && $high ne ""} {
                    set scale [expr {max(abs($low), abs($high))}]
                } elseif {$high ne ""} {
                    set scale [expr {abs($high)}]
                } else {
                    set scale [expr {abs($low)}]
                }
                set share [format "%.3f%%" [expr {100.0 * abs($difference) / $scale}]]
            }
        }
        puts [format "%-12s %-22s %12.6g %12.6g %12.4g %10s %s" $deck $name $value $kit \
                  $difference $share [join $rows ,]]
    }
}
puts "runs: $folder/run, corner $corner, $seconds s in all with $jobs jobs"
foreach name $benches {
    set run $folder/run/spec/$name/$corner
    if {[file exists $run/run.log.cmd] && [file exists $run/run.log]} {
        puts [format "%-20s %5d s" $name [expr {[file mtime $run/run.log] - [file mtime $run/run.log.cmd]}]]
    }
}
if {$status || $failed} {
    puts "comparison incomplete: $message"
    exit 1
}
