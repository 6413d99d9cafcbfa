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

# Trip points with the test short open
foreach code {0 15 16 17 18 19 20 31} {
    set trips($code) [rig::trip $code]
}
set step [expr {($trips(31) - $trips(0)) / 31.0}]

# Known offset at the pins
# The source drives through 20 ohm so that the closed short barely loads it.
# The differential that reaches the pins is read from an operating point.
proc apply {vid_mv} {
    rig::input $vid_mv
    session::send $rig::session "alter rinp 20"
    session::send $rig::session "alter rinn 20"
    set rig::test 1
    rig::trim_levels
    session::send $rig::session "op"
    set pins [expr {1e3 * [session::value $rig::session "v(inp)-v(inn)"]}]
    session::send $rig::session "destroy all"
    return $pins
}

proc search {vid_mv} {
    set pins [apply $vid_mv]
    set runfile [file join $::env(SIGNOFF_DIR) check_run.txt]
    tester::trim rig::device $runfile
    set code [tester::read_run $runfile]
    session::send $rig::session "alter rinp $::env(SIGNOFF_RSOURCE)"
    session::send $rig::session "alter rinn $::env(SIGNOFF_RSOURCE)"
    rig::input 0.0
    return [list $code $pins]
}

# Offsets of both signs
# The trip point sits where the comparator's own offset and the input cancel,
# so the code held must bring the trip point within half a step of the input.
foreach vid {-15.3 -4.2 6.7 19.1} {
    lassign [search $vid] code pins
    set residual [expr {[rig::trip $code] - $pins}]
    report "offset $vid mV" [expr {abs($residual) <= 0.5 * abs($step)}] \
        [format "code %d leaves %.3f mV, half a step is %.3f mV" $code $residual [expr {0.5 * abs($step)}]]
}

# 0.1 mV inside the boundary between codes 18 and 19
set boundary [expr {0.5 * ($trips(18) + $trips(19))}]
foreach {side expected} {-0.1 18 0.1 19} {
    set target [expr {$boundary + $side}]
    set pins [apply $target]
    # trim the drive so that the pins carry the target
    set drive [expr {$target * $target / $pins}]
    lassign [search $drive] code pins
    report "boundary $side mV" [expr {$code == $expected}] \
        [format "pins %.3f mV against boundary %.3f mV gave code %d, nearest is %d" $pins $boundary $code $expected]
}
rig::close

puts [format "step_mv = %.4f" $step]
puts [format "cases_passed = %d" $passed]
puts [format "cases_missed = %d" $missed]
puts "$passed passed, $missed failed"
