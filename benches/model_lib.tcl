# ------------------------------------------------------------------------------
# model_lib.tcl   Runs of the real-number model and its figures
# ------------------------------------------------------------------------------

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lsb  [expr {2.0 / 256}]
}

# ==============================================================================
# Model process
# ==============================================================================

# Built once by make model, never here
proc model::command {simulator} {
    variable root
    switch -- $simulator {
        verilator { set binary [file join $root build model verilator model_bench]; set command [list $binary] }
        icarus    { set binary [file join $root build model model.vvp]; set command [list vvp -n $binary] }
        default   { error "model: unknown simulator $simulator" }
    }
    if {![file exists $binary]} {
        error "model: $binary is missing; run make model first"
    }
    return $command
}

# Start the model on a parameter file. plusargs may set temp, avdd and seed.
proc model::open {params {simulator verilator} {plusargs {}}} {
    set command [concat [command $simulator] [list +params=$params] $plusargs]
    set channel [::open |[concat $command [list 2>@1]] r+]
    fconfigure $channel -buffering line -translation lf
    set handle [dict create channel $channel simulator $simulator late 0]
    set line [answer $handle]
    if {$line ne "ready"} {
        error "model: $simulator did not start: $line"
    }
    return $handle
}

# Next line from the model. A fatal message or an early end is an error.
proc model::answer {handle} {
    set channel [dict get $handle channel]
    while {1} {
        if {[gets $channel line] < 0} {
            catch {::close $channel} message
            error "model: [dict get $handle simulator] ended early: $message"
        }
        if {[regexp -nocase {fatal|error} $line]} {
            catch {::close $channel}
            error "model: [dict get $handle simulator] failed: $line"
        }
        if {$line ne ""} {
            return $line
        }
    }
}

proc model::send {handle line} {
    puts [dict get $handle channel] $line
}

# Code of the frame just run; the late-decision count goes into the handle
proc model::code {handleName} {
    upvar 1 $handleName handle
    set line [answer $handle]
    if {![regexp {^code (\d+) late (\d+)$} $line -> code late]} {
        error "model: unreadable answer '$line'"
    }
    dict set handle late $late
    return $code
}

# Codes of a list of differential inputs in V about vcm, one frame each
proc model::convert {handleName inputs vcm} {
    upvar 1 $handleName handle
    set codes {}
    foreach vid $inputs {
        send $handle [format "convert %.9f %.9f" [expr {$vcm + 0.5 * $vid}] [expr {$vcm - 0.5 * $vid}]]
        lappend codes [code handle]
    }
    return $codes
}

proc model::close {handleName} {
    upvar 1 $handleName handle
    send $handle quit
    set line [answer $handle]
    if {![regexp {^end decisions (\d+) late (\d+)$} $line -> decisions late]} {
        error "model: unreadable last line '$line'"
    }
    set channel [dict get $handle channel]
    while {[gets $channel line] >= 0} {}
    if {[catch {::close $channel} message] && ![string match "*finish*" $message]} {
        error "model: [dict get $handle simulator] closed with: $message"
    }
    return [dict create decisions $decisions late $late]
}

# Tester view of a running model. The device must be a variable name, so
# that the late count stays with its handle.
proc model::device {handleName command args} {
    upvar #0 $handleName handle
    switch -- $command {
        test   { send $handle "test [lindex $args 0]" }
        trim   { send $handle "trim [lindex $args 0]" }
        settle { send $handle frame; code handle }
        votes  {
            send $handle frame
            set result [code handle]
            set votes {}
            for {set bit 7} {$bit >= 1} {incr bit -1} {
                lappend votes [expr {($result >> $bit) & 1}]
            }
            return $votes
        }
        default { error "model: unknown device command $command" }
    }
    return ""
}

# Trim search on the model in test mode at 27 C and 1.2 V, as the tester
# makes it on the part. Returns the code.
proc model::search {params runfile seed {simulator verilator}} {
    variable searching
    set searching [open $params $simulator [list +temp=27 +avdd=1.2 +seed=$seed]]
    file delete $runfile
    tester::trim [list model::device ::model::searching] $runfile
    close searching
    return [tester::read_run $runfile]
}

# DC inputs for another bench
# inputs are differential volts about vcm, each converted in a frame of its
# own. With no code given the model searches its own at 27 C and 1.2 V
# first, writing its run file into folder. Both model processes take seed.
# Returns a dict of trim_code, codes and late (decisions late in the
# conversions).
proc model::dc_codes {params inputs vcm folder {code ""} {simulator verilator} {seed 1}} {
    if {$code eq ""} {
        set code [search $params [file join $folder model_trim_run.txt] $seed $simulator]
    }
    set handle [open $params $simulator [list +seed=$seed]]
    send $handle "trim $code"
    send $handle "test 0"
    set codes [convert handle $inputs $vcm]
    set totals [close handle]
    return [dict create trim_code $code codes $codes late [dict get $totals late]]
}

# ==============================================================================
# Parameter file
# ==============================================================================

# Keys in the order the model lists them, each with a line of its own
proc model::write_params {path values {comments {}}} {
    set channel [::open $path w]
    puts $channel "# [file tail $path]   Parameters of the real-number model"
    foreach comment $comments {
        puts $channel "# $comment"
    }
    puts $channel ""
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            ::close $channel
            error "model: parameter $key is '$value', not a number"
        }
        puts $channel [format "%-24s = %.9g" $key $value]
    }
    ::close $channel
}

# ==============================================================================
# Figures
# ==============================================================================

# Linearity from a ramp
# The ramp starts at first and rises by step a conversion. Each code edge
# T(k), k = 1 to 255, lies first + step times the number of conversions
# below code k (the histogram's cumulative count, so noise does not need a
# monotonic record). DNL is each inner width T(k+1) - T(k) over their mean,
# less one; INL is the distance of each edge from the line through T(1) and
# T(255) in mean widths (endpoint INL). The largest magnitude of each, with
# its code, is returned, and both per code (DNL for codes 1 to 254, INL for
# edges 1 to 255) for the datasheet's plots.
proc model::linearity {codes first step} {
    set total [llength $codes]
    if {$total < 256} {
        error "model: a ramp of $total conversions cannot reach every code"
    }
    if {!($step > 0)} {
        error "model: ramp step $step"
    }
    for {set code 0} {$code < 256} {incr code} {
        set counts($code) 0
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "model: ramp code '$code' is not 0 to 255"
        }
        incr counts($code)
    }
    if {$counts(0) == 0 || $counts(255) == 0} {
        error "model: the ramp does not reach both end codes ($counts(0) at 0, $counts(255) at 255)"
    }
    set below 0
    for {set code 1} {$code < 256} {incr code} {
        incr below $counts([expr {$code - 1}])
        set edge($code) [expr {$first + $step * $below}]
    }
    set width [expr {($edge(255) - $edge(1)) / 254.0}]
    set dnl 0.0
    set dnl_code 1
    set missing 0
    set dnl_list {}
    set inl_list {}
    for {set code 1} {$code < 255} {incr code} {
        set value [expr {($edge([expr {$code + 1}]) - $edge($code)) / $width - 1.0}]
        lappend dnl_list $value
        if {$counts($code) == 0} {
            incr missing
        }
        if {abs($value) > abs($dnl)} {
            set dnl $value
            set dnl_code $code
        }
    }
    set inl 0.0
    set inl_code 1
    for {set code 1} {$code < 256} {incr code} {
        set value [expr {($edge($code) - $edge(1)) / $width - ($code - 1)}]
        lappend inl_list $value
        if {abs($value) > abs($inl)} {
            set inl $value
            set inl_code $code
        }
    }
    return [dict create dnl_lsb [expr {abs($dnl)}] dnl_signed $dnl dnl_code $dnl_code \
        inl_lsb [expr {abs($inl)}] inl_signed $inl inl_code $inl_code \
        missing_codes $missing width_v $width first_edge_v $edge(1) last_edge_v $edge(255) \
        dnl_list $dnl_list inl_list $inl_list]
}

# Radix-2 FFT, in place on lists of real and imaginary parts
proc model::fft {realName imagName} {
    upvar 1 $realName re $imagName im
    set count [llength $re]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "model: FFT length $count is not a power of two"
    }
    set j 0
    for {set i 1} {$i < $count} {incr i} {
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
        if {$i < $j} {
            set swap [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $swap
            set swap [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $swap
        }
    }
    for {set length 2} {$length <= $count} {set length [expr {2 * $length}]} {
        set angle [expr {-6.283185307179586 / $length}]
        set half [expr {$length / 2}]
        for {set start 0} {$start < $count} {incr start $length} {
            for {set k 0} {$k < $half} {incr k} {
                set wr [expr {cos($angle * $k)}]
                set wi [expr {sin($angle * $k)}]
                set a [expr {$start + $k}]
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
}

# SNDR of a coherent record, in dB: the power in the signal's bin against
# every other bin but DC, with no window
proc model::sndr {codes cycles} {
    set count [llength $codes]
    if {$cycles <= 0 || 2 * $cycles >= $count} {
        error "model: $cycles cycles in $count samples is not below Nyquist"
    }
    set re {}
    set im {}
    foreach code $codes {
        if {![string is double -strict $code]} {
            error "model: sample '$code' is not a number"
        }
        lappend re [expr {double($code)}]
        lappend im 0.0
    }
    fft re im
    set signal 0.0
    set rest 0.0
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        set power [expr {[lindex $re $bin] ** 2 + [lindex $im $bin] ** 2}]
        if {$bin == $cycles} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$signal <= 0} {
        error "model: no signal in bin $cycles"
    }
    if {$rest <= 0} {
        return 200.0
    }
    return [expr {10.0 * log10($signal / $rest)}]
}
