# ==============================================================================
# synth_logic.tcl    Yosys synthesis of sar_logic onto sg13g2_stdcell
# ==============================================================================
#
# Run from anywhere as: yosys -c scripts/synth_logic.tcl

set root    [file dirname [file dirname [file normalize [info script]]]]
set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $root/build/logic

set ::env(TMPDIR) /tmp
file mkdir $out

# Cells kept out of mapping
# Only the smallest drive of each function is used, because the transistor
# netlist of this block dominates the run time of the whole-circuit bench.
set avoid {
  *_2 *_4 *_8 *_16
  sg13g2_dlygate* sg13g2_antennanp sg13g2_sighold sg13g2_fill_* sg13g2_decap_*
  sg13g2_ebufn_* sg13g2_einvn_* sg13g2_sdf* sg13g2_slgcp_1 sg13g2_lgcp_1
  sg13g2_dfrbp_1
}
set dont_use {}
foreach pattern $avoid { lappend dont_use -dont_use $pattern }

# Flop and inverter pairs
# A flop whose output also feeds an inverter becomes the two-output flop.
set pairs $out/flop_pair.v
set handle [open $pairs w]
puts $handle {module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input  CLK, D, RESET_B;
  sg13g2_dfrbpq_1 flop   (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
  sg13g2_inv_1    invert (.Y(Q_N), .A(Q));
endmodule}
close $handle

# Read
yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/sar_logic.sv --top sar_logic
yosys hierarchy -check -top sar_logic

# Generic synthesis
yosys synth -top sar_logic -flatten

# Technology mapping
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge
yosys extract -map $pairs
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets
yosys opt_clean -purge

# Checks and output
yosys check -assert
yosys tee -o $out/sar_logic_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/sar_logic.v
