# ------------------------------------------------------------------------------
# plots.tcl   Datasheet curves from a sign-off run
# ------------------------------------------------------------------------------

# Usage: tclsh scripts/plots.tcl [SPEC_FOLDER]
# SPEC_FOLDER is the spec folder of a whole signoff run of
# signoff/gyrtrimsar.toml (default build/signoff/gyrtrimsar/spec). The model
# curve is run again from that run's parameter file with the bench's own
# seeds, so it is the ramp that gave the run's dnl and inl figures.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester tester.tcl]
source [file join $root benches model_lib.tcl]

set spec [file normalize [lindex [concat $argv [list [file join $root build signoff gyrtrimsar spec]]] 0]]
set work [file join $root build plots]
file mkdir $work

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed"
    exit 1
}

proc read_file {path} {
    if {![file exists $path]} {
        error "plots: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text name path} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "plots: no $name in $path"
    }
    return $value
}

proc gnuplot {script} {
    set path [file join $::work plot.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path
}

# ==============================================================================
# DNL and INL of the model, tt, sample 1
# ==============================================================================

set run [file join $spec model tt_sample_1]
set log [read_file [file join $run command.log]]
set params [file join $run model.params]
read_file $params
set sample 1
set vcm 0.5

set code [model::search $params [file join $work model_trim_run.txt] [expr {1000 * $sample + 1}]]
if {$code != [figure $log model_trim_code [file join $run command.log]]} {
    error "plots: the model's search found code $code, the run found another"
}
set lsb $model::lsb
set step [expr {$lsb / 16.0}]
set first [expr {-1.0 - 2.0 * $lsb}]
set ramp {}
for {set index 0} {$index < 260 * 16} {incr index} {
    lappend ramp [expr {$first + $index * $step}]
}
set handle [model::open $params verilator [list +seed=[expr {1000 * $sample + 2}]]]
model::send $handle "trim $code"
model::send $handle "test 0"
set codes [model::convert handle $ramp $vcm]
model::close handle
set linearity [model::linearity $codes $first $step]
foreach name {dnl_lsb inl_lsb} {
    if {abs([dict get $linearity $name] - [figure $log $name [file join $run command.log]]) > 1e-3} {
        error "plots: $name of the rerun differs from the run's"
    }
}

set channel [open [file join $work linearity.dat] w]
set index 1
foreach dnl [dict get $linearity dnl_list] inl [lrange [dict get $linearity inl_list] 0 end-1] {
    puts $channel "$index $dnl $inl"
    incr index
}
close $channel

gnuplot [format {
set terminal pngcairo size 800,500 font ",10" noenhanced
set output "%s"
set multiplot layout 2,1
set xrange [0:256]
set grid
set ylabel "DNL (LSB)"
set yrange [-0.6:0.6]
plot "%s" using 1:2 with steps lw 1 lc rgb "#1f4e9a" notitle, 0.5 lc rgb "#b02020" dt 2 notitle, -0.5 lc rgb "#b02020" dt 2 notitle
set xlabel "Code"
set ylabel "INL (LSB)"
set yrange [-0.9:0.9]
plot "%s" using 1:3 with lines lw 1 lc rgb "#1f4e9a" notitle, 0.75 lc rgb "#b02020" dt 2 notitle, -0.75 lc rgb "#b02020" dt 2 notitle
unset multiplot
} [file join $root doc model_linearity.png] [file join $work linearity.dat] [file join $work linearity.dat]]
puts [format "plots: model DNL %.4f LSB and INL %.4f LSB at tt, sample 1, trim code %d" \
    [dict get $linearity dnl_lsb] [dict get $linearity inl_lsb] $code]

# ==============================================================================
# Offset against temperature, before and after trim
# ==============================================================================

# Before is the untrimmed offset (mean of codes 15 and 16) at each run's own
# temperature, after is the offset with the 27 C code held.
set runs 0
foreach corner {tt ss_cold ff_hot} {
    set channel [open [file join $work offset_$corner.dat] w]
    foreach folder [lsort [glob -nocomplain -directory [file join $spec trim] ${corner}_temp_*_sample_*]] {
        if {![regexp {_temp_(-?[0-9.]+)_sample_([0-9]+)$} $folder -> temperature sample]} {
            error "plots: trim run folder $folder is not named by temperature and sample"
        }
        set path [file join $folder command.log]
        set text [read_file $path]
        puts $channel [format "%s %s %s %s" $temperature \
            [figure $text offset_untrimmed_mv $path] [figure $text offset_after_mv $path] $sample]
        incr runs
    }
    close $channel
}
if {$runs != 90} {
    error "plots: found $runs trim runs in $spec, not 90"
}

gnuplot [format {
set terminal pngcairo size 800,500 font ",10" noenhanced
set output "%s"
set grid
set xlabel "Temperature (C)"
set ylabel "Offset (mV)"
set xrange [-55:140]
set xtics (-40, 27, 125)
set key outside right
plot "%s" using ($1-6):2 with points pt 6 lc rgb "#1f4e9a" title "tt before", \
     "%s" using ($1-6):3 with points pt 7 lc rgb "#1f4e9a" title "tt after", \
     "%s" using 1:2 with points pt 4 lc rgb "#208020" title "ss_cold before", \
     "%s" using 1:3 with points pt 5 lc rgb "#208020" title "ss_cold after", \
     "%s" using ($1+6):2 with points pt 8 lc rgb "#b06000" title "ff_hot before", \
     "%s" using ($1+6):3 with points pt 9 lc rgb "#b06000" title "ff_hot after", \
     3.9 lc rgb "#b02020" dt 2 title "limit", -3.9 lc rgb "#b02020" dt 2 notitle
} [file join $root doc offset_temperature.png] \
    [file join $work offset_tt.dat] [file join $work offset_tt.dat] \
    [file join $work offset_ss_cold.dat] [file join $work offset_ss_cold.dat] \
    [file join $work offset_ff_hot.dat] [file join $work offset_ff_hot.dat]]
puts "plots: offset against temperature from $runs trim runs"
