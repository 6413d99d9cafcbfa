# ------------------------------------------------------------------------------
# offset.tcl   Untrimmed comparator offset and trim step
# ------------------------------------------------------------------------------

# Single decisions from a fresh operating point read one sample 18 mV off,
# so the trip points are searched in one running transient as in bench
# trim. The arrays balance between codes 15 and 16 (31 - c units on the inp
# side, c on the inn side), so the untrimmed offset is their mean.

source [file join [file dirname [file normalize [info script]]] comparator_rig.tcl]

set temperature [rig::need SIGNOFF_TEMP]

rig::open
rig::conditions $temperature [rig::need SIGNOFF_VDD] [rig::need SIGNOFF_DVDD]
rig::input 0.0
set trips [rig::code_trips $temperature {31 15}]
set figures [measure::trim_figures [dict get $trips 0] [dict get $trips 16] [dict get $trips 31]]
set decisions $rig::decisions
rig::close
set cpu [rig::cpu_seconds]

puts [format "trip_0_mv = %.4f" [dict get $trips 0]]
puts [format "trip_15_mv = %.4f" [dict get $trips 15]]
puts [format "trip_16_mv = %.4f" [dict get $trips 16]]
puts [format "trip_31_mv = %.4f" [dict get $trips 31]]
puts [format "offset_untrimmed_mv = %.4f" [expr {0.5 * ([dict get $trips 15] + [dict get $trips 16])}]]
puts [format "step_mv = %.4f" [dict get $figures step_mv]]
puts [format "decisions = %d" $decisions]
puts [format "cpu_s = %.1f" $cpu]
