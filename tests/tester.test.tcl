# ------------------------------------------------------------------------------
# tester.test.tcl   Trim search, run file and bench figures
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root tester tester.tcl]
source [file join $root tester measure.tcl]

# Behavioural comparator
# Trip point in mV at code c: offset + step (c - 16); test mode lowers it by
# half a step. Votes are noise-free.
namespace eval model {
    variable offset 0.0
    variable step 2.4
    variable code 16
    variable test 0
    variable calls 0
}

proc model::trip {code test} {
    variable offset
    variable step
    return [expr {$offset + $step * ($code - 16) - ($test ? 0.5 * $step : 0.0)}]
}

proc model::device {command args} {
    variable code
    variable test
    variable calls
    switch -- $command {
        test   { set test [lindex $args 0] }
        trim   { set code [lindex $args 0] }
        settle { }
        votes  {
            incr calls
            set decision [expr {[trip $code $test] < 0.0 ? 1 : 0}]
            return [lrepeat 7 $decision]
        }
        default { error "model: unknown command $command" }
    }
    return ""
}

proc model::run {offset {runfile ""}} {
    set model::offset $offset
    set model::calls 0
    if {$runfile eq ""} {
        set runfile [file join [temporary] run.txt]
    }
    file delete $runfile
    return [tester::trim model::device $runfile]
}

proc temporary {} {
    set folder [file join $::root build tests tester]
    file mkdir $folder
    return $folder
}

# Search cancels known offsets
foreach offset {-21.7 -9.3 -1.1 0.0 0.4 5.55 17.9 33.0} {
    harness::case "search cancels $offset mV" {
        set code [model::run $offset]
        set residual [model::trip $code 0]
        harness::expect {abs($residual) <= 0.5 * $model::step + 1e-9} "code $code leaves $residual mV"
        harness::expect {$model::calls == 5} "$model::calls search steps"
        harness::expect {$model::test == 0} "TEST left high"
    }
}

# Offset 0.1 mV inside a step boundary
# The boundary between codes 18 and 19 lies where trip(18) = -trip(19).
foreach side {-0.1 0.1} {
    harness::case "boundary case, $side mV inside" {
        set boundary [expr {-$model::step * 2.5}]
        set offset [expr {$boundary + $side}]
        set code [model::run $offset]
        set expected [expr {$side < 0 ? 19 : 18}]
        harness::expect {$code == $expected} "code $code, nearest is $expected"
    }
}

# Offsets beyond the range end at the rails
harness::case "search saturates high" {
    harness::expect {[model::run -80.0] == 31} "not code 31"
}
harness::case "search saturates low" {
    harness::expect {[model::run 80.0] == 0} "not code 0"
}

# Majority of seven
harness::case "majority of mixed votes" {
    set pattern {1 0 1 1 0 0 1}
    proc mixed {command args} {
        if {$command eq "votes"} { return $::pattern }
        return ""
    }
    lassign [tester::search mixed] code record
    harness::expect {$code == 31} "four of seven ones gave $code"
    set pattern {0 1 0 0 1 1 0}
    lassign [tester::search mixed] code record
    harness::expect {$code == 0} "three of seven ones gave $code"
}

harness::case "wrong vote count fails" {
    proc short {command args} {
        if {$command eq "votes"} { return {1 1 1 1 1 1} }
        return ""
    }
    harness::rejects "*expected 7 votes*" { tester::search short }
}

# Trim codes
harness::case "codes outside 0 to 31 are refused" {
    foreach code {-1 32 40 x 3.5 ""} {
        harness::rejects "*outside 0 to 31*" [list tester::check_code $code]
    }
    harness::expect {[tester::check_code 0] == 0 && [tester::check_code 31] == 31} "end codes refused"
}

# Run files
harness::case "run file round trip" {
    set runfile [file join [temporary] round.txt]
    set code [model::run 7.3 $runfile]
    harness::expect {[tester::read_run $runfile] == $code} "read back differs"
    harness::expect {![file exists $runfile.partial]} "partial file left behind"
}

harness::case "missing run file" {
    harness::rejects "*no trim run file*" { tester::read_run [file join [temporary] absent.txt] }
}

harness::case "an existing run file is never written over" {
    set runfile [file join [temporary] kept.txt]
    set code [model::run -9.3 $runfile]
    set channel [open $runfile]
    set before [read $channel]
    close $channel
    set model::offset 17.9
    harness::rejects "*exists already*" [list tester::trim model::device $runfile]
    harness::rejects "*exists already*" [list tester::write_run $runfile 3 {}]
    set channel [open $runfile]
    set after [read $channel]
    close $channel
    harness::expect {$before eq $after} "run file changed"
    harness::expect {[tester::read_run $runfile] == $code} "code changed"
}

harness::case "an interrupted search leaves its steps and no run file" {
    set runfile [file join [temporary] interrupted.txt]
    file delete $runfile $runfile.partial
    set ::votes_left 3
    proc failing {command args} {
        if {$command eq "votes"} {
            if {[incr ::votes_left -1] < 0} { error "device lost" }
            return {1 1 1 1 1 1 1}
        }
        return ""
    }
    harness::rejects "device lost" [list tester::trim failing $runfile]
    harness::expect {![file exists $runfile]} "run file written"
    set channel [open $runfile.partial]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    harness::expect {[llength $lines] == 5} "partial file has [llength $lines] lines"
    harness::expect {[lindex $lines 3] eq "step 2 trial 28 votes 1111111 keep 1"} "third step reads '[lindex $lines 3]'"
    harness::expect {[string match "stopped: device lost" [lindex $lines end]]} "no stop line"
}

harness::case "a run file with a code outside 0 to 31 is not written" {
    harness::rejects "*outside 0 to 31*" [list tester::write_run [file join [temporary] wide.txt] 32 {}]
    harness::expect {![file exists [file join [temporary] wide.txt]]} "file written"
}

# Garbled run files
# Each garbled text is signed again, unless the case is the signature
# itself, so that the check under test is the one that must catch it.
proc garble {name from to {sign 1}} {
    set runfile [file join [temporary] source.txt]
    model::run 7.3 $runfile
    set channel [open $runfile]
    set text [read $channel]
    close $channel
    set text [regsub -- $from $text $to]
    if {$sign} {
        regsub {check [0-9a-f]{8}\nend\n$} $text {} body
        set text "${body}check [tester::checksum $body]\nend\n"
    }
    set garbled [file join [temporary] $name.txt]
    set channel [open $garbled w]
    puts -nonewline $channel $text
    close $channel
    return $garbled
}

# Offset 7.3 mV with the model's 2.4 mV step: the steps keep 0, 1, 1, 0, 1
# and the code is 13.
harness::case "garble source reads as expected" {
    set runfile [garble plain {^$} {}]
    harness::expect {[tester::read_run $runfile] == 13} "code is not 13"
}

foreach {name from to sign message} {
    header    {^gyrtrimsar trim run 1}        {gyrtrimsar trim run 2}        1 "*first line is not*"
    truncated {end\n$}                        {}                             0 "*check line*"
    unsigned  {check [0-9a-f]{8}}             {check 0badc0de}               0 "*check line*"
    empty     {(?s).*}                        {}                             0 "*check line*"
    code      {code 13}                       {code 12}                      1 "*code '12' does not match*"
    range     {code 13}                       {code 45}                      1 "*code '45' does not match*"
    vote      {votes 0000000 keep 0}          {votes 1111111 keep 0}         1 "*keep disagrees*"
    keep      {votes 1111111 keep 1}          {votes 1111111 keep 0}         1 "*keep disagrees*"
    junk      {\ncode}                        "\nnoise here\ncode"           1 "*unreadable line*"
    order     {step 4 trial 16}               {step 3 trial 16}              1 "*does not follow*"
    trial     {step 2 trial 12}               {step 2 trial 10}              1 "*does not follow*"
    missing   {step 0 trial 13[^\n]*\n}       {}                             1 "*steps missing*"
    late      {(step 0 [^\n]*\n)(code 13\n)}  {\2\1}                         1 "*follows the code*"
} {
    harness::case "garbled run file: $name" {
        harness::rejects $message [list tester::read_run [garble $name $from $to $sign]]
    }
}

# Trip point bisection
proc fixed_trip {trip vid} { expr {$vid > $trip ? 1 : 0} }

foreach trip {3.17 -7.5 0.004} {
    harness::case "bisection finds $trip mV" {
        set found [measure::trip [list fixed_trip $trip] -60.0 60.0 16]
        harness::near $found $trip 0.005 "trip point"
    }
}

harness::case "bisection rejects a bracket without the trip point" {
    harness::rejects "*outside*" { measure::trip [list fixed_trip 70.0] -60.0 60.0 10 }
}

harness::case "bisection rejects a reversed sign" {
    harness::rejects "*outside*" { measure::trip {apply {vid {expr {$vid < 1.0}}}} -60.0 60.0 10 }
}

# Trim figures, unequal shifts in both orders
harness::case "span takes the shift to code 0 when smaller" {
    set figures [measure::trim_figures -20.0 5.0 40.0]
    harness::near [dict get $figures span_mv] 25.0 1e-9 "span"
    harness::near [dict get $figures cover_mv] 20.0 1e-9 "cover"
    harness::near [dict get $figures step_mv] [expr {60.0 / 31}] 1e-9 "step"
}
harness::case "span takes the shift to code 31 when smaller" {
    set figures [measure::trim_figures -40.0 -5.0 20.0]
    harness::near [dict get $figures span_mv] 25.0 1e-9 "span"
    harness::near [dict get $figures cover_mv] 20.0 1e-9 "cover"
}
harness::case "cover is negative when zero lies outside" {
    set figures [measure::trim_figures 3.0 30.0 60.0]
    harness::near [dict get $figures cover_mv] -3.0 1e-9 "cover"
}
harness::case "trim figures reject a missing trip point" {
    harness::rejects "*not a number*" { measure::trim_figures -20.0 {} 30.0 }
}

# Code error, worst in both orders
harness::case "code error picks the worst, first" {
    harness::expect {[measure::code_error {3 10 20} {1 10 21}] == 2} "not 2"
}
harness::case "code error picks the worst, last" {
    harness::expect {[measure::code_error {1 10 24} {1 11 21}] == 3} "not 3"
}
harness::case "code error rejects a garbled code" {
    harness::rejects "*not a whole number*" { measure::code_error {1 x} {1 2} }
    harness::rejects "*codes against*" { measure::code_error {1 2} {1} }
}
harness::case "code from levels, highest bit first" {
    harness::expect {[measure::code_of {1.2 1.1 0 0 0 0 0 1.0} 0.6] == 193} "not 193"
    harness::rejects "*not a number*" { measure::code_of {1.2 nan?} 0.6 }
}

# Power, returned charge counts as zero
harness::case "power of known charges" {
    # 1.2 V x 100 pC and 1.0 V x 50 pC over 1 us
    set power [measure::power_uw {{1.2 100e-12} {1.0 50e-12}} 1e-6]
    harness::near $power 170.0 1e-6 "power"
}
harness::case "returned charge is no credit" {
    set power [measure::power_uw {{1.2 100e-12} {0.5 -80e-12}} 1e-6]
    harness::near $power 120.0 1e-6 "power"
}
harness::case "power rejects garbled input" {
    harness::rejects "*volts and charge*" { measure::power_uw {{1.2}} 1e-6 }
    harness::rejects "*window*" { measure::power_uw {{1.2 1e-12}} 0 }
}

# Vote noise
harness::case "seeded noise repeats and has its sigma" {
    set first [measure::gaussian 11 2000 0.3]
    set second [measure::gaussian 11 2000 0.3]
    harness::expect {$first eq $second} "same seed gave other samples"
    set sum 0.0
    foreach sample $first { set sum [expr {$sum + $sample * $sample}] }
    harness::near [expr {sqrt($sum / 2000)}] 0.3 0.03 "sigma"
}

# ==============================================================================
# Runner of the tester cases
# ==============================================================================

source [file join $root tests tester_cases.tcl]

namespace eval runner {
    variable expected {"offset 1 mV" "offset 2 mV" "boundary 3 mV"}
    variable listed {"boundary 3 mV" "gave code 19, nearest is 18"}
    variable clean {
        "* ok   offset 1 mV: pins 1.000 mV gave code 17, nearest is 17"
        "* ok   offset 2 mV: pins 2.000 mV gave code 18, nearest is 18"
        "* MISS boundary 3 mV: pins 2.9 mV gave code 19, nearest is 18; trip points"
        "step_mv = 1.6"
    }
}

proc runner::problems {lines {listed ""}} {
    if {$listed eq ""} {
        set listed $runner::listed
    }
    return [dict get [cases::judge $lines $runner::expected $listed] problems]
}

harness::case "runner passes a whole run with its listed miss" {
    set verdict [cases::judge $runner::clean $runner::expected $runner::listed]
    harness::expect {[dict get $verdict problems] eq ""} "problems: [dict get $verdict problems]"
    harness::expect {[dict get $verdict passed] == 2 && [dict get $verdict listed] == 1} "counts $verdict"
}
harness::case "runner fails on a missing case" {
    set problems [runner::problems [lreplace $runner::clean 1 1]]
    harness::expect {[string match "*offset 2 mV: printed 0 times*" $problems]} "no failure: $problems"
}
harness::case "runner fails on a case printed twice" {
    set problems [runner::problems [linsert $runner::clean 0 [lindex $runner::clean 0]]]
    harness::expect {[string match "*offset 1 mV: printed 2 times*" $problems]} "no failure: $problems"
}
harness::case "runner fails on a listed miss missing from the run" {
    set problems [runner::problems [lreplace $runner::clean 2 2]]
    harness::expect {[string match "*boundary 3 mV: listed as a miss but missing*" $problems]} "no failure: $problems"
}
harness::case "runner fails on a listed miss that now passes" {
    set lines [lreplace $runner::clean 2 2 "* ok   boundary 3 mV: pins 2.9 mV gave code 18, nearest is 18"]
    set problems [runner::problems $lines]
    harness::expect {[string match "*boundary 3 mV: passes, but is listed*" $problems]} "no failure: $problems"
}
harness::case "runner fails on an unlisted failure" {
    set lines [lreplace $runner::clean 0 0 "* MISS offset 1 mV: pins 1.000 mV gave code 16, nearest is 17"]
    set problems [runner::problems $lines]
    harness::expect {[string match "*offset 1 mV (not listed*" $problems]} "no failure: $problems"
}
harness::case "runner fails on a listed miss seen otherwise" {
    set lines [lreplace $runner::clean 2 2 "* MISS boundary 3 mV: pins 2.9 mV gave code 20, nearest is 18"]
    set problems [runner::problems $lines]
    harness::expect {[string match "*boundary 3 mV (not listed*" $problems]} "no failure: $problems"
}
harness::case "runner fails on a case of no one's list" {
    set problems [runner::problems [linsert $runner::clean 0 "* ok   offset 9 mV: pins"]]
    harness::expect {[string match "*offset 9 mV: not a case*" $problems]} "no failure: $problems"
}
harness::case "runner fails on a run that printed no case" {
    set problems [runner::problems {"step_mv = 1.6" "cpu_s = 10"}]
    harness::expect {[llength $problems] == 4} "[llength $problems] problems: $problems"
}
harness::case "runner reads the list of misses and refuses a garbled one" {
    set folder [temporary]
    set path [file join $folder misses.txt]
    set channel [open $path w]
    puts $channel "# comment"
    puts $channel "tester_check: boundary 3 mV  \[gave code 19, nearest is 18\]  -- seen at tt"
    close $channel
    set read [cases::listed $path]
    harness::expect {[dict size $read] == 1 && [dict get $read "boundary 3 mV"] eq "gave code 19, nearest is 18"} "read $read"
    set channel [open $path a]
    puts $channel "tester_check: offset 1 mV  -- no pinned text"
    close $channel
    harness::rejects "*without its pinned result*" [list cases::listed $path]
    set channel [open $path w]
    puts $channel "tester_check: boundary 3 mV  \[gave code 19\]  -- seen"
    puts $channel "tester_check: boundary 3 mV  \[gave code 20\]  -- seen"
    close $channel
    harness::rejects "*listed twice*" [list cases::listed $path]
}

harness::finish
