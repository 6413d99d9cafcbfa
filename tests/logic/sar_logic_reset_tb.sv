// =============================================================================
// sar_logic_reset_tb.sv    Unknown outputs after reset
// =============================================================================

`timescale 1ns/1ps

module sar_logic_reset_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       start, reset, test, decision;
  logic       sample, cmp_clk, done;
  logic [6:0] en, dir, dirn;
  logic [7:0] code;

  sar_logic dut (
    .clk      (clk),
    .start    (start),
    .reset    (reset),
    .test     (test),
    .decision (decision),
    .sample   (sample),
    .cmp_clk  (cmp_clk),
    .en       (en),
    .dir      (dir),
    .dirn     (dirn),
    .code     (code),
    .done     (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Unknown output bits
  int checks  = 0;
  int unknown = 0;

  task automatic count_unknown();
    logic [36:0] outputs;
    outputs = {sample, cmp_clk, en, dir, dirn, code, done};
    checks++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    if (^outputs === 1'bx)
      $display("unknown at %0.1f ns: sample %b cmp_clk %b en %b dir %b dirn %b code %b done %b",
               $realtime, sample, cmp_clk, en, dir, dirn, code, done);
  endtask

  task automatic check_cycles(input int count);
    repeat (count) begin
      @(posedge clk) #4 count_unknown();
      @(negedge clk) #4 count_unknown();
    end
  endtask

  // The comparator output is unknown until the first frame fires it, so it
  // stays x through reset and the idle clocks after it.
  initial begin
    start    = 1'bx;
    reset    = 1'bx;
    test     = 1'bx;
    decision = 1'bx;

    // Assertion before any clock edge
    #5;
    reset = 1'b1;
    start = 1'b0;
    test  = 1'b0;
    #1 count_unknown();
    check_cycles(3);

    // Release and idle
    @(negedge clk) #3 reset = 1'b0;
    check_cycles(6);

    // Test mode through reset
    @(negedge clk) #3 begin
      reset = 1'b1;
      test  = 1'b1;
    end
    check_cycles(2);
    @(negedge clk) #3 reset = 1'b0;
    check_cycles(3);

    // One frame with a resolved comparator
    @(negedge clk) #3 begin
      decision = 1'b0;
      test     = 1'b0;
      start    = 1'b1;
    end
    @(negedge clk) #3 start = 1'b0;
    check_cycles(12);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    if (checks < 50) $fatal(1, "sar_logic_reset_tb ran only %0d checks", checks);
    if (unknown != 0) $fatal(1, "sar_logic_reset_tb saw unknown outputs");
    $finish;
  end

endmodule
