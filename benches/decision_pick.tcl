# ------------------------------------------------------------------------------
# decision_pick.tcl   Slowest side of the decision bench
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester measure.tcl]

if {[llength $argv] != 1 || ![file readable [lindex $argv 0]]} {
    puts "decision_pick: no side records at '[lindex $argv 0]'"
    exit 1
}
set channel [open [lindex $argv 0]]
set lines [split [string trim [read $channel]] "\n"]
close $channel

if {[catch {
    set records {}
    foreach line $lines {
        lappend records [measure::decision_side $line]
    }
    if {[llength $records] != 4} {
        error "[llength $records] side records, expected 4 (codes 0 and 31, both sides)"
    }
    lassign [measure::slowest $records] time trip
} message]} {
    puts "decision_pick: $message"
    exit 1
}

# CPU of the ngspice that runs the deck, the nearest ancestor of that name
proc ngspice_cpu {} {
    set process [pid]
    for {set depth 0} {$depth < 4} {incr depth} {
        set channel [open /proc/$process/stat]
        set text [read $channel]
        close $channel
        regexp {^\d+ \((.*)\) (.*)$} $text -> name rest
        set fields [split $rest]
        if {$name eq "ngspice"} {
            return [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
        }
        set process [lindex $fields 1]
    }
    error "no ngspice above process [pid]"
}

foreach record $records {
    lassign $record code side trip_side time_side
    puts [format "* code %2d side %+d trip %.4f mV delay %.3f ns" $code $side $trip_side $time_side]
}
puts [format "time_ns = %.4f" $time]
puts [format "trip_mv = %.4f" $trip]
if {![catch {ngspice_cpu} cpu]} {
    puts [format "cpu_s = %.1f" $cpu]
}
