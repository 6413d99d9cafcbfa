# ------------------------------------------------------------------------------
# measure.tcl   Figures of the trim and converter benches
# ------------------------------------------------------------------------------

namespace eval measure {}

# Trip point by bisection
# decide takes a differential input in mV and returns 1 when outp goes high.
# The bracket must hold the trip point, else the figure would be a bound.
proc measure::trip {decide low high steps} {
    set at_low [{*}$decide $low]
    set at_high [{*}$decide $high]
    if {$at_low != 0 || $at_high != 1} {
        error "measure: trip point outside $low to $high mV (decisions $at_low and $at_high)"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$decide $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Trim figures from the trip points at codes 0, 16 and 31
# span is the smaller shift from the centre code to either end; cover is the
# distance from zero to the nearer end of the reachable trip points, positive
# when zero lies inside them.
proc measure::trim_figures {trip_0 trip_16 trip_31} {
    foreach value [list $trip_0 $trip_16 $trip_31] {
        if {![string is double -strict $value]} {
            error "measure: trip point '$value' is not a number"
        }
    }
    set span [expr {min(abs($trip_16 - $trip_0), abs($trip_31 - $trip_16))}]
    set lowest [expr {min($trip_0, $trip_31)}]
    set highest [expr {max($trip_0, $trip_31)}]
    set cover [expr {min(-$lowest, $highest)}]
    set step [expr {($trip_31 - $trip_0) / 31.0}]
    return [dict create span_mv $span cover_mv $cover step_mv $step]
}

# Largest code error, in LSB, of codes against their ideal values
proc measure::code_error {codes ideals} {
    if {[llength $codes] != [llength $ideals] || [llength $codes] == 0} {
        error "measure: [llength $codes] codes against [llength $ideals] ideal values"
    }
    set worst 0
    foreach code $codes ideal $ideals {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "measure: code '$code' is not a whole number from 0 to 255"
        }
        set error [expr {abs($code - $ideal)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Code from output levels, highest bit first
proc measure::code_of {levels threshold} {
    set code 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "measure: output level '$level' is not a number"
        }
        set code [expr {2 * $code + ($level > $threshold)}]
    }
    return $code
}

# Power of the supply pins over a window
# pins is a list of {volts charge} with charge in coulombs drawn from the
# source. A pin that returns charge counts as zero, never as a credit.
proc measure::power_uw {pins seconds} {
    if {$seconds <= 0} {
        error "measure: power window of $seconds s"
    }
    set total 0.0
    foreach pin $pins {
        lassign $pin volts charge
        if {![string is double -strict $volts] || ![string is double -strict $charge]} {
            error "measure: pin '$pin' is not volts and charge"
        }
        set total [expr {$total + $volts * max(0.0, $charge)}]
    }
    return [expr {1e6 * $total / $seconds}]
}

# Seeded gaussian samples (Box-Muller), for the vote noise
proc measure::gaussian {seed count sigma} {
    expr {srand($seed)}
    set samples {}
    while {[llength $samples] < $count} {
        set u [expr {max(rand(), 1e-12)}]
        set v [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($u))}]
        lappend samples [expr {$sigma * $radius * cos(6.283185307179586 * $v)}]
        lappend samples [expr {$sigma * $radius * sin(6.283185307179586 * $v)}]
    }
    return [lrange $samples 0 [expr {$count - 1}]]
}
