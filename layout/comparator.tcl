# ==============================================================================
# comparator.tcl   Layout of the trimmed StrongARM comparator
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

# ==============================================================================
# Drawing helpers (um)
# ==============================================================================

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Wires are as wide as the via pads, so that no pad leaves a notch, and at
# least 0.6 um long for the minimum area of Metal2 to Metal4.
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

# One 0.19 um cut in a 0.2 um contact box, 0.3 um pads on both metals
proc via {kind x y} {
    rect $::below($kind) [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $::above($kind) [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopVia1 with its TopMetal1 landing, then Via4 down to Metal4
proc topvia {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via4 $x $y
}

# Metal1 up to Metal5 in one place, pads long enough for the minimum areas
# and no taller than a track
proc stack {x y {top via4}} {
    foreach kind {via1 via2 via3 via4} {
        rect $::below($kind) [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        rect $::above($kind) [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$kind eq $top} { break }
    }
}

# ==============================================================================
# Devices
# ==============================================================================

# Bounding box and labels of a generated cell, in its own um
proc cell_geometry {def} {
    set channel [open $def.mag]
    set text [read $channel]
    close $channel
    set scale [expr {[regexp -line {^magscale 1 2} $text] ? 200.0 : 100.0}]
    set section ""
    set box {}
    set labels {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {$section ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            if {$box eq ""} {
                set box [list $a $b $c $d]
            } else {
                lassign $box p q r s
                set box [list [expr {min($a, $p)}] [expr {min($b, $q)}] [expr {max($c, $r)}] [expr {max($d, $s)}]]
            }
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            lappend labels $name [expr {$x / $scale}] [expr {$y / $scale}]
        }
    }
    lassign $box a b c d
    return [list [expr {$a / $scale}] [expr {$b / $scale}] [expr {$c / $scale}] [expr {$d / $scale}] $labels]
}

# Places a transistor with its lower-left corner at (x, y). Returns its
# source/drain columns (left to right, drain first), gate x list, the y of
# the columns' centre and of the gate contacts, and its box.
proc transistor {name model w l nf x y {contacts bottom}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    set top [expr {$contacts eq "top"}]
    magic::gencell sg13g2::$model $name w $w l $l nf $nf \
        viagate 0 viasrc 0 viadrn 0 topc $top botc [expr {!$top}]
    select cell $name
    set def [instance list celldef]
    lassign [box values] bx1 by1 bx2 by2
    writeall force $def
    lassign [cell_geometry $def] cx1 cy1 cx2 cy2 labels
    set dx [expr {$bx1 - $cx1}]
    set dy [expr {$by1 - $cy1}]
    set columns {}
    set gates {}
    foreach {label lx ly} $labels {
        if {[string match G* $label]} {
            lappend gates [expr {$lx + $dx}]
            set gate_y [expr {$ly + $dy}]
        } else {
            lappend columns [expr {$lx + $dx}]
            set centre_y [expr {$ly + $dy}]
        }
    }
    set columns [lsort -real $columns]
    set gates [lsort -real $gates]
    if {[llength $columns] == $nf} {
        # the generator leaves the last column of an even finger count unlabelled
        set pitch [expr {2.0 * ([lindex $gates 0] - [lindex $columns 0])}]
        lappend columns [expr {[lindex $columns end] + $pitch}]
    }
    select clear
    return [dict create columns $columns gates $gates centre $centre_y gate_y $gate_y \
        half [expr {$w / 2.0}] box [list $bx1 $by1 $bx2 $by2]]
}

# ==============================================================================
# Rows
# ==============================================================================
#
# Every row: a tap strip, the gate bus (Metal2), the devices, the source and
# drain buses (Metal2), then a channel of Metal4 tracks. Each terminal drops a
# Metal3 riser from its bus to its net's track.

set pins {}

proc pin {net x y} {
    lappend ::pins [list $net $x $y]
}

# devices: {name model w l nf drain gate source ?mirror?}, w per finger
proc row {kind body devices x0 y0} {
    set y_tap [expr {$y0 + 0.18}]
    set y_gate_bus [expr {$y0 + 1.0}]
    set contact_y [expr {$y_gate_bus + 0.6}]

    # place, then lift each device so that its gate contacts line up
    set x [expr {$x0 + 1.0}]
    set placed {}
    set well_taps [list $x0]
    foreach device $devices {
        lassign $device name model w l nf drain gate source mirror

        # a well tie at least every 15 um keeps LU.a
        if {$kind eq "p" && $x - [lindex $well_taps end] > 15.0} {
            lappend well_taps [expr {$x - 0.2}]
            set x [expr {$x + 1.0}]
        }
        set info [transistor $name $model $w $l $nf $x $y0]
        set lift [grid [expr {$contact_y - [dict get $info gate_y]}]]
        select cell $name
        if {$lift >= 0} {
            move n ${lift}um
        } else {
            move s [expr {-$lift}]um
        }
        dict set info centre [expr {[dict get $info centre] + $lift}]
        dict set info gate_y [expr {[dict get $info gate_y] + $lift}]
        lassign [dict get $info box] bx1 by1 bx2 by2

        # The right half of a matched row is the left half flipped, terminals
        # and risers included.
        set roles {}
        set index 0
        foreach column [dict get $info columns] {
            lappend roles [list $column [expr {$index % 2 == 0 ? "drain" : "source"}]]
            incr index
        }
        if {$mirror eq "mirror"} {
            sideways
            set flipped {}
            foreach entry $roles {
                lappend flipped [list [expr {$bx1 + $bx2 - [lindex $entry 0]}] [lindex $entry 1]]
            }
            set roles [lsort -real -index 0 $flipped]
            dict set info gates [lsort -real [lmap gx [dict get $info gates] {expr {$bx1 + $bx2 - $gx}}]]
        }
        select clear
        dict set info roles $roles
        set slot [expr {max($bx2 - $bx1, 1.8)}]
        lappend placed [list $info $x $drain $gate $source [expr {$mirror eq "mirror"}] $slot]
        set x [expr {$x + $slot + 0.8}]
    }
    set x1 [expr {$x + 0.2}]

    # buses above the tallest device
    set top 0.0
    foreach entry $placed {
        set info [lindex $entry 0]
        set top [expr {max($top, [dict get $info centre] + [dict get $info half])}]
    }
    set y_source [expr {$top + 0.5}]
    set y_drain [expr {$y_source + 0.6}]

    foreach entry $placed {
        lassign $entry info slot_x drain gate source mirrored slot
        set gates [dict get $info gates]
        set centre [dict get $info centre]
        set gate_y [dict get $info gate_y]
        if {$mirrored} {
            set riser_gate   [expr {$slot_x + $slot - 0.3}]
            set riser_source [expr {$slot_x + $slot - 0.9}]
            set riser_drain  [expr {$slot_x + $slot - 1.5}]
            set stub_x [lindex $gates end]
        } else {
            set riser_gate   [expr {$slot_x + 0.3}]
            set riser_source [expr {$slot_x + 0.9}]
            set riser_drain  [expr {$slot_x + 1.5}]
            set stub_x [lindex $gates 0]
        }

        # Gate contacts join on a bar 0.3 um below them. A bar level with the
        # contacts would sit 0.14 um under the source and drain metal of a
        # 0.15 um finger.
        set gx1 [lindex $gates 0]
        set gx2 [lindex $gates end]
        foreach gx $gates {
            rect metal1 [expr {$gx - 0.13}] [expr {$gate_y - 0.45}] [expr {$gx + 0.13}] $gate_y
        }
        rect metal1 [expr {$gx1 - 0.13}] [expr {$gate_y - 0.45}] [expr {$gx2 + 0.13}] [expr {$gate_y - 0.29}]
        rect metal1 [expr {$stub_x - 0.15}] $y_gate_bus [expr {$stub_x + 0.15}] [expr {$gate_y - 0.3}]
        via via1 $stub_x $y_gate_bus
        hwire metal2 $riser_gate $stub_x $y_gate_bus
        pin $gate $riser_gate $y_gate_bus

        # drain and source columns up to their buses
        set drain_x {}
        set source_x {}
        foreach entry [dict get $info roles] {
            lassign $entry column role
            set bus [expr {$role eq "drain" ? $y_drain : $y_source}]
            rect metal1 [expr {$column - 0.1}] $centre [expr {$column + 0.1}] $bus
            via via1 $column $bus
            lappend ${role}_x $column
        }
        hwire metal2 [expr {min($riser_source, [lindex $source_x 0])}] [expr {max($riser_source, [lindex $source_x end])}] $y_source
        hwire metal2 [expr {min($riser_drain, [lindex $drain_x 0])}] [expr {max($riser_drain, [lindex $drain_x end])}] $y_drain
        pin $source $riser_source $y_source
        pin $drain $riser_drain $y_drain
    }

    # Substrate ties run under an NMOS row. A PMOS row has its well ties at
    # both ends and a well that stops at the gate contacts, because a well
    # under the gate bus couples every gate to the well's net.
    if {$kind eq "n"} {
        rect psd $x0 [expr {$y_tap - 0.18}] $x1 [expr {$y_tap + 0.18}]
        rect psc [expr {$x0 + 0.1}] [expr {$y_tap - 0.08}] [expr {$x1 - 0.1}] [expr {$y_tap + 0.08}]
        rect metal1 $x0 [expr {$y_tap - 0.18}] $x1 [expr {$y_tap + 0.18}]
        via via1 [expr {$x0 + 0.4}] $y_tap
        hwire metal2 [expr {$x0 + 0.4}] [expr {$x0 + 0.7}] $y_tap
        pin $body [expr {$x0 + 0.4}] $y_tap
    } else {
        set well_bottom [expr {$contact_y - 0.2}]
        rect nwell [expr {$x0 - 0.4}] $well_bottom [expr {$x1 + 0.4}] [expr {$top + 0.4}]
        set tap_y1 [expr {$well_bottom + 0.4}]
        set tap_y2 [expr {$top}]
        set pin_y [expr {0.5 * ($tap_y1 + $tap_y2)}]
        lappend well_taps [expr {$x1 - 0.36}]
        foreach tx1 $well_taps {
            set tx2 [expr {$tx1 + 0.36}]
            set px [expr {$tx1 + 0.18}]
            set reach [expr {$tx1 == $x0 ? 0.3 : -0.3}]
            rect nsd $tx1 $tap_y1 $tx2 $tap_y2
            rect nsc [expr {$tx1 + 0.1}] [expr {$tap_y1 + 0.1}] [expr {$tx2 - 0.1}] [expr {$tap_y2 - 0.1}]
            rect metal1 $tx1 $tap_y1 $tx2 $tap_y2
            via via1 $px $pin_y
            hwire metal2 $px [expr {$px + $reach}] $pin_y
            pin $body $px $pin_y
        }
    }
    return [list $y_drain $x1]
}

# Metal4 tracks above a row, one a net, and Metal3 risers from the row's pins
set tracks {}

# The complementary nets take the last tracks, ordered so that each one's
# neighbours mirror its partner's.
set mirrored {outp latp intp inp com inn intn latn outn}

proc channel {region row_pins y_start {pitch 0.55}} {
    set nets {}
    foreach entry $row_pins {
        set net [lindex $entry 0]
        if {[lsearch -exact $nets $net] < 0 && $net ni $::mirrored} { lappend nets $net }
    }
    foreach net $::mirrored {
        if {[lsearch -exact -index 0 $row_pins $net] >= 0} { lappend nets $net }
    }
    set y $y_start
    foreach net $nets {
        set xs {}
        foreach entry $row_pins {
            lassign $entry pin_net px py
            if {$pin_net ne $net} { continue }
            via via2 $px $py
            vwire metal3 $px $py $y
            via via3 $px $y
            lappend xs $px
        }
        lappend ::tracks [list $net $region $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set y [expr {$y + $pitch}]
    }
    return $y
}

proc take_pins {} {
    set taken $::pins
    set ::pins {}
    return $taken
}

# ==============================================================================
# Cell
# ==============================================================================

drc off
load comparator
box values 0 0 0 0

set y 0.0
set x0 0.0
set width 0.0

# Rows that carry the integrating, latch and input nets space their tracks
# 1 um apart to keep the coupling between them small.
proc build_row {kind body devices {pitch 0.55}} {
    global y x0 width
    lassign [row $kind $body $devices $x0 $y] y_drain x1
    set width [expr {max($width, $x1)}]
    set y [expr {[channel row[llength $::tracks] [take_pins] [expr {$y_drain + 0.8}] $pitch] + 0.6}]
}

# ------------------------------------------------------------------------------
# Test and trim buffers
# ------------------------------------------------------------------------------

build_row n vss {
    {mts1n sg13_lv_nmos 0.3 0.13 1 testb test vss}
    {mts2n sg13_lv_nmos 0.3 0.13 1 testd testb vss}
    {mt01n sg13_lv_nmos 0.3 0.13 1 tb0 trim0 vss}
    {mt02n sg13_lv_nmos 0.3 0.13 1 td0 tb0 vss}
    {mt11n sg13_lv_nmos 0.3 0.13 1 tb1 trim1 vss}
    {mt12n sg13_lv_nmos 0.3 0.13 1 td1 tb1 vss}
    {mt21n sg13_lv_nmos 0.3 0.13 1 tb2 trim2 vss}
    {mt22n sg13_lv_nmos 0.3 0.13 1 td2 tb2 vss}
    {mt31n sg13_lv_nmos 0.3 0.13 1 tb3 trim3 vss}
    {mt32n sg13_lv_nmos 0.3 0.13 1 td3 tb3 vss}
    {mt41n sg13_lv_nmos 0.3 0.13 1 tb4 trim4 vss}
    {mt42n sg13_lv_nmos 0.3 0.13 1 td4 tb4 vss}
}
build_row p avdd {
    {mts1p sg13_lv_pmos 0.6 0.13 1 testb test avdd}
    {mts2p sg13_lv_pmos 0.6 0.13 1 testd testb avdd}
    {mt01p sg13_lv_pmos 0.6 0.13 1 tb0 trim0 avdd}
    {mt02p sg13_lv_pmos 0.6 0.13 1 td0 tb0 avdd}
    {mt11p sg13_lv_pmos 0.6 0.13 1 tb1 trim1 avdd}
    {mt12p sg13_lv_pmos 0.6 0.13 1 td1 tb1 avdd}
    {mt21p sg13_lv_pmos 0.6 0.13 1 tb2 trim2 avdd}
    {mt22p sg13_lv_pmos 0.6 0.13 1 td2 tb2 avdd}
    {mt31p sg13_lv_pmos 0.6 0.13 1 tb3 trim3 avdd}
    {mt32p sg13_lv_pmos 0.6 0.13 1 td3 tb3 avdd}
    {mt41p sg13_lv_pmos 0.6 0.13 1 tb4 trim4 avdd}
    {mt42p sg13_lv_pmos 0.6 0.13 1 td4 tb4 avdd}
}

# ------------------------------------------------------------------------------
# Input short
# ------------------------------------------------------------------------------

build_row n vss {
    {mshp  sg13_lv_nmos 1   0.13 1 inp testd tmid}
    {mshm  sg13_lv_nmos 1   0.13 1 tmid testb vcm}
    {mshc  sg13_lv_nmos 1   0.13 1 tmid testd vcm mirror}
    {mshn  sg13_lv_nmos 1   0.13 1 inn testd tmid mirror}
} 1.0

# ------------------------------------------------------------------------------
# Clock buffers, SR latch, bias, tail and tail switch
# ------------------------------------------------------------------------------

# The clock buffers, the inverters that read latp and latn and the SR latch
# sit in the rows next to the latch, so that clkd, the latch nodes and the
# SR inputs stay short.

build_row p avdd {
    {mck1p sg13_lv_pmos 1 0.13 1  clkb clk avdd}
    {msrp2 sg13_lv_pmos 1 0.13 1  outp outn avdd}
    {msrp1 sg13_lv_pmos 1 0.13 1  outp latnb avdd}
    {mivpp sg13_lv_pmos 1 0.13 1  latpb latp avdd}
    {mivnp sg13_lv_pmos 1 0.13 1  latnb latn avdd mirror}
    {msrn1 sg13_lv_pmos 1 0.13 1  outn latpb avdd mirror}
    {msrn2 sg13_lv_pmos 1 0.13 1  outn outp avdd mirror}
    {mck2p sg13_lv_pmos 3 0.13 1  clkd clkb avdd mirror}
    {mbias sg13_lv_pmos 2 1    1  pbias pbias avdd}
    {mcsa  sg13_lv_pmos 2 1    12 tail pbias avdd}
    {mcsb  sg13_lv_pmos 2 1    12 tail pbias avdd}
    {msw   sg13_lv_pmos 4 0.13 2  com clkd tail}
} 1.0

# ------------------------------------------------------------------------------
# Input pair and cross-coupled PMOS
# ------------------------------------------------------------------------------

# Common centroid: the pair is A B B A with a dummy at each end, so both
# devices see the same neighbours and a linear gradient cancels. The
# cross-coupled pair follows the same order in the same well.
build_row p com {
    {mdum1  sg13_lv_pmos 5 0.26 1 com com com}
    {minpa  sg13_lv_pmos 5 0.26 2 intp inp com}
    {minna  sg13_lv_pmos 5 0.26 2 intn inn com}
    {minnb  sg13_lv_pmos 5 0.26 2 intn inn com mirror}
    {minpb  sg13_lv_pmos 5 0.26 2 intp inp com mirror}
    {mdum2  sg13_lv_pmos 5 0.26 1 com com com mirror}
    {mlppa  sg13_lv_pmos 2 0.2  1 latp latn intp}
    {mlpna  sg13_lv_pmos 2 0.2  1 latn latp intn}
    {mlpnb  sg13_lv_pmos 2 0.2  1 latn latp intn mirror}
    {mlppb  sg13_lv_pmos 2 0.2  1 latp latn intp mirror}
} 1.0

# ------------------------------------------------------------------------------
# Latch NMOS and reset devices
# ------------------------------------------------------------------------------

# mirrored about the centre so that latp and latn see the same wiring
build_row n vss {
    {mck1n sg13_lv_nmos 0.5 0.13 1 clkb clk vss}
    {msrp4 sg13_lv_nmos 1   0.13 1 srp outn vss}
    {msrp3 sg13_lv_nmos 1   0.13 1 outp latnb srp}
    {mivpn sg13_lv_nmos 0.3 0.13 1 latpb latp vss}
    {mrip  sg13_lv_nmos 0.5 0.13 1 intp clkd vss}
    {mrlp  sg13_lv_nmos 0.5 0.13 1 latp clkd vss}
    {mlnp  sg13_lv_nmos 2   0.2  1 latp latn vss}
    {mlnn  sg13_lv_nmos 2   0.2  1 latn latp vss mirror}
    {mrln  sg13_lv_nmos 0.5 0.13 1 latn clkd vss mirror}
    {mrin  sg13_lv_nmos 0.5 0.13 1 intn clkd vss mirror}
    {mivnn sg13_lv_nmos 0.3 0.13 1 latnb latn vss mirror}
    {msrn3 sg13_lv_nmos 1   0.13 1 outn latpb srn mirror}
    {msrn4 sg13_lv_nmos 1   0.13 1 srn outp vss mirror}
    {mck2n sg13_lv_nmos 1.5 0.13 1 clkd clkb vss mirror}
} 1.0

# ==============================================================================
# Trim array
# ==============================================================================
#
# A column holds one inn-side and one inp-side unit of the same bit, four
# MIMs high: intp plate, fp plate, fn plate, intn plate. Both MIMs of a unit
# meet at their top plates (TopMetal1), the middle node that must carry the
# least capacitance. Columns of each bit are spread symmetrically about the
# centre of each band, so the two arrays share one centroid.

set pitch_x 4.0
set pitch_y 3.3
set band_pitch 18.6
set array_x [expr {$x0 + 4.0}]
set array_y [expr {$y + 4.0}]
set line_x [expr {$array_x - 3.0}]
set bands {
    {4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4}
    {4 3 4 2 4 3 4 h 1 4 3 4 2 4 3 4}
}

# unit MIM and the two orientations of the unit switch, drawn once and copied
box values 0 [grid [expr {$array_y - 30.0}]]um 0 [grid [expr {$array_y - 30.0}]]um
magic::gencell sg13g2::cap_cmim munit w 1.15 l 1.14 wmin 1.14 lmin 1.14 cap_surround 0
select cell munit
set unit_def [instance list celldef]
delete

foreach {orientation contacts} {below bottom above top} {
    set info [transistor sw$orientation sg13_lv_nmos 0.15 0.13 2 0 [expr {$array_y - 40.0}] $contacts]
    select cell sw$orientation
    set switch_def($orientation) [instance list celldef]
    delete
    lassign [dict get $info box] bx1 by1
    set switch_geometry($orientation) [list \
        [expr {[lindex [dict get $info columns] 1] - $bx1}] \
        [expr {[dict get $info centre] - $by1}] \
        [expr {[lindex [dict get $info gates] 0] - $bx1}] \
        [expr {[lindex [dict get $info gates] 1] - $bx1}] \
        [expr {[dict get $info gate_y] - $by1}] \
        [expr {[lindex [dict get $info columns] 0] - $bx1}] \
        [expr {[lindex [dict get $info columns] 2] - $bx1}]]
}

proc mim {x y} {
    box values [grid [expr {$x - 1.175}]]um [grid [expr {$y - 1.17}]]um [grid [expr {$x - 1.175}]]um [grid [expr {$y - 1.17}]]um
    getcell $::unit_def
}

# A unit switch with its shared drain at (x, y_drain). The device sits 0.9 um
# below (or above) its drain stack, its ends reach the tap strip on the far
# side of the stack, and its gates reach their line on the near side.
proc unit_switch {orientation x y_drain y_tap y_line} {
    lassign $::switch_geometry($orientation) drain_dx centre_dy gate1_dx gate2_dx gate_dy end1_dx end2_dx
    set sign [expr {$orientation eq "below" ? -1.0 : 1.0}]
    set centre [expr {$y_drain + $sign * 0.9}]
    set bx [grid [expr {$x - $drain_dx}]]
    set by [grid [expr {$centre - $centre_dy}]]
    box values ${bx}um ${by}um ${bx}um ${by}um
    getcell $::switch_def($orientation)
    set centre [expr {$by + $centre_dy}]
    set gate_y [expr {$by + $gate_dy}]
    set drain_x [expr {$bx + $drain_dx}]

    rect metal1 [expr {$drain_x - 0.1}] [expr {min($centre, $y_drain)}] [expr {$drain_x + 0.1}] [expr {max($centre, $y_drain)}]
    foreach end [list $end1_dx $end2_dx] {
        set ex [expr {$bx + $end}]
        rect metal1 [expr {$ex - 0.1}] [expr {min($centre, $y_tap)}] [expr {$ex + 0.1}] [expr {max($centre, $y_tap)}]
    }

    # gate contacts joined 0.3 um beyond themselves, then down or up to the line
    set g1 [expr {$bx + $gate1_dx}]
    set g2 [expr {$bx + $gate2_dx}]
    set near [expr {$gate_y + $sign * 0.45}]
    set far [expr {$gate_y + $sign * 0.29}]
    foreach gx [list $g1 $g2] {
        rect metal1 [expr {$gx - 0.13}] [expr {min($gate_y, $near)}] [expr {$gx + 0.13}] [expr {max($gate_y, $near)}]
    }
    rect metal1 [expr {$g1 - 0.13}] [expr {min($near, $far)}] [expr {$g2 + 0.13}] [expr {max($near, $far)}]
    rect metal1 [expr {$g1 - 0.15}] [expr {min($far, $y_line)}] [expr {$g1 + 0.15}] [expr {max($far, $y_line)}]
    via via1 $g1 $y_line
}

# Gate lines on Metal2 run below and above the band. Under the integrating-node
# plates each line took about 3 fF from its node.
set lines_p {tb0 -1.6 tb1 -2.15 tb2 -2.7 tb3 -3.25 tb4 -3.8 testd -4.35}
set lines_n {td0 1.6 td1 2.15 td2 2.7 td3 3.25 td4 3.8}

set band_index 0
set end_index 0
foreach band $bands {
    set base [expr {$array_y + $band_index * $band_pitch}]
    lassign [list $base [expr {$base + $pitch_y}] [expr {$base + 2 * $pitch_y}] [expr {$base + 3 * $pitch_y}]] y0 y1 y2 y3
    set tap_p [expr {$y1 + 0.6}]
    set tap_n [expr {$y2 - 0.6}]
    set x_end [expr {$array_x + ([llength $band] - 1) * $pitch_x}]

    set column 0
    foreach bit $band {
        set cx [expr {$array_x + $column * $pitch_x}]

        # inp side, switch below the fp plate's stack on the right
        mim $cx $y0
        mim $cx $y1
        rect metal6 [expr {$cx - 0.82}] $y0 [expr {$cx + 0.82}] $y1
        rect metal5 [expr {$cx + 1.0}] [expr {$y1 - 0.3}] [expr {$cx + 1.8}] [expr {$y1 + 0.3}]
        stack [expr {$cx + 1.6}] $y1
        set gate [expr {$bit eq "h" ? "testd" : "tb$bit"}]
        unit_switch below [expr {$cx + 1.6}] $y1 $tap_p [expr {$y0 + [dict get $lines_p $gate]}]

        # inn side, mirrored on the left above the fn plate's stack
        if {$bit ne "h"} {
            mim $cx $y2
            mim $cx $y3
            rect metal6 [expr {$cx - 0.82}] $y2 [expr {$cx + 0.82}] $y3
            rect metal5 [expr {$cx - 1.8}] [expr {$y2 - 0.3}] [expr {$cx - 1.0}] [expr {$y2 + 0.3}]
            stack [expr {$cx - 1.6}] $y2
            unit_switch above [expr {$cx - 1.6}] $y2 $tap_n [expr {$y3 + [dict get $lines_n td$bit]}]
        }
        incr column
    }

    # Gate lines and tap strips end at the left edge of the band, where their
    # stacks alternate between two columns to keep the pads apart.
    set ends {}
    foreach {net offset} $lines_p {
        lappend ends [list [expr {$y0 + $offset}] $net line [expr {$x_end + 2.0}]]
    }
    foreach {net offset} $lines_n {
        lappend ends [list [expr {$y3 + $offset}] $net line $x_end]
    }
    foreach ty [list $tap_p $tap_n] {
        rect psd $line_x [expr {$ty - 0.18}] [expr {$x_end + 2.5}] [expr {$ty + 0.18}]
        rect psc [expr {$line_x + 0.4}] [expr {$ty - 0.08}] [expr {$x_end + 2.4}] [expr {$ty + 0.08}]
        lappend ends [list $ty vss tap [expr {$x_end + 2.5}]]
    }
    foreach end [lsort -real -index 0 $ends] {
        lassign $end ly net kind x_right
        set sx [expr {$line_x - 0.8 * ($end_index % 2)}]
        if {$kind eq "line"} {
            hwire metal2 $sx $x_right $ly
        } else {
            rect metal1 [expr {$sx - 0.2}] [expr {$ly - 0.18}] $x_right [expr {$ly + 0.18}]
        }
        stack $sx $ly via3
        lappend tracks [list $net band$band_index $ly $sx $sx]
        incr end_index
    }

    # integrating-node plates joined along their rows, down to Metal4 clear of the MIMs
    foreach {net ry} [list intp $y0 intn $y3] {
        rect metal5 [expr {$array_x - 2.2}] [expr {$ry - 0.3}] $x_end [expr {$ry + 0.3}]
        via via4 [expr {$array_x - 2.05}] $ry
        lappend tracks [list $net band$band_index $ry [expr {$array_x - 2.05}] [expr {$array_x - 2.05}]]
    }
    incr band_index
}
set width [expr {max($width, $array_x + 16 * $pitch_x)}]
set y [expr {$array_y + $band_pitch + 4 * $pitch_y}]

# ------------------------------------------------------------------------------
# Bias capacitors
# ------------------------------------------------------------------------------

# Bottom plates reach Metal4 through a tab, top plates through TopVia1 beside
# the plate. Each net has its own track level below the capacitor row.
set cap_base [expr {$y + 6.0}]
set cap_levels {avdd 1.0 pbias 2.4}
set cap_x [expr {$array_x + 2.0}]
foreach {name size top bottom} {
    mcb1  10  pbias avdd
    mcb2  10  pbias avdd
} {
    set half [expr {$size / 2.0}]
    set cx [expr {$cap_x + $half + 0.6}]
    set cy [expr {$cap_base + $half}]
    box values [grid [expr {$cx - $half - 0.6}]]um [grid [expr {$cy - $half - 0.6}]]um [grid [expr {$cx - $half - 0.6}]]um [grid [expr {$cy - $half - 0.6}]]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size

    set bottom_y [expr {$cap_base - [dict get $cap_levels $bottom]}]
    rect metal5 [expr {$cx + 0.45}] [expr {$bottom_y - 0.15}] [expr {$cx + 0.75}] [expr {$cap_base - 0.3}]
    via via4 [expr {$cx + 0.6}] $bottom_y
    lappend tracks [list $bottom caps $bottom_y [expr {$cx + 0.6}] [expr {$cx + 0.6}]]

    set top_y [expr {$cap_base - [dict get $cap_levels $top]}]
    set tx [expr {$cx - $half + 0.5}]
    rect metal6 [expr {$tx - 0.82}] [expr {$top_y - 0.82}] [expr {$tx + 0.82}] [expr {$cy}]
    topvia $tx $top_y
    lappend tracks [list $top caps $top_y $tx $tx]

    set cap_x [expr {$cx + $half + 0.6 + 3.0}]
}
set width [expr {max($width, $cap_x)}]
set y [expr {$cap_base + 10.0 + 1.2}]

# ------------------------------------------------------------------------------
# Bias resistor
# ------------------------------------------------------------------------------

# Magic's rppd has no EXTBlock, so the kit's KLayout PCell is read instead.
set script [file join $out rppd.py]
set channel [open $script w]
puts $channel {
import pya
if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("rppd: the kit's PCell library SG13_dev is not loaded")
layout = pya.Layout()
cell = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "19.6u", "b": 9, "ps": "0.18u"})
# a library proxy is written only below a cell that holds it
holder = layout.create_cell("rppd_holder")
holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.write("rppd.gds")
metal1 = pya.Region(cell.begin_shapes_rec(layout.layer(8, 0)))
with open("rppd.txt", "w") as text:
    box = cell.bbox()
    text.write("box %.3f %.3f\n" % (box.left / 1000, box.bottom / 1000))
    for polygon in metal1.each():
        b = polygon.bbox()
        text.write("end %.3f %.3f\n" % (b.center().x / 1000, b.center().y / 1000))
}
close $channel
set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech]
exec klayout -zz -r $script
gds readonly true
gds read rppd.gds
load comparator

set channel [open rppd.txt]
set ends {}
foreach line [split [read $channel] "\n"] {
    if {[regexp {^box (\S+) (\S+)} $line -> ox oy]} { set origin [list $ox $oy] }
    if {[regexp {^end (\S+) (\S+)} $line -> ex ey]} { lappend ends [list $ex $ey] }
}
close $channel

set rx [expr {$width + 2.0}]
set ry -4.0
box values [grid $rx]um [grid $ry]um [grid $rx]um [grid $ry]um
getcell rppd
lassign [box values] px py
set dx [expr {$px - [lindex $origin 0]}]
set dy [expr {$py - [lindex $origin 1]}]
set resistor_pins {}
foreach end [lsort -real -index 0 $ends] net {pbias vss} {
    lassign $end ex ey
    set ex [expr {$ex + $dx}]
    set ey [expr {$ey + $dy}]
    via via1 $ex $ey
    hwire metal2 $ex [expr {$ex + 0.3}] $ey
    via via2 $ex $ey
    vwire metal3 $ex $ey [expr {$ry - 2.0 - 0.55 * [llength $resistor_pins]}]
    via via3 $ex [expr {$ry - 2.0 - 0.55 * [llength $resistor_pins]}]
    lappend tracks [list $net resistor [expr {$ry - 2.0 - 0.55 * [llength $resistor_pins]}] $ex $ex]
    lappend resistor_pins $net
}

# ==============================================================================
# Trunks
# ==============================================================================
#
# A net that has tracks in more than one region, or that is a port, gets a
# Metal5 trunk. A net that stays in the transistor rows has its trunk over
# the rows, midway along its tracks. The nets that also reach the trim array,
# the bias capacitors or the resistor have theirs left of the cell.

set ports {inp inn clk trim4 trim3 trim2 trim1 trim0 test outp outn avdd vss vcm}
set sensitive {intp intn latp latn inp inn com}
set pairs {intp intn latp latn inp inn outp outn}

set regions [dict create]
set extent [dict create]
foreach track $tracks {
    lassign $track net region ty tx1 tx2
    dict lappend regions $net $region
    dict lappend extent $net $tx1 $tx2
    dict lappend heights $net $ty
}
set trunk_nets {}
foreach net [dict keys $regions] {
    if {[llength [lsort -unique [dict get $regions $net]]] > 1 || $net in $ports} {
        lappend trunk_nets $net
    }
}

proc spacing {a b} {
    return [expr {$a in $::sensitive || $b in $::sensitive ? 2.0 : 0.8}]
}

set trunk_of [dict create]
set left_x -2.0
set local {}
foreach net [concat [lmap net $mirrored {expr {$net in $trunk_nets ? $net : [continue]}}] \
                    [lmap net $trunk_nets {expr {$net in $mirrored ? [continue] : $net}}]] {
    set in_rows 1
    foreach region [dict get $regions $net] {
        if {![string match row* $region]} { set in_rows 0 }
    }
    if {!$in_rows} {
        dict set trunk_of $net $left_x
        set left_x [expr {$left_x - [spacing $net ""]}]
        continue
    }
    # Complementary nets share one midpoint and sit 1 um either side of it,
    # so that both trunks cross the same tracks.
    set xs [dict get $extent $net]
    set ys [dict get $heights $net]
    set side 0.0
    foreach {a b} $pairs {
        foreach {self other sign} [list $a $b -1.0 $b $a 1.0] {
            if {$net eq $self && [dict exists $extent $other]} {
                set xs [concat $xs [dict get $extent $other]]
                set ys [concat $ys [dict get $heights $other]]
                set side $sign
            }
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 3.0}]
    set want [expr {0.5 * ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) + $side}]

    # nearest free place, clear of every trunk whose span overlaps
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10 11 -11 12 -12} {
        set x [grid [expr {$want + 0.8 * $step}]]
        set clear [expr {$x > 0.5}]
        foreach other $local {
            lassign $other other_net ox oy1 oy2
            if {$oy2 < $y1 || $oy1 > $y2} { continue }
            if {abs($x - $ox) < [spacing $net $other_net]} { set clear 0 }
        }
        if {$clear} { break }
    }
    if {!$clear} { error "comparator: no room for the trunk of $net" }
    dict set trunk_of $net $x
    lappend local [list $net $x $y1 $y2]
}

# Complementary nets get tracks of equal reach in every region and trunks of
# equal span, so that their wiring loads match.
proc partner {net} {
    foreach {a b} $::pairs {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    return ""
}
set reach [dict create]
foreach track $tracks {
    lassign $track net region ty tx1 tx2
    if {[dict exists $trunk_of $net]} {
        set tx1 [expr {min($tx1, [dict get $trunk_of $net])}]
        set tx2 [expr {max($tx2, [dict get $trunk_of $net])}]
    }
    set key [list $region [lsort [list $net [partner $net]]]]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] r1 r2
        dict set reach $key [list [expr {min($r1, $tx1)}] [expr {max($r2, $tx2)}]]
    } else {
        dict set reach $key [list $tx1 $tx2]
    }
}

foreach track $tracks {
    lassign $track net region ty tx1 tx2
    set key [list $region [lsort [list $net [partner $net]]]]
    lassign [dict get $reach $key] x1 x2
    if {[partner $net] eq ""} {
        if {[dict exists $trunk_of $net]} {
            set x1 [expr {min($tx1, [dict get $trunk_of $net])}]
            set x2 [expr {max($tx2, [dict get $trunk_of $net])}]
        } else {
            lassign [list $tx1 $tx2] x1 x2
        }
    }
    hwire metal4 $x1 $x2 $ty
    if {[dict exists $trunk_of $net]} {
        via via4 [dict get $trunk_of $net] $ty
        dict lappend spans $net $ty
    }
}

foreach {a b} $pairs {
    if {[dict exists $spans $a] && [dict exists $spans $b]} {
        set both [concat [dict get $spans $a] [dict get $spans $b]]
        dict set spans $a $both
        dict set spans $b $both
    }
}
foreach net [dict keys $trunk_of] {
    set tx [dict get $trunk_of $net]
    set ys [dict get $spans $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 2.0)}]
    vwire metal5 $tx $y1 $y2 0.3
    dict set spans $net [list $y1 $y2]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net $ports {
    set tx [dict get $trunk_of $net]
    lassign [dict get $spans $net] y1 y2
    box values [grid [expr {$tx - 0.15}]]um [grid [expr {$y2 - 0.5}]]um [grid [expr {$tx + 0.15}]]um [grid $y2]um
    label $net c metal5
    port make $index
    incr index
}

select top cell
writeall force
gds write comparator.gds
puts "comparator: drawn in [file join $out comparator.mag] and comparator.gds"
quit -noprompt
