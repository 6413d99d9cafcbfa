#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl    Routed SAR logic: slack, violations and area
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

# Under signoff the flow runs afresh in the run's own folder, so no run
# reads another's results
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? "$::env(SIGNOFF_DIR)/flow" : "$root/build/flow"}]
set base ihp-sg13g2/sar_logic/base
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set scratch [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "$work/sta"}]

proc fail {message} {
  return -code error $message
}

proc read_text {path} {
  if {![file exists $path]} { fail "$path is missing" }
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

# CPU of this process and every child it waited for, from ticks of 10 ms
proc cpu_seconds {} {
  set fields [lrange [split [read_text /proc/self/stat] " "] 13 16]
  return [expr {([tcl::mathop::+ {*}$fields]) / 100.0}]
}

proc number {text} {
  return [expr {[string is double -strict $text] && $text ne "NaN"}]
}

# ==============================================================================
# Report parsers
# ==============================================================================

# Lines "key = value" written by the timing session
proc parse_figures {text} {
  set figures [dict create]
  foreach line [split $text \n] {
    if {[regexp {^sta: (\w+) = (\S+)$} $line -> key value]} {
      if {![number $value]} { fail "timing session printed $key = $value" }
      dict set figures $key $value
    }
  }
  return $figures
}

# Final count of the detailed router, which must agree with its report
proc route_violations {log report} {
  set counts [regexp -all -inline -line {Number of violations = (\d+)\.?$} $log]
  if {[llength $counts] == 0} { fail "the route log has no violation count" }
  set count [lindex $counts end]
  set listed [regexp -all -line {^\s*violation type:} $report]
  if {$listed != $count} {
    fail "the route log counts $count violations, its report lists $listed"
  }
  return $count
}

# Borrow and its allowance from one latch's path report
proc latch_borrow {report} {
  if {![regexp {max time borrow\s+(-?[0-9.]+)} $report -> most]
      || ![regexp {actual time borrow\s+(-?[0-9.]+)} $report -> actual]} {
    fail "a latch path report has no borrow section"
  }
  return [list $actual $most]
}

# Largest borrow, smallest allowance and smallest margin over the latches
proc worst_borrow {reports} {
  if {[llength $reports] == 0} { fail "no latch path reports" }
  set borrow    -1e30
  set allowance 1e30
  set margin    1e30
  foreach report $reports {
    lassign [latch_borrow $report] actual most
    set borrow    [expr {max($borrow, $actual)}]
    set allowance [expr {min($allowance, $most)}]
    set margin    [expr {min($margin, $most - $actual)}]
  }
  return [list $borrow $allowance $margin]
}

# The procedures above are shared with the bench's own tests
if {[info exists ::flow_bench_library]} return

if {[catch {

# ==============================================================================
# Timing session
# ==============================================================================

set session {
  set results $::env(FLOW_RESULTS)
  read_liberty $::env(FLOW_LIBERTY)
  read_db $results/6_final.odb
  set ::clock_tree_built 1
  source $::env(FLOW_SDC)
  read_spef $results/6_final.spef

  # Applied here as well, so that the figures carry the derate whatever the SDC
  set_timing_derate -early 0.95
  set_timing_derate -late  1.05

  proc figure {key value} { puts "sta: $key = $value" }

  figure setup_slack [worst_slack -max]
  figure hold_slack  [worst_slack -min]

  # Storage cells
  set flops {}
  set latches {}
  set gates {}
  foreach cell [get_cells *] {
    set master [get_property $cell ref_name]
    switch -glob $master {
      sg13g2_df*    { lappend flops   $cell }
      sg13g2_dlh* -
      sg13g2_dll*   { lappend latches $cell }
      sg13g2_*lgcp* { lappend gates   $cell }
    }
  }
  figure flop_count       [llength $flops]
  figure latch_count      [llength $latches]
  figure clock_gate_count [llength $gates]

  # Flip-flop endpoints, data and reset pins
  set flop_setup 1e30
  set flop_hold  1e30
  foreach cell $flops {
    foreach name {D RESET_B} {
      set pin [get_pins -quiet [get_full_name $cell]/$name]
      if {$pin eq ""} continue
      foreach {property variable} {slack_max flop_setup slack_min flop_hold} {
        set slack [get_property $pin $property]
        if {[string is double -strict $slack] && $slack < [set $variable]} {
          set $variable $slack
        }
      }
    }
  }
  figure flop_setup_slack $flop_setup
  figure flop_hold_slack  $flop_hold

  # cmp_clk gate
  # STA infers no gating check on the OR that makes cmp_clk, yet a rise of
  # phase[2] that reaches it ahead of the clock's rise fires the comparator.
  # A data check against the clock pin gives how long after the clock the
  # enable arrives, one period late in OpenSTA's edge pairing.
  set driver [get_pins -of_objects [get_nets cmp_clk] -filter "direction==output"]
  for {set level 0} {$level < 4} {incr level} {
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction==input"]
    if {[llength $inputs] != 1} break
    set driver [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction==output"]
  }
  set clock_pins {}
  set data_pins  {}
  foreach pin $inputs {
    if {[llength [get_property $pin clocks]] > 0} {
      lappend clock_pins $pin
    } else {
      lappend data_pins $pin
    }
  }
  if {[llength $clock_pins] == 1 && [llength $data_pins] == 1} {
    set_data_check -rise_from $clock_pins -to $data_pins -hold 0.0
    set period [get_property [get_clocks clk] period]
    figure cmp_clk_gate_margin [expr {[get_property $data_pins slack_min_rise] - $period}]
  }

  # Latch path reports
  # OpenSTA gives a borrowing latch zero slack, so the borrow is read from
  # each latch's report against the most it may borrow.
  set index 0
  foreach cell $latches {
    sta::redirect_string_begin
    report_checks -path_delay max -to [get_pins [get_full_name $cell]/D]
    set handle [open $::env(FLOW_REPORTS)/latch_$index.rpt w]
    puts $handle [sta::redirect_string_end]
    close $handle
    incr index
  }

  # Areas
  set block [ord::get_db_block]
  set micron [$block getDbUnitsPerMicron]
  set die [$block getDieArea]
  figure die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]
  set core [$block getCoreArea]
  figure core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
  set cell_area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
  }
  figure cell_area [expr {$cell_area / $micron / $micron}]
}

# ==============================================================================
# Flow
# ==============================================================================

if {[info exists ::env(SIGNOFF_DIR)]} {
  file delete -force $work
}
if {[catch {exec tclsh $root/flow/flow.tcl $work >@ stdout 2>@ stderr}]} {
  fail "the flow did not finish"
}

file mkdir $scratch
set handle [open $scratch/flow_sta.tcl w]
puts $handle $session
close $handle

set results $work/results/$base
set reports $work/reports/$base
set logs    $work/logs/$base

set violations [route_violations [read_text $logs/5_2_route.log] \
  [read_text $reports/5_route_drc.rpt]]

# ==============================================================================
# Corners
# ==============================================================================

set liberty [dict create \
  slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set needed {
  setup_slack hold_slack flop_count latch_count clock_gate_count
  flop_setup_slack flop_hold_slack cmp_clk_gate_margin die_area core_area cell_area
}

foreach corner {slow fast} {
  set reports $scratch/latches_$corner
  file delete -force $reports
  file mkdir $reports
  set ::env(FLOW_RESULTS) $results
  set ::env(FLOW_REPORTS) $reports
  set ::env(FLOW_LIBERTY) [dict get $liberty $corner]
  set ::env(FLOW_SDC)     $root/flow/sar_logic.sdc
  if {[catch {exec openroad -exit -no_init $scratch/flow_sta.tcl 2>@1} output]} {
    fail "the $corner timing session failed: [string range $output end-400 end]"
  }
  set handle [open $scratch/sta_$corner.log w]
  puts $handle $output
  close $handle
  set figures [parse_figures $output]
  foreach key $needed {
    if {![dict exists $figures $key]} { fail "the $corner session gave no $key" }
  }

  # An unconstrained design reads 1e30 slack, which must not pass
  foreach key {setup_slack hold_slack flop_setup_slack flop_hold_slack} {
    if {[dict get $figures $key] > 1e20} { fail "no path timed for $key at $corner" }
  }
  if {[dict get $figures flop_count] == 0} { fail "no flip-flop in the routed netlist" }

  set texts {}
  foreach path [lsort -dictionary [glob -nocomplain $reports/latch_*.rpt]] {
    lappend texts [read_text $path]
  }
  if {[llength $texts] != [dict get $figures latch_count]} {
    fail "[llength $texts] latch reports for [dict get $figures latch_count] latches at $corner"
  }
  lassign [worst_borrow $texts] borrow allowance margin
  dict set figures latch_borrow           $borrow
  dict set figures latch_borrow_allowance $allowance
  dict set figures latch_borrow_margin    $margin
  dict set timing $corner $figures
}

# ==============================================================================
# Figures
# ==============================================================================

foreach corner {slow fast} {
  set figures [dict get $timing $corner]
  set setup [dict get $figures setup_slack]
  set hold  [dict get $figures hold_slack]
  puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
  puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
  puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
  puts [format "flop_setup_slack_%s_ns = %.4f" $corner [dict get $figures flop_setup_slack]]
  puts [format "flop_hold_slack_%s_ns = %.4f" $corner [dict get $figures flop_hold_slack]]
  puts [format "cmp_clk_gate_margin_%s_ns = %.4f" $corner [dict get $figures cmp_clk_gate_margin]]
  puts [format "latch_borrow_%s_ns = %.4f" $corner [dict get $figures latch_borrow]]
  puts [format "latch_borrow_allowance_%s_ns = %.4f" $corner [dict get $figures latch_borrow_allowance]]
  puts [format "latch_borrow_margin_%s_ns = %.4f" $corner [dict get $figures latch_borrow_margin]]
}

set slow [dict get $timing slow]
foreach key {flop_count latch_count clock_gate_count die_area core_area cell_area} {
  if {[dict get $slow $key] != [dict get $timing fast $key]} {
    fail "the two sessions disagree on $key"
  }
}
puts "violations = $violations"
puts "flop_count = [dict get $slow flop_count]"
puts "latch_count = [dict get $slow latch_count]"
puts "clock_gate_count = [dict get $slow clock_gate_count]"
puts "storage_cells = [expr {[dict get $slow flop_count] + [dict get $slow latch_count] + [dict get $slow clock_gate_count]}]"
puts [format "die_area_um2 = %.1f" [dict get $slow die_area]]
puts [format "core_area_um2 = %.1f" [dict get $slow core_area]]
puts [format "cell_area_um2 = %.1f" [dict get $slow cell_area]]
puts [format "cpu_s = %.1f" [cpu_seconds]]

} message]} {
  puts stderr "flow: $message"
  exit 1
}
