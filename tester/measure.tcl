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

# Trip point by bisection with overlap
# Each decision may carry part of the previous input and of the previous
# decision's kickback, because one run of cycles changes the input between
# decisions. Every new bracket therefore keeps a margin of its parent's width
# beyond the midpoint, and the result is confirmed by one decision each side,
# tolerance away from the final bracket. A bracket that misses the trip point
# is widened towards the failed end and searched again.
proc measure::trip_search {decide low high resolution tolerance {attempts 4}} {
    if {!($high > $low) || !($resolution > 0)} {
        error "measure: empty bracket $low to $high mV or resolution $resolution"
    }
    set confirmed 0
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        set width [expr {$high - $low}]
        set a $low
        set b $high
        set lowest_one Inf
        set highest_zero -Inf
        if {$confirmed} {
            set lowest_one $high
            set highest_zero $low
        }
        while {$b - $a > $resolution} {
            set middle [expr {0.5 * ($a + $b)}]
            set margin [expr {0.05 * ($b - $a)}]
            if {[decision $decide $middle]} {
                set b [expr {min($b, $middle + $margin)}]
                set lowest_one [expr {min($lowest_one, $middle)}]
            } else {
                set a [expr {max($a, $middle - $margin)}]
                set highest_zero [expr {max($highest_zero, $middle)}]
            }
        }
        set seen_one [expr {$lowest_one < Inf}]
        set seen_zero [expr {$highest_zero > -Inf}]
        set at_a [decision $decide [expr {$a - $tolerance}]]
        set at_b [decision $decide [expr {$b + $tolerance}]]
        if {$at_a} {
            set lowest_one [expr {min($lowest_one, $a - $tolerance)}]
        }
        if {!$at_b} {
            set highest_zero [expr {max($highest_zero, $b + $tolerance)}]
        }
        if {$highest_zero > $lowest_one + $tolerance} {
            error "measure: decisions fall with the input, 1 at $lowest_one mV and 0 at $highest_zero mV"
        }
        if {$at_a == 0 && $at_b == 1 && $seen_one && $seen_zero} {
            return [expr {0.5 * ($a + $b)}]
        }

        # A bisection whose decisions all went one way ends on the bracket's
        # edge, while the trip point may lie anywhere out to the confirming
        # decision, so that strip is searched again. Its edges are decisions
        # already made, so they count as seen in the next search.
        if {$at_a == 0 && $at_b == 1} {
            if {!$seen_zero} {
                set low [expr {$a - $tolerance}]
                set high [expr {min($b, $lowest_one)}]
            } else {
                set low [expr {max($a, $highest_zero)}]
                set high [expr {$b + $tolerance}]
            }
            puts [format "* trip search narrowed to %.3f to %.3f mV" $low $high]
            set confirmed 1
            continue
        }
        set confirmed 0
        if {$at_a == 1} {
            set high [expr {$a + $resolution}]
            set low [expr {$low - $width}]
        } else {
            set low [expr {$b - $resolution}]
            set high [expr {$high + $width}]
        }
        puts [format "* trip search widened to %.3f to %.3f mV" $low $high]
    }
    error "measure: trip point not found in $attempts brackets, last $low to $high mV"
}

proc measure::decision {decide vid} {
    set result [{*}$decide $vid]
    if {$result ni {0 1}} {
        error "measure: decision '$result' at $vid mV is not 0 or 1"
    }
    return $result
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

# Nearest trim code to an offset
# trips is a dict of trip points in mV by code. The code whose trip point
# lies nearest the applied offset wins; a tie goes to neither and fails,
# because the offset then sits on a boundary that no case should hit.
proc measure::nearest_code {applied trips} {
    if {![string is double -strict $applied]} {
        error "measure: applied offset '$applied' is not a number"
    }
    if {[catch {dict size $trips} size] || $size < 2} {
        error "measure: nearest code needs trip points of two codes or more, got '$trips'"
    }
    set best ""
    set tie 0
    dict for {code trip} $trips {
        if {![string is integer -strict $code] || ![string is double -strict $trip]} {
            error "measure: trip point '$trip' at code '$code' is not a number at a code"
        }
        set distance [expr {abs($trip - $applied)}]
        if {$best eq "" || $distance < $nearest} {
            set best $code
            set nearest $distance
            set tie 0
        } elseif {$distance == $nearest} {
            set tie 1
        }
    }
    if {$tie} {
        error "measure: offset $applied mV lies as near two codes"
    }
    return $best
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
# pins is a list of {volts charge ?draws?} with charge in coulombs drawn from
# the source. A pin that returns charge counts as zero, never as a credit.
# A pin marked draws must take charge from its source. A flipped current sign
# would otherwise clamp every supply to zero and read as a low power.
proc measure::power_uw {pins seconds} {
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "measure: power window of $seconds s"
    }
    set total 0.0
    foreach pin $pins {
        lassign $pin volts charge draws
        if {![string is double -strict $volts] || ![string is double -strict $charge]} {
            error "measure: pin '$pin' is not volts and charge"
        }
        if {$draws ne "" && $draws && $charge <= 0} {
            error "measure: pin at $volts V returns [format %.4g $charge] C, but it must draw"
        }
        set total [expr {$total + $volts * max(0.0, $charge)}]
    }
    if {$total <= 0} {
        error "measure: no pin draws any charge"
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

# Decision bench records
# One line a side: side CODE SIDE TRIP_MV FINE_LOW_MV FINE_HIGH_MV
# WINDOW_LOW_MV WINDOW_HIGH_MV RIGHT DELAY_S. A wrong decision (RIGHT 0)
# counts as 99 ns. A fine bracket that ends at its window means the trip
# point lay outside it, so the time was taken at the wrong input.
proc measure::decision_side {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 10 || [lindex $fields 0] ne "side"} {
        error "measure: decision record '$line' is not a side record"
    }
    lassign $fields - code side trip fine_low fine_high window_low window_high right delay
    foreach value [lrange $fields 1 end] {
        if {![string is double -strict $value]} {
            error "measure: decision record '$line' holds '$value'"
        }
    }
    if {$right ni {0 1}} {
        error "measure: decision record '$line' has right '$right'"
    }
    if {!($fine_low < $trip && $trip < $fine_high)} {
        error "measure: trip point $trip mV lies outside its fine bracket in '$line'"
    }

    # A wrong or missing decision is the worst figure there is, so it stands
    # even where no trip point was found, as when no decision ever forms.
    if {!$right} {
        return [list $code $side $trip 99.0]
    }
    set edge [expr {1e-4 * ($window_high - $window_low)}]
    if {$fine_low <= $window_low + $edge || $fine_high >= $window_high - $edge} {
        error "measure: fine bracket $fine_low to $fine_high mV ends at its window $window_low to $window_high mV"
    }
    if {$delay <= 0} {
        error "measure: decision record '$line' has a delay of $delay s"
    }
    return [list $code $side $trip [expr {1e9 * $delay}]]
}

# Slowest side: {time_ns trip_mv}
proc measure::slowest {records} {
    if {[llength $records] == 0} {
        error "measure: no decision records"
    }
    set worst ""
    foreach record $records {
        lassign $record code side trip time
        if {$worst eq "" || $time > [lindex $worst 0]} {
            set worst [list $time $trip]
        }
    }
    return $worst
}
