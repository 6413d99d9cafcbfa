#!/usr/bin/env tclsh
# ==============================================================================
# flow.test.tcl    Tests of the flow bench's report readers
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::flow_bench_library 1
source $root/benches/flow.tcl

set failed 0
set passed 0

proc expect {name script expected} {
  global failed passed
  if {[catch {uplevel 1 $script} result]} {
    set result "error: $result"
  }
  if {$result eq $expected} {
    incr passed
  } else {
    incr failed
    puts "FAIL $name: got {$result}, expected {$expected}"
  }
}

proc refuse {name script} {
  global failed passed
  if {[catch {uplevel 1 $script}]} {
    incr passed
  } else {
    incr failed
    puts "FAIL $name: accepted"
  }
}

# ==============================================================================
# Latch borrow
# ==============================================================================

proc borrow_report {most actual} {
  return [format {Time Borrowing Information
--------------------------------------------
clk nominal pulse width                10.00
clock latency difference               -0.14
library setup time                     -0.17
--------------------------------------------
max time borrow                         %s
--------------------------------------------
actual time borrow                      %s
open edge uncertainty                  -0.20
--------------------------------------------
time given to startpoint                0.42
} $most $actual]
}

set small [borrow_report 9.69 0.62]
set large [borrow_report 4.50 2.00]

expect latch_values  {latch_borrow $small} {0.62 9.69}
expect worst_order_a {worst_borrow [list $small $large]} {2.0 4.5 2.5}
expect worst_order_b {worst_borrow [list $large $small]} {2.0 4.5 2.5}
refuse latch_no_actual  {latch_borrow [regsub {actual time borrow[^\n]*} $small {}]}
refuse latch_no_allowed {latch_borrow [regsub {max time borrow[^\n]*} $small {}]}
refuse latch_none       {worst_borrow {}}

# ==============================================================================
# Route violations
# ==============================================================================

set clean_log "\[INFO DRT-0199\]   Number of violations = 4.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
set dirty_log "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0199\]   Number of violations = 2.\n"
set two_listed "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2 spacing\n  srcs: net3\n"

expect route_clean   {route_violations $clean_log ""} 0
expect route_two     {route_violations $dirty_log $two_listed} 2
refuse route_no_count {route_violations "detail routing finished\n" ""}
refuse route_unlisted {route_violations $dirty_log ""}

# ==============================================================================
# Session figures
# ==============================================================================

expect figures_read {parse_figures "sta: hold_slack = 0.25\nother line\nsta: setup_slack = -0.5\n"} \
  {hold_slack 0.25 setup_slack -0.5}
refuse figures_garbled {parse_figures "sta: setup_slack = slow\n"}

puts "flow_tests = $failed failed, $passed passed"
exit [expr {$failed == 0 ? 0 : 1}]
