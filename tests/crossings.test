# ------------------------------------------------------------------
# crossings.test  known-answer tests of the crossings scripts
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. crossings results.tcl]

# ------------------------------------------------------------------
# Synthetic configurations
# ------------------------------------------------------------------

set folder [makeDirectory crossings_cases]
set bias_folder [file join $folder bias]

set shared {
[library]
cells     = ["vasgate_bias", "vasgate_sh"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "supply"
deck = "bench/supply.sp"

[[spec]]
name   = "hold_droop"
figure = "sh_hold.droop_mv"
max    = 5
unit   = "mV"
about  = "Held output droop"

[[spec]]
name   = "switch"
figure = "sh_hold.gmin_us"
min    = 50
unit   = "uS"
about  = "Switch conductance"

[[spec]]
name    = "idd_sleep"
figure  = "supply.idd_sleep_ua"
max     = 1
unit    = "uA"
corners = ["tt"]
reason  = "it is stated at tt"
about   = "Power-down current"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
}

set signoff [makeFile "kind = \"models\"\n$shared\n\[\[bench\]\]\nname = \"sh_hold\"\ndeck = \"bench/sh/sh_hold.sp\"\n" \
    signoff.toml $folder]

proc crossings_config {extra} {
    return "kind = \"models\"\n$::shared\n$extra\n\[\[cell\]\]\nname    = \"vasgate_bias\"\nnetlist = \"$::bias_folder/{corner}/vasgate_bias.spice\"\n"
}

set corners {
[[bench]]
name       = "sh_hold"
deck       = "bench/sh/sh_hold.sp"
as_printed = ["droop_mv"]

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.98
temp    = -40

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.62
temp    = 125
}

set rtc_corner {
[[corner]]
name    = "hot_rtc"
process = "ff"
vdd     = 1.62
temp    = 125
}

set config [makeFile [crossings_config $corners] config.toml $folder]
set rtc_config [makeFile [crossings_config [string map {hot hot_plain} $corners]$rtc_corner] rtc_config.toml $folder]

# bias copies as scale_rdeg.tcl writes them
foreach corner [concat [dict get [toml::load $config] corner] [dict get [toml::load $rtc_config] corner]] {
    set path [file join $bias_folder [dict get $corner name] vasgate_bias.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [rdeg::copy $corner [toml::read_text [file join $toml::root spice vasgate_bias.spice]]]
    close $channel
}

# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

# one corner folder and its log as signoff sim leaves them
# figures: {row value ...}; a value "" is a row that signoff could not measure
proc corner_run {base corner figures {extra_log ""}} {
    set abouts {hold_droop "Held output droop" switch "Switch conductance" idd_sleep "Power-down current"}
    set limits {hold_droop "at most 5" switch "at least 50" idd_sleep "at most 1"}
    set benches {hold_droop sh_hold switch sh_hold idd_sleep supply}
    set units {hold_droop mV switch uS idd_sleep uA}
    set figure_names {hold_droop droop_mv switch gmin_us idd_sleep idd_sleep_ua}
    if {![file exists [file join $base start.txt]]} {
        results::start $base
    }
    set folder [file join $base $corner]
    set spec [file join $folder spec]
    file mkdir $spec
    close [open [file join $folder .signoff] w]
    set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    set values "row,where,value,unit,netlist\n"
    set printed [dict create]
    set log ""
    foreach {row value} $figures {
        set bench [dict get $benches $row]
        set run [file join $spec $bench $corner]
        file mkdir $run
        set channel [open [file join $run cells.spice] w]
        puts $channel "* The cells of bench $bench\n.include \"[file normalize [file join $::bias_folder $corner vasgate_bias.spice]]\""
        close $channel
        if {$value eq ""} {
            append table "| [dict get $abouts $row] | [dict get $limits $row] |  | [dict get $units $row] |  |  |  | not measured |\n"
            append log "row $row, not measured: 1 of 1 runs gave no value: ngspice: Timestep too small\n"
            dict lappend printed $bench "[dict get $figure_names $row]=none"
            continue
        }
        set met [expr {$row eq "switch" ? $value >= 50 : $value <= ($row eq "hold_droop" ? 5 : 1)}]
        set status [expr {$met ? "met" : "missed"}]
        append table "| [dict get $abouts $row] | [dict get $limits $row] | $value | [dict get $units $row] | $corner\
            | $value | $value | $status on the schematic |\n"
        append values "$row,$corner,$value,[dict get $units $row],schematic\n"
        append log "row $row, $status on the schematic: $value\n"
        dict lappend printed $bench "[dict get $figure_names $row]=$value"
    }
    dict for {bench words} $printed {
        set log "$bench $corner: [join [concat $words {pedestal_mv=0.61}] {, }]\n$log"
    }
    append log $extra_log "Not a sign-off. Schematic of vasgate_sh; runs in $spec\n"
    foreach {name text} [list spec/table.md $table spec/values.csv $values ../$corner.log $log] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

proc report_of {base {config ""}} {
    if {$config eq ""} {
        set config $::config
    }
    return [results::report $config $::signoff $base "make crossings"]
}

proc table_line {text row} {
    regexp -line "^$row  .*\$" $text line
    return [regsub -all {\s+} $line " "]
}

# ------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------

test known-answer "met figures are printed as measured, with no miss" -body {
    set base [file join $folder known]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071 idd_sleep 0.0078}
    lassign [report_of $base] text misses
    list [llength $misses] [table_line $text hold_droop] [table_line $text switch]
} -result {0 {hold_droop at most 5 mV 0.104 3.91 3.91 met} {switch at least 50 uS 81.9 2071 81.9 met}}

test miss-marked "a droop above 5 mV is a miss at its crossing" -body {
    set base [file join $folder miss]
    corner_run $base cold {hold_droop 6.2 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071}
    lassign [report_of $base] text misses
    list [table_line $text hold_droop] [lrange [lindex $misses 0] 0 4]
} -result {{hold_droop at most 5 mV MISS 6.2 3.91 6.2 missed} {hold_droop cold 6.2 {at most 5} mV}}

test worst-max-order "the worst of a lone max is the larger, in either order" -body {
    set found {}
    foreach {name cold hot} {first 0.2 4.1 second 4.1 0.2} {
        set base [file join $folder order_$name]
        corner_run $base cold [list hold_droop $cold switch 81.9]
        corner_run $base hot [list hold_droop $hot switch 2071]
        lassign [report_of $base] text
        lappend found [lindex [table_line $text hold_droop] end-1]
    }
    set found
} -result {4.1 4.1}

test worst-min-order "the worst of a lone min is the smaller, in either order" -body {
    set found {}
    foreach {name cold hot} {first 62 2071 second 2071 62} {
        set base [file join $folder min_$name]
        corner_run $base cold [list hold_droop 0.1 switch $cold]
        corner_run $base hot [list hold_droop 0.1 switch $hot]
        lassign [report_of $base] text
        lappend found [lindex [table_line $text switch] end-1]
    }
    set found
} -result {62 62}

test stated-corner "a row stated at tt is recorded, not judged, at a crossing" -body {
    set base [file join $folder stated]
    corner_run $base cold {hold_droop 0.104 switch 81.9 idd_sleep 2.5}
    corner_run $base hot {hold_droop 3.91 switch 2071 idd_sleep 0.0078}
    lassign [report_of $base] text misses
    list [llength $misses] [table_line $text idd_sleep]
} -result {0 {idd_sleep at most 1 uA (2.5) (0.0078) .. not judged}}

test not-measured "a row that signoff could not measure is a miss with its fault" -body {
    set base [file join $folder unmeasured]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop "" switch 2071}
    lassign [report_of $base] text misses
    list [table_line $text hold_droop] [lindex $misses 0 6]
} -result {{hold_droop at most 5 mV 0.104 MISS none 0.104 missed} {1 of 1 runs gave no value: ngspice: Timestep too small}}

test left-out "a bench left out with its reason reads not run" -body {
    set base [file join $folder left_out]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071}
    lassign [report_of $base] text
    list [table_line $text idd_sleep] [regexp {\n- supply: idd_active is stated} $text]
} -result {{idd_sleep at most 1 uA not run not run .. not judged} 1}

test bias-moved "the rtc crossing runs xrdeg moved by the kit's ngspice coefficient" -body {
    set base [file join $folder moved]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot_plain {hold_droop 3.91 switch 2071}
    corner_run $base hot_rtc {hold_droop 4.62 switch 2071}
    lassign [report_of $base $rtc_config] text
    list [lrange [table_line $text hot_plain] 0 end-1] [lrange [table_line $text hot_rtc] 0 end-1] \
        [regexp {\n4.2 Bias resistor[^\n]*\n-+\n\n[^\n]*\n\n=+[^\n]*\nRow +Limit +Unit +hot_rtc +Worst} $text]
} -result {{hot_plain ff 1.62 125 typical typical 13} {hot_rtc ff 1.62 125 typical typical 11.4471} 1}

test printed-figures "figures without a row are given from the run summaries" -body {
    set base [file join $folder printed]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071} "supply hot: ngspice: Timestep too small; see run.log\n"
    lassign [report_of $base] text
    list [table_line $text sh_hold] [regexp {\n- supply at hot: ngspice: Timestep too small} $text]
} -result {{sh_hold pedestal_mv 0.61 0.61} 1}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

test missing-corner "a crossing with no run folder fails" -body {
    set base [file join $folder no_hot]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    report_of $base
} -returnCodes error -match glob -result "missing */hot/spec/table.md"

test missing-values "a run without values.csv fails" -body {
    set base [file join $folder no_values]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071}
    file delete [file join $base hot spec values.csv]
    report_of $base
} -returnCodes error -match glob -result "missing */values.csv"

test unfinished-log "a run whose signoff did not finish fails" -body {
    set base [file join $folder unfinished]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071}
    set path [file join $base hot.log]
    set text [toml::read_text $path]
    set channel [open $path w]
    puts -nonewline $channel [regsub {Not a sign-off[^\n]*\n} $text ""]
    close $channel
    report_of $base
} -returnCodes error -match glob -result "*hot.log: signoff sim did not finish"

test bench-missing "a bench that should have run and did not fails" -body {
    set base [file join $folder no_bench]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071}
    file delete -force [file join $base hot spec sh_hold]
    report_of $base
} -returnCodes error -match glob -result "*bench sh_hold of row hold_droop did not run"

test missing-start "a run with no start record fails" -body {
    set base [file join $folder no_start]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071}
    file delete [file join $base start.txt]
    report_of $base
} -returnCodes error -match glob -result "missing */start.txt"

test cause-and-note "a miss takes its cause, and a cause without a miss fails" -body {
    set base [file join $folder caused]
    corner_run $base cold {hold_droop 6.2 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071}
    set notes [makeFile "\[\[cause\]\]\nrow    = \"hold_droop\"\ncorner = \"cold\"\ntext   = \"Leakage.\"\n\n\[\[note\]\]\ntext = \"Seen once.\"\n" notes.toml $folder]
    lassign [results::report $config $signoff $base "make crossings" $notes] text
    set stale [makeFile "\[\[cause\]\]\nrow    = \"switch\"\ncorner = \"hot\"\ntext   = \"None.\"\n" stale.toml $folder]
    list [regexp {\n- hold_droop at cold: Leakage\.\n} $text] [regexp {\n9 Notes\n=+\n\n[^\n]*\n\n- Seen once\.\n} $text] \
        [catch {results::report $config $signoff $base "make crossings" $stale} message] $message
} -result {1 1 1 {crossings/notes.toml explains switch at hot, which did not miss}}

test garbled-value "a value that is no number fails" -body {
    set path [makeFile "row,where,value,unit,netlist\nhold_droop,hot,3.9x,mV,schematic" garbled.csv $folder]
    results::read_values $path
} -returnCodes error -match glob -result "*'3.9x' of hold_droop is not a number"

test disagreeing-files "values.csv and table.md must agree" -body {
    set base [file join $folder disagree]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071}
    set channel [open [file join $base hot spec values.csv] w]
    puts $channel "row,where,value,unit,netlist\nhold_droop,hot,2.5,mV,schematic\nswitch,hot,2071,uS,schematic"
    close $channel
    report_of $base
} -returnCodes error -match glob -result "*hold_droop is 2.5 in values.csv and 3.91 in table.md"

test wrong-bias "a run with another bias netlist fails" -body {
    set base [file join $folder wrong_bias]
    corner_run $base cold {hold_droop 0.104 switch 81.9}
    corner_run $base hot {hold_droop 3.91 switch 2071}
    set channel [open [file join $base hot spec sh_hold hot cells.spice] w]
    puts $channel ".include \"/elsewhere/vasgate_bias.spice\""
    close $channel
    report_of $base
} -returnCodes error -match glob -result "*ran /elsewhere/vasgate_bias.spice, not *"

test drifted-row "a copied row that differs from signoff/vasgate.toml fails" -body {
    set drifted [makeFile [string map {"max    = 5" "max    = 6"} [crossings_config $corners]] drifted.toml $folder]
    results::report $drifted $signoff [file join $folder known] "make crossings"
} -returnCodes error -match glob -result "*spec hold_droop differs in max*"

test summary "a run summary gives its figures, or its fault" -body {
    list [results::summary "a=1.5, b=none, c=-97.2..-111.7 and 3 more"] [dict get [results::summary "ngspice: no convergence; see x"] state]
} -result {{state figures figures {a 1.5 b none c -97.2..-111.7} more 3} fault}

# ------------------------------------------------------------------
# Bias resistor
# ------------------------------------------------------------------

# The ngspice models give the rbody card of res_xhigh_po__base tc1 -1.47e-3
# and tc2 2.7e-6. With tnom 25 C the body is 1.10696 of nominal at -40 C
# and 0.88000 at 125 C.
test kit-coefficient "the ngspice coefficient is read from the kit" -body {
    set kit [rdeg::ngspice_coefficient]
    list [dict get $kit tc1] [dict get $kit tc2] [dict get [rdeg::simulated] tnom] [dict get [rdeg::simulated] trim]
} -result {-1.47e-3 2.7e-6 25 0.0592}

test kit-factor "the body grows cold and shrinks hot" -body {
    set found {}
    foreach temp {-40 125 25} {
        lappend found [format %.5f [dict get [rdeg::move [dict create name x_rtc temp $temp]] factor]]
    }
    set found
} -result {1.10696 0.88000 1.00000}

test combined-factor "the combined coefficient follows the sheet resistance" -body {
    set found {}
    foreach {temp res} {-40 high 125 low} {
        set move [rdeg::move [dict create name x_rtc_combined temp $temp res $res]]
        lappend found [format %.4g [dict get $move tc1]] [format %.5f [dict get $move factor]]
    }
    set found
} -result {-0.00262 1.18171 -0.00232 0.79500}

test scaled-length "the heads keep their length" -body {
    list [rdeg::scaled_length 13 1.10696 0.0592] [rdeg::scaled_length 13 0.88 0.0592] [rdeg::scaled_length 13 1.0 0.0592]
} -result {14.3841 11.4471 13.0000}

test plain-copy "a corner with no rtc suffix runs the netlist unchanged" -body {
    set text [toml::read_text [file join $toml::root spice vasgate_bias.spice]]
    expr {[rdeg::copy [dict create name ss_cold_hv temp -40] $text] eq $text}
} -result 1

cleanupTests
