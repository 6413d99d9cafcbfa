# ------------------------------------------------------------------------------
# comparator_rig.tcl   Comparator-alone rig for the trim benches
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester session.tcl]
source [file join $root tester tester.tcl]
source [file join $root tester measure.tcl]

namespace eval rig {
    variable session  ""
    variable dvdd     1.2
    variable vdd      1.2
    variable vid      0.0
    variable drive_mv 0.0
    variable code     16
    variable test     0
    variable period   20e-9
    variable read_at  19.5e-9
    variable largest  100e-12
    variable stop_at  0.0
    variable running  0
    variable now      0.0
    variable cycle    0
    variable decisions 0
    variable level
    array set level {}

    # vote noise, differential at the pins, and the TEST-high transfer
    variable noise_sigma_mv 0.0
    variable noise_seed     1
    variable frames         0
    variable transfer       1.0
}

proc rig::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "rig: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# ==============================================================================
# Session
# ==============================================================================

# One session for the whole run, so that a mismatch sample keeps its draw
proc rig::open {} {
    variable session
    set folder [need SIGNOFF_DIR]
    set deck [file join $folder comparator_session.sp]
    set channel [::open $deck w]
    puts $channel "* comparator session at $::env(SIGNOFF_CORNER)"
    puts $channel ".include [need SIGNOFF_HEADER]"
    puts $channel ".include [need SIGNOFF_NETLIST]"
    puts $channel ".include [file join $::root benches comparator_fixture.sp]"
    # Step limit
    # 100 ps reads trip points within 0.04 mV of 25 ps. 300 ps and 1 ns
    # saved 13 to 23 % of the CPU but stalled runs at ff_hot in the
    # half-step searches, with collapsed time steps (design notes, section
    # 3.11). reltol 1e-3 stopped with 'timestep too small' at ff_hot
    # (floating far plates of the off trim units).
    # Method and solver
    # Gear stalled one run (ss_cold, 27 C, sample 1) in the half-step
    # search at code 15 with either solver. Trapezoidal integration ran it
    # through, with trip points within 0.06 mV of gear's, but stalls another
    # (tt, 27 C, sample 8) in the decision-memory search. With KLU it took
    # 16 % less CPU than gear with KLU in bench trim, and 24 % less than
    # gear with the default solver on a deck of 16 cycles (design notes,
    # section 3.16). KLU alone gives gear's trip points to every digit.
    puts $channel ".options method=trap reltol=1e-4 rshunt=1e12 klu"
    puts $channel ".end"
    ::close $channel
    set session [session::open $deck [file join $folder comparator_session.log]]
    session::send $session "save v(outp) v(outn) v(inp) v(inn)"
    return $session
}

proc rig::close {} {
    variable session
    finish
    session::close $session
}

# CPU seconds of this bench, its own and those of every ngspice that it has
# waited for. Read after rig::close, which waits for the session.
proc rig::cpu_seconds {} {
    set channel [::open /proc/self/stat]
    set fields [split [lindex [split [read $channel] ")"] end]]
    ::close $channel
    set ticks 0
    foreach index {12 13 14 15} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

# ==============================================================================
# Conditions and pins
# ==============================================================================

# Temperature and supplies apply from the next transient on
proc rig::conditions {temperature avdd dvdd_level} {
    variable session
    variable dvdd
    variable vdd
    finish
    set dvdd $dvdd_level
    set vdd $avdd
    session::send $session "option temp=$temperature"
    session::send $session "alter vavdd dc=$avdd"
    session::send $session "alter vdvdd dc=$dvdd_level"
    session::send $session "alter vbench dc=$dvdd_level"
    session::send $session "alter vclk pulse = \[ $dvdd_level 0 10n 100p 100p 10n 20n \]"
    levels
}

proc rig::levels {} {
    variable dvdd
    variable code
    variable test
    for {set bit 0} {$bit < 5} {incr bit} {
        pin vtrim$bit [expr {($code >> $bit) & 1 ? $dvdd : 0}]
    }
    pin vtest [expr {$test ? $dvdd : 0}]
}

# A pin moves by a 100 ps ramp that starts 0.1 ns after the present time
# point of a running transient, because an altered dc value would be an
# ideal step. Between transients it is a constant.
proc rig::pin {source value} {
    variable session
    variable level
    variable running
    variable now
    set value [format %.9e $value]
    if {$running && [info exists level($source)]} {
        set begin [expr {$now + 0.1e-9}]
        set points [list 0 $level($source) [format %.6e $begin] $level($source) [format %.6e [expr {$begin + 0.1e-9}]] $value]
    } else {
        set points [list 0 $value]
    }
    session::send $session "alter @$source\[pwl\] = \[ $points \]"
    set level($source) $value
}

# Between transients every pin is set back to a constant
proc rig::hold_pins {} {
    variable level
    foreach source [array names level] {
        pin $source $level($source)
    }
}

proc rig::set_code {at_code at_test} {
    variable code
    variable test
    if {$at_code != $code || $at_test != $test} {
        set code $at_code
        set test $at_test
        levels
    }
}

# Differential source voltage in mV, split evenly about vcm
proc rig::drive {vid_mv} {
    variable drive_mv
    set drive_mv $vid_mv
    set half [expr {0.5e-3 * $vid_mv}]
    pin vdp $half
    pin vdn $half
}

proc rig::input {vid_mv} {
    variable vid
    set vid $vid_mv
    drive $vid_mv
}

# Pin differential over source differential with TEST high, from an
# operating point. The closed short and rsource divide the source.
proc rig::measure_transfer {} {
    variable session
    variable transfer
    variable code
    variable test
    finish
    set saved [list $code $test]
    set_code $code 1
    drive 10.0
    session::send $session "op"
    set pins [session::value $session "v(inp)-v(inn)"]
    session::send $session "destroy all"
    set transfer [expr {$pins / 10e-3}]
    if {!($transfer > 0.2 && $transfer <= 1.0)} {
        error "rig: TEST-high transfer of $transfer is outside 0.2 to 1"
    }
    set_code {*}$saved
    input 0.0
    return $transfer
}

# ==============================================================================
# Cycles
# ==============================================================================

# One transient carries every decision under the same conditions. The input
# changes 0.5 ns before the rising edge of each cycle and its decision is
# read 0.5 ns before the next one. The first cycle after the operating point
# trips about 3 mV off at the end codes, so it is run and not read.
proc rig::start {{cycles 2000}} {
    variable session
    variable running
    variable cycle
    variable period
    variable read_at
    variable largest
    variable stop_at
    set stop_at [expr {$cycles * $period}]
    session::send $session "destroy all"
    session::send $session "delete all"
    session::send $session "stop when time = [format %.6e $read_at]"
    session::send $session "tran 20p [format %.4e $stop_at] 0 [format %.4e $largest]"
    set running 1
    set cycle 1
    outputs
}

proc rig::finish {} {
    variable session
    variable running
    if {$running} {
        session::send $session "destroy all"
        session::send $session "delete all"
        set running 0
        hold_pins
    }
}

proc rig::outputs {} {
    variable session
    variable vdd
    variable cycle
    variable now
    set now [session::last $session time]
    set level [session::last $session "v(outp)"]
    set other [session::last $session "v(outn)"]
    if {abs($level - $other) < 0.5 * $vdd} {
        error "rig: outputs undecided in cycle $cycle ($level, $other V)"
    }
    return [expr {$level > $other ? 1 : 0}]
}

# Decision of the next cycle with the source at vid_mv
proc rig::cycle {vid_mv} {
    variable session
    variable running
    variable cycle
    variable period
    variable read_at
    variable stop_at
    variable decisions
    if {!$running} {
        start
    }
    drive $vid_mv
    set at [expr {$cycle * $period + $read_at}]
    if {$at >= $stop_at} {
        error "rig: transient of [expr {$stop_at / $period}] cycles used up"
    }
    session::send $session "stop when time = [format %.6e $at]"
    session::send $session "resume"
    incr cycle
    incr decisions
    return [outputs]
}

# Unread cycles at a new source level
# A decision after a jump of the input keeps about 7 % of the jump (rsource
# and the array over 10 ns). A jump that one cycle would leave more than
# 10 uV of is first taken through 20 ohm in place of rsource, which settles
# the plates within the reset phase, and one cycle at rsource follows.
# Runs at rsource alone took four to five cycles for the 45 to 90 mV jumps
# to codes 0, 31 and 15.
proc rig::settle {vid_mv} {
    variable session
    variable drive_mv
    if {abs($vid_mv - $drive_mv) * 0.07 > 0.01} {
        session::send $session "alter rinp 20"
        session::send $session "alter rinn 20"
        cycle $vid_mv
        session::send $session "alter rinp [need SIGNOFF_RSOURCE]"
        session::send $session "alter rinn [need SIGNOFF_RSOURCE]"
    }
    cycle $vid_mv
}

# Trip point in mV of source differential at a code, TEST as given, searched
# in the running transient to 0.05 mV and confirmed 1 mV either side.
# 0.05 mV is 1.3 % of the 3.9 mV limit and near the 0.04 mV by which the
# 100 ps step limit moves a trip point (see rig::open); 0.02 mV cost two
# decisions more a trip point.
# Every far plate is grounded while the comparator resets, and a decision
# near the trip point moves with the ones before it by up to about 0.11 mV
# on the compact extraction (rig::memory, CI run of commit 9709144).
# The first decision after a trim or test change trips up to about 1 mV off
# (code 16 to 0 at tt), so at least one cycle at the middle of the bracket is
# run and not read first (rig::settle).
proc rig::trip {at_code at_test low high} {
    set_code $at_code $at_test
    settle [expr {0.5 * ($low + $high)}]
    return [measure::trip_search rig::cycle $low $high 0.05 1.0]
}

# Trip point after four decisions of one sign less the trip point after four
# of the other, in mV, at a code whose trip point is known. Over the 90 runs
# of the CI run of commit 9709144 the figure stayed within 0.12 mV, so each
# search brackets 0.5 mV either side of the known trip point.
proc rig::memory {at_code trip_mv} {
    set_code $at_code 0
    foreach sign {1 -1} {
        for {set run 0} {$run < 4} {incr run} {
            cycle [expr {$trip_mv + 5.0 * $sign}]
        }
        lappend trips [measure::trip_search rig::cycle [expr {$trip_mv - 0.5}] [expr {$trip_mv + 0.5}] 0.05 1.0]
    }
    return [expr {[lindex $trips 0] - [lindex $trips 1]}]
}

# Trip points at code 16, code 0 and the codes given, in mV, under the
# present conditions, as a dict by code.
# Brackets after the first trip point come from it and the step. On the
# compact extraction the step is about 3.0 mV at tt and 27 C, 1.82 mV at
# ss_cold and -40 C and 4.0 mV at ff_hot and 125 C, 0.78 to 1.0 times what
# absolute temperature gives, so code 0 is searched from 0.5 to 2 times the
# reach of the guess. The centre step is about 0.8 times the mean, so 2.5 mV
# either side holds every other code. A bracket that misses costs one wider
# search, not a figure.
proc rig::code_trips {temperature codes} {
    set guess [expr {3.0 * ($temperature + 273.15) / 300.15}]
    set trips [dict create]
    dict set trips 16 [trip 16 0 -10.0 10.0]
    set before [dict get $trips 16]
    set reach [expr {16 * $guess}]
    dict set trips 0 [trip 0 0 [expr {$before - 2.0 * $reach}] [expr {$before - 0.5 * $reach}]]
    set step [expr {($before - [dict get $trips 0]) / 16.0}]
    foreach at $codes {
        if {![dict exists $trips $at]} {
            set expected [expr {$before + ($at - 16) * $step}]
            dict set trips $at [trip $at 0 [expr {$expected - 2.5}] [expr {$expected + 2.5}]]
        }
    }
    return $trips
}

# ==============================================================================
# Tester view
# ==============================================================================

proc rig::device {command args} {
    variable vid
    variable noise_sigma_mv
    variable noise_seed
    variable frames
    variable transfer
    variable code
    variable test
    switch -- $command {
        test {
            set_code $code [lindex $args 0]
        }
        trim {
            set_code [lindex $args 0] $test
        }
        settle {
            cycle $vid
        }
        votes {
            incr frames
            set decisions {}
            foreach noise [measure::gaussian [expr {$noise_seed * 1000 + $frames}] 7 $noise_sigma_mv] {
                lappend decisions [cycle [expr {$vid + $noise / $transfer}]]
            }
            return $decisions
        }
        default {
            error "rig: unknown device command $command"
        }
    }
    return ""
}

# ==============================================================================
# Noise estimate
# ==============================================================================

# Deck of the noise estimate. The front-end replica is copied from the cell
# (cells/comparator.spice, or the cell file given) by the instance names on
# the deck's replica line, with its nets renamed as its nets line says;
# front_end replaces it with other lines.
proc rig::noise_deck {deck header netlist {front_end ""} {cell ""}} {
    set source [::open [file join $::root benches comparator_noise.sp]]
    set lines [split [read $source] "\n"]
    ::close $source
    set estimate [lsearch -exact $lines "* Estimate"]
    if {$estimate < 2} {
        error "rig: comparator_noise.sp has no Estimate section"
    }
    set section [lrange $lines 1 [expr {$estimate - 2}]]

    # replica from the cell
    if {$front_end eq ""} {
        set names [lsearch -inline -regexp $section {^\* replica:}]
        set nets [lsearch -inline -regexp $section {^\* nets:}]
        if {$names eq "" || $nets eq ""} {
            error "rig: comparator_noise.sp has no replica or nets line"
        }
        set names [lrange [regexp -all -inline {\S+} $names] 2 end]
        set renames {}
        foreach pair [lrange [regexp -all -inline {\S+} $nets] 2 end] {
            if {![regexp {^([^=]+)=([^=]+)$} $pair -> from to]} {
                error "rig: net rename '$pair' in comparator_noise.sp is not FROM=TO"
            }
            dict set renames [string tolower $from] $to
        }
        if {$cell eq ""} {
            set cell [file join $::root cells comparator.spice]
        }
        set channel [::open $cell]
        set text [read $channel]
        ::close $channel

        # instance lines, continuations joined, inline comments dropped
        set devices [dict create]
        foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
            set line [string trim [regsub {\$.*$} $line ""]]
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] > 0 && [string match {[a-zA-Z]*} [lindex $fields 0]]} {
                set name [string tolower [lindex $fields 0]]
                if {[dict exists $devices $name]} {
                    error "rig: instance $name appears twice in $cell"
                }
                dict set devices $name $fields
            }
        }
        set replica {}
        foreach name $names {
            if {![dict exists $devices $name]} {
                error "rig: replica device $name is not in $cell"
            }
            set fields [dict get $devices $name]
            set renamed [lindex $fields 0]
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] < 0 && [dict exists $renames [string tolower $field]]} {
                    set field [dict get $renames [string tolower $field]]
                }
                lappend renamed $field
            }
            lappend replica [join $renamed "  "]
        }
        set front_end [join [concat $replica $section] "\n"]
    }

    set channel [::open $deck w]
    puts $channel "* comparator noise estimate"
    puts $channel ".include $header"
    if {$netlist ne ""} {
        puts $channel ".include $netlist"
    }
    puts $channel $front_end
    foreach line [lrange $lines [expr {$estimate - 1}] end] {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            puts $channel $line
        }
    }
    puts $channel ".end"
    ::close $channel
}

# Runs a noise deck and returns its noise_uv
proc rig::noise_uv {deck} {
    set log "[file rootname $deck].log"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "rig: the noise estimate failed: $message"
    }
    set channel [::open $log]
    set text [read $channel]
    ::close $channel
    if {[regexp -line {^\s*(Error|ERROR)\b.*$} $text line]} {
        error "rig: the noise estimate failed: $line"
    }
    if {![regexp -line {^\s*noise_uv\s*=\s*(\S+)\s*$} $text -> value] || ![string is double -strict $value] || $value <= 0} {
        error "rig: no noise_uv in $log"
    }
    return $value
}
