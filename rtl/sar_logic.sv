// =============================================================================
// sar_logic.sv    SAR sequencer, DAC control and result latches
// =============================================================================

module sar_logic (
  input  logic       clk,
  input  logic       start,
  input  logic       reset,
  input  logic       test,
  input  logic       decision,
  output logic       sample,
  output logic       cmp_clk,
  output logic [6:0] en,
  output logic [6:0] dir,
  output logic [6:0] dirn,
  output logic [7:0] code,
  output logic       done
);

  logic       reset_n;
  logic [9:0] phase;
  logic       load_clk;
  logic [7:0] result;

  // Reset release
  // A single stage keeps within the storage budget. reset should therefore
  // be released from the clk domain, away from a rising edge.
  always_ff @(posedge clk or posedge reset)
    if (reset) reset_n <= 1'b0;
    else       reset_n <= 1'b1;

  // Frame sequencer
  // phase is a thermometer in which phase[k] is high from clock k to the end
  // of the frame. Stages 3 to 9 give the capacitor enables directly.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase <= '0;
    end else begin
      phase[0]   <= start | (phase[0] & ~phase[9]);
      phase[9:1] <= phase[8:0] & {9{~phase[9]}};
    end

  // Sampling and comparator clock
  // The OR cannot glitch because phase[2] only changes while clk is high.
  assign sample  = phase[0] & ~phase[2] & ~test;
  assign cmp_clk = clk | ~phase[2];

  // Capacitor enables and directions
  for (genvar bit_index = 0; bit_index < 7; bit_index++) begin : g_bit
    assign en[bit_index] = phase[9 - bit_index] & ~test;

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)
        dir[bit_index] <= 1'b0;
      else if (phase[8 - bit_index] & ~phase[9 - bit_index])
        dir[bit_index] <= decision;
  end

  assign dirn = ~dir;

  // Result
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) done <= 1'b0;
    else          done <= phase[9];

  // Result latches
  // The clock gate and the latches are kit cells, because synthesis builds a
  // latch with reset from a plain latch and gates. The latches are open in
  // the high half of the clock after the last decision, so decision must hold
  // through it. The comparator's SR stage does while cmp_clk is high.
  sg13g2_lgcp_1 load_gate (
    .GCLK (load_clk),
    .CLK  (clk),
    .GATE (phase[9])
  );

  assign result = {dir, decision};

  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : g_code
    sg13g2_dlhrq_1 code_latch (
      .Q       (code[bit_index]),
      .D       (result[bit_index]),
      .GATE    (load_clk),
      .RESET_B (reset_n)
    );
  end

endmodule
