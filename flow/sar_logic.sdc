# ==============================================================================
# sar_logic.sdc    Timing constraints of the SAR logic
# ==============================================================================

current_design sar_logic

set clk_period 20.0
set io_delay 4.0

# ==============================================================================
# Clock
# ==============================================================================

# No clock uncertainty. The DAC controls are timed from their own launching
# edge, which jitter does not move, and the flip-flops keep more than 2 ns.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Drive and load
# ==============================================================================

# Inputs driven by sg13g2_buf_1, as in the whole-circuit testbenches
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ==============================================================================
# Inputs
# ==============================================================================

# start comes from logic clocked by CLK on its rising edge
set_input_delay -clock clk -max $io_delay [get_ports start]
set_input_delay -clock clk -min 0.0       [get_ports start]

# RESET must fall away from a rising edge, so it is referred to the falling
# edge of CLK and its recovery is checked half a clock later.
set_input_delay -clock clk -clock_fall -max $io_delay [get_ports reset]
set_input_delay -clock clk -clock_fall -min 0.0       [get_ports reset]

# The comparator fires on the falling edge of cmp_clk and its SR output
# settles within 6 ns, so decision is referred to cmp_clk at the port and
# carries the OR gate's delay. It holds while cmp_clk is high, which covers
# the result latches' open window, and never changes before cmp_clk falls.
set_input_delay -clock clk -clock_fall -reference_pin [get_ports cmp_clk] \
  -max 6.0 [get_ports decision]
set_input_delay -clock clk -clock_fall -reference_pin [get_ports cmp_clk] \
  -min 0.0 [get_ports decision]

# TEST is static. It changes only while RESET is high or in clock 0 of a
# frame, when every en is already low, and it reaches no storage cell.
set_false_path -from [get_ports test]

# ==============================================================================
# Outputs
# ==============================================================================

# The bottom plates must move within 1.5 ns of the rising edge. The MSB
# driver takes 0.60 ns of it at ss_cold (bench dac_settle, delay_ns), which
# leaves the logic 0.9 ns.
set dac_controls [get_ports {en[*] dir[*] dirn[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 0.9}] $dac_controls
set_output_delay -clock clk -min 0.0                    $dac_controls

# Both edges of sample come from the same clock edge, so its delay shifts the
# window without shortening it. The switch must be off before the first
# decision half a clock later, and it takes about 2 ns to turn off.
set_output_delay -clock clk -max [expr {$clk_period - 4.0}] [get_ports sample]
set_output_delay -clock clk -min 0.0                        [get_ports sample]

# CODE and DONE are read by logic clocked by CLK
set_output_delay -clock clk -max $io_delay [get_ports {code[*] done}]
set_output_delay -clock clk -min 0.0       [get_ports {code[*] done}]
