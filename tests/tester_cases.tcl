# ------------------------------------------------------------------------------
# tester_cases.tcl   Tester cases on the comparator at tt
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests run_bench.tcl]

# Cases that failed in earlier runs stay in and are listed, not hidden
set listed {}
set channel [open [file join $root tests cases known_misses.txt]]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^tester_check: (.+?)\s+--} $line -> name]} {
        lappend listed $name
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
        } elseif {$name in $listed} {
            incr failed
            puts "MISS $name (listed): $detail"
        } else {
            incr failed
            incr unlisted
            puts "FAIL $name (not listed in tests/cases/known_misses.txt): $detail"
        }
    }
}
if {$passed + $failed == 0} {
    puts "tester cases: no case result was printed"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
