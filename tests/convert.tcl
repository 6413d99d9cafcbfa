# ------------------------------------------------------------------------------
# convert.tcl   Trim and eight DC conversions at tt
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests run_bench.tcl]

foreach line [run_bench adc tt] {
    if {[string match "\\**" $line] || [regexp {^\w+ = } $line]} {
        puts $line
    }
}
