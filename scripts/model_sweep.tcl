# ------------------------------------------------------------------------------
# model_sweep.tcl   Long model records into doc/model_sweep.rst
# ------------------------------------------------------------------------------
#
# Usage: tclsh scripts/model_sweep.tcl ?document?   (make model-sweep)
# With document, the table is written again from the runs already in build/.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Corners and mismatch samples
# Each run is bench model with its records on and, away from tt, the point
# at 27 C and the run's supply that separates temperature from supply.
set plan {
    tt      20
    ss_cold 5
    ff_hot  5
}
set out [file join $root build model_sweep]
set document [file join $root doc model_sweep.rst]

# ==============================================================================
# Runs
# ==============================================================================

set failures {}
set results [dict create]
file mkdir $out
set started [clock seconds]
foreach {corner samples} $plan {
    set folder [file join $out $corner]
    set ::env(MODEL_RECORD) 1
    set ::env(MODEL_SUPPLY_POINT) 1
    if {[lindex $argv 0] ne "document" && [catch {exec signoff sim signoff/gyrtrimsar.toml model -j 2 --corner $corner \
            --samples $samples --out $folder >& [file join $out $corner.log]} message]} {
        lappend failures "$corner: signoff sim ended with: [lindex [split $message \n] 0]"
    }
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $folder spec model ${corner}_sample_$sample command.log]
        if {![file exists $log]} {
            lappend failures "$corner sample $sample: no command.log"
            continue
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        set figures [dict create]
        foreach {- name value} [regexp -all -inline -line {^([a-z0-9_]+) = (\S+)$} $text] {
            dict set figures $name $value
        }
        if {![dict exists $figures cpu_s] || ![dict exists $figures record_sndr_db]} {
            lappend failures "$corner sample $sample: the run stopped before its figures ([lindex [split [string trim $text] \n] 0])"
            continue
        }
        dict set results $corner $sample $figures
    }
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# In document mode the sweep's length comes from its files: the first run's
# header to the last corner's log
if {[lindex $argv 0] eq "document"} {
    set first Inf
    foreach header [glob -nocomplain [file join $out * spec model * header.spice]] {
        set first [expr {min($first, [file mtime $header])}]
    }
    set last 0
    foreach log [glob -nocomplain [file join $out *.log]] {
        set last [expr {max($last, [file mtime $log])}]
    }
    set minutes [expr {($last - $first) / 60.0}]
}

# ==============================================================================
# Document
# ==============================================================================

proc worst {corner name {pick max}} {
    global results
    set values {}
    dict for {sample figures} [dict get $results $corner] {
        lappend values [dict get $figures $name]
    }
    return [tcl::mathfunc::$pick {*}$values]
}

proc mean {corner name} {
    global results
    set total 0.0
    set count 0
    dict for {sample figures} [dict get $results $corner] {
        set total [expr {$total + [dict get $figures $name]}]
        incr count
    }
    return [expr {$total / $count}]
}

set tree [exec git -C $root describe --always --dirty=", with uncommitted changes"]
set lines {}
lappend lines "Model records" "=============" ""
lappend lines ".. Written by scripts/model_sweep.tcl (make model-sweep) on commit $tree." ""
lappend lines "These records come from \`make model-sweep\`, which runs bench model with its"
lappend lines "records on at each corner over the mismatch samples of the table below. Each"
lappend lines "run simulates the array, the top plate and the extracted comparator at its"
lappend lines "corner and sample, writes the model's parameters and runs the real-number"
lappend lines "model under Verilator at the trim code that the model's own search found."
lappend lines "The comparator noise is a .noise estimate. The sweep took"
lappend lines "[format %.1f $minutes] minutes on two cores."
lappend lines ""

lappend lines "1. Linearity" "------------" ""
lappend lines "The table gives the largest DNL and endpoint INL over the samples, from a"
lappend lines "ramp of 64 steps a code (the CI ramp has 16), the SNDR of a coherent sine of"
lappend lines "4093 cycles in 8192 frames (2.498 MHz) at 0.95 V, and the worst DNL and SNDR"
lappend lines "that the same runs gave on the ramp and sine of CI. Limits are the"
lappend lines "specification's: DNL 0.5 LSB, INL 0.75 LSB and SNDR 48 dB (stretch)."
lappend lines ""
lappend lines "+---------+----------+-------------+-------------+-------------+-------------+-------------+"
lappend lines "| Corner  | Samples  | DNL (LSB)   | INL (LSB)   | SNDR (dB)   | CI DNL      | CI SNDR     |"
lappend lines "+=========+==========+=============+=============+=============+=============+=============+"
foreach {corner samples} $plan {
    if {![dict exists $results $corner]} {
        lappend lines [format "| %-7s | %-8s | %-11s | %-11s | %-11s | %-11s | %-11s |" $corner "0 of $samples" failed failed failed failed failed]
    } else {
        lappend lines [format "| %-7s | %-8s | %-11.4f | %-11.4f | %-11.3f | %-11.4f | %-11.3f |" $corner \
            "[dict size [dict get $results $corner]] of $samples" [worst $corner record_dnl_lsb] \
            [worst $corner record_inl_lsb] [worst $corner record_sndr_db min] [worst $corner dnl_lsb] \
            [worst $corner sndr_db min]]
    }
    lappend lines "+---------+----------+-------------+-------------+-------------+-------------+-------------+"
}
lappend lines ""

lappend lines "2. Offset after trim on the model" "---------------------------------" ""
lappend lines "The offset after trim is the model's trip point at its held code, read as the"
lappend lines "D7 edge of a ramp of 0.05 mV steps, at the corners of the temperature and"
lappend lines "supply range that the run's comparator points cover. Expected is the model's"
lappend lines "own equation, Vos(T, V) + (c - 15.5) s k(T, V). The table gives the largest"
lappend lines "magnitude over the samples, with the expected value of that sample. The four"
lappend lines "points of a sample share one seed, so their ramps see the same noise draws."
lappend lines ""
lappend lines "+---------+--------------------+------------------+------------------+"
lappend lines "| Corner  | Point              | Largest (mV)     | Expected (mV)    |"
lappend lines "+=========+====================+==================+==================+"
foreach {corner samples} $plan {
    if {![dict exists $results $corner]} {
        continue
    }
    set first [lindex [dict values [dict get $results $corner]] 0]
    foreach name [lsort [dict keys $first record_offset_after_mv_*]] {
        set label [string range $name [string length record_offset_after_mv_] end]
        set largest 0.0
        set expected 0.0
        dict for {sample figures} [dict get $results $corner] {
            set value [dict get $figures $name]
            if {abs($value) > abs($largest)} {
                set largest $value
                set expected [dict get $figures record_offset_expected_mv_$label]
            }
        }
        lassign [split $label _] temp avdd
        set point "[string map {m - p .} $temp] C, [string map {p .} $avdd] V"
        lappend lines [format "| %-7s | %-18s | %-16.3f | %-16.3f |" $corner $point $largest $expected]
        lappend lines "+---------+--------------------+------------------+------------------+"
    }
}
lappend lines ""

lappend lines "3. Cost" "-------" ""
lappend lines "The CPU time of a run, from its cpu_s figure, is given below."
lappend lines ""
lappend lines "+---------+------------------+------------------+"
lappend lines "| Corner  | Mean CPU (s)     | Largest CPU (s)  |"
lappend lines "+=========+==================+==================+"
foreach {corner samples} $plan {
    if {[dict exists $results $corner]} {
        lappend lines [format "| %-7s | %-16.1f | %-16.1f |" $corner [mean $corner cpu_s] [worst $corner cpu_s]]
        lappend lines "+---------+------------------+------------------+"
    }
}
lappend lines ""

lappend lines "4. Failures" "-----------" ""
if {[llength $failures] == 0} {
    lappend lines "No run failed."
} else {
    lappend lines "The runs below failed and are kept here as they ended."
    lappend lines ""
    foreach failure $failures {
        lappend lines "- $failure"
    }
}

set channel [open $document w]
puts $channel [join $lines "\n"]
close $channel
puts "model sweep: [llength $failures] failures, written to $document"
exit [expr {[llength $failures] > 0}]
