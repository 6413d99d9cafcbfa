# ------------------------------------------------------------------------------
# tester_cases.tcl   Tester cases on the comparator at tt
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests run_bench.tcl]

# Cases that failed in earlier runs stay in and are listed, not hidden.
# A listed miss is pinned to what was seen, so only that same miss is
# excused; any other failure of the case fails the build.
set listed [dict create]
set channel [open [file join $root tests cases known_misses.txt]]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^tester_check: (.+?)\s+\[(.+?)\]\s+--} $line -> name seen]} {
        dict set listed $name $seen
    } elseif {[regexp {^tester_check:} $line]} {
        puts "tester cases: listed miss without its pinned result: $line"
        exit 1
    }
}
close $channel

set passed 0
set failed 0
set unlisted 0
foreach line [run_bench tester_check tt] {
    if {[regexp {^\* (ok|MISS) +([^:]+): (.*)$} $line -> result name detail]} {
        if {$result eq "ok"} {
            incr passed
            puts "ok   $name: $detail"
        } elseif {[dict exists $listed $name] && [string first [dict get $listed $name] $detail] >= 0} {
            incr failed
            puts "MISS $name (listed): $detail"
        } else {
            incr failed
            incr unlisted
            puts "FAIL $name (not listed in tests/cases/known_misses.txt, or not as seen there): $detail"
        }
    }
}
if {$passed + $failed == 0} {
    puts "tester cases: no case result was printed"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
