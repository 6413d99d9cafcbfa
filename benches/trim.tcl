# ------------------------------------------------------------------------------
# trim.tcl   Comparator offset before and after trim
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] comparator_rig.tcl]

set folder      [rig::need SIGNOFF_DIR]
set temperature [rig::need SIGNOFF_TEMP]
set seed        [expr {$env(SIGNOFF_SEED) eq "" ? 1 : $env(SIGNOFF_SEED)}]

# Vote noise
# ngspice devices are silent in transient, so the search sees a seeded source
# sized from the .noise estimate at 27 C and 1.2 V.
set noise_deck [file join $folder noise.sp]
rig::noise_deck $noise_deck [rig::need SIGNOFF_HEADER] [rig::need SIGNOFF_NETLIST]
set noise_uv [rig::noise_uv $noise_deck]
set rig::noise_sigma_mv [expr {1e-3 * $noise_uv}]
set rig::noise_seed $seed

rig::open

# ==============================================================================
# Search at 27 C and 1.2 V
# ==============================================================================

rig::conditions 27 1.2 1.2
set transfer [rig::measure_transfer]
rig::input 0.0
set runfile [file join $folder trim_run.txt]
file delete $runfile
tester::trim rig::device $runfile
set code [tester::read_run $runfile]

# ==============================================================================
# Trip points at the run's temperature and supply, code held
# ==============================================================================

rig::conditions $temperature [rig::need SIGNOFF_VDD] [rig::need SIGNOFF_DVDD]
set run_transfer [rig::measure_transfer]
set trips [rig::code_trips $temperature [list 31 15 $code]]
set before [dict get $trips 16]
set step [expr {($before - [dict get $trips 0]) / 16.0}]

# Half step
# With TEST high the pins see the source times the transfer measured at the
# run's temperature and supply, so the trip point there is scaled back to the
# pins before it is compared. The trip point with TEST high came 0.04 to
# 0.31 mV of source above its expected place over the 89 runs of the CI run
# of commit af04839, so the search brackets 0.8 mV either side of it.
set half_steps {}
foreach at {16 15} {
    set expected [expr {([dict get $trips $at] - 0.5 * $step) / $run_transfer}]
    set source_trip [rig::trip $at 1 [expr {$expected - 0.8}] [expr {$expected + 0.8}]]
    set shift [expr {$source_trip * $run_transfer - [dict get $trips $at]}]
    lappend half_steps $shift
    puts [format "* code %2d: TEST high moves the trip point by %+.4f mV" $at $shift]
}
set boundary_error [expr {[dict get $trips 16] + [lindex $half_steps 0] - 0.5 * ([dict get $trips 15] + [dict get $trips 16])}]

set memory [rig::memory 31 [dict get $trips 31]]
set after [dict get $trips $code]
set figures [measure::trim_figures [dict get $trips 0] $before [dict get $trips 31]]
set decisions $rig::decisions
rig::close
set cpu [rig::cpu_seconds]

# ==============================================================================
# Report
# ==============================================================================

puts "* vote noise is an estimate from .noise at 27 C and 1.2 V, not a transient noise run"
puts [format "vote_noise_uv = %.3f" $noise_uv]
puts [format "test_transfer = %.4f" $transfer]
puts [format "test_transfer_run = %.4f" $run_transfer]
puts [format "offset_before_mv = %.4f" $before]
puts [format "offset_untrimmed_mv = %.4f" [expr {0.5 * ($before + [dict get $trips 15])}]]
puts [format "trim_code = %d" $code]
puts [format "offset_after_mv = %.4f" $after]
puts [format "span_mv = %.4f" [dict get $figures span_mv]]
puts [format "cover_mv = %.4f" [dict get $figures cover_mv]]
puts [format "step_mv = %.4f" [dict get $figures step_mv]]
puts [format "centre_step_mv = %.4f" [expr {[dict get $trips 16] - [dict get $trips 15]}]]
puts [format "half_step_mv = %.4f" [expr {0.5 * ([lindex $half_steps 0] + [lindex $half_steps 1])}]]
puts [format "half_step_error_mv = %.4f" $boundary_error]
puts [format "decision_memory_mv = %.4f" $memory]
puts [format "decisions = %d" $decisions]
puts [format "cpu_s = %.1f" $cpu]
