# ------------------------------------------------------------------------------
# convert.tcl   Trim and eight DC conversions at tt
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests run_bench.tcl]

# Row model_agreement reads this bench and is not met until the model
# exists, so the codes are checked here rather than by the exit status.
set rows 0
set error_line 0
foreach line [run_bench adc tt 1] {
    if {[regexp {^\*\s+\d+\s+\d+\s+\d+\s+[-+]\d+$} $line]} {
        incr rows
    }
    if {[regexp {^code_error_lsb = } $line]} {
        set error_line 1
    }
    if {[string match "\\**" $line] || [regexp {^\w+ = } $line]} {
        puts $line
    }
}
if {$rows != 8 || !$error_line} {
    puts "convert: bench adc printed $rows of 8 codes"
    exit 1
}
