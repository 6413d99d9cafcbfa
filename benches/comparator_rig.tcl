# ------------------------------------------------------------------------------
# comparator_rig.tcl   Comparator-alone rig for the trim benches
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester session.tcl]
source [file join $root tester tester.tcl]
source [file join $root tester measure.tcl]

namespace eval rig {
    variable session ""
    variable dvdd 1.2
    variable vid 0.0
    variable noise_sigma_mv 0.0
    variable noise_seed 1
    variable frames 0
    variable period 20e-9
}

proc rig::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "rig: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# One session for the whole run, so that a mismatch sample keeps its draw
proc rig::open {} {
    variable session
    variable dvdd
    set folder [need SIGNOFF_DIR]
    set deck [file join $folder comparator_session.sp]
    set channel [::open $deck w]
    puts $channel "* comparator session at $::env(SIGNOFF_CORNER)"
    puts $channel ".include [need SIGNOFF_HEADER]"
    puts $channel ".include [need SIGNOFF_NETLIST]"
    puts $channel ".include [file join $::root benches comparator_fixture.sp]"
    puts $channel ".options method=gear reltol=1e-4 rshunt=1e12"
    puts $channel ".end"
    ::close $channel
    set session [session::open $deck [file join $folder comparator_session.log]]
    set dvdd [need SIGNOFF_DVDD]
    session::send $session "save v(outp) v(outn) v(inp) v(inn)"
    return $session
}

proc rig::close {} {
    variable session
    session::close $session
}

# Temperature and supplies; option temp holds until the next reset
proc rig::conditions {temperature avdd dvdd_level} {
    variable session
    variable dvdd
    set dvdd $dvdd_level
    session::send $session "option temp=$temperature"
    session::send $session "alter vavdd dc=$avdd"
    session::send $session "alter vdvdd dc=$dvdd_level"
    session::send $session "alter vbench dc=$dvdd_level"
    session::send $session "alter vclk pulse = \[ $dvdd_level 0 10n 100p 100p 10n 20n \]"
    trim_levels
}

namespace eval rig {
    variable code 16
    variable test 0
}

proc rig::trim_levels {} {
    variable session
    variable dvdd
    variable code
    variable test
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $dvdd : 0}]
        session::send $session "alter vtrim$bit dc=$level"
    }
    session::send $session "alter vtest dc=[expr {$test ? $dvdd : 0}]"
}

proc rig::input {vid_mv} {
    variable session
    variable vid
    set vid $vid_mv
    set half [expr {0.5e-3 * $vid_mv}]
    session::send $session "alter vdp dc=$half"
    session::send $session "alter vdn dc=$half"
}

proc rig::noise {values_mv} {
    variable session
    variable period
    set points {}
    set time 0.0
    foreach value $values_mv {
        # each value starts with the reset half of its cycle
        lappend points [format %.4e $time] [format %.6e [expr {1e-3 * $value}]]
        set time [expr {$time + $period}]
        lappend points [format %.4e [expr {$time - 0.2e-9}]] [format %.6e [expr {1e-3 * $value}]]
    }
    session::send $session "alter @vnoise\[pwl\] = \[ [join $points] \]"
}

# Decisions of a run of cycles; outp is read 0.5 ns before each rising edge
proc rig::cycles {count} {
    variable session
    variable period
    set stop [expr {$count * $period}]
    session::send $session "tran 20p [format %.4e $stop] 0 50p"
    set decisions {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set at [expr {($cycle + 1) * $period - 0.5e-9}]
        set level [session::measure $session d$cycle "find v(outp) at=[format %.4e $at]"]
        set other [session::measure $session e$cycle "find v(outn) at=[format %.4e $at]"]
        if {abs($level - $other) < 0.5 * [need SIGNOFF_VDD]} {
            error "rig: outputs undecided at [format %.1f [expr {$at * 1e9}]] ns ($level, $other V)"
        }
        lappend decisions [expr {$level > $other ? 1 : 0}]
    }
    session::send $session "destroy all"
    return $decisions
}

# The first decision after the operating point sits about 3 mV off at the
# end codes, so the second of two equal cycles is the one read.
proc rig::decide {vid_mv} {
    input $vid_mv
    noise {0 0 0}
    return [lindex [cycles 2] 1]
}

# Trip point at a code, TEST as given, noise off
proc rig::trip {at_code {at_test 0}} {
    variable code
    variable test
    set code $at_code
    set test $at_test
    trim_levels
    return [measure::trip rig::decide -80.0 80.0 13]
}

# The tester's view of the device
proc rig::device {command args} {
    variable code
    variable test
    variable vid
    variable noise_sigma_mv
    variable noise_seed
    variable frames
    switch -- $command {
        test {
            set test [lindex $args 0]
            trim_levels
        }
        trim {
            set code [lindex $args 0]
            trim_levels
        }
        settle {
            input $vid
        }
        votes {
            incr frames
            noise [measure::gaussian [expr {$noise_seed * 1000 + $frames}] 7 $noise_sigma_mv]
            return [cycles 7]
        }
        default {
            error "rig: unknown device command $command"
        }
    }
    return ""
}
