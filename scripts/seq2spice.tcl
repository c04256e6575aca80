# ------------------------------------------------------------------
# seq2spice.tcl  gate-level Verilog to a kit-cell SPICE subcircuit
# ------------------------------------------------------------------

# SPICE-safe net name, ports spelt as the subcircuit pins
proc seq2spice_net {name pins} {
  set name [string trim $name]
  if {[string index $name 0] eq "\\"} {
    set name [string range $name 1 end]
  }
  set index [lsearch -exact [string tolower $pins] [string tolower $name]]
  if {$index >= 0} {
    return [lindex $pins $index]
  }
  return [string map {[ _ ] "" . _ / _ $ _ : _} $name]
}

# port order of every kit subcircuit
proc seq2spice_ports {cell_lib} {
  set ports [dict create]
  set handle [open $cell_lib]
  while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
      dict set ports [string tolower $name] [regexp -all -inline {\S+} $pins]
    }
  }
  close $handle
  return $ports
}

# netlist: Verilog file, kit SPICE library, output file, header line,
# subcircuit pins in order (VDDD and VSS first, the rest by port name)
proc seq2spice {verilog cell_lib spice header pins} {
  set kit_ports [seq2spice_ports $cell_lib]
  set supply {VPWR VDDD VPB VDDD VGND VSS VNB VSS}

  set handle [open $verilog]
  set text [read $handle]
  close $handle

  # comments and single-line declarations out
  regsub -all {//[^\n]*} $text {} text
  regsub -all {/\*.*?\*/} $text {} text

  if {![regexp {\mmodule\s+(\S+)\s*\(} $text -> module]} {
    error "seq2spice: no module in $verilog"
  }
  if {[regexp {\massign\M} $text]} {
    error "seq2spice: $verilog still holds an assign"
  }

  set lines {}
  set count 0
  set pattern {(sky130_fd_sc_hd__\S+)\s+(\S+)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)*)\s*\)\s*;}
  foreach {all cell instance connections} [regexp -all -inline $pattern $text] {
    set key [string tolower $cell]
    if {![dict exists $kit_ports $key]} {
      error "seq2spice: $cell is not in $cell_lib"
    }
    set nets $supply
    foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
      dict set nets $pin [seq2spice_net $net $pins]
    }
    set nodes {}
    foreach pin [dict get $kit_ports $key] {
      if {![dict exists $nets $pin]} {
        error "seq2spice: $instance has no net on $pin"
      }
      lappend nodes [dict get $nets $pin]
    }
    lappend lines "x[seq2spice_net $instance {}] [join $nodes] $cell"
    incr count
  }
  if {$count == 0} {
    error "seq2spice: no kit cells found in $verilog"
  }

  set handle [open $spice w]
  puts $handle $header
  puts $handle ""
  puts $handle ".subckt $module [join $pins]"
  foreach line $lines {
    puts $handle $line
  }
  puts $handle ".ends $module"
  close $handle
}
