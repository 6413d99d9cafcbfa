# ------------------------------------------------------------------------------
# harness.tcl   Small test harness for the Tcl suites
# ------------------------------------------------------------------------------

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

# Run one case. body returns normally to pass; an error fails it.
proc harness::case {name body} {
    variable passed
    variable failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc harness::expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# The body must fail with a message that matches pattern
proc harness::rejects {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "wrong error: $message"
    }
}

proc harness::near {value expected tolerance what} {
    if {abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

proc harness::finish {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
