# ------------------------------------------------------------------------------
# run_tests.tcl   Known answers for the model and its figures
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests harness.tcl]
source [file join $root tester tester.tcl]
source [file join $root benches model_lib.tcl]

set folder [file join $root build tests model]
file mkdir $folder
set ideal [file join $root tests cases model_ideal.params]
set lsb $model::lsb

# ==============================================================================
# Ramps with known edges
# ==============================================================================

# Codes of a ramp of 16 steps a code through a quantiser whose code k spans
# widths(k) LSB (1 where not given), code 0 covering the first 2 LSB
proc ramp_codes {widths {count 4160}} {
    set edges {}
    set edge 0.0
    for {set code 0} {$code < 255} {incr code} {
        set width [expr {$code == 0 ? 2.0 : 1.0}]
        if {[dict exists $widths $code]} {
            set width [dict get $widths $code]
        }
        set edge [expr {$edge + $width}]
        lappend edges $edge
    }
    set codes {}
    set code 0
    for {set index 0} {$index < $count} {incr index} {
        set position [expr {($index + 0.5) / 16.0}]
        while {$code < 255 && $position >= [lindex $edges $code]} {
            incr code
        }
        lappend codes $code
    }
    return $codes
}

proc ramp_figures {widths {count 4160}} {
    return [model::linearity [ramp_codes $widths $count] 0.0 [expr {1.0 / 16}]]
}

harness::case "ideal quantiser has no DNL or INL" {
    set figures [ramp_figures {}]
    harness::near [dict get $figures dnl_lsb] 0.0 1e-9 "dnl"
    harness::near [dict get $figures inl_lsb] 0.0 1e-9 "inl"
    harness::near [dict get $figures width_v] 1.0 1e-9 "code width"
    harness::expect {[dict get $figures missing_codes] == 0} "missing codes"
}

# code 60 twice as wide: mean width 255/254, DNL 2 x 254/255 - 1 at code 60,
# and edge 61 lies 61 LSB up, so INL 61 x 254/255 - 60 there
harness::case "doubled code width gives its DNL and INL" {
    set figures [ramp_figures {60 2.0}]
    harness::near [dict get $figures dnl_signed] [expr {2.0 * 254 / 255 - 1}] 1e-9 "dnl"
    harness::expect {[dict get $figures dnl_code] == 60} "dnl at code [dict get $figures dnl_code]"
    harness::near [dict get $figures inl_signed] [expr {61.0 * 254 / 255 - 60}] 1e-9 "inl"
    harness::expect {[dict get $figures inl_code] == 61} "inl at code [dict get $figures inl_code]"
}

harness::case "missing code reads DNL -1" {
    set figures [ramp_figures {100 0.0 101 2.0}]
    harness::near [dict get $figures dnl_signed] -1.0 1e-9 "dnl"
    harness::expect {[dict get $figures dnl_code] == 100} "dnl at code [dict get $figures dnl_code]"
    harness::expect {[dict get $figures missing_codes] == 1} "missing codes"
}

# a narrow and a wide code of unequal DNL, in both orders along the ramp
harness::case "largest DNL is picked whichever comes first" {
    foreach {widths sign code} {
        {40 0.25 200 1.5}  -1 40
        {40 1.5  200 0.25} -1 200
        {40 1.75 200 0.5}   1 40
        {40 0.5  200 1.75}  1 200
    } {
        set figures [ramp_figures $widths]
        harness::expect {[dict get $figures dnl_code] == $code} "$widths: dnl at code [dict get $figures dnl_code]"
        harness::expect {[dict get $figures dnl_signed] * $sign > 0.7} "$widths: dnl [dict get $figures dnl_signed]"
    }
}

# A bow of 0.5 LSB at mid-scale: edge k moves by 2 x 0.5 x (k - 1)(255 - k) / 127^2
# LSB, and a pure gain error must not read as INL
harness::case "bow reads as INL, gain error does not" {
    set widths {}
    set previous 0.0
    for {set code 1} {$code < 255} {incr code} {
        set next [expr {0.5 * $code * (254 - $code) / (127.0 * 127.0)}]
        dict set widths $code [expr {1.0 + $next - $previous}]
        set previous $next
    }
    set figures [ramp_figures $widths]
    harness::near [dict get $figures inl_signed] 0.5 0.07 "inl of the bow"
    set gain {}
    for {set code 1} {$code < 255} {incr code} {
        dict set gain $code 1.02
    }
    set figures [ramp_figures $gain 4300]
    harness::near [dict get $figures inl_lsb] 0.0 0.07 "inl of a gain error"
    harness::near [dict get $figures dnl_lsb] 0.0 0.07 "dnl of a gain error"
}

harness::case "garbled or short ramps are refused" {
    set codes [ramp_codes {}]
    harness::rejects "*is not 0 to 255*" { model::linearity [lreplace $codes 5 5 x] 0.0 0.0625 }
    harness::rejects "*is not 0 to 255*" { model::linearity [lreplace $codes 5 5 300] 0.0 0.0625 }
    harness::rejects "*cannot reach every code*" { model::linearity [lrange $codes 0 100] 0.0 0.0625 }
    harness::rejects "*does not reach both end codes*" { model::linearity [lrange $codes 40 end] 0.0 0.0625 }
}

# ==============================================================================
# SNDR
# ==============================================================================

# A 100-unit tone in bin 509 of 1024 and a 1-unit tone in bin 100: 40 dB
harness::case "SNDR of two tones is their power ratio" {
    set samples {}
    for {set index 0} {$index < 1024} {incr index} {
        lappend samples [expr {127.5 + 100.0 * sin(6.283185307179586 * 509 * $index / 1024) \
            + 1.0 * cos(6.283185307179586 * 100 * $index / 1024)}]
    }
    harness::near [model::sndr $samples 509] 40.0 1e-6 "sndr"
    harness::expect {[model::sndr $samples 100] < -30} "the other bin read as signal"
}

harness::case "ideal 8-bit quantiser gives about 6.02 N + 1.76 dB" {
    set samples {}
    for {set index 0} {$index < 1024} {incr index} {
        set value [expr {128.0 + 127.9 * sin(6.283185307179586 * 509 * $index / 1024)}]
        lappend samples [expr {int(floor($value))}]
    }
    harness::near [model::sndr $samples 509] 49.9 0.6 "sndr"
}

harness::case "SNDR refuses a bad record" {
    harness::rejects "*not a power of two*" { model::sndr [lrepeat 1000 1] 7 }
    harness::rejects "*not below Nyquist*" { model::sndr [lrepeat 1024 1] 512 }
    harness::rejects "*is not a number*" { model::sndr [lreplace [lrepeat 1024 1] 3 3 x] 7 }
}

# ==============================================================================
# Model builds
# ==============================================================================

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The ideal file with keys replaced
proc variant {name changes} {
    global ideal folder
    set text [read_text $ideal]
    dict for {key value} $changes {
        set text [regsub -line "^$key\\s*=.*$" $text [format "%-22s = %s" $key $value]]
    }
    return [write_text [file join $folder $name.params] $text]
}

set simulators {verilator icarus}
set centres {1 36 91 127 128 164 219 254}

harness::case "ideal parameters give exact codes under both simulators" {
    foreach simulator $simulators {
        set inputs {}
        foreach code $centres {
            lappend inputs [expr {($code + 0.5 - 128) * $lsb}]
        }
        set result [model::dc_codes $ideal $inputs 0.5 $folder 16 $simulator]
        harness::expect {[dict get $result codes] eq $centres} "$simulator gave [dict get $result codes]"
    }
}

harness::case "noise generator draws alike under both simulators" {
    set draws {}
    foreach simulator $simulators {
        set handle [model::open $ideal $simulator {+seed=7}]
        model::send $handle "noise 2000"
        set values {}
        for {set index 0} {$index < 2000} {incr index} {
            set line [model::answer $handle]
            if {![regexp {^draw (\S+)$} $line -> value]} {
                error "unreadable draw '$line'"
            }
            lappend values $value
        }
        model::close handle
        lappend draws $values
    }
    harness::expect {[lindex $draws 0] eq [lindex $draws 1]} "the two simulators drew differently"
    set values [lindex $draws 0]
    set mean [expr {[tcl::mathop::+ {*}$values] / 2000.0}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    harness::near $mean 0.0 0.08 "mean of the draws"
    harness::near [expr {sqrt($square / 1999)}] 1.0 0.06 "sigma of the draws"
}

# Known offsets of both signs, no noise: with step 1.6 mV and the half step
# -0.8 mV, the search keeps the largest code whose test-mode trip point
# Vos + (c - 15.5) 1.6 - 0.8 lies below zero: 12 for +5 mV, 19 for -5 mV
harness::case "model search finds the code of a known offset of either sign" {
    foreach {offset expected} {5 12 -5 19} {
        set params [variant offset_$expected [dict create offset_mv $offset step_mv 1.6 half_step_mv -0.8]]
        foreach simulator $simulators {
            set runfile [file join $folder search_${expected}_$simulator.txt]
            set code [model::search $params $runfile 3 $simulator]
            harness::expect {$code == $expected} "$simulator found $code for $offset mV"
        }
    }
}

# With t0 past the half clock no decision resolves, so the SR stage keeps
# the first one and every decision counts as late
harness::case "late decisions are counted and hold the last decision" {
    set params [variant late [dict create decision_t0_ns 12]]
    foreach simulator $simulators {
        set result [model::dc_codes $params [list 0.5 -0.5] 0.5 $folder 16 $simulator]
        harness::expect {[dict get $result late] >= 16} "$simulator counted [dict get $result late] late"
        set codes [dict get $result codes]
        harness::expect {[lindex $codes 0] == [lindex $codes 1] && [lindex $codes 0] in {0 255}} "$simulator gave $codes"
    }
}

harness::case "missing, garbled and short parameter files stop the model" {
    set text [read_text $ideal]
    set garbled [write_text [file join $folder garbled.params] [regsub -line {^cap_p3_ff\s*=.*$} $text "cap_p3_ff = 24x0"]]
    set extra [write_text [file join $folder extra.params] [regsub -line {^cap_p3_ff\s*=.*$} $text "cap_p3_ff = 240 fF"]]
    set short [write_text [file join $folder short.params] [regsub -line {^noise_uv\s*=.*$} $text ""]]
    set unknown [write_text [file join $folder unknown.params] "$text\nnoise_mv = 1\n"]
    set outside [variant outside [dict create valid_temp_max_c 20]]
    foreach simulator $simulators {
        harness::rejects "*cannot be opened*" { model::open [file join $folder nowhere.params] $simulator }
        harness::rejects "*does not parse*" { model::open $garbled $simulator }
        harness::rejects "*does not parse*" { model::open $extra $simulator }
        harness::rejects "*has no noise_uv*" { model::open $short $simulator }
        harness::rejects "*unknown key noise_mv*" { model::open $unknown $simulator }
        harness::rejects "*outside the measured*" { model::open $outside $simulator }
    }
}

harness::finish
