# ------------------------------------------------------------------------------
# supply_step.tcl   Trim step against AVDD at the run's temperature
# ------------------------------------------------------------------------------

# Design bench of the trim step's supply term (no row reads it). The step is
# (trip point at code 16 - trip point at code 0) / 16, searched as in bench
# trim, at 1.08, 1.2 and 1.32 V of AVDD and DVDD in one session, so a
# mismatch sample keeps its draw. The plan asks for the step at 1.08 and
# 1.32 V within 8 % of the step at 1.2 V at tt and 27 C.

source [file join [file dirname [file normalize [info script]]] comparator_rig.tcl]

set temperature [rig::need SIGNOFF_TEMP]

rig::open
rig::input 0.0
set steps [dict create]
foreach supply {1.2 1.08 1.32} {
    rig::conditions $temperature $supply $supply
    set trips [rig::code_trips $temperature {}]
    dict set steps $supply [expr {([dict get $trips 16] - [dict get $trips 0]) / 16.0}]
    puts [format "* %.2f V: trip points %+.4f mV at code 16, %+.4f mV at code 0" $supply [dict get $trips 16] [dict get $trips 0]]
}
set decisions $rig::decisions
rig::close
set cpu [rig::cpu_seconds]

set nominal [dict get $steps 1.2]
puts [format "step_1v08_mv = %.4f" [dict get $steps 1.08]]
puts [format "step_1v20_mv = %.4f" $nominal]
puts [format "step_1v32_mv = %.4f" [dict get $steps 1.32]]
puts [format "supply_term_low_pct = %+.2f" [expr {100.0 * ([dict get $steps 1.08] / $nominal - 1.0)}]]
puts [format "supply_term_high_pct = %+.2f" [expr {100.0 * ([dict get $steps 1.32] / $nominal - 1.0)}]]
puts [format "decisions = %d" $decisions]
puts [format "cpu_s = %.1f" $cpu]
