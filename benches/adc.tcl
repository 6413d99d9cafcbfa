# ------------------------------------------------------------------------------
# adc.tcl   Whole converter: trim search, then DC inputs
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester session.tcl]
source [file join $root tester tester.tcl]
source [file join $root tester measure.tcl]

namespace eval adc {
    variable session ""
    variable deck ""
    variable dvdd 1.2
    variable period 20e-9
    variable frame 200e-9
    variable first_clock 10e-9
    variable clock_index 0
    variable done_times {}
    variable limit_clocks 120
    variable test 1
    variable code 16
    variable lsb [expr {2.0 / 256}]
    variable level
    array set level {}
    variable running 0
    variable now 0.0

    # Largest time step of every transient (see adc::open)
    variable step_limit 1e-9

    # Supply ramp of each power-up
    variable ramp 10e-9

    # Inputs as positions in LSB above -1 V, so k + 0.5 is the centre of
    # code k. ADC_INPUTS replaces the table for the sweep outside CI.
    variable positions {1.5 254.5 36.5 219.5 91.5 164.5 127.5 128.5}
    if {[info exists ::env(ADC_INPUTS)] && $::env(ADC_INPUTS) ne ""} {
        set positions $::env(ADC_INPUTS)
    }
    foreach position $positions {
        if {![string is double -strict $position] || $position <= 0 || $position >= 256} {
            error "adc: input position '$position' is not a number of LSB inside 0 to 256"
        }
    }

    # Inputs converted in the search's session; the rest go to a second
    # session that runs beside it
    variable split [expr {([llength $positions] + 1) / 2}]
}

proc adc::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "adc: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc adc::open {} {
    variable session
    variable deck
    set folder [need SIGNOFF_DIR]
    set deck [file join $folder adc_session.sp]
    set channel [::open $deck w]
    puts $channel "* whole converter at $::env(SIGNOFF_CORNER)"
    puts $channel ".include [need SIGNOFF_HEADER]"
    puts $channel ".include [need SIGNOFF_NETLIST]"
    puts $channel ".include [file join $::root cells gyrtrimsar.spice]"
    puts $channel ".include [file join $::root benches adc_fixture.sp]"
    # The search once ran at reltol 1e-3, and a mismatch sample at tt then
    # stopped with 'timestep too small' (at xbclk.net1, and at vinn in an
    # earlier run), so the whole session runs at 1e-4.
    # Solver and step limit, bench adc at tt, one signoff sim run each, CPU
    # of the bench beside other runs on the machine:
    #   default solver, 1 ns limit: codes 0 255 35 219 91 164 127 128,
    #   74.517 uW, 1632 s; 25982 time points accepted and 9480 rejected,
    #   3.9 iterations a point
    #   KLU, 1 ns: the same codes, 74.517 uW, charges within 0.01 %, 1472 s
    #   default solver, 2 ns: the first 24 clocks at the rate of 1 ns, then
    #   stopped; the edges set the step, not the limit
    #   KLU, 1 ns, search from the power-up below: the same codes,
    #   74.515 uW, 1448 s
    #   trtol 14 in place of 7, power-up: the same codes, 74.795 uW (DVDD
    #   charge 1.3 % up), 1381 s, 20058 points accepted; not kept, because
    #   it moves the power and still misses 720 s by far
    # The first three runs started the search from an operating point. KLU
    # then stopped at ss_cold with 'timestep too small' at vref during the
    # conversions (643 ns), where the default solver ran through (codes 0
    # 254 36 219 91 164 127 128, 57.08 uW, 1872 s), so the default solver
    # stays.
    # Integration method, default solver and 1 ns limit:
    #   profile deck of the converter in batch, tt, 430 ns from power-up:
    #   gear 22682 iterations, 4210 time points accepted and 1645 rejected,
    #   513 s of analysis; trap 16218 iterations, 2994 and 1056, 324 s
    #   trap, bench adc at tt with the conversions in two sessions: the
    #   codes of the CI run of commit af04839 with gear (1 255 36 219 91 164
    #   127 128),
    #   105.820 uW against 105.307 uW, 2064 s against 3102 s, 23 minutes
    #   of wall time
    #   the same at ss_cold, where it ran through: the codes of gear (1 254
    #   36 219 91 164 127 128), 80.342 uW against 80.033 uW, 2471 s against
    #   3346 s, 26 minutes
    puts $channel ".options method=trap reltol=1e-4 rshunt=1e12"
    puts $channel ".end"
    close $channel
    set session [start [file join $folder adc_session.log]]
}

# A session on the deck, with the figures' vectors saved
# The supply currents are saved from the start, because at tt the
# conversions continue the search's transient.
proc adc::start {log} {
    variable deck
    set handle [session::open $deck $log]
    session::send $handle "save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) i(vavdd) i(vdvdd) i(vvref) i(vvcm)"
    return $handle
}

# Supplies, references and control pins as constants, between transients
proc adc::conditions {temperature avdd dvdd_level} {
    variable session
    variable dvdd
    set dvdd $dvdd_level
    session::send $session "option temp=$temperature"
    pin vavdd $avdd
    pin vdvdd $dvdd_level
    pin vbench $dvdd_level
    pin vstart $dvdd_level
    pin vvref [need SIGNOFF_VREF]
    pin vvcm [need SIGNOFF_VCM]
    session::send $session "alter vclk pulse = \[ 0 $dvdd_level 10n 100p 100p 9.9n 20n \]"
    session::send $session "alter @vreset\[pwl\] = \[ 0 $dvdd_level 25n $dvdd_level 25.1n 0 \]"
    levels
}

proc adc::levels {} {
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
# ideal step. Between transients it is a constant. A pin that keeps its
# level is left alone while running, so that a second call at the same
# time point can't cut short the ramp of the first.
proc adc::pin {source value} {
    variable session
    variable level
    variable running
    variable now
    if {$running && [info exists level($source)] && $level($source) == $value} {
        return
    }
    if {$running && [info exists level($source)]} {
        set begin [expr {$now + 0.1e-9}]
        set points [list 0 $level($source) [format %.6e $begin] $level($source) [format %.6e [expr {$begin + 0.1e-9}]] $value]
    } else {
        set points [list 0 $value]
    }
    session::send $session "alter @$source\[pwl\] = \[ $points \]"
    set level($source) $value
}

proc adc::hold_pins {} {
    variable level
    variable running
    set running 0
    foreach source [array names level] {
        pin $source $level($source)
    }
}

# Power-up from zero with uic, so that no operating point is needed
# Every supply, reference and pin rises with the supplies over the ramp,
# RESET is held until 25 ns and the first frame is thrown away. The inputs
# are set by the caller when it gives none.
proc adc::power_up {{vinp ""} {vinn ""}} {
    variable session
    variable level
    variable ramp
    variable dvdd
    set up [format %.4e $ramp]
    foreach source [array names level] {
        session::send $session "alter @$source\[pwl\] = \[ 0 0 $up $level($source) \]"
    }
    session::send $session "alter @vreset\[pwl\] = \[ 0 0 $up $dvdd 25n $dvdd 25.1n 0 \]"
    if {$vinp ne ""} {
        session::send $session "alter @vinp\[pwl\] = \[ 0 0 $up $vinp \]"
        session::send $session "alter @vinn\[pwl\] = \[ 0 0 $up $vinn \]"
    }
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

# End of the search's transient: the search, then at tt the first frame
# after it and the frames of this session's conversions
proc adc::stop_time {} {
    variable limit_clocks
    variable period
    variable frame
    variable split
    return [expr {$limit_clocks * $period + ($split + 1) * $frame + 40e-9}]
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
    variable step_limit
    for {set count 0} {$count < 16} {incr count} {
        incr clock_index
        if {$clock_index > $limit_clocks} {
            error "adc: no DONE within $limit_clocks clocks"
        }
        set at [expr {$first_clock + ($clock_index - 1) * $period + 0.5 * $period}]
        session::send $session "stop when time = [format %.5e $at]"
        if {$clock_index == 1} {
            power_up [expr {$::env(SIGNOFF_VCM) + 0.5}] [expr {$::env(SIGNOFF_VCM) - 0.5}]
            session::send $session "tran 1n [format %.5e [stop_time]] 0 [format %.4e $step_limit] uic"
            set adc::running 1
        } else {
            session::send $session "resume"
        }
        set adc::now [session::last $session time]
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

# ==============================================================================
# Conversions
# ==============================================================================

# Power-up from zero at the run's temperature and supplies, with the code
# found on the trim pins and TEST low. The pin procedures act on
# adc::session, so it names the given session until the power-up is set.
proc adc::restart {handle temperature avdd dvdd_level} {
    variable session
    variable level
    variable test
    variable dvdd
    set kept $session
    set session $handle
    hold_pins
    set test 0
    set dvdd $dvdd_level
    session::send $session "option temp=$temperature"
    foreach {source value} [list vavdd $avdd vdvdd $dvdd_level vbench $dvdd_level vstart $dvdd_level] {
        set level($source) $value
    }
    levels
    session::send $session "alter vclk pulse = \[ 0 $dvdd_level 10n 100p 100p 9.9n 20n \]"
    power_up
    set session $kept
}

# Input sources of one session
# The first input holds from first_to, after the points given, and every
# later one changes 2 ns before the frame that samples it.
proc adc::inputs {handle positions start pointsp pointsn first_to} {
    variable frame
    variable lsb
    set vcm [need SIGNOFF_VCM]
    set index 0
    foreach position $positions {
        set vid [expr {-1.0 + $position * $lsb}]
        set vp [expr {$vcm + 0.5 * $vid}]
        set vn [expr {$vcm - 0.5 * $vid}]
        if {$index == 0} {
            lappend pointsp [format %.5e $first_to] $vp
            lappend pointsn [format %.5e $first_to] $vn
        } else {
            set change [expr {$start + $index * $frame - 2e-9}]
            lappend pointsp [format %.5e $change] $previous_p [format %.5e [expr {$change + 0.2e-9}]] $vp
            lappend pointsn [format %.5e $change] $previous_n [format %.5e [expr {$change + 0.2e-9}]] $vn
        }
        set previous_p $vp
        set previous_n $vn
        incr index
    }
    session::send $handle "alter @vinp\[pwl\] = \[ $pointsp \]"
    session::send $handle "alter @vinn\[pwl\] = \[ $pointsn \]"
}

# Codes, DONE pulses and supply charges of count frames from start
proc adc::frames {handle name start count} {
    variable frame
    variable dvdd
    set codes {}
    set dones 0
    for {set index 1} {$index <= $count} {incr index} {
        set at [expr {$start + $index * $frame + 10e-9}]
        set levels {}
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend levels [session::measure $handle "c${index}b$bit" "find v(code$bit) at=[format %.5e $at]"]
        }
        lappend codes [measure::code_of $levels [expr {0.5 * $dvdd}]]
        if {[session::measure $handle "d$index" "find v(done) at=[format %.5e $at]"] > 0.5 * $dvdd} {
            incr dones
        }
    }

    # DONE pulses over the window, each frame's own and no other
    # The count runs from 10 ns before the window, since the first frame's
    # DONE rises on the edge that closes it.
    set window_to [expr {$start + $count * $frame}]
    set half [format %.4f [expr {0.5 * $dvdd}]]
    set edges_from [format %.5e [expr {$start + 10e-9}]]
    set edges_to [format %.5e [expr {$window_to + 20e-9}]]
    set rises 0
    for {set edge 1} {$edge <= $count + 1} {incr edge} {
        if {[catch {session::measure $handle "done_rise$edge" "when v(done)=$half rise=$edge from=$edges_from to=$edges_to"}]} {
            break
        }
        set rises $edge
    }
    if {$dones != $count || $rises != $count} {
        error "adc: in the $name session DONE was high after $dones of $count frames and rose $rises times"
    }

    # Supply charges
    # ngspice gives a source's current flowing into its + node, so a drawn
    # charge is the negative integral.
    set charges [dict create]
    foreach source {vavdd vdvdd vvref vvcm} {
        set charge [session::measure $handle q_$source "integ i($source) from=[format %.5e $start] to=[format %.5e $window_to]"]
        dict set charges $source [expr {-$charge}]
    }

    # Time points, for the record
    set statistics {}
    foreach line [session::send $handle "rusage tranpoints accept rejected traniter"] {
        if {[regexp {^\s*(.+?)\s*=\s*(\S+)\s*$} $line -> label value]} {
            lappend statistics "$label $value"
        }
    }
    return [dict create codes $codes rises $rises charges $charges statistics $statistics]
}

# Power of one set of supply charges over seconds
# AVDD, DVDD and VREF must draw.
proc adc::power {charges seconds} {
    set pins {}
    foreach {source volts draws} [list vavdd [need SIGNOFF_VDD] 1 vdvdd [need SIGNOFF_DVDD] 1 \
        vvref [need SIGNOFF_VREF] 1 vvcm [need SIGNOFF_VCM] 0] {
        lappend pins [list $volts [dict get $charges $source] $draws]
    }
    return [measure::power_uw $pins $seconds]
}

# CPU seconds of this bench, its ngspice sessions and the model runs, read
# after every one has been closed and waited for
proc adc::cpu_seconds {} {
    set channel [::open /proc/self/stat]
    set fields [split [lindex [split [read $channel] ")"] end]]
    close $channel
    set ticks 0
    foreach index {12 13 14 15} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

# Line of a child's log that tells why it stopped
proc adc::failure {log} {
    if {![file readable $log]} {
        return "no log at $log"
    }
    set channel [::open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(.+)\n\s+while executing} $text -> line]} {
        return $line
    }
    set lines [split [string trim $text] "\n"]
    return [expr {[llength $lines] ? [lindex $lines end] : "an empty log"}]
}

set folder [adc::need SIGNOFF_DIR]
set model_folder [file join $folder model]
set model_results [file join $model_folder model_results.txt]

# ==============================================================================
# Model runs, in a child process (tclsh benches/adc.tcl model)
# ==============================================================================

# The model takes this corner's and sample's parameters from block runs of
# its own, as bench model does, and makes its own trim search at 27 C and
# 1.2 V before converting the inputs. None of it needs the sessions, so it
# runs beside them in a folder of its own. rig::open writes its deck into
# SIGNOFF_DIR, so the child points it at that folder.
if {[lindex $argv 0] eq "model"} {
    set env(SIGNOFF_DIR) $model_folder
    source [file join $::root benches model_blocks.tcl]
    set sample [expr {$env(SIGNOFF_SEED) eq "" ? 1 : $env(SIGNOFF_SEED)}]
    set model_seed [expr {1000 * $sample + 6}]
    set model_params [dict get [blocks::model_params $model_folder 0 $model_seed] params]
    set model_inputs {}
    foreach position $adc::positions {
        lappend model_inputs [expr {-1.0 + $position * $adc::lsb}]
    }
    set model_run [model::dc_codes $model_params $model_inputs [adc::need SIGNOFF_VCM] $model_folder "" verilator $model_seed]
    set channel [open $model_results w]
    foreach key {trim_code codes late} {
        puts $channel [list $key [dict get $model_run $key]]
    }
    close $channel
    exit 0
}

# The bench waits for the child at the end, so that its CPU counts in cpu_s
file mkdir $model_folder
file delete $model_results
set model_log [file join $model_folder model.log]
set model_child [open |[list [info nameofexecutable] [file join $::root benches adc.tcl] model > $model_log 2>@1] w]

adc::open

# ==============================================================================
# Trim search in test mode at 27 C and 1.2 V
# ==============================================================================

adc::conditions 27 1.2 1.2
set runfile [file join $folder trim_run.txt]
set adc::test 1
adc::levels
tester::trim adc::device $runfile
set adc::code [tester::read_run $runfile]

# ==============================================================================
# Conversions at the run's temperature and supply
# ==============================================================================

# No transient of this bench starts from an operating point, because one
# of the bistable logic and latches failed with a mismatch sample ('Transient
# op failed, timestep too small', after gmin and source stepping). Each
# powers up from zero with uic instead.
# The inputs are split between two sessions that run at the same time. The
# first half is converted in the search's session. At tt the run's
# temperature and supplies are the search's, so there the conversions
# continue the search's transient: the tester has already brought TEST low
# with the code held, the frame in which TEST fell is thrown away and the
# next ones convert. option temp acts from the next analysis on, so at any
# other corner the conversions are a second power-up at the run's
# temperature and supplies, with the code on the trim pins and the sample's
# mismatch kept within the session.
# The second half is converted in a second session on the same deck, which
# powers up in the same way and throws away its first frame. Both processes
# draw the same mismatch sample from the deck's seed. With the kit's
# mismatch models, a 40 ns power-up in two processes at once gave all 6857
# vectors the same values to the ten printed digits at each of 190 time
# points, while another seed moved 3158 of them at 40 ns, by up to 53 mV.
# Every input after the first changes 2 ns before the frame that samples
# it. Each code is read while DONE is high after its frame.
# At reltol=1e-3 with the 1 ns step limit, the floating top plates lose
# charge over a frame and codes came out up to 3 LSB off (adc at tt), which
# is one more reason that the conversions run at 1e-4.
set temperature [adc::need SIGNOFF_TEMP]
set vdd [adc::need SIGNOFF_VDD]
set dvdd [adc::need SIGNOFF_DVDD]
set vcm [adc::need SIGNOFF_VCM]
set continued [expr {$temperature == 27 && $vdd == 1.2 && $dvdd == 1.2}]
set first_positions [lrange $adc::positions 0 [expr {$adc::split - 1}]]
set second_positions [lrange $adc::positions $adc::split end]
set first_session $adc::session
set power_up_start [lindex $adc::done_times 0]

# First session
if {$continued} {
    set first_start [expr {[lindex $adc::done_times end] + $adc::frame}]
    set first_at [expr {$adc::now + 0.1e-9}]
    set up [format %.4e $adc::ramp]
    set pointsp [list 0 0 $up [expr {$vcm + 0.5}] [format %.5e $first_at] [expr {$vcm + 0.5}]]
    set pointsn [list 0 0 $up [expr {$vcm - 0.5}] [format %.5e $first_at] [expr {$vcm - 0.5}]]
    adc::inputs $first_session $first_positions $first_start $pointsp $pointsn [expr {$first_at + 0.2e-9}]
} else {
    session::send $first_session "delete all"
    session::send $first_session "destroy all"
    set first_start $power_up_start
    adc::restart $first_session $temperature $vdd $dvdd
    adc::inputs $first_session $first_positions $first_start {0 0} {0 0} $adc::ramp
}
set first_stop [expr {$first_start + [llength $first_positions] * $adc::frame + 20e-9}]

# Second session, started without waiting for its transient
if {[llength $second_positions]} {
    set second_session [adc::start [file join $folder adc_second.log]]
    adc::restart $second_session $temperature $vdd $dvdd
    adc::inputs $second_session $second_positions $power_up_start {0 0} {0 0} $adc::ramp
    set second_stop [expr {$power_up_start + [llength $second_positions] * $adc::frame + 20e-9}]
    puts [dict get $second_session channel] "tran 1n [format %.5e $second_stop] 0 [format %.4e $adc::step_limit] uic"
}

if {$continued} {
    session::send $first_session "stop when time = [format %.5e $first_stop]"
    session::send $first_session "resume"
} else {
    session::send $first_session "tran 1n [format %.5e $first_stop] 0 [format %.4e $adc::step_limit] uic"
}

# The second transient's output is read, with its error checks, by the
# first command after it
if {[llength $second_positions]} {
    if {[catch {session::send $second_session "echo second session converted"} message]} {
        error "adc: second session: $message"
    }
}

# Codes, DONE pulses and supply charges over both sessions' frames
set runs [list [adc::frames $first_session first $first_start [llength $first_positions]]]
session::close $first_session
if {[llength $second_positions]} {
    lappend runs [adc::frames $second_session second $power_up_start [llength $second_positions]]
    session::close $second_session
}
set codes {}
set rises 0
set charges [dict create vavdd 0.0 vdvdd 0.0 vvref 0.0 vvcm 0.0]
foreach run $runs {
    lappend codes {*}[dict get $run codes]
    incr rises [dict get $run rises]
    dict for {source charge} [dict get $run charges] {
        dict set charges $source [expr {[dict get $charges $source] + $charge}]
    }
}
set ideals {}
foreach position $adc::positions {
    lappend ideals [expr {int(floor($position))}]
}
set power [adc::power $charges [expr {[llength $codes] * $adc::frame}]]

# ==============================================================================
# Model results
# ==============================================================================

if {[catch {close $model_child} message]} {
    error "adc: the model runs failed: [adc::failure $model_log] (see $model_log)"
}
if {![file readable $model_results]} {
    error "adc: the model runs left no results: [adc::failure $model_log] (see $model_log)"
}
set channel [open $model_results]
set model_run [read $channel]
close $channel
foreach key {trim_code codes late} {
    if {[catch {dict exists $model_run $key} found] || !$found} {
        error "adc: the model's results hold no $key (see $model_results)"
    }
}
set model_codes [dict get $model_run codes]
if {[llength $model_codes] != [llength $codes]} {
    error "adc: the model gave [llength $model_codes] codes for [llength $codes] inputs"
}
foreach value [list [dict get $model_run trim_code] [dict get $model_run late] {*}$model_codes] {
    if {![string is integer -strict $value]} {
        error "adc: the model's results hold '$value' where a whole number belongs"
    }
}
set model_diff 0
foreach code $codes model_code $model_codes {
    set model_diff [expr {max($model_diff, abs($code - $model_code))}]
}
set cpu [adc::cpu_seconds]

# ==============================================================================
# Report
# ==============================================================================

puts "* input (LSB)  ideal  code  error  model"
foreach position $adc::positions ideal $ideals code $codes model_code $model_codes {
    puts [format "*    %7.2f   %4d  %4d  %+d     %4d" $position $ideal $code [expr {$code - $ideal}] $model_code]
}
set how [expr {$continued ? "continue the search's transient" : "power up again from zero with uic"}]
puts "* conversions [join $first_positions { }] $how in the first session"
if {[llength $second_positions]} {
    puts "* conversions [join $second_positions { }] power up from zero with uic in a second session beside it"
}
foreach run $runs name [lrange {first second} 0 [llength $runs]-1] {
    set seconds [expr {[llength [dict get $run codes]] * $adc::frame}]
    puts [format "* %s session: %s; %.3f uW" $name [join [dict get $run statistics] {, }] [adc::power [dict get $run charges] $seconds]]
}
puts [format "trim_code = %d" $adc::code]
puts [format "done_pulses = %d" $rises]
puts [format "code_error_lsb = %d" [measure::code_error $codes $ideals]]
puts [format "power_uw = %.3f" $power]
set channel [open $model_log]
foreach line [split [read $channel] "\n"] {
    if {[string match "\\**" $line]} {
        puts $line
    }
}
close $channel
puts "* the model ran with parameters from block runs at this corner and sample (model/model.params)"
puts [format "model_trim_code = %d" [dict get $model_run trim_code]]
puts [format "model_late_decisions = %d" [dict get $model_run late]]
puts [format "model_code_diff = %d" $model_diff]
foreach source {vavdd vdvdd vvref vvcm} {
    puts [format "charge_%s_pc = %.4f" [string range $source 1 end] [expr {1e12 * [dict get $charges $source]}]]
}
puts [format "cpu_s = %.1f" $cpu]
