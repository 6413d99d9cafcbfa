# ------------------------------------------------------------------------------
# adc.tcl   Whole converter: trim search, then eight DC inputs
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester session.tcl]
source [file join $root tester tester.tcl]
source [file join $root tester measure.tcl]

namespace eval adc {
    variable session ""
    variable dvdd 1.2
    variable period 20e-9
    variable frame 200e-9
    variable first_clock 10e-9
    variable clock_index 0
    variable done_times {}
    variable limit_clocks 120
    variable test 1
    variable code 16
    # input k of the table, in order
    variable inputs {1 254 36 219 91 164 127 128}
    variable lsb [expr {2.0 / 256}]
}

proc adc::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "adc: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc adc::open {} {
    variable session
    set folder [need SIGNOFF_DIR]
    set deck [file join $folder adc_session.sp]
    set channel [::open $deck w]
    puts $channel "* whole converter at $::env(SIGNOFF_CORNER)"
    puts $channel ".include [need SIGNOFF_HEADER]"
    puts $channel ".include [need SIGNOFF_NETLIST]"
    puts $channel ".include [file join $::root cells gyrtrimsar.spice]"
    puts $channel ".include [file join $::root benches adc_fixture.sp]"
    puts $channel ".options method=gear reltol=1e-3 rshunt=1e12"
    puts $channel ".end"
    close $channel
    set session [session::open $deck [file join $folder adc_session.log]]
    session::send $session "save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)"
}

proc adc::conditions {temperature avdd dvdd_level} {
    variable session
    variable dvdd
    set dvdd $dvdd_level
    session::send $session "option temp=$temperature"
    session::send $session "alter vavdd dc=$avdd"
    session::send $session "alter vdvdd dc=$dvdd_level"
    session::send $session "alter vbench dc=$dvdd_level"
    session::send $session "alter vstart dc=$dvdd_level"
    session::send $session "alter vclk pulse = \[ 0 $dvdd_level 10n 100p 100p 9.9n 20n \]"
    session::send $session "alter @vreset\[pwl\] = \[ 0 $dvdd_level 25n $dvdd_level 25.1n 0 \]"
    levels
}

proc adc::levels {} {
    variable session
    variable dvdd
    variable code
    variable test
    for {set bit 0} {$bit < 5} {incr bit} {
        session::send $session "alter vtrim$bit dc=[expr {($code >> $bit) & 1 ? $dvdd : 0}]"
    }
    session::send $session "alter vtest dc=[expr {$test ? $dvdd : 0}]"
}

proc adc::code_now {} {
    variable session
    variable dvdd
    set levels {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend levels [session::last $session "v(code$bit)"]
    }
    return [measure::code_of $levels [expr {0.5 * $dvdd}]]
}

# Run clock by clock until DONE is high in the middle of a clock.
# The stop falls 10 ns after a rising edge, ahead of the first decision.
proc adc::next_done {} {
    variable session
    variable clock_index
    variable first_clock
    variable period
    variable limit_clocks
    variable done_times
    variable dvdd
    for {set count 0} {$count < 16} {incr count} {
        incr clock_index
        if {$clock_index > $limit_clocks} {
            error "adc: no DONE within $limit_clocks clocks"
        }
        set at [expr {$first_clock + ($clock_index - 1) * $period + 0.5 * $period}]
        session::send $session "stop when time = [format %.5e $at]"
        if {$clock_index == 1} {
            session::send $session "tran 1n [format %.5e [expr {$limit_clocks * $period}]]"
        } else {
            session::send $session "resume"
        }
        if {[session::last $session "v(done)"] > 0.5 * $dvdd} {
            lappend done_times [expr {$at - 0.5 * $period}]
            return [code_now]
        }
    }
    error "adc: no DONE within 16 clocks"
}

# The tester's view of the converter in test mode
proc adc::device {command args} {
    variable code
    variable test
    switch -- $command {
        test   { set test [lindex $args 0]; levels }
        trim   { set code [lindex $args 0]; levels }
        settle { next_done }
        votes  {
            set result [next_done]
            set votes {}
            for {set bit 7} {$bit >= 1} {incr bit -1} {
                lappend votes [expr {($result >> $bit) & 1}]
            }
            return $votes
        }
        default { error "adc: unknown device command $command" }
    }
    return ""
}

proc adc::cpu_seconds {} {
    variable session
    set total 0.0
    foreach process [pid [dict get $session channel]] {
        set channel [::open /proc/$process/stat]
        set fields [split [lindex [split [read $channel] ")"] end]]
        close $channel
        set total [expr {$total + ([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
    }
    return $total
}

set folder [adc::need SIGNOFF_DIR]
adc::open

# Trim search in test mode at 27 C and 1.2 V
adc::conditions 27 1.2 1.2
set runfile [file join $folder trim_run.txt]
set adc::test 1
adc::levels
tester::trim adc::device $runfile
set adc::code [tester::read_run $runfile]
set search_done [lindex $adc::done_times 0]
session::send $adc::session "delete all"
session::send $adc::session "destroy all"

# Conversions at the run's temperature and supply
# The frame after reset is thrown away, because the comparator's first
# decision after the operating point trips a few mV off. The first input is
# on from the start and sampled in the second frame; every later input
# changes 2 ns before the frame that samples it. Each code is read while
# DONE is high after its frame.
# At reltol=1e-3 with the 1 ns step limit, the floating top plates lose
# charge over a frame and codes came out up to 3 LSB off (adc at tt), so the
# conversions run at 1e-4. The search holds the top plates at VCM and stays
# at 1e-3.
session::send $adc::session "option reltol=1e-4"
set adc::test 0
adc::conditions [adc::need SIGNOFF_TEMP] [adc::need SIGNOFF_VDD] [adc::need SIGNOFF_DVDD]
set vcm [adc::need SIGNOFF_VCM]
set start_1 $search_done
set index 0
foreach k $adc::inputs {
    set vid [expr {-1.0 + ($k + 0.5) * $adc::lsb}]
    set vp [expr {$vcm + 0.5 * $vid}]
    set vn [expr {$vcm - 0.5 * $vid}]
    set change [expr {$start_1 + $index * $adc::frame - 2e-9}]
    if {$index == 0} {
        set pointsp [list 0 $vp]
        set pointsn [list 0 $vn]
    } else {
        lappend pointsp [format %.5e $change] $previous_p [format %.5e [expr {$change + 0.2e-9}]] $vp
        lappend pointsn [format %.5e $change] $previous_n [format %.5e [expr {$change + 0.2e-9}]] $vn
    }
    set previous_p $vp
    set previous_n $vn
    incr index
}
session::send $adc::session "alter @vinp\[pwl\] = \[ $pointsp \]"
session::send $adc::session "alter @vinn\[pwl\] = \[ $pointsn \]"
set window_from $start_1
set window_to [expr {$start_1 + 8 * $adc::frame}]
set stop [expr {$window_to + 20e-9}]
session::send $adc::session "save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) i(vavdd) i(vdvdd) i(vvref) i(vvcm)"
session::send $adc::session "tran 1n [format %.5e $stop]"

set codes {}
set dones 0
for {set frame 1} {$frame <= 8} {incr frame} {
    set at [expr {$start_1 + $frame * $adc::frame + 10e-9}]
    set levels {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend levels [session::measure $adc::session "c${frame}b$bit" "find v(code$bit) at=[format %.5e $at]"]
    }
    lappend codes [measure::code_of $levels [expr {0.5 * $adc::dvdd}]]
    if {[session::measure $adc::session "d$frame" "find v(done) at=[format %.5e $at]"] > 0.5 * $adc::dvdd} {
        incr dones
    }
}

# Supply charge over the eight frames
set pins {}
foreach {source volts} [list vavdd [adc::need SIGNOFF_VDD] vdvdd [adc::need SIGNOFF_DVDD] vvref [adc::need SIGNOFF_VREF] vvcm $vcm] {
    set charge [session::measure $adc::session q_$source "integ i($source) from=[format %.5e $window_from] to=[format %.5e $window_to]"]
    lappend pins [list $volts [expr {-$charge}]]
    set charges($source) [expr {-$charge}]
}
set power [measure::power_uw $pins [expr {$window_to - $window_from}]]
set cpu [adc::cpu_seconds]
session::close $adc::session

# Report
puts "* input  ideal  code  error"
foreach k $adc::inputs code $codes {
    puts [format "*  %4d   %4d  %4d  %+d" $k $k $code [expr {$code - $k}]]
}
puts [format "trim_code = %d" $adc::code]
puts [format "done_pulses = %d" $dones]
puts [format "code_error_lsb = %d" [measure::code_error $codes $adc::inputs]]
puts [format "power_uw = %.3f" $power]
foreach source {vavdd vdvdd vvref vvcm} {
    puts [format "charge_%s_pc = %.4f" [string range $source 1 end] [expr {1e12 * $charges($source)}]]
}
puts [format "cpu_s = %.1f" $cpu]
