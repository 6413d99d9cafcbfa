#!/usr/bin/env tclsh
# ==============================================================================
# logic_spice.tcl    Gate netlist of sar_logic to a SPICE subcircuit
# ==============================================================================

# Usage: tclsh scripts/logic_spice.tcl ?VERILOG? ?SPICE?

set root    [file dirname [file dirname [file normalize [info script]]]]
set verilog [lindex [concat $argv $root/build/logic/sar_logic.v] 0]
set spice   [lindex [concat [lrange $argv 1 1] $root/build/logic/sar_logic.spice] 0]

set ports {
  clk start reset test decision sample cmp_clk
  en6 en5 en4 en3 en2 en1 en0
  dir6 dir5 dir4 dir3 dir2 dir1 dir0
  dirn6 dirn5 dirn4 dirn3 dirn2 dirn1 dirn0
  code7 code6 code5 code4 code3 code2 code1 code0
  done dvdd vss
}
set supplies {VDD dvdd VSS vss}

proc fail {message} {
  puts stderr "logic_spice: $message"
  exit 1
}

# A failed run leaves no netlist behind, so a stale one is never simulated.
file delete $spice

proc read_text {path} {
  if {![file readable $path]} { fail "cannot read $path" }
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

# Node names
# A bus bit such as en[6] becomes en6, and anything else that SPICE would not
# take as a node name becomes an underscore.
proc node {name} {
  set name [string trim $name]
  if {[string match "\\\\*" $name]} { set name [string range $name 1 end] }
  if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $name -> base index]} {
    return $base$index
  }
  if {[regexp {^[0-9]+'[bhd]} $name]} { fail "constant $name left on a pin" }
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

# Kit pin orders
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set cell_pins [dict create]
set kit_text [string map [list "\n+" " "] [read_text $kit]]
foreach line [split $kit_text \n] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
    dict set cell_pins $name [regexp -all -inline {\S+} $pins]
  }
}
if {[dict size $cell_pins] == 0} { fail "no subcircuits found in $kit" }

# Gate netlist
set text [read_text $verilog]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

if {![regexp {module\s+sar_logic\s*\(} $text]} { fail "no module sar_logic in $verilog" }
if {[regexp {\massign\M} $text]} { fail "assign statements are not supported, split nets in synthesis" }

set bits {}
foreach {- direction range name} [regexp -all -inline {\m(input|output)\s+(\[\d+:\d+\]\s*)?([A-Za-z_][A-Za-z0-9_]*)\s*;} $text] {
  if {$range eq ""} {
    lappend bits $name
  } else {
    regexp {\[(\d+):(\d+)\]} $range -> high low
    for {set index $high} {$index >= $low} {incr index -1} { lappend bits $name$index }
  }
}
set expected [lrange $ports 0 end-2]
if {[lsort $bits] ne [lsort $expected]} {
  fail "module ports {$bits} differ from {$expected}"
}

# Instances
set body [string range $text [string first ";" $text] end]
set pattern {(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(((?:\s*\.[A-Za-z_][A-Za-z0-9_]*\s*\([^()]*\)\s*,?)*)\s*\)\s*;}
set lines {}
set count [dict create]
set dangling 0
foreach {- type name connections} [regexp -all -inline $pattern $body] {
  if {![dict exists $cell_pins $type]} { fail "cell $type of $name is not in the kit netlist" }
  set pin_net [dict create]
  foreach {- pin net} [regexp -all -inline {\.([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)} $connections] {
    if {[string trim $net] eq ""} {
      set net unconnected[incr dangling]
    }
    dict set pin_net $pin [node $net]
  }
  set nodes {}
  foreach pin [dict get $cell_pins $type] {
    if {[dict exists $supplies $pin]} {
      lappend nodes [dict get $supplies $pin]
    } elseif {[dict exists $pin_net $pin]} {
      lappend nodes [dict get $pin_net $pin]
      dict unset pin_net $pin
    } else {
      fail "pin $pin of $name ($type) is not connected"
    }
  }
  if {[dict size $pin_net] > 0} { fail "$name ($type) has unknown pins [dict keys $pin_net]" }
  lappend lines "X[node $name] [join $nodes] $type"
  dict incr count $type
}
if {[llength $lines] == 0} { fail "no cell instances found in $verilog" }

# Every statement between the port declarations and endmodule must be a
# wire, a port or an instance, so nothing is dropped silently.
regsub -all $pattern $body {} rest
regsub -all {\m(input|output|wire)\s+(\[\d+:\d+\]\s*)?(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*;} $rest {} rest
regsub {\mendmodule\M} $rest {} rest
if {[string trim $rest " \t\n;"] ne ""} {
  fail "unparsed text in $verilog: [string range [string trim $rest " \t\n;"] 0 80]"
}

# Write
set handle [open $spice w]
puts $handle "* sar_logic transistor view, written by scripts/logic_spice.tcl from"
puts $handle "* [file tail $verilog]. Kit cells are included by the simulating deck."
foreach type [lsort [dict keys $count]] {
  puts $handle [format "* %-18s %3d" $type [dict get $count $type]]
}
puts $handle ""
puts $handle ".subckt sar_logic [join $ports]"
foreach line $lines { puts $handle $line }
puts $handle ".ends sar_logic"
close $handle

puts "logic_spice: [llength $lines] cells written to $spice"
