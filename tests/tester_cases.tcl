# ------------------------------------------------------------------------------
# tester_cases.tcl   Tester cases on the comparator at tt
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests run_bench.tcl]

namespace eval cases {
    # Every case that bench tester_check prints, each exactly once
    variable expected {
        "offset -15.3 mV"
        "offset -4.2 mV"
        "offset 6.7 mV"
        "offset 19.1 mV"
        "boundary -0.1 mV"
        "boundary 0.1 mV"
    }
}

# Listed misses by case, each with the text that pins it
# Cases that failed in earlier runs stay in and are listed, not hidden.
# A listed miss is pinned to what was seen, so only that same miss is
# excused; any other failure of the case fails the build.
proc cases::listed {path} {
    set listed [dict create]
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    foreach line $lines {
        if {[regexp {^tester_check: (.+?)\s+\[(.+?)\]\s+--} $line -> name seen]} {
            if {[dict exists $listed $name]} {
                error "tester cases: $name is listed twice"
            }
            dict set listed $name $seen
        } elseif {[regexp {^tester_check:} $line]} {
            error "tester cases: listed miss without its pinned result: $line"
        }
    }
    return $listed
}

# Verdict on the bench's lines: a dict of passed, listed (misses as listed)
# and problems, each problem a line that fails the build.
# A case that is missing or printed twice, a case that no one expects, an
# unlisted failure, and a listed miss that the run did not show all fail.
proc cases::judge {lines expected listed} {
    set seen [dict create]
    set passed 0
    set excused 0
    set problems {}
    foreach line $lines {
        if {![regexp {^\* (ok|MISS) +([^:]+): (.*)$} $line -> result name detail]} {
            continue
        }
        dict incr seen $name
        if {$name ni $expected} {
            lappend problems "$name: not a case of this suite"
        } elseif {$result eq "ok"} {
            incr passed
            if {[dict exists $listed $name]} {
                lappend problems "$name: passes, but is listed as a miss in tests/cases/known_misses.txt: $detail"
            }
        } elseif {[dict exists $listed $name] && [string first [dict get $listed $name] $detail] >= 0} {
            incr excused
        } else {
            lappend problems "$name (not listed in tests/cases/known_misses.txt, or not as seen there): $detail"
        }
    }
    foreach name $expected {
        set count [expr {[dict exists $seen $name] ? [dict get $seen $name] : 0}]
        if {$count != 1} {
            lappend problems "$name: printed $count times, not once"
        }
    }
    foreach name [dict keys $listed] {
        if {$name ni $expected} {
            lappend problems "$name: listed as a miss but not a case of this suite"
        } elseif {![dict exists $seen $name]} {
            lappend problems "$name: listed as a miss but missing from the run"
        }
    }
    return [dict create passed $passed listed $excused problems $problems]
}

# ==============================================================================
# Run
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set out [file join $root build bench_tester_check]
    foreach argument $argv {
        switch -glob -- $argument {
            --out=* { set out [file normalize [string range $argument 6 end]] }
            default { puts stderr "usage: tclsh tests/tester_cases.tcl ?--out=FOLDER?"; exit 2 }
        }
    }
    if {[catch {
        set listed [cases::listed [file join $root tests cases known_misses.txt]]
        set lines [run_bench tester_check tt 0 $out]
    } message]} {
        puts "tester cases: $message"
        exit 1
    }
    foreach line $lines {
        if {[regexp {^\* (ok|MISS) } $line]} {
            puts [string range $line 2 end]
        }
    }
    set verdict [cases::judge $lines $cases::expected $listed]
    foreach problem [dict get $verdict problems] {
        puts "FAIL $problem"
    }
    puts "[dict get $verdict passed] passed, [dict get $verdict listed] listed misses,\
        [llength [dict get $verdict problems]] failures"
    exit [expr {[llength [dict get $verdict problems]] > 0}]
}
