# ------------------------------------------------------------------------------
# node_caps.test.tcl   Known answers for the node capacitance report
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts node_caps.tcl]

set netlist [file join $root tests cases node_caps.spice]
set cell [file join $root tests cases node_caps.mag]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] node_caps_test_[pid]]
file mkdir $work

# A copy of the case with some lines changed
proc variant {name changes} {
    set channel [open $::netlist]
    set text [read $channel]
    close $channel
    set path [file join $::work $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map $changes $text]
    close $channel
    return $path
}

set figures [node_caps::figures $netlist $cell]

harness::case "integrating nodes" {
    harness::near [dict get $figures intp_wiring_ff] 10.05 1e-6 intp
    harness::near [dict get $figures intn_wiring_ff] 9.05 1e-6 intn
    harness::near [dict get $figures int_coupling_ff] 0.05 1e-6 coupling
    harness::near [dict get $figures int_difference_ff] 1.0 1e-6 difference
}

harness::case "integrating node split into its units and its load" {
    set split [node_caps::figures [variant split {"C3 intp intn 0.05f" "C3 intp intn 0.05f\nC40 intp mp1b 0.2f\nC41 intp fp1 0.1f\nC42 intp mn0a 0.4f\nC43 intn fn1 0.03f"}] $cell]
    harness::near [dict get $split intp_to_units_ff] 0.3 1e-6 "intp units"
    harness::near [dict get $split intp_load_ff] 10.45 1e-6 "intp load"
    harness::near [dict get $split intp_to_vss_ff] 10.0 1e-6 "intp to vss"
    harness::near [dict get $split intn_to_units_ff] 0.03 1e-6 "intn units"
    harness::near [dict get $split intn_load_ff] 9.05 1e-6 "intn load"
}

harness::case "far plates per unit" {
    harness::near [dict get $figures fp1_ff] 0.8 1e-6 fp1
    harness::near [dict get $figures fp1_per_unit_ff] 0.4 1e-6 "fp1 a unit"
    harness::near [dict get $figures fn0_per_unit_ff] 0.25 1e-6 "fn0 a unit"
    harness::near [dict get $figures fh_ff] 0.35 1e-6 fh
    harness::near [dict get $figures fp0_fn0_difference_ff] 0.05 1e-6 "bit 0 sides"
}

harness::case "an extra plate is reported with its partner" {
    set extra [variant extra_plate {"X27 intp" "X28 mhd intn cap_cmim l=1.4u w=1.4u\nX29 mhd fhd cap_cmim l=1.4u w=1.4u\nC39 mhd vss 0.1f\nC40 fhd vss 0.55f\nX27 intp"}]
    set more [node_caps::figures $extra $cell]
    harness::near [dict get $more fhd_ff] 0.55 1e-6 fhd
    harness::near [dict get $more fh_fhd_difference_ff] 0.2 1e-6 "half-step sides"
    harness::expect {![dict exists $figures fhd_ff]} "fhd reported without its unit"
}

harness::case "largest middle node in either order" {
    harness::near [dict get $figures middle_p_largest_ff] 2.0 1e-6 "inp side"
    harness::near [dict get $figures middle_n_largest_ff] 1.5 1e-6 "inn side"
    harness::near [dict get $figures middle_difference_ff] 0.5 1e-6 difference
}

harness::case "inputs count their coupling twice" {
    harness::near [dict get $figures inp_wiring_ff] 2.5 1e-6 inp
    harness::near [dict get $figures inn_wiring_ff] 3.0 1e-6 inn
}

harness::case "largest complementary difference" {
    harness::near [dict get $figures latp_latn_difference_ff] 0.4 1e-6 latch
    harness::near [dict get $figures latpb_latnb_difference_ff] 0.8 1e-6 "latch inverters"
    harness::near [dict get $figures complementary_difference_max_ff] 0.8 1e-6 largest
}

harness::case "nets that set the decision time" {
    harness::near [dict get $figures latp_ff] 3.0 1e-6 latp
    harness::near [dict get $figures latpb_ff] 2.0 1e-6 latpb
    harness::near [dict get $figures com_ff] 3.0 1e-6 com
    harness::near [dict get $figures tail_ff] 5.0 1e-6 tail
    harness::near [dict get $figures clkd_ff] 20.0 1e-6 clkd
    harness::near [dict get $figures gp4_ff] 44.0 1e-6 gp4
    harness::near [dict get $figures gn0_ff] 50.0 1e-6 gn0
    harness::near [dict get $figures gh_ff] 39.0 1e-6 gh
    harness::rejects "*net clkd not found*" { node_caps::figures [variant no_clkd {"C53 clkd vss 20f" ""}] $cell }
}

harness::case "area from paint and uses, not the checkpaint" {
    harness::near [dict get $figures area_um2] 14.0 1e-6 area
}

harness::case "missing netlist or layout fails" {
    harness::rejects "*missing*" { node_caps::figures [file join $work none.spice] $cell }
    harness::rejects "*missing*" { node_caps::figures $netlist [file join $work none.mag] }
}

harness::case "missing net fails" {
    harness::rejects "*net intn not found*" { node_caps::figures [variant no_intn {"C2 intn vss 9e-15" "" "C3 intp intn" "C3 intp vss"}] $cell }
    harness::rejects "*no trim unit on plate fh*" { node_caps::figures [variant no_fh {"X14 mha fh" "X14 mha fx"}] $cell }
}

harness::case "garbled value fails" {
    harness::rejects "*unreadable number*" { node_caps::figures [variant garbled {"C30 inp inn 0.25f" "C30 inp inn 0.25q"}] $cell }
}

harness::case "command exits non-zero on a missing file" {
    set status [catch {exec tclsh [file join $root scripts node_caps.tcl] [file join $work none.spice] $cell} output]
    harness::expect {$status != 0 && [string match "*missing*" $output]} "exit status $status: $output"
}

file delete -force $work
harness::finish
