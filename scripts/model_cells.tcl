# ==============================================================================
# model_cells.tcl    Kit cell models for the model's simulators
# ==============================================================================
#
# Run as: yosys -c scripts/model_cells.tcl

# Yosys writes each listed cell from the typical Liberty. sg13g2_lgcp_1 is
# not among them, because Yosys skips its statetable, so model/ holds a model
# written from its Liberty function instead.
# The kit's cell Verilog is not used, because it drives its sequential cells
# through $setuphold-delayed nets, which Verilator ignores.

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $root/build/model
set cells   {sg13g2_dlhrq_1}

file mkdir $out
yosys read_liberty -ignore_miss_func $liberty
yosys select {*}$cells
yosys write_verilog -selected -noattr $out/kit_cells.v
