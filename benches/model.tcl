# ------------------------------------------------------------------------------
# model.tcl   Block runs, then the real-number model's linearity
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]

set folder [rig::need SIGNOFF_DIR]
set vcm    [rig::need SIGNOFF_VCM]
set sample [expr {$env(SIGNOFF_SEED) eq "" ? 1 : $env(SIGNOFF_SEED)}]

# Model seeds, one a use, apart for every mismatch sample
set seeds [dict create search 1 ramp 2 sine 3 check 4 offset 5]
proc seed {use} {
    return [expr {1000 * $::sample + [dict get $::seeds $use]}]
}

set cpu_parts [dict create]
set cpu_mark 0.0
proc part_done {name} {
    set now [rig::cpu_seconds]
    dict set ::cpu_parts $name [expr {$now - $::cpu_mark}]
    set ::cpu_mark $now
}

# Both builds must be there before any simulation
model::command verilator
model::command icarus

# ==============================================================================
# Block runs
# ==============================================================================

set separate [expr {[info exists env(MODEL_SUPPLY_POINT)] && $env(MODEL_SUPPLY_POINT) eq "1"}]
set blocks [blocks::model_params $folder $separate [seed ramp]]
dict for {name seconds} [dict get $blocks cpu] {
    dict set cpu_parts $name $seconds
}
set cpu_mark [rig::cpu_seconds]
foreach name {params weights plate comparator terms noise_uv values} {
    set $name [dict get $blocks $name]
}

# ==============================================================================
# Model runs
# ==============================================================================

# Trim search in test mode at 27 C and 1.2 V
set runfile [file join $folder model_trim_run.txt]
set code [model::search $params $runfile [seed search]]

# Ramp of 16 steps a code from 2 LSB below the full scale to 2 LSB above it
set lsb $model::lsb
set ramp_step [expr {$lsb / 16.0}]
set ramp_first [expr {-1.0 - 2.0 * $lsb}]
set ramp {}
for {set index 0} {$index < 260 * 16} {incr index} {
    lappend ramp [expr {$ramp_first + $index * $ramp_step}]
}

# Coherent sine near Nyquist, 509 cycles in 1024 frames (2.485 MHz at
# 5 MS/s), 0.95 V of differential amplitude
set sine_count 1024
set sine_cycles 509
set sine {}
for {set index 0} {$index < $sine_count} {incr index} {
    lappend sine [expr {0.95 * sin(6.283185307179586 * $sine_cycles * $index / $sine_count)}]
}

set handle [model::open $params verilator [list +seed=[seed ramp]]]
model::send $handle "trim $code"
model::send $handle "test 0"
set ramp_codes [model::convert handle $ramp $vcm]
set sine_codes [model::convert handle $sine $vcm]
set totals [model::close handle]
set linearity [model::linearity $ramp_codes $ramp_first $ramp_step]
set sndr [model::sndr $sine_codes $sine_cycles]
part_done model_verilator

# The same search and a short ramp under Icarus, which must give the same codes
set check_inputs [lrange $ramp 0 511]
set check_code [model::search $params [file join $folder model_trim_icarus.txt] [seed search] icarus]
set check [model::dc_codes $params $check_inputs $vcm $folder $check_code icarus [seed check]]
set same [model::dc_codes $params $check_inputs $vcm $folder $code verilator [seed check]]
set simulator_diff [expr {$check_code != $code}]
foreach a [dict get $check codes] b [dict get $same codes] {
    set simulator_diff [expr {max($simulator_diff, abs($a - $b))}]
}
part_done model_icarus

# ==============================================================================
# Records outside CI
# ==============================================================================

# MODEL_RECORD=1 (make model-sweep) adds a ramp of 64 steps a code, a
# spectrum of 8192 frames and the offset after trim over the corners of the
# measured temperature and supply range. The offset is read as the edge of
# D7 (codes 127 and 128), which the comparator decides with no DAC move, on
# a ramp of 0.05 mV steps across 20 mV about the expected trip point.
set records [dict create]
if {[info exists env(MODEL_RECORD)] && $env(MODEL_RECORD) eq "1"} {
    set fine_step [expr {$lsb / 64.0}]
    set fine {}
    for {set index 0} {$index < 260 * 64} {incr index} {
        lappend fine [expr {$ramp_first + $index * $fine_step}]
    }
    set long_count 8192
    set long_cycles 4093
    set long {}
    for {set index 0} {$index < $long_count} {incr index} {
        lappend long [expr {0.95 * sin(6.283185307179586 * $long_cycles * $index / $long_count)}]
    }
    set result [model::dc_codes $params $fine $vcm $folder $code verilator [seed ramp]]
    set fine_figures [model::linearity [dict get $result codes] $ramp_first $fine_step]
    dict set records record_dnl_lsb [dict get $fine_figures dnl_lsb]
    dict set records record_inl_lsb [dict get $fine_figures inl_lsb]
    dict set records record_missing_codes [dict get $fine_figures missing_codes]
    set result [model::dc_codes $params $long $vcm $folder $code verilator [seed sine]]
    dict set records record_sndr_db [model::sndr [dict get $result codes] $long_cycles]

    foreach corner_temp [lsort -unique -real [list [dict get $terms valid_temp_min_c] [dict get $terms valid_temp_max_c]]] {
        foreach corner_avdd [lsort -unique -real [list [dict get $terms valid_avdd_min_v] [dict get $terms valid_avdd_max_v]]] {
            set strength [expr {(1.0 + [dict get $terms strength_temp_per_c] * ($corner_temp - 27.0)) \
                * (1.0 + [dict get $terms strength_supply_per_v] * ($corner_avdd - 1.2))}]
            set expected [expr {[dict get $terms offset_mv] + [dict get $terms offset_temp_mv_per_c] * ($corner_temp - 27.0) \
                + [dict get $terms offset_supply_mv_per_v] * ($corner_avdd - 1.2) \
                + ($code - 15.5) * [dict get $terms step_mv] * $strength}]
            set start [expr {1e-3 * ($expected - 10.0)}]
            set inputs {}
            for {set index 0} {$index < 400} {incr index} {
                lappend inputs [expr {$start + $index * 0.05e-3}]
            }
            set handle [model::open $params verilator [list +temp=$corner_temp +avdd=$corner_avdd +seed=[seed offset]]]
            model::send $handle "trim $code"
            model::send $handle "test 0"
            set codes [model::convert handle $inputs $vcm]
            model::close handle
            set below 0
            foreach value $codes {
                incr below [expr {$value < 128}]
            }
            if {$below == 0 || $below == 400} {
                error "model: the D7 edge lies outside its ramp at $corner_temp C and $corner_avdd V"
            }
            set label [format "%s_%s" [string map {- m . p} $corner_temp] [string map {. p} $corner_avdd]]
            dict set records record_offset_after_mv_$label [expr {1e3 * $start + 0.05 * ($below - 0.5)}]
            dict set records record_offset_expected_mv_$label $expected
        }
    }
    part_done records
}

# ==============================================================================
# Report
# ==============================================================================

set nominal [lindex [dict get $comparator points] 0]
set run_point [lindex [dict get $comparator points] end]
set cpu [rig::cpu_seconds]

puts "* figures from the real-number model (Verilator) with parameters from block runs"
puts "* DNL and INL from the ramp's histogram: widths over their mean, endpoint INL"
puts [format "dnl_lsb = %.4f" [dict get $linearity dnl_lsb]]
puts [format "dnl_worst_code = %d" [dict get $linearity dnl_code]]
puts [format "inl_lsb = %.4f" [dict get $linearity inl_lsb]]
puts [format "inl_worst_code = %d" [dict get $linearity inl_code]]
puts [format "missing_codes = %d" [dict get $linearity missing_codes]]
puts [format "code_width_mv = %.4f" [expr {1e3 * [dict get $linearity width_v]}]]
puts [format "sndr_db = %.3f" $sndr]
puts [format "late_decisions = %d" [dict get $totals late]]
puts [format "model_trim_code = %d" $code]
puts [format "simulator_code_diff = %d" $simulator_diff]
puts "* block figures: weights from the schematic array, comparator from its extraction"
foreach bit {6 5 4 3 2 1 0} {
    puts [format "cap_p${bit}_ff = %.3f" [dict get $weights cap_p${bit}_ff]]
    puts [format "cap_n${bit}_ff = %.3f" [dict get $weights cap_n${bit}_ff]]
}
puts "* cp is each top plate's parasitic in differential mode: comparator in reset, holding switch and the array's route"
puts [format "cp_ff = %.3f" [expr {0.5 * ([dict get $values parasitic_p_ff] + [dict get $values parasitic_n_ff])}]]
puts [format "cp_p_ff = %.3f" [dict get $values parasitic_p_ff]]
puts [format "cp_n_ff = %.3f" [dict get $values parasitic_n_ff]]
puts "* offset is the mean of the trip points at codes 16 and 15, step their difference, k the step over that at 27 C and 1.2 V"
puts [format "offset_mv = %.4f" [dict get $nominal offset_mv]]
puts [format "step_mv = %.4f" [dict get $nominal step_mv]]
puts [format "offset_run_mv = %.4f" [dict get $run_point offset_mv]]
puts [format "step_run_mv = %.4f" [dict get $run_point step_mv]]
foreach point [dict get $comparator points] {
    set label [format "k_%s_%s" [string map {- m . p} [dict get $point temp]] [string map {. p} [dict get $point avdd]]]
    puts [format "%s = %.4f" $label [expr {[dict get $point step_mv] / [dict get $nominal step_mv]}]]
}
puts "* noise_uv is an estimate from .noise at 27 C and 1.2 V, not a transient noise run"
puts [format "noise_uv = %.3f" $noise_uv]
puts [format "decision_t0_ns = %.4f" [dict get $comparator decision_t0_ns]]
puts [format "decision_swing_mv = %.4f" [dict get $comparator decision_swing_mv]]
puts [format "decision_tau_ns = %.4f" [dict get $comparator decision_tau_ns]]
puts [format "decision_half_mv_ns = %.4f" [dict get $comparator decision_half_mv_ns]]
puts [format "decision_points = %d" [dict get $comparator decision_points]]
puts [format "comparator_decisions = %d" [dict get $comparator decisions]]
dict for {name value} $records {
    puts [format "%s = %.4f" $name $value]
}
dict for {name seconds} $cpu_parts {
    puts [format "cpu_%s_s = %.2f" $name $seconds]
}
puts [format "cpu_s = %.1f" $cpu]
