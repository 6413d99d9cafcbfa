# ------------------------------------------------------------------------------
# session.tcl   ngspice session driven over a pipe
# ------------------------------------------------------------------------------

namespace eval session {
    variable count 0
    variable fatal {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|timestep too small|no such vector|is not available|Unable to open|Undefined parameter|no such command|could not find a valid modelname}
}

# Start ngspice in pipe mode on a deck. The handle is a dict.
proc session::open {deck {log ""}} {
    if {![file readable $deck]} {
        error "session: no deck at $deck"
    }
    set channel [::open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set logchannel ""
    if {$log ne ""} {
        set logchannel [::open $log w]
    }
    set handle [dict create channel $channel log $logchannel deck $deck]
    send $handle "echo session started"
    return $handle
}

# Send one command and return its output lines. Any error line ends the run,
# because ngspice goes on after most errors with stale vectors.
proc session::send {handle command} {
    variable count
    variable fatal
    set channel [dict get $handle channel]
    set marker "@@session-[incr count]@@"
    puts $channel $command
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                error "session: ngspice ended during '$command'"
            }
            continue
        }
        if {[dict get $handle log] ne ""} {
            puts [dict get $handle log] $line
        }
        if {$line eq $marker} {
            break
        }
        if {[string match "ngspice * -> *" $line]} {
            continue
        }
        if {[regexp -- $fatal $line]} {
            error "session: ngspice failed on '$command': [string trim $line]"
        }
        lappend lines $line
    }
    return $lines
}

# Value of one expression, as a number. A line that does not parse is an error.
proc session::value {handle expression} {
    set lines [send $handle "print $expression"]
    foreach line $lines {
        if {[regexp {=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$} $line -> number]} {
            return [expr {double($number)}]
        }
    }
    error "session: no value for '$expression' in: [join $lines { | }]"
}

# Value at the last time point of the current transient
proc session::last {handle vector} {
    return [value $handle "${vector}\[length(${vector})-1\]"]
}

# A measure in the current plot. A failed measure is an error.
proc session::measure {handle name definition} {
    set lines [send $handle "meas tran $name $definition"]
    foreach line $lines {
        if {[regexp -nocase {failed} $line]} {
            error "session: measure $name failed: [string trim $line]"
        }
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)" $line -> number] && [string is double -strict $number]} {
            return [expr {double($number)}]
        }
    }
    error "session: measure $name printed no value"
}

proc session::close {handle} {
    set channel [dict get $handle channel]
    puts $channel quit
    flush $channel
    # drain to the end, since ngspice writes as it quits
    while {[gets $channel line] >= 0} {
        if {[dict get $handle log] ne ""} {
            puts [dict get $handle log] $line
        }
    }
    set status [catch {::close $channel} message]
    if {[dict get $handle log] ne ""} {
        ::close [dict get $handle log]
    }
    if {$status} {
        error "session: ngspice closed with: $message"
    }
}
