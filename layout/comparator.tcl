# ==============================================================================
# comparator.tcl   Compact layout of the trimmed StrongARM comparator
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build layout]
file mkdir $out
cd $out

# Magic's load reopens a stale cell and paints over it
foreach stale [glob -nocomplain -directory $out *.mag] {
    file delete $stale
}

# The trim unit's MIM is read from the schematic, so the array follows a
# change of the trim step.
set channel [open [file join $root cells comparator.spice]]
set schematic [read $channel]
close $channel
if {![regexp -line {^xcp0ai\s.*\scap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $schematic -> mim_w mim_l]} {
    error "comparator: trim unit xcp0ai not found in cells/comparator.spice"
}
if {![regexp -line {^xrbias\s.*\srppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+b=(\d+)} $schematic -> rbias_w rbias_l rbias_b]} {
    error "comparator: bias resistor xrbias not found in cells/comparator.spice"
}

# every transistor of the schematic, by instance name
set instances [dict create]
foreach line [split $schematic "\n"] {
    if {[regexp {^(xm\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)} \
            $line -> name d g s b model w l ng]} {
        dict set instances $name [list $model $w $l $ng $d $g $s $b]
    }
}

# ==============================================================================
# Drawing helpers (um)
# ==============================================================================

set dry 0

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} { return }
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    set x2 [expr {max($x2, $x1 + 0.3)}]
    rect $layer [expr {$x1 - 0.15}] [expr {$y - $half}] [expr {$x2 + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set y2 [expr {max($y2, $y1 + 0.3)}]
    rect $layer [expr {$x - $half}] [expr {$y1 - 0.15}] [expr {$x + $half}] [expr {$y2 + 0.15}]
}

array set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}

proc via {kind x y} {
    rect $::below($kind) [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $::above($kind) [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal level lo up to hi in one place. Pads above Metal1 are
# 0.5 um long for the minimum area of Metal2 to Metal4, upright on Metal3 and
# above when asked, to pass between risers.
proc stack {x y lo hi {upright 0}} {
    for {set level $lo} {$level < $hi} {incr level} {
        set kind via$level
        set next [expr {$level + 1}]
        if {$level == 1} {
            via via1 $x $y
        } else {
            rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        foreach layer [list $::below($kind) $::above($kind)] {
            if {$layer eq "metal1"} { continue }
            if {$layer eq "metal5" || ($upright && $layer ne "metal2")} {
                rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            } else {
                rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
            }
        }
    }
}

# TopVia1 with its TopMetal1 landing and Metal5 pad
proc topvia {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc place {def x y {flip 0}} {
    if {$::dry} { return }
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $def
    if {$flip} { sideways }
}

# ==============================================================================
# Generated devices
# ==============================================================================

# Each device size is generated once, off the cell, and placed as copies.
# Its geometry (columns, gates, centre and box) is kept relative to the
# lower-left corner that Magic reports.
proc device {model w l nf {contacts bottom}} {
    set key [list $model $w $l $nf $contacts]
    if {[info exists ::devices($key)]} { return $::devices($key) }
    set name dev[array size ::devices]
    box values 0 -300um 0 -300um
    set top [expr {$contacts eq "top"}]
    magic::gencell sg13g2::$model $name w $w l $l nf $nf \
        viagate 0 viasrc 0 viadrn 0 topc $top botc [expr {!$top}]
    select cell $name
    set def [instance list celldef]
    lassign [box values] bx1 by1 bx2 by2
    writeall force $def

    # labels of the generated cell, in its own um
    set channel [open $def.mag]
    set text [read $channel]
    close $channel
    set scale [expr {[regexp -line {^magscale 1 2} $text] ? 200.0 : 100.0}]
    set section ""
    set xs {}
    set ys {}
    set columns {}
    set gates {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {$section ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend xs $a $c
            lappend ys $b $d
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> lx ly label]} {
            if {[string match G* $label]} {
                lappend gates [expr {$lx / $scale}]
                set gate_y [expr {$ly / $scale}]
            } else {
                lappend columns [expr {$lx / $scale}]
                set centre [expr {$ly / $scale}]
            }
        }
    }
    set dx [expr {$bx1 - [tcl::mathfunc::min {*}$xs] / $scale}]
    set dy [expr {$by1 - [tcl::mathfunc::min {*}$ys] / $scale}]
    set columns [lsort -real $columns]
    set gates [lsort -real $gates]

    # the generator leaves the last column of an even finger count unlabelled
    if {[llength $columns] == $nf} {
        lappend columns [expr {2.0 * [lindex $gates end] - [lindex $columns end]}]
    }
    set info [dict create def $def \
        columns [lmap c $columns {expr {$c + $dx - $bx1}}] \
        gates   [lmap g $gates {expr {$g + $dx - $bx1}}] \
        centre  [expr {$centre + $dy - $by1}] \
        gate_y  [expr {$gate_y + $dy - $by1}] \
        half    [expr {$w / 2.0}] \
        width   [expr {$bx2 - $bx1}] \
        height  [expr {$by2 - $by1}]]
    delete
    set ::devices($key) $info
    return $info
}

# ==============================================================================
# Transistor rows
# ==============================================================================
#
# A row runs from x_start outwards (side +1 to the right, -1 to the left, drawn
# as the mirror image). Each device has its gate bus (Metal2) below it and its
# source and drain buses above it; every terminal ends at a pin on its bus,
# where a Metal3 riser will take it to the row's channel.

proc X {u} {
    return [expr {$::row_start + $::row_side * $u}]
}

# An entry is a schematic instance, {instance half nf} for one of two halves,
# or {dummy model w l nf net}. Returns {model w l nf drain gate source} with w
# per finger.
proc expand {entry body} {
    lassign $entry name split fingers
    if {$name eq "dummy"} {
        lassign $entry - model w l nf net
        return [list $model $w $l $nf $net $net $net]
    }
    lassign [dict get $::instances $name] model w l ng d g s b
    if {$b ne $body} { error "comparator: $name has its body on $b, not on the row's $body" }
    if {!$::dry} { dict incr ::drawn $name [expr {$split eq "half" ? 1 : 2}] }
    if {$split eq "half"} {
        return [list $model [expr {$w / 2.0 / $fingers}] $l $fingers $d $g $s]
    }
    return [list $model [expr {$w / $ng}] $l $ng $d $g $s]
}

proc row {kind body devices x_start side y0} {
    set ::row_start $x_start
    set ::row_side $side
    set pins {}
    set y_gate_bus [expr {$y0 + 1.0}]
    set contact_y [expr {$y_gate_bus + 0.6}]

    set u 1.0
    set taps {0.0}
    set placed {}
    foreach entry $devices {
        lassign [expand $entry $body] model w l nf drain gate source

        # A well tie at least every 15 um keeps LU.a. NMOS rows leave the same
        # gap, so that facing rows keep their risers in line.
        if {$u - [lindex $taps end] > 15.0} {
            lappend taps [expr {$u - 0.2}]
            set u [expr {$u + 1.0}]
        }
        set info [device $model $w $l $nf]
        set width [dict get $info width]
        set by [grid [expr {$contact_y - [dict get $info gate_y]}]]
        set bx [expr {$side > 0 ? [X $u] : [X [expr {$u + $width}]]}]
        place [dict get $info def] $bx $by [expr {$side < 0}]
        lappend placed [list $info $u $by $drain $gate $source]
        set u [expr {$u + max($width, 1.6) + 0.5}]
    }
    set u1 [expr {$u + 0.5}]

    # buses above the tallest device
    set top 0.0
    foreach entry $placed {
        lassign $entry info slot by
        set top [expr {max($top, $by + [dict get $info centre] + [dict get $info half])}]
    }
    set y_source [expr {$top + 0.5}]
    set y_drain [expr {$y_source + 0.6}]

    foreach entry $placed {
        lassign $entry info slot by drain gate source
        set centre [expr {$by + [dict get $info centre]}]
        set gate_y [expr {$by + [dict get $info gate_y]}]
        set gates [lmap g [dict get $info gates] {expr {$slot + $g}}]
        set riser(gate)   [expr {$slot + 0.2}]
        set riser(source) [expr {$slot + 0.8}]
        set riser(drain)  [expr {$slot + 1.4}]

        # Gate contacts join on a bar 0.3 um below them. A bar level with the
        # contacts would sit 0.14 um under the source and drain metal of a
        # 0.15 um finger.
        set gx1 [lindex $gates 0]
        set gx2 [lindex $gates end]
        foreach gx $gates {
            rect metal1 [X [expr {$gx - 0.13}]] [expr {$gate_y - 0.45}] [X [expr {$gx + 0.13}]] $gate_y
        }
        rect metal1 [X [expr {$gx1 - 0.13}]] [expr {$gate_y - 0.45}] [X [expr {$gx2 + 0.13}]] [expr {$gate_y - 0.29}]
        rect metal1 [X [expr {$gx1 - 0.15}]] $y_gate_bus [X [expr {$gx1 + 0.15}]] [expr {$gate_y - 0.3}]
        via via1 [X $gx1] $y_gate_bus
        hwire metal2 [X $riser(gate)] [X $gx1] $y_gate_bus
        lappend pins [list $gate [X $riser(gate)] $y_gate_bus]

        # drain and source columns up to their buses
        set index 0
        foreach role {drain source} { set at($role) {} }
        foreach column [dict get $info columns] {
            set role [expr {$index % 2 == 0 ? "drain" : "source"}]
            set column [expr {$slot + $column}]
            set bus [expr {$role eq "drain" ? $y_drain : $y_source}]
            rect metal1 [X [expr {$column - 0.1}]] $centre [X [expr {$column + 0.1}]] $bus
            via via1 [X $column] $bus
            lappend at($role) $column
            incr index
        }
        foreach role {drain source} bus [list $y_drain $y_source] net [list $drain $source] {
            set span [concat $at($role) $riser($role)]
            hwire metal2 [X [tcl::mathfunc::min {*}$span]] [X [tcl::mathfunc::max {*}$span]] $bus
            lappend pins [list $net [X $riser($role)] $bus]
        }
    }

    # Substrate ties run under an NMOS row. A PMOS row has its well ties at
    # the ends and every 15 um, and a well that stops at the gate contacts,
    # because a well under the gate bus couples every gate to the well's net.
    set y_tap [expr {$y0 + 0.18}]
    if {$kind eq "n"} {
        rect psd [X 0] [expr {$y_tap - 0.18}] [X $u1] [expr {$y_tap + 0.18}]
        rect psc [X 0.1] [expr {$y_tap - 0.08}] [X [expr {$u1 - 0.1}]] [expr {$y_tap + 0.08}]
        rect metal1 [X 0] [expr {$y_tap - 0.18}] [X $u1] [expr {$y_tap + 0.18}]
        via via1 [X 0.4] $y_tap
        hwire metal2 [X 0.4] [X 0.7] $y_tap
        lappend pins [list $body [X 0.4] $y_tap]
        set y_top [expr {$y_drain + 0.15}]
    } else {
        set well_bottom [expr {$contact_y - 0.2}]
        rect nwell [X -0.5] $well_bottom [X [expr {$u1 + 0.4}]] [expr {$top + 0.4}]
        set tap_y1 [expr {$well_bottom + 0.4}]
        set pin_y [expr {0.5 * ($tap_y1 + $top)}]
        lappend taps [expr {$u1 - 0.36}]
        foreach tu [lsort -unique -real $taps] {
            set pu [expr {$tu + 0.18}]
            rect nsd [X $tu] $tap_y1 [X [expr {$tu + 0.36}]] $top
            rect nsc [X [expr {$tu + 0.1}]] [expr {$tap_y1 + 0.1}] [X [expr {$tu + 0.26}]] [expr {$top - 0.1}]
            rect metal1 [X $tu] $tap_y1 [X [expr {$tu + 0.36}]] $top
            via via1 [X $pu] $pin_y
            hwire metal2 [X $pu] [X [expr {$pu + ($tu == 0.0 ? 0.3 : -0.3)}]] $pin_y
            lappend pins [list $body [X $pu] $pin_y]
        }
        set y_top [expr {max($y_drain + 0.15, $top + 0.4)}]
    }
    return [dict create pins $pins top $y_top outer [X $u1] drain $y_drain placed $placed]
}

# ==============================================================================
# Channels
# ==============================================================================
#
# One Metal4 track a net, Metal3 risers from the pins. Nets with pins only
# below take the lowest tracks, nets with pins only above the highest, and
# nets with pins on both sides the middle ones; within each group the tracks
# are packed left to right. A riser then crosses only tracks of other nets,
# except between two nets of the middle group, which take their order from
# the risers that they would cross. Feeds lie beyond the rows, where no riser
# can meet them, so they count for neither side.

proc channel {name pins y_low pitch} {
    set nets [dict create]
    foreach pin $pins {
        lassign $pin net x y side
        dict lappend nets $net $pin
    }
    set groups {0 {} 1 {} 2 {}}
    foreach net [dict keys $nets] {
        set sides [lsort -unique [lmap pin [dict get $nets $net] {
            expr {[lindex $pin 4] eq "m3" ? [continue] : [lindex $pin 3]}
        }]]
        if {[llength [dict get $nets $net]] < 2 && $net ni $::ports} { continue }
        set xs [lmap pin [dict get $nets $net] {lindex $pin 1}]
        set group [expr {$sides eq "below" ? 0 : ($sides eq "above" || $sides eq "" ? 2 : 1)}]
        dict lappend groups $group [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    set level 0
    set tracks [dict create]
    foreach group {0 1 2} {
        set entries [lsort -real -index 1 [dict get $groups $group]]

        # a net whose riser from above meets another's riser from below must
        # take the higher track
        set over [dict create]
        foreach ea $entries {
            foreach eb $entries {
                set a [lindex $ea 0]
                set b [lindex $eb 0]
                if {$a eq $b} { continue }
                foreach pa [dict get $nets $a] {
                    foreach pb [dict get $nets $b] {
                        if {[lindex $pa 3] eq "above" && [lindex $pb 3] eq "below" &&
                            abs([lindex $pa 1] - [lindex $pb 1]) < 0.55} {
                            dict lappend over $a $b
                        }
                    }
                }
            }
        }

        # left-edge packing, in x order among the nets whose lower neighbours
        # are placed
        set ends {}
        set slot_of [dict create]
        while {[llength $entries]} {
            set chosen -1
            for {set i 0} {$i < [llength $entries] && $chosen < 0} {incr i} {
                lassign [lindex $entries $i] net x1 x2
                set floor 0
                set ready 1
                foreach b [expr {[dict exists $over $net] ? [dict get $over $net] : {}}] {
                    if {![dict exists $slot_of $b]} { set ready 0; break }
                    set floor [expr {max($floor, [dict get $slot_of $b] + 1)}]
                }
                if {$ready} { set chosen $i }
            }
            if {$chosen < 0} { error "comparator: risers cross in channel $name whatever the order" }
            lassign [lindex $entries $chosen] net x1 x2
            set entries [lreplace $entries $chosen $chosen]
            while {[llength $ends] < $floor} { lappend ends -1e9 }
            set slot -1
            for {set i $floor} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + 1.0 < $x1} { set slot $i; break }
            }
            if {$slot < 0} {
                lappend ends $x2
                set slot [expr {[llength $ends] - 1}]
            } else {
                lset ends $slot $x2
            }
            dict set slot_of $net $slot
            dict set tracks $net [list [expr {$level + $slot}] $x1 $x2]
        }
        incr level [llength $ends]
    }

    # empty tracks each side of every quiet net's track
    set quiet {}
    foreach net $::quiet_nets {
        if {[dict exists $tracks $net]} { lappend quiet [lindex [dict get $tracks $net] 0] }
    }
    set shift 0
    for {set index 0} {$index < $level} {incr index} {
        if {$index in $quiet} { incr shift $::quiet_gap }
        set moved($index) [expr {$index + $shift}]
        if {$index in $quiet && ($index + 1) ni $quiet} { incr shift $::quiet_gap }
    }
    foreach net [dict keys $tracks] {
        dict set tracks $net [lreplace [dict get $tracks $net] 0 0 $moved([lindex [dict get $tracks $net] 0])]
    }
    incr level $shift

    foreach {net track} $tracks {
        lassign $track index x1 x2
        set ty [expr {$y_low + 0.5 + $index * $pitch}]
        hwire metal4 $x1 $x2 $ty
        set vias {}
        foreach pin [lsort -real -index 1 [dict get $nets $net]] {
            lassign $pin net x y side kind
            if {$kind ne "m3"} { via via2 $x $y }
            vwire metal3 $x $y $ty

            # a pin closer than a via pitch to the last one joins its via
            if {[llength $vias] && $x - [lindex $vias end] < 0.6} {
                hwire metal3 [lindex $vias end] $x $ty
            } else {
                via via3 $x $ty
                lappend vias $x
            }
        }
        dict set ::track_at $net [list $x1 $x2 $ty]
    }
    return [expr {$y_low + 0.5 + $level * $pitch + 0.2}]
}

proc side_pins {row side} {
    return [lmap pin [dict get $row pins] {concat $pin $side}]
}

# ==============================================================================
# Device lists
# ==============================================================================
#
# Each list runs from the cell's axis outwards. The left half of a row carries
# the inp side and is drawn as the mirror image of the right half.

set ports {inp inn clk trim4 trim3 trim2 trim1 trim0 test outp outn avdd vss vcm}

# Nets kept two tracks clear of their channel neighbours and of each other.
# Next to outp, latn carried 1.2 fF more than latp.
set quiet_nets {latp latn outp outn com}
set quiet_gap  2

# input pair and cross-coupled PMOS in the com well, dummies at both ends of each
set pair_left {
    xminp {dummy sg13_lv_pmos 5 0.26 1 com} {dummy sg13_lv_pmos 2 0.2 1 com}
    xmlpp {dummy sg13_lv_pmos 2 0.2 1 com}
}
set pair_right [string map {xminp xminn xmlpp xmlpn} $pair_left]

# tail switch next to the pair, then read-out and SR PMOS and the tail source.
# Each SR half sits with the inverter that drives it, so only outp and outn
# cross the axis.
set supply_left  {{xmsw half 1} xmivpp xmsrn1 xmsrn2 {xmcs half 4} xmbias}
set supply_right {{xmsw half 1} xmivnp xmsrp1 xmsrp2 {xmcs half 4} {dummy sg13_lv_pmos 2 1 1 avdd}}

# TEST short next to the axis, latch NMOS, resets and SR NMOS
set latch_left  {xmshp xmlnp xmrlp xmshm xmivpn xmsrn3 xmsrn4}
set latch_right {xmshn xmlnn xmrln xmshc xmivnn xmsrp3 xmsrp4}

# far-plate gates: inp-side NAND gates and clock buffers on the left, inn-side
# NAND gates, trim inverters and TEST buffers on the right
set gate_n_left {}
set gate_p_left {}
set gate_n_right {}
set gate_p_right {}
foreach bit {0 1 2 3 4} {
    lappend gate_n_left  xmg${bit}pa xmg${bit}pb
    lappend gate_p_left  xmg${bit}pc xmg${bit}pd
    lappend gate_n_right xmg${bit}na xmg${bit}nb xmt${bit}in
    lappend gate_p_right xmg${bit}nc xmg${bit}nd xmt${bit}ip
}
lappend gate_n_left xmghna xmghnb xmck1n xmck3n xmck4n xmck2n
lappend gate_p_left xmghpc xmghpd xmck1p xmck3p xmck4p xmck2p
lappend gate_n_right xmts1n xmts2n
lappend gate_p_right xmts1p xmts2p

# ==============================================================================
# Trim array geometry
# ==============================================================================
#
# Per side, from the bottom: Fa, Ia, Ib, Fb, Fc, Ic, Id, Fd. A unit is an I row
# MIM and the F row MIM next to it, joined at their top plates by a TopMetal1
# strap. The I rows are the integrating node's plate. Column 0 carries that
# node down to the input pair, and column 9 and the rows above and below are
# dummies on vss. The inn side is the mirror image of the inp side.

set tm1_half [expr {max(0.82, $mim_w / 2.0 + 0.12)}]
set m5_half_x [expr {$mim_w / 2.0 + 0.6}]
set m5_half_y [expr {$mim_l / 2.0 + 0.6}]

# Every far plate sits in a vss cage, with teeth cage_gap from its sides and a
# wall far_gap beyond its far edge, and the units of a bit are joined below it
# by their switches' drain bars. A far plate next to another bit's plate
# couples 0.25 fF to it, so without the cage a unit's far node depends on the
# bits around it. The wider far gap takes 0.14 fF off each unit for 200 um2.
set cage_gap 0.5
set far_gap 1.0
set wall 0.3
set pitch_x [expr {max(2.0 * $tm1_half + 1.64, 2.0 * ($m5_half_x + $cage_gap) + $wall)}]
set plate_gap 1.5
set pitch_unit [expr {2.0 * $m5_half_y + $plate_gap}]
set pitch_strap [expr {max(2.0 * $tm1_half + 1.64, $mim_l + 0.6)}]

# Unit switch: drain via near the plate's centre, tap under the plate on its
# I side, gate tracks under the cage wall beyond the other edge, where they
# couple to the wall rather than to the plate. Fb and Fc share a wall over
# both their tracks. A tap in the gap between F and I rows put 0.4 fF more on
# each integrating node.
set via_inset 0.1
set reach [expr {$m5_half_y + $far_gap}]
set pitch_cage [expr {2.0 * ($reach + 0.15) + 0.51}]

set rows_y [dict create Fa 0.0]
dict set rows_y Ia [expr {[dict get $rows_y Fa] + $pitch_unit}]
dict set rows_y Ib [expr {[dict get $rows_y Ia] + $pitch_strap}]
dict set rows_y Fb [expr {[dict get $rows_y Ib] + $pitch_unit}]
dict set rows_y Fc [expr {[dict get $rows_y Fb] + $pitch_cage}]
dict set rows_y Ic [expr {[dict get $rows_y Fc] + $pitch_unit}]
dict set rows_y Id [expr {[dict get $rows_y Ic] + $pitch_strap}]
dict set rows_y Fd [expr {[dict get $rows_y Id] + $pitch_unit}]

# the top and bottom rings are the cage walls of Fd and Fa
set ring_half 1.0
set ring_top [expr {[dict get $rows_y Fd] + $reach + $ring_half}]
set ring_bottom [expr {-$reach - $ring_half}]

# F row, its I row, direction of its cage wall, bits by column 1 to 8
set unit_rows {
    Fa Ia -1 {3 3 3 3 3 3 3 3}
    Fb Ib  1 {4 4 4 4 4 4 4 4}
    Fc Ic -1 {4 4 4 4 4 4 4 4}
    Fd Id  1 {0 2 2 2 2 1 1 h}
}

# gate track of each bit in Fd, the other rows having one
set fd_tracks {2 0 1 1 0 2 h 3}

# ==============================================================================
# Floorplan
# ==============================================================================
#
# From the bottom: gate PMOS row, channel B, gate NMOS row, latch NMOS row,
# channel A, pair and supply PMOS row, trim array. The first pass only
# measures, so that the second knows the height of each channel.

# Feeds 1 um apart, to keep the gate lines and clkd off each other
set feed_pitch 1.0

proc floorplan {dry heights} {
    global rows_y ring_top ring_bottom pitch_x m5_half_x m5_half_y tm1_half
    set ::dry $dry
    set ::track_at [dict create]
    lassign $heights channel_b channel_a

    # logic rows and channel B
    set y 0.0
    set ::drawn [dict create]
    set gate_pl [row p avdd $::gate_p_left -0.5 -1 $y]
    set gate_pr [row p avdd $::gate_p_right 0.5 1 $y]
    set y_low [expr {max([dict get $gate_pl top], [dict get $gate_pr top]) + 0.6}]
    set y [expr {$y_low + $channel_b + 0.6}]
    set gate_nl [row n vss $::gate_n_left -0.5 -1 $y]
    set gate_nr [row n vss $::gate_n_right 0.5 1 $y]
    set pins_b [concat [side_pins $gate_pl below] [side_pins $gate_pr below] \
                       [side_pins $gate_nl above] [side_pins $gate_nr above]]
    set channel_b_low $y_low

    # analog rows and channel A
    set y [expr {max([dict get $gate_nl top], [dict get $gate_nr top]) + 1.0}]
    set latch_l [row n vss $::latch_left -1.1 -1 $y]
    set latch_r [row n vss $::latch_right 1.1 1 $y]
    set y_low [expr {max([dict get $latch_l top], [dict get $latch_r top]) + 0.6}]
    set y [expr {$y_low + $channel_a + 0.3}]
    set pair_l [row p com $::pair_left -0.5 -1 $y]
    set pair_r [row p com $::pair_right 0.5 1 $y]
    set supply_l [row p avdd $::supply_left [expr {[dict get $pair_l outer] - 2.8}] -1 $y]
    set supply_r [row p avdd $::supply_right [expr {[dict get $pair_r outer] + 2.8}] 1 $y]
    set pins_a {}
    foreach pin [concat [side_pins $latch_l below] [side_pins $latch_r below] \
                        [side_pins $pair_l above] [side_pins $pair_r above] \
                        [side_pins $supply_l above] [side_pins $supply_r above]] {
        if {[lindex $pin 0] in {intp intn}} {
            dict lappend int_pins [lindex $pin 0] [lrange $pin 1 2]
        } else {
            lappend pins_a $pin
        }
    }
    set channel_a_low $y_low
    set y_rows_top [tcl::mathfunc::max {*}[lmap r [list $pair_l $pair_r $supply_l $supply_r] {dict get $r top}]]
    set x_rows [tcl::mathfunc::max {*}[lmap r [list $gate_pl $gate_pr $gate_nl $gate_nr $latch_l $latch_r $supply_l $supply_r] \
        {expr {abs([dict get $r outer])}}]]

    # the input pair's inner drain riser sets the integrating nodes' columns
    set x_neck [expr {0.5 + 1.0 + 1.4}]
    set ::column_x [list $x_neck]
    for {set j 1} {$j <= 9} {incr j} {
        lappend ::column_x [expr {$x_neck + $j * $pitch_x}]
    }
    set base [expr {$y_rows_top + 1.0 - $ring_bottom + $::ring_half}]
    set array_top [expr {$base + $ring_top + $::ring_half}]
    set x_array [expr {[lindex $::column_x 9] + $m5_half_x}]

    # clkd rises on the axis to the integrating nodes' resets
    set reset_line [expr {$base + [dict get $rows_y Ia] + 0.5 * $::pitch_strap}]
    lappend pins_a [list clkd 0.0 $reset_line above m3]

    # Feeds: Metal3 lines beyond the rows that take the array's gate lines and
    # the bias parts down to the channels, and join the channels' supplies.
    # Each stops at its highest tap.
    set ::feeds [dict create]
    set x_feed [expr {max($x_rows + 1.0, $x_array + 3.8)}]
    set ::feed_base [expr {$y_rows_top + 0.5}]
    foreach {sign nets} {
        -1 {vss AB pbias A avdd AB clkd AB gh B gp0 B gp1 B gp2 B gp3 B gp4 B}
         1 {avdd A pbias A testd AB testb AB gn0 B gn1 B gn2 B gn3 B gn4 B}
    } {
        set index 0
        foreach {net channels} $nets {
            set fx [expr {$sign * ($x_feed + $::feed_pitch * $index)}]
            dict set ::feeds $sign $net $fx
            if {[string match *A* $channels]} { lappend pins_a [list $net $fx $::feed_base above m3] }
            if {[string match *B* $channels]} { lappend pins_b [list $net $fx $::feed_base above m3] }
            incr index
        }
    }

    # Channel A packs its tracks 0.6 um apart, which keeps the risers short,
    # and holds its quiet nets clear of the rest.
    set top_b [channel B $pins_b $channel_b_low 0.6]
    set top_a [channel A $pins_a $channel_a_low 0.6]
    set measured [list [expr {$top_b - $channel_b_low}] [expr {$top_a - $channel_a_low}]]
    if {$dry} { return $measured }

    trim_array $base $int_pins
    bias_parts $base $x_array
    return $measured
}

# Metal2 from (x, y) out to the net's feed on that side
proc to_feed {net x y} {
    set sign [expr {$x < 0 ? -1 : 1}]
    set fx [dict get $::feeds $sign $net]
    hwire metal2 $x $fx $y
    via via2 $fx $y
    vwire metal3 $fx $y $::feed_base
}

# ==============================================================================
# Trim array
# ==============================================================================

proc trim_array {base int_pins} {
    global rows_y pitch_x m5_half_x m5_half_y tm1_half mim_w mim_l
    set y_of [lmap {k v} $rows_y {list $k [expr {$base + $v}]}]
    set y_of [concat {*}$y_of]
    set ring_lo [expr {$base + $::ring_bottom}]
    set ring_hi [expr {$base + $::ring_top}]

    # unit MIM, drawn once
    box values 0 -320um 0 -320um
    magic::gencell sg13g2::cap_cmim munit w $mim_w l $mim_l wmin $mim_l lmin $mim_l cap_surround 0
    select cell munit
    set unit [instance list celldef]
    lassign [box values] ux1 uy1 ux2 uy2
    delete
    set unit_dx [expr {($ux2 - $ux1) / 2.0}]
    set unit_dy [expr {($uy2 - $uy1) / 2.0}]

    # axis shield and the dummy rows above and below, on vss
    rect metal5 -0.15 [expr {$ring_lo - $::ring_half}] 0.15 [expr {$ring_hi + $::ring_half}]
    set x_edge [expr {[lindex $::column_x 9] + $m5_half_x}]
    set x_neck [lindex $::column_x 0]
    rect metal5 [expr {-$x_edge}] [expr {$ring_hi - $::ring_half}] $x_edge [expr {$ring_hi + $::ring_half}]
    rect metal5 [expr {-$x_neck + 1.1}] [expr {$ring_lo - $::ring_half}] [expr {$x_neck - 1.1}] [expr {$ring_lo + $::ring_half}]

    foreach sign {-1 1} {
        set side [expr {$sign < 0 ? "p" : "n"}]
        set int [expr {$sign < 0 ? "intp" : "intn"}]
        set cx [lmap c $::column_x {expr {$sign * $c}}]
        set xn [lindex $cx 0]
        set x9 [lindex $cx 9]
        set x8 [lindex $cx 8]

        # dummy column, its straps tied to it
        rect metal5 [expr {$x9 - $m5_half_x}] [expr {$ring_lo - $::ring_half}] [expr {$x9 + $m5_half_x}] [expr {$ring_hi + $::ring_half}]
        rect metal5 [expr {$xn + $sign * 1.1}] [expr {$ring_lo - $::ring_half}] $x9 [expr {$ring_lo + $::ring_half}]
        foreach {ri rf} {Ia Fa Ib Fb Ic Fc Id Fd} {
            set y1 [dict get $y_of $ri]
            set y2 [dict get $y_of $rf]
            rect metal6 [expr {$x9 - $tm1_half}] [expr {min($y1, $y2) - $tm1_half}] [expr {$x9 + $tm1_half}] [expr {max($y1, $y2) + $tm1_half}]
            topvia $x9 [expr {0.5 * ($y1 + $y2)}]
        }

        # the dummies reach vss through the left feed
        if {$sign < 0} {
            stack $x9 $ring_lo 2 5
            to_feed vss $x9 $ring_lo
        }

        # Integrating-node plates are the units' own Metal5 joined by thin links
        # along each row to the neck, which takes them down to the pair. Solid
        # rows put 4 fF more on the node, from the substrate and the straps.
        foreach row {Ia Ib Ic Id} {
            set yr [dict get $y_of $row]
            rect metal5 $xn [expr {$yr - 0.2}] $x8 [expr {$yr + 0.2}]
        }

        # The neck lands on a Metal5 bar over the pair's row, which takes the
        # node down to its pins there without a channel track.
        set pins [dict get $int_pins $int]
        set xs [lmap pin $pins {lindex $pin 0}]
        set ys [lmap pin $pins {lindex $pin 1}]
        rect metal5 [tcl::mathfunc::min {*}$xs] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [tcl::mathfunc::max {*}$xs] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        rect metal5 [expr {$xn - 0.3}] [tcl::mathfunc::min {*}$ys] [expr {$xn + 0.3}] [expr {[dict get $y_of Id] + 0.2}]
        foreach pin $pins {
            stack {*}$pin 2 5 1
        }

        # The integrating node's reset sits under the neck, its drain stacked
        # straight up. The two resets share one short Metal1 gate line across
        # the axis, where clkd comes up from channel A. A line out to the
        # dummy column and its feed put 12 fF more on clkd.
        set reset [expr {$sign < 0 ? "xmrip" : "xmrin"}]
        lassign [dict get $::instances $reset] model w l ng
        dict incr ::drawn $reset 2
        set line_y [expr {[dict get $y_of Ia] + 0.5 * $::pitch_strap}]
        set y_reset [expr {$line_y - 0.9}]
        set tap_y [expr {$y_reset - 0.76}]
        set g1 [unit_switch $xn $y_reset 1 [expr {$w / 2.0}] $line_y $tap_y]
        stack $xn [expr {$y_reset - 0.25}] 2 5
        set x1 [expr {$xn + $sign * 0.9}]
        rect psd $x1 [expr {$tap_y - 0.18}] 0.0 [expr {$tap_y + 0.18}]
        rect psc [expr {$x1 - $sign * 0.1}] [expr {$tap_y - 0.08}] [expr {-$sign * 0.1}] [expr {$tap_y + 0.08}]
        rect metal1 $x1 [expr {$tap_y - 0.18}] 0.0 [expr {$tap_y + 0.18}]
        set x_strap [expr {$sign * 1.0}]
        stack $x_strap $tap_y 1 5
        rect metal5 0.0 [expr {$tap_y - 0.25}] $x_strap [expr {$tap_y + 0.25}]
        hwire metal1 $g1 0.0 $line_y
        if {$sign > 0} { stack 0.0 $line_y 1 3 }

        # units, with a switch under every far MIM
        set x_tie [expr {[lindex $cx 8] + $sign * $pitch_x / 2.0}]
        foreach {frow irow d bits} $::unit_rows {
            set yf [dict get $y_of $frow]
            set yi [dict get $y_of $irow]
            set y_via [expr {$yf - $d * $::via_inset}]
            set y_device [expr {$y_via + $d * 0.25}]
            set tap_y [expr {$y_device - $d * 0.76}]
            set tracks [lmap i [expr {$frow eq "Fd" ? {0 1 2 3} : 0}] {expr {$yf + $d * ($::reach + 0.15 + 0.51 * $i)}}]
            set x_inner [expr {[lindex $cx 1] - $sign * $pitch_x / 2.0}]

            # cage teeth, one each side of every column, and the Fb-Fc wall
            for {set j 0} {$j <= 8} {incr j} {
                set xt [expr {[lindex $cx $j] + $sign * $pitch_x / 2.0}]
                rect metal5 [expr {$xt - $::wall / 2.0}] [expr {$yf - $d * $m5_half_y}] [expr {$xt + $::wall / 2.0}] [expr {$yf + $d * $::reach}]
            }
            if {$frow eq "Fb"} {
                rect metal5 [expr {$x_inner - $sign * $::wall / 2.0}] [expr {$yf + $::reach}] $x9 [expr {$yf + $::pitch_cage - $::reach}]
            }

            for {set j 1} {$j <= 8} {incr j} {
                set x [lindex $cx $j]
                set bit [lindex $bits [expr {$j - 1}]]
                set name [switch_name $side $bit]
                lassign [dict get $::instances $name] model w l ng drain gate
                set units [expr {$bit eq "h" ? 1 : 1 << $bit}]
                dict set ::drawn $name 2
                place $unit [expr {$x - $unit_dx}] [expr {$yi - $unit_dy}]
                place $unit [expr {$x - $unit_dx}] [expr {$yf - $unit_dy}]
                rect metal6 [expr {$x - $tm1_half}] [expr {min($yi, $yf) - $tm1_half}] [expr {$x + $tm1_half}] [expr {max($yi, $yf) + $tm1_half}]
                set track [expr {$frow eq "Fd" ? [dict get $::fd_tracks $bit] : 0}]
                set g1 [unit_switch $x $y_device $d [expr {$w / $ng / $units}] [lindex $tracks $track] $tap_y]
                via via1 $g1 [lindex $tracks $track]
                stack $x $y_via 2 4
                plate_via $x $y_via
            }

            # Drain bars, one for each run of a bit's columns. Between runs the
            # bars stop 0.37 um short of the tooth, where the coupling of the
            # two ends makes up for the bar that is left out.
            set first 1
            for {set j 1} {$j <= 8} {incr j} {
                if {$j < 8 && [lindex $bits $j] eq [lindex $bits [expr {$j - 1}]]} { continue }
                set cut1 [expr {$first > 1 ? 0.37 : 0.15}]
                set cut2 [expr {$j < 8 ? 0.37 : 0.15}]
                set x1 [expr {[lindex $cx $first] - $sign * ($pitch_x / 2.0 - $cut1)}]
                set x2 [expr {[lindex $cx $j] + $sign * ($pitch_x / 2.0 - $cut2)}]
                rect metal2 $x1 [expr {$y_via - 0.15}] $x2 [expr {$y_via + 0.15}]
                set first [expr {$j + 1}]
            }

            # substrate tap along the row, out to the dummy column
            rect psd $x_inner [expr {$tap_y - 0.18}] $x9 [expr {$tap_y + 0.18}]
            rect psc [expr {$x_inner + $sign * 0.1}] [expr {$tap_y - 0.08}] [expr {$x9 - $sign * 0.1}] [expr {$tap_y + 0.08}]
            rect metal1 $x_inner [expr {$tap_y - 0.18}] $x9 [expr {$tap_y + 0.18}]
            stack $x9 $tap_y 1 5

            # gate tracks from their innermost unit out to the feeds
            set index 0
            foreach ty $tracks {
                set start 8
                for {set j 8} {$j >= 1} {incr j -1} {
                    if {$frow ne "Fd" || [dict get $::fd_tracks [lindex $bits [expr {$j - 1}]]] == $index} { set start $j }
                }
                set x_start [expr {[lindex $cx $start] - $sign * $pitch_x / 2.0}]
                rect metal2 $x_start [expr {$ty - 0.15}] [expr {$x9 + $sign * 0.15}] [expr {$ty + 0.15}]
                incr index
            }
            if {$frow ne "Fd"} {
                to_feed $gate $x9 [lindex $tracks 0]
            } else {
                foreach {bit track} $::fd_tracks {
                    set gate [lindex [dict get $::instances [switch_name $side $bit]] 5]
                    set ty [lindex $tracks $track]
                    if {$gate eq "vss"} {
                        stack $x9 $ty 2 5
                    } else {
                        to_feed $gate $x9 $ty
                    }
                }
            }
        }

        # bit 4's two rows meet on Metal3 under the outer tooth
        set tie_y {}
        foreach frow {Fb Fc} d {1 -1} {
            set y_via [expr {[dict get $y_of $frow] - $d * $::via_inset}]
            rect metal2 [lindex $cx 8] [expr {$y_via - 0.15}] [expr {$x_tie + $sign * 0.15}] [expr {$y_via + 0.15}]
            via via2 $x_tie $y_via
            lappend tie_y $y_via
        }
        vwire metal3 $x_tie {*}$tie_y
    }
}

# Via4 from a unit's drain stack into its far plate
proc plate_via {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal5 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

# A unit's far-plate switch: drain up to (x, y - 0.25 d), sources to the row's
# tap, gates on Metal1 to track_y on the cage side (direction d). Returns the
# x of the gate line.
proc unit_switch {x y d finger track_y tap_y} {
    set info [device sg13_lv_nmos $finger 0.13 2 [expr {$d > 0 ? "top" : "bottom"}]]
    lassign [dict get $info columns] c1 c2 c3
    set bx [expr {$x - $c2}]
    set by [expr {$y - [dict get $info centre]}]
    place [dict get $info def] $bx $by

    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y - $d * 0.25}]
    via via1 $x [expr {$y - $d * 0.25}]
    foreach c [list $c1 $c3] {
        rect metal1 [expr {$bx + $c - 0.1}] $y [expr {$bx + $c + 0.1}] $tap_y
    }

    set gate_y [expr {$by + [dict get $info gate_y]}]
    lassign [lmap g [dict get $info gates] {expr {$bx + $g}}] g1 g2
    set near [expr {$gate_y + $d * 0.45}]
    set far [expr {$gate_y + $d * 0.29}]
    foreach gx [list $g1 $g2] {
        rect metal1 [expr {$gx - 0.13}] $gate_y [expr {$gx + 0.13}] $near
    }
    rect metal1 [expr {$g1 - 0.13}] $near [expr {$g2 + 0.13}] $far
    rect metal1 [expr {$g1 - 0.15}] $far [expr {$g1 + 0.15}] $track_y
    return $g1
}

# The half-step unit's switch on the inp side, its copy held off on the inn side
proc switch_name {side bit} {
    if {$bit eq "h"} { return [expr {$side eq "p" ? "xmsh" : "xmshd"}] }
    return xms$side$bit
}

# ==============================================================================
# Bias resistor and capacitors
# ==============================================================================

proc bias_parts {base x_array} {
    # The reference capacitance is two 100 um2 MIMs shaped to fit beside the
    # array, the left one under the resistor; LVS compares a MIM by its area.
    set low [expr {$base + 2.5}]
    foreach sign {-1 1} name {mcb1 mcb2} size {{8.0 12.5} {7.0 14.29}} {
        lassign $size w l
        set half [expr {($w + 1.2) / 2.0}]
        set cx [expr {$sign * ($x_array + 1.2 + $half)}]
        set cy [expr {$low + ($l + 1.2) / 2.0}]
        box values [grid [expr {$cx - $half}]]um [grid $low]um [grid [expr {$cx - $half}]]um [grid $low]um
        magic::gencell sg13g2::cap_cmim $name w $w l $l

        # Bottom plate (avdd) through a tab, top plate (pbias) through TopVia1,
        # both on the array side, clear of the feeds.
        set xa [expr {$cx - $sign * ($half - 0.5)}]
        set xp [expr {$xa + $sign * 1.4}]
        rect metal5 [expr {$xa - 0.3}] [expr {$low - 0.8}] [expr {$xa + 0.3}] [expr {$low + 0.1}]
        stack $xa [expr {$low - 0.5}] 2 5
        to_feed avdd $xa [expr {$low - 0.5}]
        rect metal6 [expr {$xp - 0.82}] [expr {$low - 2.82}] [expr {$xp + 0.82}] $cy
        topvia $xp [expr {$low - 2.0}]
        stack $xp [expr {$low - 2.0}] 2 5
        to_feed pbias $xp [expr {$low - 2.0}]
        if {$sign < 0} { set resistor_y [expr {$low + $l + 1.7}] }
    }

    # Magic's rppd has no EXTBlock, so the kit's KLayout PCell is read instead.
    set script [file join $::out rppd.py]
    set channel [open $script w]
    puts $channel [string map [list @W@ $::rbias_w @L@ $::rbias_l @B@ $::rbias_b] {
import pya
if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("rppd: the kit's PCell library SG13_dev is not loaded")
layout = pya.Layout()
cell = layout.create_cell("rppd", "SG13_dev", {"w": "@W@u", "l": "@L@u", "b": @B@, "ps": "0.18u"})
# a library proxy is written only below a cell that holds it
holder = layout.create_cell("rppd_holder")
holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.write("rppd.gds")
metal1 = pya.Region(cell.begin_shapes_rec(layout.layer(8, 0)))
with open("rppd.txt", "w") as text:
    box = cell.bbox()
    text.write("box %.3f %.3f %.3f %.3f\n" % (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    for polygon in metal1.each():
        b = polygon.bbox()
        text.write("end %.3f %.3f\n" % (b.center().x / 1000, b.center().y / 1000))
}]
    close $channel
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech]
    exec klayout -zz -r $script
    gds readonly true
    gds read rppd.gds
    load comparator

    set channel [open rppd.txt]
    set ends {}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^box (\S+) (\S+) (\S+) (\S+)} $line -> ox oy ox2 oy2]} {}
        if {[regexp {^end (\S+) (\S+)} $line -> ex ey]} { lappend ends [list $ex $ey] }
    }
    close $channel

    # above the left capacitor, pins at the bottom
    set rx [expr {-$x_array - 1.2 - ($ox2 - $ox)}]
    set ry $resistor_y
    box values [grid $rx]um [grid $ry]um [grid $rx]um [grid $ry]um
    getcell rppd
    lassign [box values] px py
    set index 0
    foreach end [lsort -real -index 0 $ends] net {vss pbias} {
        lassign $end ex ey
        set ex [expr {$ex + $px - $ox}]
        set ey [expr {$ey + $py - $oy}]
        via via1 $ex $ey
        set ly [expr {$ey - 0.8 * $index}]
        vwire metal2 $ex $ey $ly
        to_feed $net $ex $ly
        incr index
    }
}

# ==============================================================================
# Cell
# ==============================================================================

drc off
load comparator
box values 0 0 0 0

set heights [floorplan 1 {0 0}]
floorplan 0 $heights

# every transistor of the schematic drawn exactly once
foreach name [dict keys $instances] {
    if {![dict exists $drawn $name] || [dict get $drawn $name] != 2} {
        error "comparator: $name is not drawn exactly once"
    }
}

# ports on their tracks
set index 1
foreach net $ports {
    lassign [dict get $track_at $net] x1 x2 ty
    box values [grid $x1]um [grid [expr {$ty - 0.15}]]um [grid [expr {$x1 + 0.3}]]um [grid [expr {$ty + 0.15}]]um
    label $net c metal4
    port make $index
    incr index
}

select top cell
writeall force
gds write comparator.gds
lassign [box values] x1 y1 x2 y2
puts [format "comparator: drawn in %s, %.1f x %.1f um, %.0f um2" [file join $out comparator.mag] \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
quit -noprompt
