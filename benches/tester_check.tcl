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

# Every trip point is kept by code, because each case reads its held code
# and both neighbours under the same conditions.
# A trip point after the first is bracketed around the nearest code already
# measured, one mean step a code, 0.8 mV either side for a neighbour and
# 0.3 mV more a code further, up to 2.5 mV. The local step is about 0.8
# times the mean at code 16 and within 10 % of it elsewhere at tt.
# A bracket that misses costs one wider search, not a figure.
set trips [dict create]
# mean step at 27 C on the extraction, until the trip points give their own
set guess 3.0

proc mean_step {} {
    global trips guess
    set codes [lsort -integer [dict keys $trips]]
    set low [lindex $codes 0]
    set high [lindex $codes end]
    if {[llength $codes] < 2 || $high - $low < 4} {
        return $guess
    }
    return [expr {([dict get $trips $high] - [dict get $trips $low]) / double($high - $low)}]
}

proc trip_at {code} {
    global trips
    if {[dict exists $trips $code]} {
        return [dict get $trips $code]
    }
    if {[dict size $trips] == 0} {
        set expected 0.0
        set width 10.0
    } else {
        set anchor ""
        dict for {known trip} $trips {
            if {$anchor eq "" || abs($known - $code) < abs($anchor - $code)} {
                set anchor $known
            }
        }
        set distance [expr {abs($code - $anchor)}]
        set expected [expr {[dict get $trips $anchor] + ($code - $anchor) * [mean_step]}]
        set width [expr {min(2.5, 0.8 + 0.3 * ($distance - 1))}]
    }
    dict set trips $code [rig::trip $code 0 [expr {$expected - $width}] [expr {$expected + $width}]]
    return [dict get $trips $code]
}

foreach code {16 18 19} {
    trip_at $code
}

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
    set ::source_to_pins [expr {$pins / $vid_mv}]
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

# The held code passes when its trip point lies nearer the offset at the
# pins than that of either neighbour. The trip point sits where the
# comparator's own offset and the input cancel.
proc judge {name code pins} {
    set near [dict create]
    set shown {}
    foreach neighbour [list $code [expr {$code - 1}] [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour <= 31} {
            dict set near $neighbour [trip_at $neighbour]
        }
    }
    foreach neighbour [lsort -integer [dict keys $near]] {
        lappend shown [format "%d at %.3f" $neighbour [dict get $near $neighbour]]
    }
    set nearest [measure::nearest_code $pins $near]
    report $name [expr {$nearest == $code}] \
        [format "pins %.3f mV gave code %d, nearest is %d; trip points (mV) %s" \
            $pins $code $nearest [join $shown ", "]]
}

# ==============================================================================
# Offsets of both signs
# ==============================================================================

foreach vid {-15.3 -4.2 6.7 19.1} {
    lassign [search $vid] code pins
    judge "offset $vid mV" $code $pins
}

# ==============================================================================
# Boundary between codes 18 and 19
# ==============================================================================

# The search keeps code 19 while the offset lies above the test-mode trip
# point of code 19, which the half-step unit should put on the midpoint of
# the trip points of codes 18 and 19. The case prints where it really lies.
set boundary [expr {0.5 * ([dict get $trips 18] + [dict get $trips 19])}]
set local [expr {[dict get $trips 19] - [dict get $trips 18]}]
set rig::test 0
set transfer [rig::measure_transfer]
set expected [expr {([dict get $trips 19] - 0.5 * $local) / $transfer}]
set test_trip [expr {$transfer * [rig::trip 19 1 [expr {$expected - 1.5}] [expr {$expected + 1.5}]]}]
rig::finish
puts [format "* code 19 with TEST high trips at %.3f mV, %+.3f mV from the boundary at %.3f mV" \
    $test_trip [expr {$test_trip - $boundary}] $boundary]

# The drive is scaled by the source-to-pins ratio of the case before, which
# the 20 ohm source and the closed short make linear
foreach side {-0.1 0.1} {
    set target [expr {$boundary + $side}]
    lassign [search [expr {$target / $source_to_pins}]] code pins
    judge "boundary $side mV" $code $pins
}
rig::close

# Mean step between the lowest and the highest code measured
puts [format "step_mv = %.4f" [mean_step]]
puts [format "cpu_s = %.1f" [rig::cpu_seconds]]
puts [format "test_boundary_error_mv = %.4f" [expr {$test_trip - $boundary}]]
puts [format "cases_passed = %d" $passed]
puts [format "cases_missed = %d" $missed]
puts "$passed passed, $missed failed"
