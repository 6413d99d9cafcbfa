# ------------------------------------------------------------------------------
# measure.test.tcl   Known answers for the bench measurements
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root tester measure.tcl]

# ==============================================================================
# Trip search
# ==============================================================================

# Comparator with a fixed trip point whose input settles to only 94 % of
# each change, as the top plates do behind rsource within one cycle
namespace eval lagging {
    variable trip 0.0
    variable seen 0.0
    variable calls 0
}

proc lagging::reset {trip} {
    set lagging::trip $trip
    set lagging::seen 0.0
    set lagging::calls 0
}

proc lagging::decide {vid} {
    variable trip
    variable seen
    variable calls
    incr calls
    set seen [expr {$seen + 0.94 * ($vid - $seen)}]
    return [expr {$seen > $trip ? 1 : 0}]
}

harness::case "trip search finds a positive trip point" {
    lagging::reset 3.217
    set found [measure::trip_search lagging::decide -10.0 10.0 0.02 0.1]
    harness::near $found 3.217 0.02 "trip point"
}

harness::case "trip search finds a negative trip point" {
    lagging::reset -7.481
    set found [measure::trip_search lagging::decide -10.0 10.0 0.02 0.1]
    harness::near $found -7.481 0.02 "trip point"
}

harness::case "trip search widens a bracket that lies above the trip point" {
    lagging::reset -2.5
    set found [measure::trip_search lagging::decide 1.0 6.0 0.02 0.1]
    harness::near $found -2.5 0.02 "trip point"
}

harness::case "trip search widens a bracket that lies below the trip point" {
    lagging::reset 12.75
    set found [measure::trip_search lagging::decide -5.0 5.0 0.02 0.1]
    harness::near $found 12.75 0.02 "trip point"
}

# A trip point just outside the bracket, within the confirming tolerance,
# is found, not the bracket's edge
harness::case "trip search finds a trip point just above its bracket" {
    lagging::reset 5.06
    set found [measure::trip_search lagging::decide -5.0 5.0 0.02 0.1]
    harness::near $found 5.06 0.02 "trip point"
}

harness::case "trip search finds a trip point just below its bracket" {
    lagging::reset -5.07
    set found [measure::trip_search lagging::decide -5.0 5.0 0.02 0.1]
    harness::near $found -5.07 0.02 "trip point"
}

harness::case "trip search finds a trip point just inside its bracket" {
    lagging::reset 4.995
    set found [measure::trip_search lagging::decide -5.0 5.0 0.02 0.1]
    harness::near $found 4.995 0.02 "trip point"
}

harness::case "trip search gives up on a trip point far outside its brackets" {
    lagging::reset 500.0
    harness::rejects "*not found*" { measure::trip_search lagging::decide -5.0 5.0 0.02 0.1 }
}

harness::case "trip search fails on an output of swapped sign" {
    harness::rejects "measure:*" {
        measure::trip_search {apply {vid {expr {$vid < 1.5 ? 1 : 0}}}} -10.0 10.0 0.02 0.1
    }
}

# decisions that alternate whatever the input
namespace eval flipping { variable state 0 }
proc flipping::decide {vid} {
    variable state
    set state [expr {1 - $state}]
    return $state
}

harness::case "trip search refuses decisions that do not follow the input" {
    harness::rejects "*fall with the input*" {
        measure::trip_search flipping::decide -10.0 10.0 0.02 0.1
    }
}

harness::case "trip search refuses a decision that is not 0 or 1" {
    harness::rejects "*not 0 or 1*" {
        measure::trip_search {apply {vid {return x}}} -10.0 10.0 0.02 0.1
    }
}

harness::case "trip search refuses an empty bracket" {
    harness::rejects "*empty bracket*" {
        measure::trip_search lagging::decide 4.0 4.0 0.02 0.1
    }
}

# ==============================================================================
# Nearest trim code
# ==============================================================================

# Trip points 1.1 mV apart at codes 18 to 20, unequal distances both ways
harness::case "nearest code lies below the offset" {
    harness::expect {[measure::nearest_code 2.0 {18 1.6 19 2.7 20 3.8}] == 18} "not code 18"
}
harness::case "nearest code lies above the offset" {
    harness::expect {[measure::nearest_code 2.3 {18 1.6 19 2.7 20 3.8}] == 19} "not code 19"
}
harness::case "nearest code is the same in any order of the trip points" {
    harness::expect {[measure::nearest_code 3.5 {20 3.8 19 2.7 18 1.6}] == 20} "not code 20"
    harness::expect {[measure::nearest_code -3.5 {4 -3.0 3 -4.1}] == 4} "not code 4"
    harness::expect {[measure::nearest_code -3.5 {3 -4.1 4 -3.0}] == 4} "not code 4, reversed"
}
harness::case "nearest code of a search one off is the neighbour" {
    # held code 19 trips 1.1 mV from the offset, code 18 only 0.3 mV
    set trips {18 1.9 19 3.0 20 4.1}
    harness::expect {[measure::nearest_code 1.6 $trips] != 19} "code 19 taken as nearest"
}
harness::case "nearest code fails on a tie" {
    harness::rejects "*as near two codes*" { measure::nearest_code 2.0 {18 1.5 19 2.5} }
}
harness::case "nearest code fails on garbled or missing trip points" {
    harness::rejects "*not a number at a code*" { measure::nearest_code 2.0 {18 1.5 19 x} }
    harness::rejects "*not a number at a code*" { measure::nearest_code 2.0 {a 1.5 19 2.5} }
    harness::rejects "*two codes or more*" { measure::nearest_code 2.0 {18 1.5} }
    harness::rejects "*two codes or more*" { measure::nearest_code 2.0 {18} }
    harness::rejects "*not a number*" { measure::nearest_code {} {18 1.5 19 2.5} }
}

# ==============================================================================
# Power
# ==============================================================================

harness::case "power sums volts times charge over the window" {
    set power [measure::power_uw {{1.2 100e-12 1} {1.0 50e-12 1} {0.5 -20e-12 0}} 1e-6]
    harness::near $power 170.0 1e-9 "power in uW"
}

harness::case "power fails when a supply that must draw returns charge" {
    harness::rejects "*must draw*" {
        measure::power_uw {{1.2 -100e-12 1} {1.0 -50e-12 1} {0.5 20e-12 0}} 1e-6
    }
}

harness::case "power fails when no pin draws" {
    harness::rejects "*no pin draws*" {
        measure::power_uw {{1.2 -100e-12} {0.5 -20e-12}} 1e-6
    }
}

harness::case "power fails on a garbled pin" {
    harness::rejects "*volts and charge*" { measure::power_uw {{1.2 abc 1}} 1e-6 }
}

# ==============================================================================
# Decision bench records
# ==============================================================================

# Record of one side whose coarse trip point was coarse; the fine bracket
# defaults to one 47 uV cell 0.5 mV above it
proc side_record {code side coarse right delay {fine_low ""} {fine_high ""}} {
    if {$fine_low eq ""} {
        set fine_low [expr {$coarse + 0.5}]
        set fine_high [expr {$coarse + 0.546875}]
    }
    set trip [expr {0.5 * ($fine_low + $fine_high)}]
    return [format "side %d %d %.6f %.6f %.6f %.6f %.6f %d %.6e" $code $side $trip \
        $fine_low $fine_high [expr {$coarse - 6.0}] [expr {$coarse + 6.0}] $right $delay]
}

harness::case "decision record gives its delay in ns" {
    lassign [measure::decision_side [side_record 0 1 -40.2 1 2.5e-9]] code side trip time
    harness::near $time 2.5 1e-6 "delay in ns"
    harness::near $trip -39.6766 1e-4 "trip point"
}

harness::case "decision record of a wrong decision counts 99 ns" {
    lassign [measure::decision_side [side_record 31 -1 39.9 0 -1]] code side trip time
    harness::near $time 99.0 1e-9 "delay in ns"
}

harness::case "decision record of a comparator that never decides counts 99 ns" {
    lassign [measure::decision_side [side_record 0 1 -80.0 0 -1 -85.953125 -85.90625]] code side trip time
    harness::near $time 99.0 1e-9 "delay in ns"
}

harness::case "decision record fails on a fine bracket at the low end of its window" {
    harness::rejects "*ends at its window*" {
        measure::decision_side [side_record 0 1 -40.2 1 2.5e-9 -46.2 -46.153125]
    }
}

harness::case "decision record fails on a fine bracket at the high end of its window" {
    harness::rejects "*ends at its window*" {
        measure::decision_side [side_record 0 1 -40.2 1 2.5e-9 -34.246875 -34.2]
    }
}

harness::case "decision record fails on a delay that is not positive" {
    harness::rejects "*delay of*" { measure::decision_side [side_record 0 1 -40.2 1 -3e-10] }
}

harness::case "decision record fails when garbled" {
    harness::rejects "*not a side record*" { measure::decision_side "side 0 1 -40.2 1 2.5e-9" }
    harness::rejects "*holds*" { measure::decision_side [string map {2.5 2,5} [side_record 0 1 -40.2 1 2.5e-9]] }
}

harness::case "slowest side is picked in both orders" {
    set fast [list 0 1 -40.1 2.1]
    set slow [list 31 -1 39.8 4.7]
    lassign [measure::slowest [list $fast $slow]] time trip
    harness::near $time 4.7 1e-9 "time, slow last"
    harness::near $trip 39.8 1e-9 "trip, slow last"
    lassign [measure::slowest [list $slow $fast]] time trip
    harness::near $time 4.7 1e-9 "time, slow first"
    harness::near $trip 39.8 1e-9 "trip, slow first"
}

harness::case "slowest side of none fails" {
    harness::rejects "*no decision records*" { measure::slowest {} }
}

proc pick {lines} {
    set folder [file join $::root build tests measure]
    file mkdir $folder
    set path [file join $folder decision_sides.txt]
    file delete $path
    if {$lines ne "none"} {
        set channel [open $path w]
        puts $channel [join $lines "\n"]
        close $channel
    }
    set status [catch {exec tclsh [file join $::root benches decision_pick.tcl] $path} output]
    return [list $status $output]
}

harness::case "pick prints the slowest of four sides" {
    lassign [pick [list [side_record 0 1 -40.1 1 2.1e-9] [side_record 0 -1 -40.3 1 3.3e-9] \
        [side_record 31 1 39.7 1 1.9e-9] [side_record 31 -1 39.9 1 2.8e-9]]] status output
    harness::expect {$status == 0} "exit status $status: $output"
    harness::expect {[regexp -line {^time_ns = 3\.3000$} $output]} "no time_ns of 3.3 in: $output"
    harness::expect {[regexp -line {^trip_mv = -39\.7766$} $output]} "no trip_mv of -39.7766 in: $output"
}

harness::case "pick fails without its records" {
    lassign [pick none] status output
    harness::expect {$status != 0 && ![regexp {time_ns} $output]} "accepted a missing file: $output"
}

harness::case "pick fails on three sides or a garbled line" {
    lassign [pick [list [side_record 0 1 -40.1 1 2.1e-9] [side_record 0 -1 -40.3 1 3.3e-9] \
        [side_record 31 1 39.7 1 1.9e-9]]] status output
    harness::expect {$status != 0 && ![regexp {time_ns} $output]} "accepted three sides: $output"
    lassign [pick [list [side_record 0 1 -40.1 1 2.1e-9] [side_record 0 -1 -40.3 1 3.3e-9] \
        [side_record 31 1 39.7 1 1.9e-9] "side 31 -1 39.9 nan"]] status output
    harness::expect {$status != 0 && ![regexp {time_ns} $output]} "accepted a garbled line: $output"
}

harness::finish
