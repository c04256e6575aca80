# ------------------------------------------------------------------
# results.tcl  crossings results document from the run folders
# ------------------------------------------------------------------

source [file join [file dirname [info script]] scale_rdeg.tcl]

namespace eval results {
    variable root $toml::root
    variable config [file join $root crossings vasgate_crossings.toml]
    variable signoff [file join $root signoff vasgate.toml]
    variable notes [file join $root crossings notes.toml]

    # benches that the crossings leave out, with the reason
    variable left_out {
        offset     "the offset row is judged as 3 sigma of 30 mismatch samples at the typical corner, so a crossing would need 30 runs of its own and would judge no stated row"
        supply     "idd_active is stated at 1.8 V, 27 C and tt, and idd_sleep at the fast corner and 125 C, which ff_hot already holds at the high supply, and each run takes about 4 minutes"
        sensor     "the array model holds no kit device and follows neither process nor temperature, so it prints the same at every corner"
        model      "the model row compares the model with the transistors at tt alone"
        seqbench   "logic simulation, which no analog corner bears on"
        seqflow    "the stock flow times its own slow and fast corners"
        first_fast "the clock 10% fast is run at the three sign-off corners only, each run takes about 10 minutes, and the crossings are kept near an hour"
    }
}

proc results::within {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# distance inside the limit, negative outside, as signoff picks a worst
proc results::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# the limit as signoff's table.md writes it
proc results::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [format %.7g [dict get $row min]]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [format %.7g [dict get $row max]]"
    }
    return [join $parts ", "]
}

proc results::applies {row corner} {
    return [expr {![dict exists $row corners] || $corner in [dict get $row corners]}]
}

proc results::stretch {row} {
    return [expr {[dict exists $row stretch] && [dict get $row stretch]}]
}

# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

# crossings are the corners that the sign-off configuration lacks
proc results::crossings {config signoff} {
    set known {}
    foreach corner [dict get $signoff corner] {
        lappend known [dict get $corner name]
    }
    set found {}
    foreach corner [dict get $config corner] {
        if {[dict get $corner name] ni $known} {
            lappend found $corner
        }
    }
    return $found
}

proc results::entries {tables array} {
    return [expr {[dict exists $tables $array] ? [dict get $tables $array] : {}}]
}

proc results::by_name {entries} {
    set found [dict create]
    foreach entry $entries {
        dict set found [dict get $entry name] $entry
    }
    return $found
}

# The copied rows, benches and cells must still be the sign-off ones.
# A bench may add as_printed, and the crossings give vasgate_bias its
# per-corner netlist.
proc results::agree {config signoff} {
    set problems {}
    foreach {array extra} {spec {} bench {as_printed} cell {netlist}} {
        set ours [by_name [entries $config $array]]
        set theirs [by_name [entries $signoff $array]]
        dict for {name entry} $theirs {
            if {![dict exists $ours $name]} {
                lappend problems "$array $name of signoff/vasgate.toml is missing"
                continue
            }
            set mine [dict get $ours $name]
            dict for {key value} $entry {
                if {![dict exists $mine $key] || [dict get $mine $key] ne $value} {
                    lappend problems "$array $name differs in $key"
                }
            }
            dict for {key value} $mine {
                if {![dict exists $entry $key] && $key ni $extra} {
                    lappend problems "$array $name adds $key"
                }
            }
        }
        dict for {name entry} $ours {
            if {![dict exists $theirs $name] && !($array eq "cell" && [dict keys $entry] eq {name netlist})} {
                lappend problems "$array $name is not in signoff/vasgate.toml"
            }
        }
    }
    if {[dict get $config library] ne [dict get $signoff library]} {
        lappend problems "library differs"
    }
    if {[llength $problems] > 0} {
        error "the crossings configuration disagrees with signoff/vasgate.toml: [join $problems {; }]"
    }
}

# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

proc results::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "," && !$quoted} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unbalanced quotes in '$line'"
    }
    lappend fields $field
    return $fields
}

# values.csv: row name -> list of values
proc results::read_values {path} {
    set lines [split [string trimright [toml::read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split_csv $line]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "$path: value '$value' of $row is not a number"
        }
        dict lappend values $row $value
    }
    return $values
}

# table.md: about text -> dict of its columns
proc results::read_table {path} {
    set lines [split [string trimright [toml::read_text $path] \n] \n]
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    if {[lindex $lines 0] ne "| [join $columns { | }] |" || ![string match {|---|*} [lindex $lines 1]]} {
        error "$path: unexpected header"
    }
    set table [dict create]
    foreach line [lrange $lines 2 end] {
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            error "$path: cannot read '$line'"
        }
        set cells {}
        foreach cell [split $inner |] {
            lappend cells [string trim $cell]
        }
        if {[llength $cells] != [llength $columns]} {
            error "$path: expected [llength $columns] columns in '$line'"
        }
        set entry [dict create]
        foreach column $columns cell $cells {
            dict set entry $column $cell
        }
        dict set table [dict get $entry Row] $entry
    }
    return $table
}

# What signoff sim printed: each bench's figures or its fault, and each
# row's status line.
proc results::read_log {path corner} {
    set benches [dict create]
    set rows [dict create]
    set finished 0
    foreach line [split [toml::read_text $path] \n] {
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name status text]} {
            dict set rows $name [list $status $text]
        } elseif {[regexp "^(\\w+) [string map {. \\.} $corner]: (.*)$" $line -> bench text]} {
            dict set benches $bench [summary $text]
        } elseif {[string match "Not a sign-off.*" $line]} {
            set finished 1
        }
    }
    if {!$finished} {
        error "$path: signoff sim did not finish"
    }
    return [list $benches $rows]
}

# "a=1, b=2..3 and 4 more" -> state figures, figures {a 1 b 2..3}, more 4
# A figure printed more than once in a run is given as its range.
proc results::summary {text} {
    set more 0
    regexp {^(.*) and (\d+) more$} $text -> text more
    set figures [dict create]
    foreach word [split $text ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $word -> name value] || !([string is double -strict $value] ||
                $value eq "none" || [regexp {^[-+.0-9eE]+\.\.[-+.0-9eE]+$} $value])} {
            return [dict create state fault text [string trim $text]]
        }
        dict set figures $name $value
    }
    return [dict create state figures figures $figures more $more]
}

proc results::same {a b} {
    return [expr {abs($a - $b) <= 1e-4 * max(abs($a), abs($b)) + 1e-12}]
}

# The figure of a row at one corner is the table's worst value, which
# must be among the values in values.csv.
proc results::corner_figures {folder corner rows} {
    variable left_out
    set table [read_table [file join $folder spec table.md]]
    set values [read_values [file join $folder spec values.csv]]
    lassign [read_log $folder.log $corner] benches statuses
    set figures [dict create]
    foreach row $rows {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![file isdirectory [file join $folder spec $bench $corner]]} {
            if {![dict exists $left_out $bench]} {
                error "$folder: bench $bench of row $name did not run"
            }
            dict set figures $name [dict create state "not run"]
            continue
        }
        set about [dict get $row about]
        if {![dict exists $table $about]} {
            error "$folder: table.md has no row '$about'"
        }
        set entry [dict get $table $about]
        if {[dict get $entry Worst] eq ""} {
            set why [expr {[dict exists $statuses $name] ? [lindex [dict get $statuses $name] 1] : [dict get $entry Status]}]
            dict set figures $name [dict create state "no figure" text $why]
            continue
        }
        if {[dict get $entry Limit] ne [limit_text $row]} {
            error "$folder: limit of $name is '[dict get $entry Limit]', the configuration says '[limit_text $row]'"
        }
        if {[dict get $entry Where] ne $corner} {
            error "$folder: $name was run at '[dict get $entry Where]', not $corner"
        }
        set worst [dict get $entry Worst]
        if {![string is double -strict $worst]} {
            error "$folder: worst value '$worst' of $name is not a number"
        }
        if {![dict exists $values $name]} {
            error "$folder: values.csv has no value of $name"
        }
        set matched 0
        foreach value [dict get $values $name] {
            set matched [expr {$matched || [same $value $worst]}]
        }
        if {!$matched} {
            error "$folder: $name is [join [dict get $values $name] {, }] in values.csv and $worst in table.md"
        }
        dict set figures $name [dict create state measured value $worst status [dict get $entry Status]]
    }
    return [list $figures $benches]
}

# bias netlist that a corner ran, checked against a fresh copy
proc results::bias_length {config folder corner} {
    variable root
    set pattern [dict get [toml::named $config cell vasgate_bias] netlist]
    set path [file normalize [file join $root [string map [list \{corner\} [dict get $corner name]] $pattern]]]
    set used 0
    foreach cells [glob -nocomplain -directory [file join $folder spec] */*/cells.spice] {
        foreach {- included} [regexp -all -line -inline {^\.include "([^"]*vasgate_bias[^"]*)"} [toml::read_text $cells]] {
            if {$included ne $path} {
                error "[file dirname $cells] ran $included, not $path"
            }
            incr used
        }
    }
    if {$used == 0} {
        error "$folder holds no bench run with vasgate_bias"
    }
    set fresh [rdeg::copy $corner [toml::read_text [file join $root spice vasgate_bias.spice]]]
    if {[toml::read_text $path] ne $fresh} {
        error "$path is not the copy that spice/vasgate_bias.spice gives now"
    }
    return [rdeg::length $fresh]
}

# The tree is recorded when the run starts, since a commit may land
# before the document is built.
proc results::start {folder} {
    file mkdir $folder
    set channel [open [file join $folder start.txt] w]
    puts $channel "commit [git rev-parse HEAD]"
    puts $channel "changes [tree_changes]"
    puts $channel "time [clock seconds]"
    close $channel
}

proc results::read_start {folder} {
    set path [file join $folder start.txt]
    set record [dict create]
    foreach line [split [string trim [toml::read_text $path]] \n] {
        if {![regexp {^(commit|changes|time) (.+)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        dict set record $key $value
    }
    foreach key {commit changes time} {
        if {![dict exists $record $key]} {
            error "$path has no $key"
        }
    }
    return $record
}

# start and end of a corner's run, from signoff's mark and its table
proc results::span {folder} {
    return [list [file mtime [file join $folder .signoff]] [file mtime [file join $folder spec table.md]]]
}

# ------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------

proc results::judge {row corner figure} {
    set state [dict get $figure state]
    if {$state eq "not run"} {
        return [list "not run" 0]
    }
    set judged [expr {[applies $row $corner] && ![stretch $row]}]
    if {$state eq "no figure"} {
        return [list [expr {$judged ? "MISS none" : "(none)"}] $judged]
    }
    set value [dict get $figure value]
    if {!$judged} {
        return [list "($value)" 0]
    }
    if {![within $row $value] || ![string match "met*" [dict get $figure status]]} {
        return [list "MISS $value" 1]
    }
    return [list $value 0]
}

# worst judged figure of a row over the crossings, and its verdict
proc results::worst {row corners figures} {
    set worst ""
    set missing 0
    foreach corner $corners {
        set name [dict get $corner name]
        set figure [dict get $figures $name [dict get $row name]]
        if {![applies $row $name] || [dict get $figure state] eq "not run"} {
            continue
        }
        if {[dict get $figure state] ne "measured"} {
            set missing 1
            continue
        }
        set value [dict get $figure value]
        if {$worst eq "" || [margin $row $value] < [margin $row $worst]} {
            set worst $value
        }
    }
    if {$worst eq "" && !$missing} {
        return [list "" [expr {[stretch $row] ? "stretch" : "not judged"}]]
    }
    set met [expr {!$missing && [within $row $worst]}]
    if {[stretch $row]} {
        return [list $worst [expr {$met ? "met (stretch)" : "missed (stretch)"}]]
    }
    return [list $worst [expr {$met ? "met" : "missed"}]]
}

# ------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------

proc results::rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [line $header $widths] $rule]
    foreach row $rows {
        set cells {}
        foreach cell $row {
            if {$cell eq ""} {
                set cell ..
            }
            lappend cells $cell
        }
        lappend lines [line $cells $widths]
    }
    lappend lines $rule ""
    return $lines
}

proc results::line {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format "%-*s" $width $cell]
    }
    return [string trimright [join $parts "  "]]
}

proc results::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc results::paragraph {text {indent ""}} {
    set lines {}
    set current ""
    foreach word [split $text " "] {
        if {$current ne "" && [string length "$current $word"] > 76} {
            lappend lines $current
            set current "$indent$word"
        } else {
            set current [expr {$current eq "" ? $word : "$current $word"}]
        }
    }
    lappend lines $current ""
    return $lines
}

proc results::bullet {text} {
    return [paragraph "- $text" "  "]
}

# uncommitted changes to what the run reads, with the instances changed
proc results::tree_changes {} {
    set paths {spice bench scripts rtl Makefile signoff/vasgate.toml signoff/vasgate.limits.toml}
    set changes {}
    foreach entry [split [git status --short -- {*}$paths] \n] {
        if {![regexp {^(..) (.+)$} $entry -> code path]} {
            continue
        }
        if {[string first ? $code] >= 0} {
            lappend changes "$path (untracked)"
            continue
        }
        set instances {}
        if {[file extension $path] in {.spice .sp}} {
            foreach {- name} [regexp -all -line -inline {^[-+]([xXmMrRcC]\w*)\s} [git diff HEAD -- $path]] {
                lappend instances $name
            }
        }
        set instances [lsort -unique $instances]
        lappend changes [expr {[llength $instances] > 0 ? "$path (modified: [join $instances {, }])" : "$path (modified)"}]
    }
    return [expr {[llength $changes] == 0 ? "none in the files that the run reads" : [join $changes "; "]}]
}

proc results::git {args} {
    variable root
    if {[catch {exec git -C $root {*}$args} output]} {
        return ""
    }
    return $output
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

proc results::report {config_path signoff_path folder command {notes_path ""}} {
    variable root
    variable left_out
    set config [toml::load $config_path]
    set signoff [toml::load $signoff_path]
    agree $config $signoff
    set rows [dict get $config spec]
    set corners [crossings $config $signoff]
    if {[llength $corners] == 0} {
        error "the configuration holds no crossing"
    }
    set started [read_start $folder]
    set causes [dict create]
    set remarks {}
    if {$notes_path ne "" && [file exists $notes_path]} {
        set notes_file [toml::load $notes_path]
        foreach cause [entries $notes_file cause] {
            dict set causes [dict get $cause row] [dict get $cause corner] [dict get $cause text]
        }
        foreach note [entries $notes_file note] {
            lappend remarks [dict get $note text]
        }
    }

    # figures, netlists and times of every crossing
    set figures [dict create]
    set benches [dict create]
    set lengths [dict create]
    set starts {}
    set ends {}
    foreach corner $corners {
        set name [dict get $corner name]
        set path [file join $folder $name]
        lassign [corner_figures $path $name $rows] found printed
        dict set figures $name $found
        dict set benches $name $printed
        dict set lengths $name [bias_length $config $path $corner]
        lassign [span $path] start end
        lappend starts $start
        lappend ends $end
        dict set corner_times $name [expr {$end - $start}]
    }
    set start [tcl::mathfunc::min {*}$starts]
    if {[dict get $started time] > $start} {
        error "start.txt was written after the run had started"
    }
    set wall [expr {[tcl::mathfunc::max {*}$ends] - $start}]
    set changed {}
    foreach path [glob -nocomplain [file join $root spice *.spice] [file join $root bench *] [file join $root bench * *]] {
        if {[file isfile $path] && [file mtime $path] > $start} {
            lappend changed [string range $path [string length $root/] end]
        }
    }

    set lines {}
    lappend lines ".. [string repeat - 66]" ".. crossings.rst  vasgate at the crossings of its ranges" ".. [string repeat - 66]" ""
    lappend lines [string repeat = 23] "vasgate range crossings" [string repeat = 23] ""

    # design
    lappend lines {*}[heading "1 Design" =]
    lappend lines {*}[paragraph "The sign-off corners of vasgate pair the slow process with -40 C and 1.62 V and the fast process with 125 C and 1.98 V, each with its own passive corner. The specification's ranges (1.62 to 1.98 V, -40 to 125 C) allow other pairings. Each of them is run here once, outside CI: every block bench, the whole-channel benches (channel, first_cold and first_sleep), the loop and noise benches, the over-range bench, and the benches of the repairs after the first channel review (stop and supply_step). The core is simulated from its extracted layout wherever a bench contains it, and the other blocks from the schematic, with junction areas and estimated wire loads between blocks."]
    lappend lines {*}[paragraph "ngspice drops the temperature coefficient of res_xhigh_po, so the bias current moves only with the transistors. At the rtc crossings the body of the bias resistor (xrdeg in vasgate_bias) is moved to the corner's temperature instead, in a copy of the netlist. Every other crossing runs the netlist unchanged."]

    # run
    set head [git rev-parse HEAD]
    set later [expr {$head eq [dict get $started commit] ? "none" \
        : "[string range $head 0 6], which changes [join [split [git diff --name-only [dict get $started commit] $head] \n] {, }]"}]
    lappend lines {*}[heading "2 Run" =]
    lappend lines {*}[paragraph "The run is identified in the following table. The commit and its changes were recorded as the run started, and the times are those of the signoff folders."]
    lappend lines {*}[rst_table {Item Value} [list \
        [list Command "``$command``"] \
        [list Configuration "crossings/vasgate_crossings.toml"] \
        [list Commit [string range [dict get $started commit] 0 6]] \
        [list "Uncommitted changes" [dict get $started changes]] \
        [list "Commits since the start" $later] \
        [list Started "[clock format $start -format {%Y-%m-%d %H:%M} -gmt 1] UTC"] \
        [list "Wall time" [format "%.0f min" [expr {$wall / 60.0}]]] \
        [list "Files changed since the start" [expr {[llength $changed] == 0 ? "none in spice/ or bench/" : [join [lsort $changed] ", "]}]] \
    ]]

    # corners
    lappend lines {*}[heading "3 Crossings" =]
    lappend lines {*}[paragraph "The crossings are listed in the following table, with the length of xrdeg that each ran and the wall time of its own run."]
    set table {}
    foreach corner $corners {
        set name [dict get $corner name]
        set passives {}
        foreach key {res cap} {
            lappend passives [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
        }
        lappend table [list $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] {*}$passives \
            [dict get $lengths $name] [format %.1f [expr {[dict get $corner_times $name] / 60.0}]]]
    }
    lappend lines {*}[rst_table {Crossing Process "VDD, V" "Temp, C" Resistors Capacitors "xrdeg l, um" "Run, min"} $table]
    set moved {}
    set sources [dict create]
    foreach corner $corners {
        set move [rdeg::move $corner]
        if {[dict get $move source] ne ""} {
            lappend moved [list [dict get $corner name] [dict get $move source] [format %.4g [dict get $move tc1]] \
                [dict get $move tc2] [format %.5f [dict get $move factor]]]
            dict set sources [dict get $move source] [dict get $move where]
            set model $move
        }
    }
    if {[llength $moved] > 0} {
        lappend lines {*}[paragraph "At the rtc crossings the body of xrdeg (l less [dict get $model trim] um) is scaled by 1 + tc1 (T - tnom) + tc2 (T - tnom)^2. The trim and tnom ([dict get $model tnom] C) are those of the res_xhigh_po model that signoff simulates, in [dict get $model model]. The coefficients are given in the following table."]
        lappend lines {*}[rst_table {Crossing Source "tc1, 1/K" "tc2, 1/K2" "Body factor"} $moved]
        lappend lines {*}[paragraph "The coefficients were read from the kit's files listed below."]
        dict for {source where} $sources {
            lappend lines {*}[bullet "$source: $where"]
        }
    }

    # rows
    lappend lines {*}[heading "4 Rows" =]
    lappend lines {*}[paragraph "Every row of the configuration is given below at each crossing, with its worst judged figure. MISS marks a judged figure outside its limit or one that signoff did not measure (none). A figure in parentheses is recorded where its row is not stated, \"not run\" marks a bench left out (section 6), and a stretch row is printed but gates nothing."]
    set misses {}
    set groups [list "4.1 Supply and temperature crossings" {} "4.2 Bias resistor moved with temperature" {}]
    foreach corner $corners {
        set index [expr {[rdeg::source_of $corner] eq "" ? 1 : 3}]
        lset groups $index [concat [lindex $groups $index] [list $corner]]
    }
    foreach {title group} $groups {
        if {[llength $group] == 0} {
            continue
        }
        lappend lines {*}[heading $title -]
        lappend lines {*}[paragraph "The figures at these crossings are given in the following table."]
        set header {Row Limit Unit}
        foreach corner $group {
            lappend header [dict get $corner name]
        }
        lappend header Worst Verdict
        set table {}
        foreach row $rows {
            set cells [list [dict get $row name] [limit_text $row] [dict get $row unit]]
            foreach corner $group {
                set name [dict get $corner name]
                set figure [dict get $figures $name [dict get $row name]]
                lassign [judge $row $name $figure] text missed
                lappend cells $text
                if {$missed} {
                    set value [expr {[dict get $figure state] eq "measured" ? [dict get $figure value] : "none"}]
                    set reason [expr {[dict exists $figure text] ? [dict get $figure text] : ""}]
                    lappend misses [list [dict get $row name] $name $value [limit_text $row] [dict get $row unit] \
                        [dict get $row figure] $reason]
                }
            }
            lappend table [list {*}$cells {*}[worst $row $group [dict get $figures]]]
        }
        lappend lines {*}[rst_table $header $table]
    }

    # misses
    lappend lines {*}[heading "5 Misses" =]
    if {[llength $misses] == 0} {
        lappend lines {*}[paragraph "No judged figure missed its limit."]
    } else {
        lappend lines {*}[paragraph "The misses are listed in the following table, with the cause seen in the waveforms where one was analysed."]
        set table {}
        foreach miss $misses {
            lassign $miss row corner value limit unit figure reason
            set cause [expr {[dict exists $causes $row $corner] ? [dict get $causes $row $corner] : "not analysed"}]
            if {$reason ne ""} {
                set cause "$cause (signoff: $reason)"
            }
            lappend table [list $row $corner "$value $unit" $limit $figure]
            lappend notes "$row at $corner: $cause"
        }
        lappend lines {*}[rst_table {Row Crossing Figure Limit Bench} $table]
        lappend lines {*}[paragraph "The causes follow."]
        foreach note $notes {
            lappend lines {*}[bullet "$note"]
        }
    }
    set missed [lmap miss $misses {string cat [lindex $miss 0] / [lindex $miss 1]}]
    dict for {row where} $causes {
        dict for {corner text} $where {
            if {"$row/$corner" ni $missed} {
                error "crossings/notes.toml explains $row at $corner, which did not miss"
            }
        }
    }

    # benches left out
    set ran {}
    dict for {name printed} $benches {
        set ran [lsort -unique [concat $ran [dict keys $printed]]]
    }
    set wanted [dict keys [by_name [dict get $config bench]]]
    foreach row $rows {
        lappend wanted [lindex [split [dict get $row figure] .] 0]
    }
    set table {}
    foreach bench [lsort -unique $wanted] {
        if {$bench in $ran} {
            continue
        }
        if {![dict exists $left_out $bench]} {
            error "bench $bench ran at no crossing, and no reason is given"
        }
        lappend table [list $bench [dict get $left_out $bench]]
    }
    lappend lines {*}[heading "6 Benches left out" =]
    if {[llength $table] == 0} {
        lappend lines {*}[paragraph "Every bench of the configuration was run."]
    } else {
        lappend lines {*}[paragraph "The following benches were not run at the crossings, for the reasons given."]
    }
    foreach entry $table {
        lappend lines {*}[bullet "[lindex $entry 0]: [lindex $entry 1]."]
    }

    # printed figures
    lappend lines {*}[heading "7 Other printed figures" =]
    lappend lines {*}[paragraph "Every other figure that the benches printed is given below, as signoff printed it in each run's summary. A bench that failed at a crossing is marked failed, and its fault is listed after the tables."]
    set row_figures {}
    foreach row $rows {
        lappend row_figures [string tolower [dict get $row figure]]
    }
    set faults {}
    foreach {title group} $groups {
        if {[llength $group] == 0} {
            continue
        }
        lappend lines {*}[heading "7.[string range $title 2 end]" -]
        lappend lines {*}[paragraph "The figures at these crossings are given in the following table."]
        set order {}
        foreach corner $group {
            dict for {bench found} [dict get $benches [dict get $corner name]] {
                if {[dict get $found state] eq "figures"} {
                    foreach figure [dict keys [dict get $found figures]] {
                        if {"$bench.$figure" ni $row_figures && [list $bench $figure] ni $order} {
                            lappend order [list $bench $figure]
                        }
                    }
                }
            }
        }
        set table {}
        foreach pair $order {
            lassign $pair bench figure
            set cells [list $bench $figure]
            foreach corner $group {
                set name [dict get $corner name]
                set found [dict get $benches $name]
                if {![dict exists $found $bench]} {
                    lappend cells "not run"
                } elseif {[dict get $found $bench state] eq "fault"} {
                    lappend cells failed
                } elseif {[dict exists $found $bench figures $figure]} {
                    lappend cells [dict get $found $bench figures $figure]
                } else {
                    lappend cells "not printed"
                }
            }
            lappend table $cells
        }
        foreach corner $group {
            dict for {bench found} [dict get $benches [dict get $corner name]] {
                if {[dict get $found state] eq "fault"} {
                    lappend faults "$bench at [dict get $corner name]: [dict get $found text]"
                } elseif {[dict get $found more] > 0} {
                    dict set cut $bench [dict get $found more]
                }
            }
        }
        set header {Bench Figure}
        foreach corner $group {
            lappend header [dict get $corner name]
        }
        lappend lines {*}[rst_table $header $table]
    }
    if {[info exists cut]} {
        set words [lmap {bench more} $cut {expr {$more == 1 ? "the last figure of $bench" : "the last $more figures of $bench"}}]
        lappend lines {*}[paragraph "A signoff summary lists 30 figures at most, so the tables lack [join $words { and }]."]
    }
    if {[llength $faults] > 0} {
        lappend lines {*}[paragraph "The following runs are incomplete."]
        foreach fault $faults {
            lappend lines {*}[bullet "$fault"]
        }
    }

    # rows with their own corners
    lappend lines {*}[heading "8 Rows stated at fewer corners" =]
    lappend lines {*}[paragraph "A row with its own corners is judged only at those corners, so its figure is recorded at the crossings but not judged. The rows and their reasons are listed below."]
    foreach row $rows {
        if {[dict exists $row corners]} {
            lappend lines {*}[bullet "[dict get $row name], at [join [dict get $row corners] {, }]: [dict get $row reason]."]
        }
    }
    if {[llength $remarks] > 0} {
        lappend lines {*}[heading "9 Notes" =]
        lappend lines {*}[paragraph "The following was seen in the run, outside its rows."]
        foreach remark $remarks {
            lappend lines {*}[bullet $remark]
        }
    }
    return [list [join [lrange $lines 0 end-1] \n]\n $misses]
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc results::main {arguments} {
    variable config
    variable signoff
    variable notes
    if {[lindex $arguments 0] eq "start" && [llength $arguments] == 2} {
        start [lindex $arguments 1]
        return 0
    }
    if {[lindex $arguments 0] eq "corners" && [llength $arguments] == 1} {
        foreach corner [crossings [toml::load $config] [toml::load $signoff]] {
            puts [dict get $corner name]
        }
        return 0
    }
    if {[llength $arguments] != 3} {
        error "usage: tclsh results.tcl start FOLDER | corners | FOLDER OUTPUT COMMAND"
    }
    lassign $arguments folder output command
    lassign [report $config $signoff $folder $command $notes] text misses
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "[llength $misses] misses, written to $output"
    foreach miss $misses {
        puts "  miss: [join [lrange $miss 0 4] {  }]"
    }
    return [expr {[llength $misses] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $argv} code]} {
        puts stderr "results: $code"
        exit 2
    }
    exit $code
}
