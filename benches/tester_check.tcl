# ------------------------------------------------------------------------------
# tester_check.tcl   Tester against known offsets on the comparator
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] comparator_rig.tcl]

set passed 0
set missed 0
proc report {name ok detail} {
    global passed missed
    if {$ok} {
        incr passed
        puts "* ok   $name: $detail"
    } else {
        incr missed
        puts "* MISS $name: $detail"
    }
}

rig::open
rig::conditions 27 1.2 1.2

# ==============================================================================
# Trip points with the test short open
# ==============================================================================

set trips(16) [rig::trip 16 0 -10.0 10.0]
set trips(0) [rig::trip 0 0 [expr {$trips(16) - 120.0}] [expr {$trips(16) - 20.0}]]
set guess [expr {($trips(16) - $trips(0)) / 16.0}]
foreach code {31 15 17 18 19 20} {
    set expected [expr {$trips(16) + ($code - 16) * $guess}]
    set trips($code) [rig::trip $code 0 [expr {$expected - 2.5}] [expr {$expected + 2.5}]]
}
set step [expr {($trips(31) - $trips(0)) / 31.0}]

# Known offset at the pins
# The source drives through 20 ohm so that the closed short barely loads it.
# The differential that reaches the pins is read from an operating point.
proc apply {vid_mv} {
    rig::finish
    rig::input $vid_mv
    session::send $rig::session "alter rinp 20"
    session::send $rig::session "alter rinn 20"
    rig::set_code $rig::code 1
    session::send $rig::session "op"
    set pins [expr {1e3 * [session::value $rig::session "v(inp)-v(inn)"]}]
    session::send $rig::session "destroy all"
    return $pins
}

proc search {vid_mv} {
    set pins [apply $vid_mv]
    set runfile [file join $::env(SIGNOFF_DIR) check_run.txt]
    file delete $runfile
    tester::trim rig::device $runfile
    set code [tester::read_run $runfile]
    rig::finish
    session::send $rig::session "alter rinp $::env(SIGNOFF_RSOURCE)"
    session::send $rig::session "alter rinn $::env(SIGNOFF_RSOURCE)"
    rig::input 0.0
    return [list $code $pins]
}

# ==============================================================================
# Offsets of both signs
# ==============================================================================

# The trip point sits where the comparator's own offset and the input cancel,
# so the code held must bring the trip point within half a step of the input.
foreach vid {-15.3 -4.2 6.7 19.1} {
    lassign [search $vid] code pins
    set expected [expr {$trips(16) + ($code - 16) * $step}]
    set residual [expr {[rig::trip $code 0 [expr {$expected - 2.5}] [expr {$expected + 2.5}]] - $pins}]
    report "offset $vid mV" [expr {abs($residual) <= 0.5 * abs($step)}] \
        [format "code %d leaves %.3f mV, half a step is %.3f mV" $code $residual [expr {0.5 * abs($step)}]]
}

# ==============================================================================
# Boundary between codes 18 and 19
# ==============================================================================

# The search keeps code 19 while the offset lies above the test-mode trip
# point of code 19, which the half-step unit should put on the midpoint of
# the trip points of codes 18 and 19. The case prints where it really lies.
set boundary [expr {0.5 * ($trips(18) + $trips(19))}]
set rig::test 0
set transfer [rig::measure_transfer]
set expected [expr {($trips(19) - 0.5 * $step) / $transfer}]
set test_trip [expr {$transfer * [rig::trip 19 1 [expr {$expected - 2.5}] [expr {$expected + 2.5}]]}]
rig::finish
puts [format "* code 19 with TEST high trips at %.3f mV, %+.3f mV from the boundary at %.3f mV" \
    $test_trip [expr {$test_trip - $boundary}] $boundary]

foreach {side expected} {-0.1 18 0.1 19} {
    set target [expr {$boundary + $side}]
    set pins [apply $target]
    # trim the drive so that the pins carry the target
    set drive [expr {$target * $target / $pins}]
    lassign [search $drive] code pins
    report "boundary $side mV" [expr {$code == $expected}] \
        [format "pins %.3f mV against boundary %.3f mV gave code %d, nearest is %d; the test-mode boundary is %.3f mV" \
            $pins $boundary $code $expected $test_trip]
}
rig::close

puts [format "step_mv = %.4f" $step]
puts [format "cpu_s = %.1f" [rig::cpu_seconds]]
puts [format "test_boundary_error_mv = %.4f" [expr {$test_trip - $boundary}]]
puts [format "cases_passed = %d" $passed]
puts [format "cases_missed = %d" $missed]
puts "$passed passed, $missed failed"
