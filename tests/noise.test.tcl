# ------------------------------------------------------------------------------
# noise.test.tcl   Noise estimate method on a kit resistor
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches comparator_rig.tcl]

# ==============================================================================
# Folder, kit header and ngspice start-up
# ==============================================================================

set folder [file join $root build tests noise]
file mkdir $folder
cd $folder

set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set header [file join $folder header.spice]
set channel [open $header w]
puts $channel "* typical kit models"
puts $channel ".lib [file join $models models cornerMOSlv.lib] mos_tt"
puts $channel ".lib [file join $models models cornerRES.lib] res_typ"
puts $channel ".param vcm=0.5"
close $channel

set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
foreach model {psp103.osdi r3_cmc.osdi} {
    puts $channel "osdi [file join $models osdi $model]"
}
close $channel

# ==============================================================================
# Known answer
# ==============================================================================

# Each gate path of the replica becomes one rppd in series with a noiseless
# load. Referred to the differential input the two resistors give
# sqrt(2 x 4kTR) whatever the load, so a drive of half the differential
# would read twice the answer.
set length 20u
set front_end [join [list \
    ".param vint = 0.3" \
    "xrp    inp    intp   0      rppd w=0.5u l=$length" \
    "xrn    inn    intn   0      rppd w=0.5u l=$length" \
    "vholdp holdp  0      {vint}" \
    "vholdn holdn  0      {vint}" \
    "rloadp intp   holdp  1k noisy=0" \
    "rloadn intn   holdn  1k noisy=0"] "\n"]

# Resistance at 27 C from an operating point
proc resistance {} {
    global folder header length
    set deck [file join $folder resistance.sp]
    set channel [open $deck w]
    puts $channel "* rppd at 27 C"
    puts $channel ".include $header"
    puts $channel "vr  a 0 0.1"
    puts $channel "xr  a 0 0 rppd w=0.5u l=$length"
    puts $channel ".control"
    puts $channel "option temp=27"
    puts $channel "op"
    puts $channel "let ohms = -0.1/i(vr)"
    puts $channel "echo \"ohms = \$&ohms\""
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    exec ngspice -b $deck > [file join $folder resistance.log] 2>@1
    set channel [open [file join $folder resistance.log]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^ohms = (\S+)$} $text -> ohms] || ![string is double -strict $ohms]} {
        error "no resistance in resistance.log"
    }
    return $ohms
}

harness::case "noise estimate of two kit resistors is sqrt(8kTR) over the window" {
    set ohms [resistance]
    harness::expect {$ohms > 1000 && $ohms < 100000} "rppd of $ohms ohm"
    set deck [file join $folder resistor_noise.sp]
    rig::noise_deck $deck $header "" $front_end
    set found [rig::noise_uv $deck]
    set kelvin 300.15
    set density [expr {sqrt(8 * 1.380649e-23 * $kelvin * $ohms)}]
    set expected [expr {1e6 * $density * sqrt(1 / (2 * 1e-9))}]
    puts [format "* rppd %.1f ohm: %.3f uV against %.3f uV" $ohms $found $expected]
    harness::near $found $expected [expr {0.05 * $expected}] "noise in uV"
}

# The run's own temperature must not reach the estimate
harness::case "noise estimate stays at 27 C in a 125 C run" {
    set ohms [resistance]
    set hot [file join $folder header_hot.spice]
    set channel [open $header]
    set text [read $channel]
    close $channel
    set channel [open $hot w]
    puts -nonewline $channel "$text.temp 125\n"
    close $channel
    set deck [file join $folder resistor_noise_hot.sp]
    rig::noise_deck $deck $hot "" $front_end
    set found [rig::noise_uv $deck]
    set expected [expr {1e6 * sqrt(8 * 1.380649e-23 * 300.15 * $ohms) * sqrt(1 / (2 * 1e-9))}]
    harness::near $found $expected [expr {0.05 * $expected}] "noise in uV"
}

harness::case "noise deck without an Estimate section is refused" {
    harness::rejects "*Estimate*" {
        set saved $::root
        set ::root [file join $folder nowhere]
        file mkdir [file join $::root benches]
        set channel [open [file join $::root benches comparator_noise.sp] w]
        puts $channel "* a deck with no sections\n.end"
        close $channel
        try {
            rig::noise_deck [file join $folder broken.sp] $header ""
        } finally {
            set ::root $saved
        }
    }
}

harness::case "noise run without a noise_uv line fails" {
    set deck [file join $folder silent.sp]
    set channel [open $deck w]
    puts $channel "* prints nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end"
    close $channel
    harness::rejects "*no noise_uv*" { rig::noise_uv $deck }
}

harness::finish
