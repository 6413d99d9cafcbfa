#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# crossings.tcl   Analog benches at the corner crossings
# ------------------------------------------------------------------------------
#
# Usage: tclsh scripts/crossings.tcl ?-out DIR? ?BENCH ...?   (default:
# build/crossings, and benches sampling dac_settle decision). Each run gets
# its own folder there, and the figures go to summary_BENCHES.txt.

set root    [file dirname [file dirname [file normalize [info script]]]]
set config  [file join $root signoff gyrtrimsar.toml]
set out     [file join $root build crossings]
if {[lindex $argv 0] eq "-out"} {
    set out  [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
set benches [expr {[llength $argv] > 0 ? $argv : {sampling dac_settle decision}}]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# name, signed-off corner it starts from, supply, passive corner. The first
# two are signoff sim runs with the supply moved. The last two rerun the
# deck that signoff wrote for the first two, with the supply put back and
# the resistor and capacitor libraries swapped, because signoff's corners
# come from the locked limits and cannot cross process with passives.
set crossings {
    {ss_cold_1v32  ss_cold  1.32  {}}
    {ff_hot_1v08   ff_hot   1.08  {}}
    {ss_cold_bcs   ss_cold  1.08  bcs}
    {ff_hot_wcs    ff_hot   1.32  wcs}
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures are the last "name = number" of each name in an ngspice log.
proc figures {log} {
    set result [dict create]
    foreach line [split [read_file $log] "\n"] {
        if {[regexp {^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    if {[dict size $result] == 0} {
        error "crossings: no figure in $log"
    }
    return $result
}

# The run folder that signoff sim leaves for a deck bench
proc run_folder {base bench corner} {
    set folders [glob -nocomplain -type d [file join $base spec $bench ${corner}*]]
    if {[llength $folders] != 1} {
        error "crossings: expected one run of $bench at $corner under $base, found [llength $folders]"
    }
    return [lindex $folders 0]
}

proc signoff_run {config bench corner supply folder} {
    set status [catch {
        exec signoff sim $config $bench --corner $corner -j 1 --out $folder \
            --at vdd=$supply --at dvdd=$supply 2>@1
    } summary]
    puts $summary
    set run [run_folder $folder $bench $corner]
    set log [file join $run run.log]
    if {![file exists $log]} {
        error "crossings: $bench at $corner, $supply V left no log"
    }
    return [list $status $log]
}

# Rewrites signoff's deck for another supply and passive corner and runs it
# with ngspice in a folder of its own.
proc direct_run {source_folder bench corner supply passives folder} {
    set source [run_folder $source_folder $bench $corner]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $source cells.spice] [file join $folder cells.spice]
    file copy [file join $source_folder spice .spiceinit] [file join $folder .spiceinit]

    set deck [read_file [file join $source run.sp]]
    foreach {pattern replacement} [list \
            {^\* run at .*$}                "* crossing of $corner at $supply V with res and cap $passives" \
            {(cornerRES\.lib res_)[a-z]+} "\\1$passives" \
            {(cornerCAP\.lib cap_)[a-z]+} "\\1$passives" \
            {^\.param vdd=[0-9.]+$}         ".param vdd=$supply" \
            {^\.param dvdd=[0-9.]+$}        ".param dvdd=$supply"] {
        if {[regsub -all -line $pattern $deck $replacement deck] == 0} {
            error "crossings: $bench deck from $source has no line for $pattern"
        }
    }
    write_file [file join $folder run.sp] $deck

    set log [file join $folder run.log]
    set status [catch {
        exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
    }]
    return [list $status $log]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
file mkdir $out
set summary {}
set failed 0
foreach bench $benches {
    foreach crossing $crossings {
        lassign $crossing name corner supply passives
        set folder [file join $out ${bench}_$name]
        puts "== $bench at $name"

        if {$passives eq ""} {
            lassign [signoff_run $config $bench $corner $supply $folder] status log
        } else {
            set base [lindex [lsearch -inline -index 1 $crossings $corner] 0]
            set source_folder [file join $out ${bench}_$base]
            lassign [direct_run $source_folder $bench $corner $supply $passives $folder] status log
        }

        if {[catch {figures $log} values]} {
            puts "crossings: $values"
            set failed 1
            lappend summary [list $bench $name "no figures" $log]
            continue
        }
        if {$status} {
            set failed 1
        }
        set text {}
        dict for {key value} $values {
            lappend text "$key=$value"
        }
        lappend summary [list $bench $name [expr {$status ? "failed" : "ran"}] [join $text " "]]
    }
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
set lines {}
foreach row $summary {
    lappend lines [join $row "  "]
}
write_file [file join $out summary_[join $benches _].txt] "[join $lines \n]\n"
puts [join $lines "\n"]
exit $failed
