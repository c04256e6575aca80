# ------------------------------------------------------------------
# seqflow.tcl  sequencer routed by the stock flow and timed
# ------------------------------------------------------------------

package require json

namespace eval seqflow {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # At 1.60 V the cold library is slower than the hot one, and at 1.95 V
    # the cold one is the faster, so both corners are cold.
    #   corner  Liberty                            extraction rules
    variable corners {
        slow    {sky130_fd_sc_hd__ss_n40C_1v60.lib  rules.openrcx.sky130A.max.calibre}
        fast    {sky130_fd_sc_hd__ff_n40C_1v95.lib  rules.openrcx.sky130A.min.calibre}
    }

    # summary line  kind
    variable summary_keys {
        corner                  name
        setup_slack_ns          time
        hold_slack_ns           time
        slew_violations         count
        capacitance_violations  count
        fanout_violations       count
        antenna_violations      count
        cells                   count
        area_um2                area
    }
}

# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

proc seqflow::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Each violation of the detailed router is a type, a sources and a box line.
proc seqflow::read_route_drc {path} {
    set count  0
    set expect type
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*violation type: \S} $line]} {
            set found type
        } elseif {[regexp {^\s*srcs:} $line]} {
            set found srcs
        } elseif {[regexp {^\s*bbox = \(.*\) - \(.*\) on Layer \S+\s*$} $line]} {
            set found bbox
        } else {
            error "$path:$number: unparsed line: $line"
        }
        if {$found ne $expect} {
            error "$path:$number: $found line where a $expect line belongs"
        }
        switch $found {
            type {incr count; set expect srcs}
            srcs {set expect bbox}
            bbox {set expect type}
        }
    }
    if {$expect ne "type"} {
        error "$path: last violation is cut short"
    }
    return $count
}

# KLayout's marker database from the flow's own DRC deck, where each item
# stands for as many markers as its multiplicity says
proc seqflow::read_klayout_drc {path} {
    set text [read_text $path]
    if {![regexp {^<\?xml[^>]*>\s*<report-database>} $text]
        || ![regexp {</report-database>\s*$} $text]} {
        error "$path: not a whole KLayout report database"
    }
    if {[regexp -all {<items>} $text] != 1
        || ![regexp {<items>(.*)</items>} $text -> items]} {
        error "$path: no single item list"
    }
    set count 0
    set rest  [string trim $items]
    while {$rest ne ""} {
        set end [string first "</item>" $rest]
        if {![string match "<item>*" $rest] || $end < 0} {
            error "$path: unparsed item list near '[string range $rest 0 60]'"
        }
        set item [string range $rest 6 [expr {$end - 1}]]
        set rest [string trim [string range $rest [expr {$end + 7}] end]]
        if {![regexp {<category>[^<]+</category>} $item]
            || ![regexp {<multiplicity>(\d+)</multiplicity>} $item -> multiplicity]} {
            error "$path: item without category or multiplicity"
        }
        incr count $multiplicity
    }
    return $count
}

# one whole count from a stage's metrics file
proc seqflow::read_metric {path key} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        error "$path: unreadable metrics: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set value [dict get $metrics $key]
    if {![string is entier -strict $value] || $value < 0} {
        error "$path: $key is '$value', not a count"
    }
    return $value
}

# key and value lines from seqflow_sta.tcl, closed by "end"
proc seqflow::read_summary {path} {
    variable summary_keys
    set summary [dict create]
    set closed  0
    set number  0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$closed} {
            error "$path:$number: line after end: $line"
        }
        if {$line eq "end"} {
            set closed 1
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> key value]} {
            error "$path:$number: unparsed line: $line"
        }
        if {![dict exists $summary_keys $key]} {
            error "$path:$number: unknown figure $key"
        }
        if {[dict exists $summary $key]} {
            error "$path:$number: $key given twice"
        }
        # NaN fails the test by an error, which counts as a bad value
        set kind [dict get $summary_keys $key]
        if {$kind eq "name"} {
            set good [regexp {^[a-z]+$} $value]
        } elseif {$kind eq "count"} {
            set good [expr {[string is entier -strict $value] && $value >= 0}]
        } elseif {![string is double -strict $value]
                  || [catch {expr {$kind eq "time" ? abs($value) < 1e6 : $value > 0 && $value < 1e9}} good]} {
            set good 0
        }
        if {!$good} {
            error "$path:$number: $key is '$value'"
        }
        dict set summary $key $value
    }
    if {!$closed} {
        error "$path: no end line, the report is cut short"
    }
    foreach key [dict keys $summary_keys] {
        if {![dict exists $summary $key]} {
            error "$path: no $key"
        }
    }
    return $summary
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Slacks take the worse corner. Antenna faults and cell counts belong to the
# layout, so the corners must agree on cells and the larger antenna count is
# kept. Slew, capacitance and fanout violations add over the corners, and
# both DRC counts are added to them.
proc seqflow::combine {route_drc klayout_drc summaries} {
    if {[llength $summaries] == 0} {
        error "no corner was timed"
    }
    set setup     ""
    set hold      ""
    set antenna   0
    set electric  0
    set figures   [dict create]
    set first     [lindex $summaries 0]
    foreach summary $summaries {
        set corner [dict get $summary corner]
        foreach key {cells area_um2} {
            if {[dict get $summary $key] != [dict get $first $key]} {
                error "$key differs between corners [dict get $first corner] and $corner"
            }
        }
        set corner_setup [dict get $summary setup_slack_ns]
        set corner_hold  [dict get $summary hold_slack_ns]
        if {$setup eq "" || $corner_setup < $setup} {
            set setup $corner_setup
        }
        if {$hold eq "" || $corner_hold < $hold} {
            set hold $corner_hold
        }
        set antenna [expr {max($antenna, [dict get $summary antenna_violations])}]
        foreach key {slew_violations capacitance_violations fanout_violations} {
            incr electric [dict get $summary $key]
        }
        dict set figures setup_slack_${corner}_ns $corner_setup
        dict set figures hold_slack_${corner}_ns  $corner_hold
    }
    set result [dict create \
        violations      [expr {$route_drc + $klayout_drc + $antenna + $electric}] \
        setup_slack_ns  $setup \
        hold_slack_ns   $hold]
    set result [dict merge $result $figures]
    dict set result route_drc_violations   $route_drc
    dict set result klayout_drc_violations $klayout_drc
    dict set result antenna_violations     $antenna
    dict set result electrical_violations  $electric
    dict set result cells                  [dict get $first cells]
    dict set result area_um2               [dict get $first area_um2]
    return $result
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

proc seqflow::require_tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not on PATH"
    }
}

proc seqflow::require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    if {![file isdirectory $::env($name)]} {
        error "$name is $::env($name), which is not a folder"
    }
    return $::env($name)
}

# A failed tool leaves the tail of its log on stderr.
proc seqflow::run_logged {log command} {
    if {[catch {exec {*}$command >& $log} message]} {
        set tail ""
        if {[file readable $log]} {
            set channel [open $log r]
            set tail [join [lrange [split [read $channel] "\n"] end-30 end] "\n"]
            close $channel
        }
        error "[lindex $command 0] failed, see $log\n$tail"
    }
}

proc seqflow::main {} {
    variable root
    variable corners
    cd $root

    # tools and kit
    foreach tool {make yosys openroad klayout} {
        require_tool $tool
    }
    set flow_home [require_env FLOW_HOME]
    set pdk_root  [require_env PDK_ROOT]
    set cell_lib  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set rule_dir  $pdk_root/sky130A/libs.tech/openlane
    dict for {corner files} $corners {
        lassign $files liberty rules
        foreach path [list $cell_lib/$liberty $rule_dir/$rules] {
            if {![file readable $path]} {
                error "missing $path"
            }
        }
    }
    set cores [exec nproc]
    if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} {
        set cores $::env(NUM_CORES)
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "NUM_CORES is '$cores'"
    }

    # The flow takes the netlist that the channel benches simulate, and
    # fails on one older than its sources.
    set netlist build/vasgate_seq.v
    if {![file isfile $netlist]} {
        error "$netlist is missing: run make seq"
    }
    foreach source {rtl/vasgate_seq.sv scripts/synth_seq.tcl} {
        if {[file mtime $source] > [file mtime $netlist]} {
            error "$netlist is older than $source: run make seq"
        }
    }

    # run folder
    set run build/seqflow
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set run $::env(SIGNOFF_DIR)
    }
    set run [file normalize $run]
    file delete -force $run/orfs
    file mkdir $run
    file copy -force $netlist $run/vasgate_seq.v

    # The platform's DRC deck asks for four threads. A run-time copy runs on
    # one, so that the deck shares the machine with the other benches of a
    # sign-off run.
    set deck $flow_home/platforms/sky130hd/drc/sky130hd.lydrc
    set deck_text [read_text $deck]
    if {[regsub -all {(?n)^threads\(\d+\)} $deck_text "threads(1)" deck_text] != 1} {
        error "$deck: no single threads line to set"
    }
    set channel [open $run/sky130hd.lydrc w]
    puts -nonewline $channel $deck_text
    close $channel

    # stock flow, synthesis skipped, and its own KLayout deck
    set ::env(TMPDIR)           /tmp
    set ::env(SEQFLOW_NETLIST)  $run/vasgate_seq.v
    set ::env(SEQFLOW_SLOW_LIB) $cell_lib/[lindex [dict get $corners slow] 0]
    set ::env(SEQFLOW_FAST_LIB) $cell_lib/[lindex [dict get $corners fast] 0]
    cd $run
    set status [catch {
        run_logged $run/flow.log [list make -f $flow_home/Makefile \
            DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$run/orfs \
            NUM_CORES=$cores KLAYOUT_DRC_FILE=$run/sky130hd.lydrc finish drc]
    } message]
    cd $root
    if {$status} {
        error $message
    }

    set results $run/orfs/results/sky130hd/vasgate_seq/base
    set reports $run/orfs/reports/sky130hd/vasgate_seq/base
    set logs    $run/orfs/logs/sky130hd/vasgate_seq/base
    foreach path [list $results/6_final.odb $results/6_final.gds] {
        if {![file isfile $path] || [file size $path] == 0} {
            error "the flow left no $path"
        }
    }

    # The router's report must agree with its own count.
    set route_drc [read_route_drc $reports/5_route_drc.rpt]
    set counted   [read_metric $logs/5_2_route.json detailedroute__route__drc_errors]
    if {$route_drc != $counted} {
        error "5_route_drc.rpt lists $route_drc violations, the router counted $counted"
    }

    set klayout_drc [read_klayout_drc $reports/6_drc.lyrdb]

    # each corner alone
    set summaries {}
    dict for {corner files} $corners {
        lassign $files liberty rules
        set ::env(SEQFLOW_CORNER)  $corner
        set ::env(SEQFLOW_ODB)     $results/6_final.odb
        set ::env(SEQFLOW_LIBERTY) $cell_lib/$liberty
        set ::env(SEQFLOW_RULES)   $rule_dir/$rules
        set ::env(SEQFLOW_SDC)     $root/flow/vasgate_seq.sdc
        set ::env(SEQFLOW_SPEF)    $run/$corner.spef
        set ::env(SEQFLOW_PATHS)   $run/paths_$corner.rpt
        set ::env(SEQFLOW_SUMMARY) $run/summary_$corner.txt
        file delete -force $run/summary_$corner.txt
        run_logged $run/sta_$corner.log [list openroad -no_init -no_splash \
            -threads $cores -exit $root/flow/seqflow_sta.tcl]
        lappend summaries [read_summary $run/summary_$corner.txt]
    }

    dict for {name value} [combine $route_drc $klayout_drc $summaries] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {seqflow::main} message]} {
        puts stderr "seqflow: $message"
        exit 1
    }
}
