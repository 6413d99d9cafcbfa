#!/usr/bin/env tclsh
# ==============================================================================
# run_tests.tcl    Logic benches around the model, RTL and gates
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
set misses  0

# MISS is a bench that ran and counted failures or unknown outputs. Those go
# out as figures for the rows to judge, so only FAIL makes the exit non-zero.
proc note {status name detail} {
  global results errors misses
  lappend results [list $status $name $detail]
  switch $status {
    PASS    {}
    MISS    { incr misses }
    default { incr errors }
  }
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

set tools_found 1
foreach name {iverilog vvp yosys verilator} {
  if {![tool $name]} { set tools_found 0 }
}
if {!$tools_found} {
  puts "[llength $results] failed"
  exit 1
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
set figures  {}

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
    lappend figures "failures_$view = $failed"
    if {$status == 0 && $failed == 0 && $passed > 0} {
      note PASS ${view}_frame $line
    } elseif {$failed > 0} {
      note MISS ${view}_frame $line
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
    lappend figures "unknown_outputs_$view = $count"
    if {$status == 0 && $count == 0} {
      note PASS ${view}_reset $line
    } elseif {$count > 0} {
      note MISS ${view}_reset $line
    } else {
      note FAIL ${view}_reset "$line, vvp exit $status"
    }
  }
}

# ==============================================================================
# Model benches
# ==============================================================================

# The kit's cell Verilog drives its latches through $setuphold-delayed nets,
# which Verilator ignores, so the latch model is written by Yosys from the
# Liberty. The clock gate's model comes with the converter model.
set model_work  $work/model
set kit_cells   $model_work/kit_cells.v
set liberty     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set model_sources [list $tests/model_tb.sv $root/model/gyrtrimsar_model.sv \
  $root/rtl/sar_logic.sv $root/model/sg13g2_lgcp_1.v $kit_cells]
set model_ready 1
file delete -force $model_work
file mkdir $model_work

lassign [run $model_work/cells.log yosys -q -p \
  "read_liberty -ignore_miss_func $liberty; select sg13g2_dlhrq_1; write_verilog -selected -noattr $kit_cells"] \
  status output
if {$status != 0 || ![file exists $kit_cells]} {
  note FAIL model_cells "yosys exit $status, see $model_work/cells.log"
  set model_ready 0
}

# The ideal parameter file with a trim step of 0.4 mV, small against the
# 3.9 mV from each DC input to its code edge, so that TEST frames read the
# trim code
set params $model_work/model_trim.params
set ideal  $root/tests/cases/model_ideal.params
if {![file exists $ideal]} {
  note FAIL model_params "$ideal is missing"
  set model_ready 0
} else {
  set text [read_file $ideal]
  if {[regsub -line {^step_mv\s*=.*$} $text "step_mv = 0.4" text] != 1} {
    note FAIL model_params "$ideal has no step_mv line"
    set model_ready 0
  } else {
    write_file $params $text
  }
}

proc model_result {name status output} {
  global failures figures complete
  if {![regexp -line {^failures = (\d+)$} $output -> failed]} {
    note FAIL $name "no failures line, exit $status"
    set complete 0
    return
  }
  incr failures $failed
  lappend figures "failures_$name = $failed"
  if {![regexp -line {^checks = [1-9]} $output] || $status != 0} {
    note FAIL $name "failures = $failed, exit $status, no checks line"
  } elseif {$failed > 0} {
    note MISS $name "failures = $failed"
  } else {
    note PASS $name "failures = $failed"
  }
}

foreach source $model_sources {
  if {![file exists $source]} {
    note FAIL model_sources "$source is missing"
    set model_ready 0
  }
}
if {!$model_ready} { set complete 0 }

if {$model_ready} {
  set image $model_work/model_tb.vvp
  lassign [run $model_work/icarus.compile.log iverilog -g2012 -s model_tb -o $image \
    {*}$model_sources] status output
  if {$status != 0 || ![file exists $image]} {
    note FAIL model_icarus "iverilog exit $status, see $model_work/icarus.compile.log"
    set complete 0
  } else {
    lassign [run $model_work/icarus.log vvp -n $image +params=$params] status output
    model_result model_icarus $status $output
  }

  set binary $model_work/verilator/model_tb
  lassign [run $model_work/verilator.compile.log verilator --binary --timing \
    --build-jobs 1 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY --top-module model_tb \
    -Mdir $model_work/verilator -o model_tb {*}$model_sources] status output
  if {$status != 0 || ![file exists $binary]} {
    note FAIL model_verilator "verilator exit $status, see $model_work/verilator.compile.log"
    set complete 0
  } else {
    lassign [run $model_work/verilator.log $binary +params=$params] status output
    model_result model_verilator $status $output
  }
}

# ==============================================================================
# SPICE view
# ==============================================================================

set ports {clk start reset test decision sample cmp_clk en6 en5 en4 en3 en2 en1 en0 dir6 dir5 dir4 dir3 dir2 dir1 dir0 dirn6 dirn5 dirn4 dirn3 dirn2 dirn1 dirn0 code7 code6 code5 code4 code3 code2 code1 code0 done dvdd vss}
set storage_types {sg13g2_dfrbp_1 sg13g2_dfrbpq_1 sg13g2_dlhrq_1 sg13g2_lgcp_1}
set storage_limit 28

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
# Flow bench readers
# ==============================================================================

lassign [run $work/flow_tests.log tclsh $tests/flow.test.tcl] status output
if {$status == 0 && [regexp -line {^flow_tests = 0 failed, [1-9]\d* passed$} $output line]} {
  note PASS flow_readers $line
} else {
  note FAIL flow_readers "exit $status, see $work/flow_tests.log"
}

# ==============================================================================
# Summary
# ==============================================================================

if {$complete} {
  foreach line $figures { puts $line }
  puts "failures = $failures"
  puts "unknown_outputs = $unknown"
}
set total [llength $results]
puts "[expr {$total - $errors - $misses}] passed, $misses missed, $errors failed"
exit [expr {$errors == 0 ? 0 : 1}]
