# ------------------------------------------------------------------------------
# trim.tcl   Comparator offset before and after trim
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] comparator_rig.tcl]

# Vote noise
# ngspice devices are silent in transient, so the search sees a seeded
# piecewise-linear source sized from the .noise estimate of the same corner.
proc noise_estimate_uv {} {
    set folder [rig::need SIGNOFF_DIR]
    set deck [file join $folder noise.sp]
    set source [::open [file join $::root benches comparator_noise.sp]]
    set body [split [read $source] "\n"]
    close $source
    set channel [::open $deck w]
    puts $channel "* comparator noise estimate at $::env(SIGNOFF_CORNER)"
    puts $channel ".include [rig::need SIGNOFF_HEADER]"
    puts $channel ".include [rig::need SIGNOFF_NETLIST]"
    foreach line [lrange $body 1 end] {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            puts $channel $line
        }
    }
    puts $channel ".end"
    close $channel
    set log [file join $folder noise.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "trim: the noise estimate failed: $message"
    }
    set channel [::open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*noise_uv\s*=\s*([-+0-9.eE]+)\s*$} $text -> value] || ![string is double -strict $value] || $value <= 0} {
        error "trim: no noise_uv in $log"
    }
    return $value
}

set seed [expr {$env(SIGNOFF_SEED) eq "" ? 1 : $env(SIGNOFF_SEED)}]
set noise_uv [noise_estimate_uv]
set rig::noise_sigma_mv [expr {1e-3 * $noise_uv}]
set rig::noise_seed $seed

rig::open

# Search at 27 C and 1.2 V
rig::conditions 27 1.2 1.2
rig::input 0.0
set runfile [file join $env(SIGNOFF_DIR) trim_run.txt]
tester::trim rig::device $runfile
set code [tester::read_run $runfile]

# Figures at the run's temperature and supply, code held
rig::conditions $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) $env(SIGNOFF_DVDD)
# Each code's trip point is found once; the found code often repeats one
# of the four the figures need.
set trips [dict create]
foreach at [list 16 15 0 31 $code] {
    if {![dict exists $trips $at]} {
        dict set trips $at [rig::trip $at]
    }
}
set before [dict get $trips 16]
set trip_15 [dict get $trips 15]
set trip_0 [dict get $trips 0]
set trip_31 [dict get $trips 31]
set after [dict get $trips $code]
set figures [measure::trim_figures $trip_0 $before $trip_31]
rig::close

puts "* vote noise is an estimate from .noise, not a transient noise run"
puts [format "vote_noise_uv = %.3f" $noise_uv]
puts [format "offset_before_mv = %.4f" $before]
puts [format "offset_untrimmed_mv = %.4f" [expr {0.5 * ($before + $trip_15)}]]
puts [format "trim_code = %d" $code]
puts [format "offset_after_mv = %.4f" $after]
puts [format "span_mv = %.4f" [dict get $figures span_mv]]
puts [format "cover_mv = %.4f" [dict get $figures cover_mv]]
puts [format "step_mv = %.4f" [dict get $figures step_mv]]
