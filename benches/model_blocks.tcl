# ------------------------------------------------------------------------------
# model_blocks.tcl   Block runs that set the model's parameters
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] comparator_rig.tcl]
source [file join $::root benches model_lib.tcl]

namespace eval blocks {
    variable bits {6 5 4 3 2 1 0}
}

# ngspice in batch mode on a deck; returns its log text
proc blocks::batch {deck} {
    set log "[file rootname $deck].log"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "blocks: [file tail $deck] failed: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(error|timestep too small|aborted).*$} $text line]} {
        error "blocks: [file tail $deck] failed: $line"
    }
    return $text
}

# name = number lines of a log, each name exactly once
proc blocks::figures {text names what} {
    set found [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $matches] != 2 || ![string is double -strict [lindex $matches 1]]} {
            error "blocks: $what printed no single number for $name"
        }
        dict set found $name [lindex $matches 1]
    }
    return $found
}

# ==============================================================================
# Capacitor weights
# ==============================================================================

# Both halves of the array from AC runs at 1 MHz. Each run drives one bottom
# plate with the top plate at AC ground, so the top source's current is that
# capacitor alone; every unit is its own instance with its own mismatch
# draw. A last run drives the top plate with every bottom plate grounded,
# and its excess over the units is the array's own top-plate parasitic.
proc blocks::cdac_weights {folder header netlist} {
    variable bits
    set deck [file join $folder cdac_weights.sp]
    set channel [open $deck w]
    puts $channel "* capacitor weights of both array halves"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    foreach side {p n} {
        puts $channel "vtop_$side top_$side 0 dc {vcm} ac 0"
        set pins ""
        foreach bit $bits {
            puts $channel "vb_${side}$bit b_${side}$bit 0 dc {vcm} ac 0"
            append pins " b_${side}$bit"
        }
        puts $channel "xcdac_$side top_$side$pins 0 cdac"
    }
    puts $channel ".control"
    puts $channel "let twopif = 2*3.141592653589793*1e6"
    foreach side {p n} {
        foreach bit $bits {
            puts $channel "alter @vb_${side}$bit\[acmag\] = 1"
            puts $channel "ac lin 1 1meg 1meg"
            puts $channel "let cap = abs(imag(i(vtop_$side)))/twopif*1e15"
            puts $channel "echo \"cap_${side}${bit}_ff = \$&cap\""
            puts $channel "alter @vb_${side}$bit\[acmag\] = 0"
            puts $channel "destroy all"
        }
        puts $channel "alter @vtop_$side\[acmag\] = 1"
        puts $channel "ac lin 1 1meg 1meg"
        puts $channel "let cap = abs(imag(i(vtop_$side)))/twopif*1e15"
        puts $channel "echo \"top_${side}_ff = \$&cap\""
        puts $channel "alter @vtop_$side\[acmag\] = 0"
        puts $channel "destroy all"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set names {}
    foreach side {p n} {
        foreach bit $bits {
            lappend names cap_${side}${bit}_ff
        }
        lappend names top_${side}_ff
    }
    set found [figures [batch $deck] $names "the array's AC runs"]
    set result [dict create]
    foreach side {p n} {
        set sum 0.0
        foreach bit $bits {
            set value [dict get $found cap_${side}${bit}_ff]
            set nominal [expr {(1 << $bit) * 29.74}]
            if {!($value > 0.8 * $nominal && $value < 1.2 * $nominal)} {
                error "blocks: capacitor $bit of side $side reads $value fF against about $nominal fF"
            }
            dict set result cap_${side}${bit}_ff $value
            set sum [expr {$sum + $value}]
        }
        set route [expr {[dict get $found top_${side}_ff] - $sum}]
        if {!($route > 0.0 && $route < 50.0)} {
            error "blocks: array top-plate route of side $side reads $route fF"
        }
        dict set result route_${side}_ff $route
    }
    return $result
}

# ==============================================================================
# Top-plate parasitic
# ==============================================================================

# The method of bench top_plate: the charge that a 10 mV step draws through a
# probe resistor, less that of the bare resistor, with the comparator in
# reset and each side's sampling switch holding, its input at VCM through
# rsource. Here both plates step at once in opposite directions from VCM,
# as the array moves them, so each side reads its capacitance to ground plus
# twice its coupling to the other plate (differential mode).
proc blocks::top_plate {folder header netlist} {
    set deck [file join $folder top_plate.sp]
    set channel [open $deck w]
    puts $channel "* differential top-plate parasitic"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel {
.option method=gear reltol=1e-4 rshunt=1e12
vavdd     avdd     0  {vdd}
vdvdd     dvdd     0  {dvdd}
vcm_src   vcm_in   0  {vcm}
rref_vcm  vcm_in   vcm   {rref}

* comparator clock high and sample low through kit buffers
vlow_src  low_in   0 0
xbuf_low  low      low_in  dvdd 0 sg13g2_buf_1
vhigh_src high_in  0 {dvdd}
xbuf_clk  cmp_clk  high_in dvdd 0 sg13g2_buf_1

* steps of +10 mV on p and -10 mV on n at 10 ns over 1 ns
vstep_p    lev_p    0 pwl(0 {vcm} 10n {vcm} 11n {vcm+10m})
vstep_n    lev_n    0 pwl(0 {vcm} 10n {vcm} 11n {vcm-10m})
vstep_bare lev_bare 0 pwl(0 {vcm} 10n {vcm} 11n {vcm+10m})
xrprobe_p    lev_p    node_p    0 rppd w=0.5u l=4u
xrprobe_n    lev_n    node_n    0 rppd w=0.5u l=4u
xrprobe_bare lev_bare node_bare 0 rppd w=0.5u l=4u

* comparator at code 16, TEST low, and both sampling switches holding
xcmp      node_p node_n cmp_clk high_in low low low low low outp outn avdd 0 vcm comparator
xload_p   spare_p outp dvdd 0 sg13g2_inv_1
xload_n   spare_n outn dvdd 0 sg13g2_inv_1
rsource_p vcm vin_p {rsource}
rsource_n vcm vin_n {rsource}
xswitch_p vin_p node_p low avdd 0 vcm bootstrap_switch
xswitch_n vin_n node_n low avdd 0 vcm bootstrap_switch

.control
tran 10p 26n 0 50p
foreach probe p n bare
  meas tran base_i avg i(vstep_{$probe}) from=8n to=10n
  meas tran after_i avg i(vstep_{$probe}) from=24n to=26n
  meas tran charge integ i(vstep_{$probe}) from=10n to=26n
  let q_{$probe} = -(charge - base_i*16e-9 - (after_i - base_i)*15.5e-9)
end
let parasitic_p = (q_p - q_bare)/10e-3*1e15
let parasitic_n = -(q_n + q_bare)/10e-3*1e15
echo "parasitic_p = $&parasitic_p"
echo "parasitic_n = $&parasitic_n"
.endc
.end}
    close $channel
    set found [figures [batch $deck] {parasitic_p parasitic_n} "the top-plate run"]
    dict for {name value} $found {
        if {!($value > 5.0 && $value < 150.0)} {
            error "blocks: $name reads $value fF"
        }
    }
    return $found
}

# ==============================================================================
# Comparator
# ==============================================================================

# Decision of one rig cycle, and its decision time where the outputs flipped
# The time runs from the comparator clock at 50 % to the rising SR output at
# 50 %, and the overdrive is read at the pins at the clock edge, because
# each cycle keeps part of the input jump before it. Times go to timings as
# {overdrive_mv seconds} against the trip point of the search in progress.
namespace eval blocks {
    variable timings {}
    variable previous -1
    variable searching 0.0
}

proc blocks::timed_cycle {vid_mv} {
    variable timings
    variable previous
    set session $rig::session
    set level [rig::cycle $vid_mv]
    if {$previous >= 0 && $level != $previous} {
        set half [expr {0.5 * $rig::dvdd}]
        set output [expr {$level ? "outp" : "outn"}]
        set fall [session::measure $session clock_fall "when v(clk)=$half fall=LAST"]
        set rise [session::measure $session output_rise "when v($output)=$half rise=LAST"]
        set pin_p [session::measure $session pin_p "find v(inp) at=$fall"]
        set pin_n [session::measure $session pin_n "find v(inn) at=$fall"]
        if {$rise > $fall} {
            lappend timings [list [expr {1e3 * ($pin_p - $pin_n)}] [expr {$rise - $fall}]]
        }
    }
    set previous $level
    return $level
}

# Trip point at a code, TEST low, as rig::trip searches it, but through
# timed_cycle and to the resolution given
proc blocks::trip {code low high resolution} {
    variable timings
    variable previous
    rig::set_code $code 0
    set previous -1
    rig::settle [expr {0.5 * ($low + $high)}]
    set start [llength $timings]
    set trip [measure::trip_search blocks::timed_cycle $low $high $resolution 1.0]

    # A trip point up to the 1 mV confirmation beyond the bracket comes back
    # as the bracket's edge, so a result at an edge is searched again in a
    # bracket twice as wide about it.
    set width [expr {$high - $low}]
    if {$trip - $low < 2.0 * $resolution || $high - $trip < 2.0 * $resolution} {
        set low [expr {$trip - $width}]
        set high [expr {$trip + $width}]
        puts [format "* code %d: trip point at its bracket's edge, searched again in %.3f to %.3f mV" $code $low $high]
        set trip [measure::trip_search blocks::timed_cycle $low $high $resolution 1.0]
    }
    set measured [lrange $timings $start end]
    set timings [lrange $timings 0 [expr {$start - 1}]]
    foreach timing $measured {
        lassign $timing pins seconds
        lappend timings [list [expr {abs($pins - $trip)}] $seconds]
    }
    return $trip
}

# Untrimmed offset and centre step at one temperature and supply, from the
# trip points at codes 16 and 15 in the rig's session. The centre step is
# about 2.4 mV at 27 C and 1.2 V on the compact extraction (bench trim, tt,
# nominal), and elsewhere the guess scales the step found
# there by absolute temperature and by 18 % for 10 % of AVDD. Code 15 is
# bracketed 0.6 mV or 40 % of the guess about it. Code 16 is bracketed 3 mV
# either side of its trip point at 27 C and 1.2 V, since Vos moved up to
# 3 mV from there in the first runs.
# Trip points are found to 0.05 mV as in bench trim. At 0.1 mV the step,
# and so k, fell on a grid of about 7 % (equal k in two samples at ff_hot).
proc blocks::offset_point {temperature avdd dvdd {near ""} {step ""}} {
    rig::conditions $temperature $avdd $dvdd
    if {$near eq ""} {
        set trip_16 [trip 16 -8.0 6.0 0.05]
        set guess 2.4
    } else {
        set trip_16 [trip 16 [expr {$near - 3.0}] [expr {$near + 3.0}] 0.05]
        set guess [expr {$step * ($temperature + 273.15) / 300.15 * (1.0 + 1.8 * ($avdd - 1.2))}]
    }
    set expected [expr {$trip_16 - $guess}]
    set reach [expr {max(0.6, 0.4 * $guess)}]
    set trip_15 [trip 15 [expr {$expected - $reach}] [expr {$expected + $reach}] 0.05]
    return [dict create temp $temperature avdd $avdd trip_16 $trip_16 \
        offset_mv [expr {0.5 * ($trip_16 + $trip_15)}] step_mv [expr {$trip_16 - $trip_15}]]
}

# Decision time against overdrive from the flipped decisions of the last
# point's searches and two decisions 8 mV either side of its last trip
# point, by a least-squares line of time on ln |overdrive| over 0.1 to
# 20 mV, where the pins' reading holds against the resolution of the trip
# point: t = t0 + tau ln(swing / |overdrive|) with swing the largest
# overdrive seen.
proc blocks::decision_fit {timings} {
    set x {}
    set y {}
    foreach timing $timings {
        lassign $timing overdrive seconds
        if {$overdrive >= 0.1 && $overdrive <= 20.0} {
            lappend x [expr {log($overdrive)}]
            lappend y [expr {1e9 * $seconds}]
        }
    }
    set count [llength $x]
    if {$count < 4} {
        error "blocks: $count timed decisions between 0.1 and 20 mV, too few for a fit"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$x] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$y] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach a $x b $y {
        set sxx [expr {$sxx + ($a - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($a - $mean_x) * ($b - $mean_y)}]
    }
    if {$sxx < 0.5} {
        error "blocks: timed decisions span too little overdrive for a fit"
    }
    set tau [expr {-$sxy / $sxx}]
    set swing [expr {exp([tcl::mathfunc::max {*}$x])}]
    set t0 [expr {$mean_y - $tau * (log($swing) - $mean_x)}]
    if {!($tau > 0 && $t0 > 0)} {
        error "blocks: decision fit gives t0 $t0 ns and tau $tau ns"
    }
    return [dict create decision_t0_ns $t0 decision_tau_ns $tau decision_swing_mv $swing \
        decision_points $count decision_half_mv_ns [expr {$t0 + $tau * log($swing / 0.5)}]]
}

# Offset and step at 27 C and 1.2 V and at each other point given as
# {temperature avdd dvdd}; the decision time at the last point.
proc blocks::comparator {points} {
    variable timings
    rig::open
    session::send $rig::session "save v(clk)"
    rig::input 0.0
    set results {}
    lappend results [offset_point 27 1.2 1.2]
    set near [dict get [lindex $results 0] trip_16]
    set step [dict get [lindex $results 0] step_mv]
    foreach point $points {
        set timings {}
        lappend results [offset_point {*}$point $near $step]
    }
    set trip [dict get [lindex $results end] trip_16]
    set trip [expr {$trip - [dict get [lindex $results end] step_mv]}]
    set start [llength $timings]
    timed_cycle [expr {$trip - 8.0}]
    timed_cycle [expr {$trip + 8.0}]
    set wide [lrange $timings $start end]
    set timings [lrange $timings 0 [expr {$start - 1}]]
    foreach timing $wide {
        lassign $timing pins seconds
        lappend timings [list [expr {abs($pins - $trip)}] $seconds]
    }
    set fit [decision_fit $timings]
    set decisions $rig::decisions
    rig::close
    return [dict merge $fit [dict create points $results decisions $decisions]]
}

# Linear terms in temperature and supply from the points
# Vos(T, V) = Vos + a (T - 27) + b (V - 1.2) and
# k(T, V) = (1 + c (T - 27)) (1 + d (V - 1.2)), where k is the step over the
# step at 27 C and 1.2 V. A point at 27 C away from 1.2 V sets b and d; a
# point away from 27 C then sets a and c. Terms that no point reaches stay 0,
# and the range of validity says so.
proc blocks::condition_terms {points} {
    set nominal [lindex $points 0]
    set offset [dict get $nominal offset_mv]
    set step [dict get $nominal step_mv]
    if {!($step > 0)} {
        error "blocks: trim step $step mV at 27 C and 1.2 V"
    }
    set terms [dict create offset_mv $offset step_mv $step offset_temp_mv_per_c 0.0 \
        offset_supply_mv_per_v 0.0 strength_temp_per_c 0.0 strength_supply_per_v 0.0 \
        valid_temp_min_c 27 valid_temp_max_c 27 valid_avdd_min_v 1.2 valid_avdd_max_v 1.2]
    foreach point [lrange $points 1 end] {
        if {[dict get $point temp] == 27 && [dict get $point avdd] != 1.2} {
            set change [expr {[dict get $point avdd] - 1.2}]
            dict set terms offset_supply_mv_per_v [expr {([dict get $point offset_mv] - $offset) / $change}]
            dict set terms strength_supply_per_v [expr {([dict get $point step_mv] / $step - 1.0) / $change}]
        }
    }
    foreach point [lrange $points 1 end] {
        if {[dict get $point temp] != 27} {
            set change [expr {[dict get $point temp] - 27.0}]
            set supply [expr {[dict get $point avdd] - 1.2}]
            set supply_strength [expr {1.0 + [dict get $terms strength_supply_per_v] * $supply}]
            set supply_offset [expr {[dict get $terms offset_supply_mv_per_v] * $supply}]
            dict set terms offset_temp_mv_per_c [expr {([dict get $point offset_mv] - $offset - $supply_offset) / $change}]
            dict set terms strength_temp_per_c [expr {([dict get $point step_mv] / $step / $supply_strength - 1.0) / $change}]
        }
    }
    foreach point $points {
        foreach {key low high} {temp valid_temp_min_c valid_temp_max_c avdd valid_avdd_min_v valid_avdd_max_v} {
            dict set terms $low [expr {min([dict get $terms $low], [dict get $point $key])}]
            dict set terms $high [expr {max([dict get $terms $high], [dict get $point $key])}]
        }
    }
    return $terms
}

# ==============================================================================
# Parameter file from the block runs
# ==============================================================================

# CPU seconds since the last mark, into the caller's cpu dict
proc blocks::mark {name} {
    upvar 1 cpu cpu mark mark
    set now [rig::cpu_seconds]
    dict set cpu $name [expr {$now - $mark}]
    set mark $now
}

# Every block run at the corner and sample of the present signoff run, then
# the model's parameter file, model.params in folder. Returns the file, the
# figures behind it and the CPU seconds of each part. separate adds the
# comparator point at 27 C and the run's supply.
proc blocks::model_params {folder separate seed} {
    set header      [rig::need SIGNOFF_HEADER]
    set netlist     [rig::need SIGNOFF_NETLIST]
    set temperature [rig::need SIGNOFF_TEMP]
    set avdd        [rig::need SIGNOFF_VDD]
    set dvdd        [rig::need SIGNOFF_DVDD]
    set rsource     [rig::need SIGNOFF_RSOURCE]
    set cpu [dict create]
    set mark [rig::cpu_seconds]

    # Noise estimate of the comparator's front end at 27 C and 1.2 V
    set noise_deck [file join $folder noise.sp]
    rig::noise_deck $noise_deck $header $netlist
    set noise_uv [rig::noise_uv $noise_deck]
    mark noise

    set weights [blocks::cdac_weights $folder $header $netlist]
    mark cdac

    set plate [blocks::top_plate $folder $header $netlist]
    mark top_plate

    # Comparator points: 27 C and 1.2 V, and the run's own temperature and
    # supply. A point at 27 C and the run's supply separates temperature from
    # supply, but at about 21 decisions (35 s) it does not fit a CI run, so
    # bench model adds it only for make model-sweep. Without it the temperature
    # terms carry the whole change to the run's point.
    set points {}
    if {$temperature != 27 || $avdd != 1.2} {
        if {$separate && $avdd != 1.2 && $temperature != 27} {
            lappend points [list 27 $avdd $dvdd]
        }
        lappend points [list $temperature $avdd $dvdd]
    }
    set comparator [blocks::comparator $points]
    set terms [blocks::condition_terms [dict get $comparator points]]
    mark comparator

    # parameter file
    set values [dict create temp_c $temperature avdd_v $avdd]
    foreach side {p n} {
        foreach bit {0 1 2 3 4 5 6} {
            dict set values cap_${side}${bit}_ff [dict get $weights cap_${side}${bit}_ff]
        }
    }
    foreach side {p n} {
        dict set values parasitic_${side}_ff [expr {[dict get $plate parasitic_$side] + [dict get $weights route_${side}_ff]}]
    }
    set total_ff 0.0
    foreach bit {0 1 2 3 4 5 6} {
        set total_ff [expr {$total_ff + [dict get $weights cap_p${bit}_ff]}]
    }
    set total_ff [expr {$total_ff + [dict get $values parasitic_p_ff]}]
    dict set values sample_tau_ns [expr {1e-6 * $rsource * $total_ff}]
    foreach key {offset_mv offset_temp_mv_per_c offset_supply_mv_per_v step_mv strength_temp_per_c strength_supply_per_v} {
        dict set values $key [dict get $terms $key]
    }
    dict set values half_step_mv [expr {-0.5 * [dict get $terms step_mv]}]
    dict set values noise_uv $noise_uv
    foreach key {decision_t0_ns decision_tau_ns decision_swing_mv} {
        dict set values $key [dict get $comparator $key]
    }
    dict set values seed $seed
    foreach key {valid_temp_min_c valid_temp_max_c valid_avdd_min_v valid_avdd_max_v} {
        dict set values $key [dict get $terms $key]
    }
    set params [file join $folder model.params]
    model::write_params $params $values [list \
        "Written at $::env(SIGNOFF_CORNER), seed $::env(SIGNOFF_SEED), from block runs." \
        "Weights: AC runs of both array halves. Parasitic: differential steps on the" \
        "extracted comparator in reset and the holding switch, plus the array's route." \
        "Comparator: trip points at codes 16 and 15 on its extraction. noise_uv is an" \
        "estimate from .noise at 27 C and 1.2 V. half_step_mv is the design value, -s/2." \
        "sample_tau_ns is rsource times the whole side, without the switch." \
        [expr {[llength $points] > 1 ? "Temperature and supply terms come from separate points." \
            : "Temperature and supply are not separated: the terms hold on the line to the run's point."}]]
    mark parameters

    return [dict create params $params weights $weights plate $plate comparator $comparator \
        terms $terms noise_uv $noise_uv values $values cpu $cpu]
}
