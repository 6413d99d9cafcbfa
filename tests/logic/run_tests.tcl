#!/usr/bin/env tclsh
# ==============================================================================
# run_tests.tcl    Build and run the sar_logic Icarus benches
# ==============================================================================
#
# Usage: tclsh tests/logic/run_tests.tcl

set root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set tests   $root/tests/logic
set work    $root/build/logic_tests
set netlist $work/sar_logic.v
set spice   $work/sar_logic.spice

if {![info exists ::env(PDK_ROOT)]} {
  puts "FAIL PDK_ROOT is not set"
  exit 1
}
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set kit_models [list $models/sg13g2_stdcell.v $models/sg13g2_udp.v]

file mkdir $work

set results {}
set errors  0

proc note {status name detail} {
  global results errors
  lappend results [list $status $name $detail]
  if {$status ne "PASS"} { incr errors }
  puts [format "%-4s %-24s %s" $status $name $detail]
}

# Run a command, keep its log, and return {status output}.
proc run {log args} {
  set status 0
  if {[catch {exec {*}$args 2>@1} output options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
      set status [lindex $code 2]
    } else {
      set status -1
    }
  }
  set handle [open $log w]
  puts $handle $output
  close $handle
  return [list $status $output]
}

proc tool {name} {
  if {[auto_execok $name] eq ""} {
    note FAIL $name "not found on PATH"
    return 0
  }
  return 1
}

# Compile and run one bench; a missing summary line is a failure.
proc bench {name top source pattern} {
  global work tests kit_models
  set image $work/$name.vvp
  file delete $image
  lassign [run $work/$name.compile.log iverilog -g2012 -s $top -o $image \
    $tests/$top.sv $source {*}$kit_models] status output
  if {$status != 0 || ![file exists $image]} {
    note FAIL $name "iverilog exit $status, see $work/$name.compile.log"
    return ""
  }
  lassign [run $work/$name.log vvp -n $image] status output
  if {![regexp -line $pattern $output line]} {
    note FAIL $name "no result line, vvp exit $status, see $work/$name.log"
    return ""
  }
  return [list $status $line]
}

foreach name {iverilog vvp yosys} {
  if {![tool $name]} { exit 1 }
}

# ==============================================================================
# Synthesis
# ==============================================================================

# Bench adc reads build/logic in the same sign-off run, so the tests
# synthesise into their own folder through a copy of the script whose root
# and output folder are rewritten. A copy that did not take both fails.
set ::env(TMPDIR) /tmp
file delete $netlist
set handle [open $root/scripts/synth_logic.tcl r]
set script [read $handle]
close $handle
set rewritten 0
incr rewritten [regsub -line {^set root .*$} $script "set root    [list $root]" script]
incr rewritten [regsub -line {^set out .*$} $script "set out     [list $work]" script]
if {$rewritten != 2} {
  note FAIL synthesis "scripts/synth_logic.tcl no longer sets root and out on lines of their own"
} else {
  set handle [open $work/synth_logic.tcl w]
  puts -nonewline $handle $script
  close $handle
  lassign [run $work/synth.log yosys -q -c $work/synth_logic.tcl] status output
  if {$status != 0 || ![file exists $netlist]} {
    note FAIL synthesis "yosys exit $status, see $work/synth.log"
  } else {
    note PASS synthesis [file tail $netlist]
  }
}

# ==============================================================================
# Benches
# ==============================================================================

set failures 0
set unknown  0
set complete 1

foreach {view source} [list rtl $root/rtl/sar_logic.sv gates $netlist] {
  if {![file exists $source]} {
    note FAIL ${view}_frame "$source is missing"
    note FAIL ${view}_reset "$source is missing"
    set complete 0
    continue
  }

  set result [bench ${view}_frame sar_logic_tb $source {^(\d+) passed, (\d+) failed$}]
  if {$result eq ""} {
    set complete 0
  } else {
    lassign $result status line
    regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed
    incr failures $failed
    if {$status == 0 && $failed == 0 && $passed > 0} {
      note PASS ${view}_frame $line
    } else {
      note FAIL ${view}_frame "$line, vvp exit $status"
    }
  }

  set result [bench ${view}_reset sar_logic_reset_tb $source {^unknown_outputs = (\d+)$}]
  if {$result eq ""} {
    set complete 0
  } else {
    lassign $result status line
    regexp {(\d+)$} $line -> count
    incr unknown $count
    if {$status == 0 && $count == 0} {
      note PASS ${view}_reset $line
    } else {
      note FAIL ${view}_reset "$line, vvp exit $status"
    }
  }
}

# ==============================================================================
# SPICE view
# ==============================================================================

set ports {clk start reset test decision sample cmp_clk en6 en5 en4 en3 en2 en1 en0 dir6 dir5 dir4 dir3 dir2 dir1 dir0 dirn6 dirn5 dirn4 dirn3 dirn2 dirn1 dirn0 code7 code6 code5 code4 code3 code2 code1 code0 done dvdd vss}
set storage_types {sg13g2_dfrbp_1 sg13g2_dfrbpq_1 sg13g2_dlhrq_1 sg13g2_lgcp_1}
set storage_limit 28

proc read_file {path} {
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

proc write_file {path text} {
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
}

if {![file exists $netlist]} {
  note FAIL spice_view "$netlist is missing"
} else {
  lassign [run $work/spice.log tclsh $root/scripts/logic_spice.tcl $netlist $spice] status output
  if {$status != 0 || ![file exists $spice]} {
    note FAIL spice_view "logic_spice exit $status, see $work/spice.log"
  } else {
    set text [read_file $spice]
    set verilog_cells [regexp -all -line {^\s+sg13g2_\w+\s} [read_file $netlist]]
    set spice_cells   [regexp -all -line {^X\S+\s.*\ssg13g2_\w+$} $text]
    set storage 0
    foreach type $storage_types {
      incr storage [regexp -all -line "\\s$type\$" $text]
    }
    if {![regexp -line "^\\.subckt sar_logic [join $ports] *\$" $text]} {
      note FAIL spice_view "port line differs from the required order"
    } elseif {$spice_cells == 0 || $spice_cells != $verilog_cells} {
      note FAIL spice_view "$spice_cells SPICE instances for $verilog_cells gate instances"
    } else {
      note PASS spice_view "$spice_cells instances, ports in order"
    }
    if {$storage > 0 && $storage <= $storage_limit} {
      note PASS storage "storage_cells = $storage"
    } else {
      note FAIL storage "storage_cells = $storage, limit $storage_limit"
    }
  }

  # Damaged netlists must be refused.
  set good [read_file $netlist]
  set damaged [dict create \
    unclosed     [regsub {\);\s*\n\s*endmodule} $good "\nendmodule"] \
    unknown_cell [regsub {sg13g2_mux2_1} $good {sg13g2_mux9_1}] \
    lost_port    [regsub {output done;} $good {output finished;}] \
    assignment   [regsub {endmodule} $good "  assign done = clk;\nendmodule"] \
    constant_pin [regsub {\.D\(([^()]*)\)} $good {.D(1'h1)}] \
  ]
  dict for {name text} $damaged {
    if {$text eq $good} {
      note FAIL refuse_$name "the damage was not applied"
      continue
    }
    write_file $work/damaged_$name.v $text
    lassign [run $work/damaged_$name.log tclsh $root/scripts/logic_spice.tcl \
      $work/damaged_$name.v $work/damaged_$name.spice] status output
    set reason "no message"
    if {$status != 0 && ![file exists $work/damaged_$name.spice]} {
      regexp -line {^logic_spice: (.{0,60})} $output -> reason
      note PASS refuse_$name "refused: $reason"
    } else {
      note FAIL refuse_$name "accepted a damaged netlist"
    }
  }
}

# ==============================================================================
# Summary
# ==============================================================================

if {$complete} {
  puts "failures = $failures"
  puts "unknown_outputs = $unknown"
}
set total [llength $results]
puts "[expr {$total - $errors}] passed, $errors failed"
exit [expr {$errors == 0 ? 0 : 1}]
