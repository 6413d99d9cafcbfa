# ==============================================================================
# node_caps.tcl   Wiring capacitance of the comparator's sensitive nets
# ==============================================================================
#
# tclsh scripts/node_caps.tcl NETLIST LAYOUT.mag

namespace eval node_caps {
    variable plates {fp0 fp1 fp2 fp3 fp4 fn0 fn1 fn2 fn3 fn4 fh}
    variable pairs {latp latn outp outn latpb latnb srp srn}
    variable timing {latp latn latpb latnb outp outn srp srn com tail clkd clkb
                     gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 gh}
}

# SPICE number with an optional scale suffix, in farads or um
proc node_caps::number {text} {
    array set scale {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([afpnum]?)$} $text -> mantissa suffix]} {
        error "unreadable number '$text'"
    }
    return [expr {$mantissa * $scale([string tolower $suffix])}]
}

# ==============================================================================
# Netlist
# ==============================================================================

# Returns a dict: total (net -> F), between (sorted pair -> F) and mims
# (list of {top bottom}).
proc node_caps::read_netlist {path} {
    if {![file readable $path]} { error "netlist $path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set total [dict create]
    set between [dict create]
    set mims {}
    set count 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^c\S*\s} $line]} {
            if {[llength $line] < 4} { error "short capacitor line: $line" }
            lassign $line name a b value
            set farads [number $value]
            dict set total $a [expr {[dict exists $total $a] ? [dict get $total $a] + $farads : $farads}]
            dict set total $b [expr {[dict exists $total $b] ? [dict get $total $b] + $farads : $farads}]
            set key [lsort [list $a $b]]
            dict set between $key [expr {[dict exists $between $key] ? [dict get $between $key] + $farads : $farads}]
            incr count
        } elseif {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s} $line -> top bottom]} {
            lappend mims [list $top $bottom]
        }
    }
    if {$count == 0} { error "no wiring capacitance in $path" }
    return [dict create total $total between $between mims $mims]
}

proc node_caps::total {netlist net} {
    if {![dict exists $netlist total $net]} { error "net $net not found" }
    return [dict get $netlist total $net]
}

proc node_caps::between {netlist a b} {
    set key [lsort [list $a $b]]
    return [expr {[dict exists $netlist between $key] ? [dict get $netlist between $key] : 0.0}]
}

# ==============================================================================
# Layout area
# ==============================================================================

# Bounding box of a .mag cell: its own paint and the boxes of its uses
proc node_caps::area {path} {
    if {![file readable $path]} { error "layout $path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magic$} $text]} { error "$path is not a Magic cell" }
    set unit [expr {[regexp -line {^magscale 1 2$} $text] ? 0.005 : 0.01}]

    set xs {}
    set ys {}
    set section ""
    set transform {1 0 0 0 1 0}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {[regexp {^use } $line]} { set section use }
        if {[regexp {^transform (.*)$} $line -> transform]} { continue }
        if {$section ni {checkpaint labels properties} && [regexp {^(rect|box) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> kind x1 y1 x2 y2]} {
            if {$kind eq "box"} {
                lassign $transform a b c d e f
                foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
                    lappend xs [expr {$a * $x + $b * $y + $c}]
                    lappend ys [expr {$d * $x + $e * $y + $f}]
                }
            } else {
                lappend xs $x1 $x2
                lappend ys $y1 $y2
            }
        }
    }
    if {![llength $xs]} { error "$path holds no shapes" }
    set width [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * $unit}]
    set height [expr {([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) * $unit}]
    return [expr {$width * $height}]
}

# ==============================================================================
# Figures
# ==============================================================================

# Returns a list of name value pairs, capacitances in fF
proc node_caps::figures {netlist_path layout_path} {
    variable pairs
    set plates $node_caps::plates
    set netlist [read_netlist $netlist_path]
    set figures {}
    set ff 1e15

    # integrating nodes
    set intp [total $netlist intp]
    set intn [total $netlist intn]
    lappend figures intp_wiring_ff [expr {$intp * $ff}] intn_wiring_ff [expr {$intn * $ff}] \
        int_coupling_ff [expr {[between $netlist intp intn] * $ff}] \
        int_difference_ff [expr {abs($intp - $intn) * $ff}]

    # Each integrating node split into its coupling to its own trim units
    # (their middle nodes and far plates), which is part of the trim step,
    # and the rest, which is load
    foreach int {intp intn} {
        set middles {}
        set fars {}
        foreach mim [dict get $netlist mims] {
            if {[lindex $mim 1] eq $int} { lappend middles [lindex $mim 0] }
        }
        foreach mim [dict get $netlist mims] {
            lassign $mim top bottom
            if {$top in $middles && $bottom ne $int} { lappend fars $bottom }
        }
        set units 0.0
        foreach net [lsort -unique [concat $middles $fars]] {
            set units [expr {$units + [between $netlist $int $net]}]
        }
        lappend figures ${int}_to_units_ff [expr {$units * $ff}] \
            ${int}_to_vss_ff [expr {[between $netlist $int vss] * $ff}] \
            ${int}_load_ff [expr {([total $netlist $int] - $units) * $ff}]
    }

    # far plates, whole and per unit, and the two sides of each bit
    set differences {}
    # plates beyond the required ones, such as an off copy of the half-step
    # unit, are reported too
    set middles {}
    foreach mim [dict get $netlist mims] {
        if {[lindex $mim 1] in {intp intn}} { lappend middles [lindex $mim 0] }
    }
    foreach mim [dict get $netlist mims] {
        lassign $mim top bottom
        if {$top in $middles && $bottom ni [concat intp intn $plates]} { lappend plates $bottom }
    }
    foreach plate $plates {
        set units [llength [lsearch -all -exact -index 1 [dict get $netlist mims] $plate]]
        if {$units == 0} { error "no trim unit on plate $plate" }
        set value [total $netlist $plate]
        set on($plate) $value
        lappend figures ${plate}_ff [expr {$value * $ff}] ${plate}_per_unit_ff [expr {$value / $units * $ff}]
    }
    set sides {}
    foreach bit {0 1 2 3 4} { lappend sides fp$bit fn$bit }
    if {[info exists on(fhd)]} { lappend sides fh fhd }
    foreach {a b} $sides {
        set difference [expr {abs($on($a) - $on($b)) * $ff}]
        lappend figures ${a}_${b}_difference_ff $difference
        lappend differences $difference
    }

    # middle nodes: the top plates of the units on each integrating node
    foreach side {p n} {
        set largest($side) ""
        foreach mim [dict get $netlist mims] {
            lassign $mim top bottom
            if {$bottom ne "int$side"} { continue }
            set value [total $netlist $top]
            if {$largest($side) eq "" || $value > $largest($side)} { set largest($side) $value }
        }
        if {$largest($side) eq ""} { error "no trim unit on int$side" }
        lappend figures middle_${side}_largest_ff [expr {$largest($side) * $ff}]
    }
    set difference [expr {abs($largest(p) - $largest(n)) * $ff}]
    lappend figures middle_difference_ff $difference
    lappend differences $difference

    # inputs, counting their coupling twice
    set coupling [between $netlist inp inn]
    foreach net {inp inn} {
        lappend figures ${net}_wiring_ff [expr {([total $netlist $net] + $coupling) * $ff}]
    }

    # other complementary nets
    foreach {a b} $pairs {
        set difference [expr {abs([total $netlist $a] - [total $netlist $b]) * $ff}]
        lappend figures ${a}_${b}_difference_ff $difference
        lappend differences $difference
    }
    lappend figures complementary_difference_max_ff [tcl::mathfunc::max {*}$differences]

    # nets that set the decision time
    foreach net $node_caps::timing {
        lappend figures ${net}_ff [expr {[total $netlist $net] * $ff}]
    }
    lappend figures area_um2 [area $layout_path]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/node_caps.tcl NETLIST LAYOUT.mag"
        exit 2
    }
    if {[catch {node_caps::figures {*}$argv} figures]} {
        puts stderr "node_caps: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%-32s = %.3f" $name $value]
    }
}
