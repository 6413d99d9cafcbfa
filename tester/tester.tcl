# ------------------------------------------------------------------------------
# tester.tcl   Production trim search and its run file
# ------------------------------------------------------------------------------
#
# The device is a command prefix that takes these subcommands:
#   test LEVEL     raise (1) or drop (0) the TEST pin
#   trim CODE      apply trim[4:0]
#   settle         let one whole frame pass
#   votes          run one test frame, return its seven decisions (1 = outp high)

namespace eval tester {
    variable bits  5
    variable votes 7
    variable format "gyrtrimsar trim run 1"
}

# Trim code range
# A code outside 0 to 31 would reach the pins modulo 32, so it is refused.
proc tester::check_code {code} {
    variable bits
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "tester: trim code '$code' is outside 0 to [expr {(1 << $bits) - 1}]"
    }
    return $code
}

# Search from the top bit down
# A bit stays set when most votes say outp high: the trip point in test mode,
# half a step below the normal one, still lies below zero at that code.
# Each step goes to the partial run file as soon as it is decided.
proc tester::search {device {partial ""}} {
    variable bits
    variable votes
    set code 0
    set record {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [check_code [expr {$code | (1 << $bit)}]]
        {*}$device trim $trial
        set decisions [{*}$device votes]
        if {[llength $decisions] != $votes} {
            error "tester: expected $votes votes at code $trial, got [llength $decisions]"
        }
        set ones 0
        foreach decision $decisions {
            if {$decision ni {0 1}} {
                error "tester: vote '$decision' at code $trial is not 0 or 1"
            }
            incr ones $decision
        }
        set keep [expr {2 * $ones > $votes}]
        if {$keep} {
            set code $trial
        }
        set step [list $bit $trial [join $decisions ""] $keep]
        lappend record $step
        if {$partial ne ""} {
            puts $partial [step_line $step]
            flush $partial
        }
    }
    return [list $code $record]
}

# Whole tester flow: TEST up, one settling frame, search, TEST down, code held
# The run file is never written over. The steps go to RUNFILE.partial while
# the search runs, so an interrupted search leaves its votes behind, and the
# finished file takes its name by one rename.
proc tester::trim {device runfile} {
    variable format
    if {[file exists $runfile]} {
        error "tester: run file $runfile exists already; move it away first"
    }
    set partial_name "$runfile.partial"
    set partial [open $partial_name w]
    puts $partial $format
    flush $partial
    if {[catch {
        {*}$device test 1
        {*}$device settle
        lassign [search $device $partial] code record
        {*}$device trim [check_code $code]
        {*}$device test 0
    } message options]} {
        puts $partial "stopped: [lindex [split $message \n] 0]"
        close $partial
        return -options $options $message
    }
    close $partial
    write_run $runfile $code $record
    file delete $partial_name
    return $code
}

proc tester::step_line {step} {
    lassign $step bit trial decisions keep
    return [format "step %d trial %2d votes %s keep %d" $bit $trial $decisions $keep]
}

# Signed text of a run file
proc tester::run_text {code record} {
    variable format
    set body "$format\n"
    foreach step $record {
        append body "[step_line $step]\n"
    }
    append body "code $code\n"
    return "${body}check [checksum $body]\nend\n"
}

# Written beside the run file and renamed, so a reader never sees half a file
proc tester::write_run {runfile code record} {
    check_code $code
    if {[file exists $runfile]} {
        error "tester: run file $runfile exists already; move it away first"
    }
    set temporary "$runfile.writing"
    set channel [open $temporary w]
    puts -nonewline $channel [run_text $code $record]
    close $channel
    file rename $temporary $runfile
}

# Fletcher-32 over the bytes of the text
proc tester::checksum {text} {
    set low 0
    set high 0
    binary scan [encoding convertto utf-8 $text] cu* bytes
    foreach byte $bytes {
        set low [expr {($low + $byte) % 65535}]
        set high [expr {($high + $low) % 65535}]
    }
    return [format %08x [expr {($high << 16) | $low}]]
}

# Read a run file back
# The check line must match, every line must parse, the steps must run from
# the top bit down, and the code must be the one that the recorded votes give.
proc tester::read_run {runfile} {
    variable format
    variable bits
    variable votes
    if {![file exists $runfile]} {
        error "tester: no trim run file at $runfile"
    }
    set channel [open $runfile r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text "\n"] "\n"]
    if {![regexp {^(.*\n)check ([0-9a-f]{8})\nend\n?$} $text -> body sum] || [checksum $body] ne $sum} {
        error "tester: garbled run file $runfile: its check line is missing or does not match"
    }
    if {[lindex $lines 0] ne $format} {
        error "tester: garbled run file $runfile: first line is not '$format'"
    }
    set expected [expr {$bits - 1}]
    set code 0
    set stated ""
    foreach line [lrange $lines 1 end-2] {
        if {[regexp {^step (\d) trial +(\d+) votes ([01]+) keep ([01])$} $line -> bit trial decisions keep]} {
            if {$stated ne ""} {
                error "tester: garbled run file $runfile: a step follows the code"
            }
            if {$bit != $expected || $trial != ($code | (1 << $bit)) || [string length $decisions] != $votes} {
                error "tester: garbled run file $runfile: step '$line' does not follow from the ones before"
            }
            set ones [regexp -all 1 $decisions]
            if {$keep != (2 * $ones > $votes)} {
                error "tester: garbled run file $runfile: keep disagrees with the votes in '$line'"
            }
            if {$keep} {
                set code $trial
            }
            incr expected -1
        } elseif {[regexp {^code (\d+)$} $line -> stated]} {
            continue
        } else {
            error "tester: garbled run file $runfile: unreadable line '$line'"
        }
    }
    if {$expected != -1} {
        error "tester: garbled run file $runfile: [expr {$expected + 1}] search steps missing"
    }
    if {$stated eq "" || [catch {check_code $stated}] || $stated != $code} {
        error "tester: garbled run file $runfile: code '$stated' does not match the votes, which give $code"
    }
    return $code
}
