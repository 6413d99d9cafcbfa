#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# offset_sigma.tcl   Untrimmed offset sigma of the comparator, twenty samples
# ------------------------------------------------------------------------------
#
# Usage: tclsh scripts/offset_sigma.tcl ?-jN?
# Runs design bench offset (benches/offset.tcl) at tt, 27 C and 1.2 V on
# twenty mismatch samples, with the comparator simulated from its layout's
# extraction, and writes doc/offset_sigma.rst. A sample without every
# figure is a failed sample and makes the script exit 1; no sample is left
# out of the sigma. A failed signoff sim fails the script as well.

set root    [file dirname [file dirname [file normalize [info script]]]]
set out     [file join $root build offset_sigma]
set report  [file join $root doc offset_sigma.rst]
set samples 20
set corner  tt
set target  1.6
set cores   2
foreach argument $argv {
    switch -glob -- $argument {
        -j[1-3]  { set cores [string range $argument 2 end] }
        default  { puts stderr "usage: tclsh scripts/offset_sigma.tcl ?-jN (N 1 to 3)?"; exit 2 }
    }
}
cd $root

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The folder is emptied first, so the figures come from this run alone
file delete -force $out
set summary "$out.log"
file delete $summary
set command [list signoff sim signoff/gyrtrimsar.toml offset --corner $corner \
    --samples $samples -j $cores --out $out]
puts "offset_sigma: [join $command]"
set sim_failure ""
if {[catch {exec {*}$command |& tee $summary >@stdout}]} {
    set sim_failure "exit status [lindex $::errorCode end]"
    if {[file exists $summary]} {
        set lines [lsearch -all -inline -regexp [split [read_text $summary] "\n"] {(?i)fail|error}]
        if {[llength $lines]} {
            set sim_failure "[string trim [lindex $lines end]] ([llength $lines] lines of failure in [file tail $summary])"
        }
    }
}

if {![file isdirectory [file join $out spec offset]]} {
    puts "offset_sigma: signoff sim left no run of bench offset in $out: $sim_failure"
    exit 1
}

# ==============================================================================
# Figures
# ==============================================================================

set rows {}
set trips {}
set failed 0
for {set sample 1} {$sample <= $samples} {incr sample} {
    set log [file join $out spec offset ${corner}_sample_$sample command.log]
    set figures {}
    if {[file exists $log]} {
        set text [read_text $log]
        foreach name {offset_untrimmed_mv trip_16_mv step_mv} {
            if {[regexp -line "^$name = (\\S+)\\s*\$" $text -> value] && [string is double -strict $value]} {
                lappend figures $value
            }
        }
    }
    if {[llength $figures] != 3} {
        lappend rows [list $sample "failed: no offset_untrimmed_mv, trip_16_mv and step_mv in [file tail $log]" "" "" ""]
        incr failed
        continue
    }
    lassign $figures offset trip step
    lappend trips $offset
    lappend rows [list $sample "" [format %.3f $offset] [format %.3f $trip] [format %.3f $step]]
}

set count [llength $trips]
if {$count >= 2} {
    set mean [expr {[tcl::mathop::+ {*}$trips] / double($count)}]
    set sum 0.0
    foreach trip $trips {
        set sum [expr {$sum + ($trip - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
}

# ==============================================================================
# Report
# ==============================================================================

set channel [open $report w]
puts $channel "========================================="
puts $channel "gyrtrimsar Comparator Offset, Untrimmed"
puts $channel "========================================="
puts $channel ""
puts $channel ".. Written by scripts/offset_sigma.tcl (make offset-sigma) from the logs in"
puts $channel "   [string map [list "$root/" ""] $out]."
puts $channel ""
puts $channel "1. Run"
puts $channel "======"
puts $channel ""
puts $channel "Design bench offset (benches/offset.tcl) at $corner, 27 C and 1.2 V,"
puts $channel "$samples mismatch samples of signoff's default seed, with the comparator"
puts $channel "simulated from the extraction of its layout (layout/comparator.tcl). Trip"
puts $channel "points are searched as in bench trim: one continuous transient at"
puts $channel "50 MHz, the input settled before each decision that is read, to 0.05 mV,"
puts $channel "in mV at the comparator's inputs (TEST low, no vote noise). The arrays"
puts $channel "are balanced between codes 15 and 16, so the untrimmed offset is the"
puts $channel "mean of the trip points at those codes. The step is the span from code 0"
puts $channel "to code 31 over 31."
puts $channel ""
puts $channel "2. Results"
puts $channel "=========="
puts $channel ""
if {$count >= 2} {
    puts $channel [format "Mean untrimmed offset %.3f mV, sigma %.3f mV over %d samples (n-1 in" $mean $sigma $count]
    puts $channel [format "the sigma), against the %.1f mV target of the offset budget." $target]
} else {
    puts $channel "Fewer than two samples gave figures, so no sigma is given."
}
if {$failed} {
    puts $channel "$failed samples failed and are listed below; they are in no figure."
}
if {$sim_failure ne ""} {
    puts $channel "signoff sim ended with a failure: $sim_failure"
}
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Sample"
puts $channel "     - Untrimmed offset (mV)"
puts $channel "     - Trip at code 16 (mV)"
puts $channel "     - Step (mV)"
puts $channel "     - Note"
foreach row $rows {
    lassign $row sample note offset trip step
    puts $channel "   * - $sample"
    puts $channel "     - $offset"
    puts $channel "     - $trip"
    puts $channel "     - $step"
    puts $channel "     - $note"
}
close $channel

if {$count >= 2} {
    puts [format "offset_sigma: %d samples, sigma %.3f mV (target %.1f mV), %d failed; see %s" \
        $count $sigma $target $failed $report]
} else {
    puts "offset_sigma: no sigma, $failed samples failed; see $report"
}
if {$sim_failure ne ""} {
    puts "offset_sigma: signoff sim failed: $sim_failure"
}
exit [expr {$failed > 0 || $sim_failure ne ""}]
