# ------------------------------------------------------------------
# toml.tcl  configuration reader for the crossings scripts
# ------------------------------------------------------------------

namespace eval toml {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc toml::read_text {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A value may be a string, a number, a boolean, a list of strings or an
# inline table of such values, on one line.
proc toml::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set rest [regsub -all {"[^"]*"\s*,?\s*} $items ""]
        if {[string trim $rest] ne ""} {
            error "$where: cannot read list '$text'"
        }
        set values {}
        foreach {- item} [regexp -all -inline {"([^"]*)"} $items] {
            lappend values $item
        }
        return $values
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach pair [split $inner ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $pair -> key item]} {
                error "$where: cannot read table '$text'"
            }
            dict set table $key [value $item $where]
        }
        return $table
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    error "$where: cannot read value '$text'"
}

# Tables are dicts and arrays of tables are lists of dicts. Included files
# come first and add up with the including one, as signoff merges them.
proc toml::load {path} {
    variable root
    set tables [dict create]
    set current {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $line -> name]} {
            dict lappend tables $name [dict create]
            set current [list $name [expr {[llength [dict get $tables $name]] - 1}]]
            continue
        }
        if {[regexp {^\[([A-Za-z_]+)\]$} $line -> name]} {
            set current [list $name]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key text]} {
            error "$path:$number: cannot read '$line'"
        }
        set value [value $text "$path:$number"]
        if {[llength $current] == 2} {
            lassign $current name index
            set entries [dict get $tables $name]
            set entry [lindex $entries $index]
            dict set entry $key $value
            dict set tables $name [lreplace $entries $index $index $entry]
        } else {
            dict set tables {*}$current $key $value
        }
    }

    if {![dict exists $tables include]} {
        return $tables
    }
    set merged [dict create]
    foreach included [dict get $tables include] {
        set merged [merge $merged [load [file join $root $included]]]
    }
    return [merge $merged [dict remove $tables include]]
}

proc toml::merge {into other} {
    dict for {key value} $other {
        if {![dict exists $into $key]} {
            dict set into $key $value
        } elseif {$key in {bench cell corner spec fault}} {
            dict set into $key [concat [dict get $into $key] $value]
        } elseif {$key in {library models vars spice limits}} {
            set table [dict get $into $key]
            dict for {name item} $value {
                if {[dict exists $table $name] && [dict get $table $name] ne $item} {
                    error "$key.$name is set twice, to different values"
                }
                dict set table $name $item
            }
            dict set into $key $table
        } elseif {[dict get $into $key] ne $value} {
            error "$key is set twice, to different values"
        }
    }
    return $into
}

proc toml::named {tables array name} {
    foreach entry [dict get $tables $array] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no \[\[$array\]\] named $name"
}
