// =============================================================================
// sg13g2_lgcp_1.v    Clock gate model from the kit's Liberty function
// =============================================================================

// Hand-written from the statetable and state_function of sg13g2_lgcp_1 in
// sg13g2_stdcell_typ_1p20V_25C.lib, because Yosys skips a statetable.
// int_GATE follows GATE while CLK is low and holds while CLK is high, and
// GCLK = CLK * int_GATE. No delays.

module sg13g2_lgcp_1 (GCLK, GATE, CLK);
  output GCLK;
  input  GATE;
  input  CLK;

  reg int_GATE;

  always @*
    if (!CLK) int_GATE = GATE;

  assign GCLK = CLK & int_GATE;
endmodule
