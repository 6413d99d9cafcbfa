# ------------------------------------------------------------------------------
# adc_sweep.tcl   Bench adc over other inputs and mismatch samples
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Inputs in LSB above -1 V: both ends, and inputs 0.1 and 0.9 LSB above a
# code edge across the range
set positions {0.5 255.5 3.1 250.9 17.9 64.1 100.9 127.1 128.9 150.1 191.9 238.1}
# Runs: the nominal one and five mismatch samples. A row of bench adc is
# nominal, so signoff sim runs it beside the samples that it is asked for.
set samples   6
set seed      2027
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
set summarise_only 0
foreach argument $argv {
    switch -glob -- $argument {
        --schematic { lappend options --schematic }
        --report    { set summarise_only 1 }
        -j[1-6]     { set cores [string range $argument 2 end] }
        --out=*     { set out [file normalize [string range $argument 6 end]] }
        default     { puts stderr "usage: tclsh tests/adc_sweep.tcl ?--schematic? ?-jN (N 1 to 6)? ?--out=FOLDER? ?--report?"; exit 2 }
    }
}

# ==============================================================================
# Runs
# ==============================================================================

# --report only reads what a running or stopped sweep has left
set noted "$out.options"
if {!$summarise_only} {
    file mkdir [file dirname $noted]
    set channel [open $noted w]
    puts $channel $options
    close $channel
    set ::env(ADC_INPUTS) $positions
    set command [list signoff sim signoff/gyrtrimsar.toml adc --corner $corner --samples [expr {$samples - 1}] \
        --seed $seed -j $cores --out $out {*}$options]
    puts "adc_sweep: [join $command]"
    catch {exec {*}$command >@stdout 2>@1}
} elseif {[file exists $noted]} {
    set options [string trim [read_text $noted]]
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
set started [llength [lsearch -all -inline -not -glob $names *_rerun]]
for {} {$started < $samples} {incr started} {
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
    set tolerance ""
    set deck [file join $out spec adc $name adc_session.sp]
    if {[file exists $deck]} {
        regexp {reltol=(\S+)} [read_text $deck] -> tolerance
    }
    if {[string trim $text] eq ""} {
        lappend rows [list $name "not finished" "" "" "" "" $tolerance]
        incr missing
        continue
    }
    set codes {}
    foreach line [split $text "\n"] {
        if {[regexp {^\*\s+([0-9.]+)\s+(\d+)\s+(\d+)\s+([-+]\d+)$} $line -> position ideal code error]} {
            lappend codes [list $position $ideal $code $error]
        }
    }
    set values [dict create]
    foreach key {trim_code code_error_lsb power_uw cpu_s done_pulses} {
        if {[regexp -line "^$key = (\\S+)$" $text -> value]} {
            dict set values $key $value
        }
    }
    if {[llength $codes] != [llength $positions] || ![dict exists $values code_error_lsb]} {
        set reason [string trim [lindex [split [string trim $text] "\n"] 0]]
        if {[regexp -line {(?i)(timestep too small.*|session: .*)$} $text -> cause]} {
            set reason $cause
        }
        lappend rows [list $name "failed" "" "" "" $reason $tolerance]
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
        [expr {[llength $detail] ? [join $detail ", "] : "every code ideal"}] $tolerance]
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
puts $channel ".. Written by tests/adc_sweep.tcl from the logs in $shown."
puts $channel ""
puts $channel "1. Runs"
puts $channel "======="
puts $channel ""
puts $channel "Bench adc converted twelve DC inputs after its own trim search, at $corner,"
puts $channel "27 C and 1.2 V, nominal and with [expr {$samples - 1}] mismatch samples drawn with"
puts $channel "seed $seed. The inputs lie at the positions below, in LSB above -1 V, so"
puts $channel "that k.5 is the centre of code k and k.1 and k.9 lie 0.1 LSB from an edge."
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
puts $channel "the reltol at which its trim search ran. A failed run keeps its cause."
if {[lsearch -glob $names *_rerun] >= 0} {
    puts $channel "A run named _rerun repeats that sample outside signoff, with the same"
    puts $channel "header, netlist and inputs, after the bench was changed."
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
puts $channel "     - Search reltol"
foreach row $rows {
    lassign $row name status code worst cpu detail tolerance
    puts $channel "   * - $name"
    puts $channel "     - $status"
    puts $channel "     - $code"
    puts $channel "     - $worst"
    puts $channel "     - $cpu"
    puts $channel "     - $detail"
    puts $channel "     - $tolerance"
}
close $channel

puts "adc_sweep: [llength $names] runs, $failures failed or missed, $missing not run; see $report"
exit [expr {$failures + $missing > 0}]
