# ------------------------------------------------------------------------------
# convert.tcl   Trim and eight DC conversions at tt
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set corner  tt
set folder  [file join $root build convert]
set running [file join $folder running]
set last    [file join $folder last]
set failed  [file join $folder failed]
set log     [file join $running spec adc $corner command.log]
set runfile [file join $running spec adc $corner trim_run.txt]

file mkdir $folder
file delete -force $running

# ==============================================================================
# Run, with progress once a minute
# ==============================================================================

puts "convert: bench adc at $corner, about 10 to 25 minutes of CPU"
puts "convert: the last good run stays in $last until this one succeeds"
set started [clock seconds]
set pipe [open [list |signoff sim [file join $root signoff gyrtrimsar.toml] adc --corner $corner -j 1 --out $running 2>@1] r]
fconfigure $pipe -blocking 0 -buffering line
set summary {}

proc progress {} {
    global started runfile
    set minutes [expr {([clock seconds] - $started) / 60}]
    if {[file exists $runfile]} {
        set stage "trim found, converting the eight inputs"
    } elseif {[file exists $runfile.partial]} {
        set channel [open $runfile.partial]
        set steps [regexp -all -line {^step } [read $channel]]
        close $channel
        set stage "trim search, $steps of 5 steps"
    } else {
        set stage "starting"
    }
    puts "convert: $minutes min, $stage"
    after 60000 progress
}

proc collect {} {
    global pipe summary finished
    while {[gets $pipe line] >= 0} {
        lappend summary $line
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set finished [catch {close $pipe}]
    }
}

after 60000 progress
fileevent $pipe readable collect
vwait finished

# ==============================================================================
# Codes against their ideal values
# ==============================================================================

# The verdict reads the eight codes themselves rather than signoff's exit
# status.
proc verdict {ok text} {
    global running last failed
    if {$ok} {
        file delete -force $last
        file rename $running $last
        puts "convert: PASS, $text"
        exit 0
    }
    file delete -force $failed
    if {[file exists $running]} {
        file rename $running $failed
    }
    puts "convert: FAIL, $text (this run is in $failed)"
    exit 1
}

if {![file exists $log]} {
    puts [join $summary "\n"]
    verdict 0 "bench adc left no log"
}
set channel [open $log]
set lines [split [read $channel] "\n"]
close $channel

set worst 0
set rows 0
set error_figure ""
foreach line $lines {
    if {[regexp {^\*\s+([0-9.]+)\s+(\d+)\s+(\d+)\s+([-+]\d+)\s+\d+$} $line -> input ideal code]} {
        incr rows
        set worst [expr {max($worst, abs($code - $ideal))}]
        puts [format "convert: input %6.2f LSB  ideal %3d  code %3d  error %+d" $input $ideal $code [expr {$code - $ideal}]]
    }
    regexp {^code_error_lsb = (\S+)$} $line -> error_figure
    if {[regexp {^(trim_code|power_uw|done_pulses|model_code_diff|cpu_s) = } $line]} {
        puts "convert: $line"
    }
}
if {$rows != 8} {
    verdict 0 "bench adc printed $rows of 8 codes"
}
if {$error_figure eq "" || $error_figure != $worst} {
    verdict 0 "code_error_lsb '$error_figure' disagrees with the codes, whose worst error is $worst"
}
verdict [expr {$worst <= 1}] "eight codes, worst error $worst LSB against 1 LSB"
