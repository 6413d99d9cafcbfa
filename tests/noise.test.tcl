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

# ==============================================================================
# Replica lines against the cell
# ==============================================================================

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Fields of each named instance line, inline comments dropped
proc instance_fields {text} {
    set found [dict create]
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        set fields [regexp -all -inline {\S+} [regsub {\$.*$} $line ""]]
        if {[llength $fields] > 0 && [string match {[xX]*} [lindex $fields 0]]} {
            dict set found [string tolower [lindex $fields 0]] $fields
        }
    }
    return $found
}

# Differences between the replica lines of a deck and the cell's lines with
# the nets renamed as the template says
proc replica_differences {deck_text cell_text} {
    set template [read_text [file join $::root benches comparator_noise.sp]]
    regexp -line {^\* replica:(.*)$} $template -> names
    regexp -line {^\* nets:(.*)$} $template -> nets
    set renames [dict create]
    foreach pair $nets {
        lassign [split $pair =] from to
        dict set renames $from $to
    }
    set deck [instance_fields $deck_text]
    set cell [instance_fields $cell_text]
    set differences {}
    foreach name $names {
        if {![dict exists $deck $name] || ![dict exists $cell $name]} {
            lappend differences "$name missing"
            continue
        }
        set expected {}
        foreach field [dict get $cell $name] {
            if {[dict exists $renames $field]} {
                set field [dict get $renames $field]
            }
            lappend expected $field
        }
        if {$expected ne [dict get $deck $name]} {
            lappend differences "$name: deck '[dict get $deck $name]' against cell '$expected'"
        }
    }
    return $differences
}

set cell_file [file join $root cells comparator.spice]

harness::case "replica lines of the noise deck are the cell's" {
    set deck [file join $folder replica.sp]
    rig::noise_deck $deck $header ""
    set differences [replica_differences [read_text $deck] [read_text $cell_file]]
    harness::expect {[llength $differences] == 0} [join $differences "; "]
    set text [read_text $deck]
    foreach name {xmbias xrbias xmcs xmsw xminp xminn} {
        harness::expect {[regexp -line "^$name\\s" $text]} "$name missing from the deck"
    }
    harness::expect {[regexp -line {^xmsw\s+com\s+0\s+tail\s} $text]} "tail switch not held on"
}

# A tail resized in the cell but not in the deck must be seen, whichever
# side holds the larger device
harness::case "a planted difference between deck and cell is found" {
    set deck [file join $folder replica.sp]
    rig::noise_deck $deck $header ""
    set planted [string map {"w=48u  l=1u    ng=24" "w=32u  l=1u    ng=16"} [read_text $cell_file]]
    harness::expect {$planted ne [read_text $cell_file]} "the plant did not change the cell text"
    set differences [replica_differences [read_text $deck] $planted]
    harness::expect {[llength $differences] == 1 && [string match xmcs:* [lindex $differences 0]]} "found '$differences'"
    set copy [file join $folder planted_comparator.spice]
    set channel [open $copy w]
    puts -nonewline $channel $planted
    close $channel
    rig::noise_deck $deck $header "" "" $copy
    set differences [replica_differences [read_text $deck] [read_text $cell_file]]
    harness::expect {[llength $differences] == 1 && [string match xmcs:* [lindex $differences 0]]} "found '$differences'"
}

harness::case "a replica device missing from the cell is refused" {
    set copy [file join $folder stripped_comparator.spice]
    set channel [open $copy w]
    puts -nonewline $channel [regsub -line {^xmsw .*$} [read_text $cell_file] ""]
    close $channel
    harness::rejects "*xmsw is not in*" {
        rig::noise_deck [file join $folder stripped.sp] $header "" "" $copy
    }
}

harness::finish
