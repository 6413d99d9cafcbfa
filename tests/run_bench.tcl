# ------------------------------------------------------------------------------
# run_bench.tcl   One project bench at one corner, and its log
# ------------------------------------------------------------------------------

# Runs BENCH at CORNER through signoff sim and returns the lines that the
# bench's command printed. A failed run is an error. signoff sim also fails
# when a row that reads the bench is not met; with rows_may_miss set, that
# is left to the caller, which must then check the lines it needs.
# The folder is emptied first, so only this run's log can be read.
proc run_bench {bench corner {rows_may_miss 0} {out ""}} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {$out eq ""} {
        set out [file join $root build bench_$bench]
    }
    file delete -force $out
    set status [catch {
        exec signoff sim [file join $root signoff gyrtrimsar.toml] $bench --corner $corner -j 1 --out $out 2>@1
    } summary]
    puts $summary
    set log [file join $out spec $bench $corner command.log]
    if {![file exists $log]} {
        error "run_bench: $bench at $corner left no log at $log"
    }
    if {$status && !$rows_may_miss} {
        error "run_bench: $bench at $corner failed; see $log"
    }
    set channel [open $log]
    set lines [split [read $channel] "\n"]
    close $channel
    return $lines
}
