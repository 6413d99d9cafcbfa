# ------------------------------------------------------------------------------
# adc_sweep.tcl   Bench adc over other inputs and mismatch samples
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Inputs in LSB above -1 V: both ends, and inputs 0.1 and 0.9 LSB above a
# code edge across the range
set positions {0.5 255.5 3.1 250.9 17.9 64.1 100.9 127.1 128.9 150.1 191.9 238.1}

# Mismatch draws no other run of the project has used (the first sweep
# drew seed 2027). A row of bench adc is nominal, so signoff sim runs the
# nominal sample beside the ones that it is asked for.
set seed_second_sweep 3119
set seed      $seed_second_sweep
set samples   10
set corner    tt
set out       [file join $root build adc_sweep]
set report    [file join $root doc adc_sweep.rst]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set options {}
set cores 2
foreach argument $argv {
    switch -glob -- $argument {
        --schematic { lappend options --schematic }
        -j[1-3]     { set cores [string range $argument 2 end] }
        --out=*     { set out [file normalize [string range $argument 6 end]] }
        default     { puts stderr "usage: tclsh tests/adc_sweep.tcl ?--schematic? ?-jN (N 1 to 3)? ?--out=FOLDER?"; exit 2 }
    }
}

# ==============================================================================
# Runs
# ==============================================================================

# The tree that ran, for the report
set commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}

# The folder is emptied first, so the report reads only this run's logs
file delete -force $out
set ::env(ADC_INPUTS) $positions
set command [list signoff sim signoff/gyrtrimsar.toml adc --corner $corner --samples $samples \
    --seed $seed -j $cores --out $out {*}$options]
puts "adc_sweep: [join $command]"
set summary "$out.log"
file delete $summary
set status [catch {exec {*}$command |& tee $summary >@stdout} message]
set sim_failure ""
if {$status} {
    set sim_failure "exit status [lindex $::errorCode end]"
    if {[file exists $summary]} {
        set lines [lsearch -all -inline -regexp [split [read_text $summary] "\n"] {(?i)fail|error}]
        if {[llength $lines]} {
            set sim_failure "[string trim [lindex $lines end]] ([llength $lines] lines of failure in [file tail $summary])"
        }
    }
}
if {![file isdirectory [file join $out spec adc]]} {
    puts "adc_sweep: signoff sim left no run of bench adc in $out: $sim_failure"
    exit 1
}

# ==============================================================================
# Results
# ==============================================================================

# Sample folders are named after their seeds
set names {}
foreach folder [lsort [glob -nocomplain -type d -directory [file join $out spec adc] *]] {
    set name [file tail $folder]
    if {$name eq $corner || [string match ${corner}_sample_* $name]} {
        lappend names $name
    }
}
for {set started [llength $names]} {$started < $samples + 1} {incr started} {
    lappend names "not started"
}

set rows {}
set failures 0
set missing 0
foreach name $names {
    set log [file join $out spec adc $name command.log]
    if {![file exists $log]} {
        lappend rows [list $name "not run" "" "" "" "" ""]
        incr missing
        continue
    }
    set text [read_text $log]
    if {[string trim $text] eq ""} {
        lappend rows [list $name "not finished" "" "" "" ""]
        incr missing
        continue
    }
    set codes {}
    foreach line [split $text "\n"] {
        if {[regexp {^\*\s+([0-9.]+)\s+(\d+)\s+(\d+)\s+([-+]\d+)\s+\d+$} $line -> position ideal code error]} {
            lappend codes [list $position $ideal $code $error]
        }
    }
    set values [dict create]
    foreach key {trim_code code_error_lsb power_uw cpu_s done_pulses model_code_diff} {
        if {[regexp -line "^$key = (\\S+)$" $text -> value]} {
            dict set values $key $value
        }
    }
    if {[llength $codes] != [llength $positions] || ![dict exists $values code_error_lsb]
            || ![dict exists $values model_code_diff]} {
        set reason [string trim [lindex [split [string trim $text] "\n"] end]]
        if {[regexp -line {(?i)(timestep too small.*|session: .*|adc: .*|tester: .*)$} $text -> cause]} {
            set reason $cause
        }
        lappend rows [list $name "failed" "" "" "" $reason]
        incr failures
        continue
    }
    set worst [dict get $values code_error_lsb]
    set status [expr {$worst <= 1 ? "within 1 LSB" : "missed"}]
    if {$worst > 1} {
        incr failures
    }
    set detail {}
    foreach entry $codes {
        lassign $entry position ideal code error
        if {$error != 0} {
            lappend detail "$position gave $code ($error)"
        }
    }
    lappend rows [list $name $status [dict get $values trim_code] $worst [dict get $values cpu_s] \
        [expr {[llength $detail] ? [join $detail ", "] : "every code ideal"}] [dict get $values model_code_diff]]
}

# ==============================================================================
# Report
# ==============================================================================

set channel [open $report w]
puts $channel "=================================="
puts $channel "gyrtrimsar Whole-Circuit DC Sweep"
puts $channel "=================================="
puts $channel ""
set shown [string map [list "$root/" ""] $out]
puts $channel ".. Written by tests/adc_sweep.tcl (make adc-sweep) from the logs in $shown."
puts $channel ""
puts $channel "1. Runs"
puts $channel "======="
puts $channel ""
puts $channel "Bench adc converted twelve DC inputs after its own trim search, at $corner,"
puts $channel "27 C and 1.2 V, nominal and with $samples mismatch samples drawn with"
puts $channel "seed $seed. The tree was commit $commit. The inputs lie at the positions"
puts $channel "below, in LSB above -1 V, so that k.5 is the centre of code k and k.1 and"
puts $channel "k.9 lie 0.1 LSB from an edge."
if {"--schematic" in $options} {
    puts $channel "The runs simulate every block from its schematic."
} else {
    puts $channel "The runs simulate the comparator from the extraction of its layout"
    puts $channel "(layout/comparator.tcl) and every other block from its schematic."
}
puts $channel ""
puts $channel "   [join $positions {, }]"
puts $channel ""
puts $channel "2. Results"
puts $channel "=========="
puts $channel ""
puts $channel "The table gives each run with its trim code, its largest code error"
puts $channel "against the code of the input's position, the CPU time of the bench and"
puts $channel "the largest difference of the real-number model's codes from the"
puts $channel "transistors', the model taking its parameters from the run's own block runs."
puts $channel "A failed run keeps its cause."
if {$sim_failure ne ""} {
    puts $channel "signoff sim ended with a failure: $sim_failure"
}
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Run"
puts $channel "     - Result"
puts $channel "     - Trim code"
puts $channel "     - Error (LSB)"
puts $channel "     - CPU (s)"
puts $channel "     - Codes off their ideal"
puts $channel "     - Model against transistors (codes)"
foreach row $rows {
    lassign $row name status code worst cpu detail model_diff
    puts $channel "   * - $name"
    puts $channel "     - $status"
    puts $channel "     - $code"
    puts $channel "     - $worst"
    puts $channel "     - $cpu"
    puts $channel "     - $detail"
    puts $channel "     - $model_diff"
}
close $channel

puts "adc_sweep: [llength $names] runs, $failures failed or missed, $missing not run; see $report"
if {$sim_failure ne ""} {
    puts "adc_sweep: signoff sim failed: $sim_failure"
}
exit [expr {$failures + $missing > 0 || $sim_failure ne ""}]
