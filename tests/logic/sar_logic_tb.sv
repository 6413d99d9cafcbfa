// =============================================================================
// sar_logic_tb.sv    Self-checking frame bench for sar_logic
// =============================================================================

`timescale 1ns/1ps

module sar_logic_tb;

  localparam real PERIOD      = 20.0;
  localparam int  MAX_REPORTS = 20;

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

  // ===========================================================================
  // Decision patterns
  // ===========================================================================

  localparam int FIXED_COUNT = 10;
  logic [7:0] fixed_patterns [FIXED_COUNT] = '{
    8'h00, 8'hff, 8'haa, 8'h55, 8'h80, 8'h7f, 8'h01, 8'hfe, 8'hc3, 8'h3c
  };

  int     pattern_index = 0;
  integer seed          = 20261224;

  function automatic logic [7:0] next_pattern();
    logic [7:0] pattern;
    if (pattern_index < FIXED_COUNT) pattern = fixed_patterns[pattern_index];
    else                             pattern = $random(seed);
    pattern_index++;
    return pattern;
  endfunction

  // ===========================================================================
  // Reference frame
  // ===========================================================================

  // frame_clock is -1 while idle and 0 to 9 inside a frame.
  int         frame_clock = -1;
  int         frame_count = 0;
  int         test_frames = 0;
  logic       released    = 1'b0;
  logic [7:0] pattern     = '0;
  logic [6:0] model_dir   = '0;
  logic [7:0] model_code  = '0;
  logic       model_done  = 1'b0;

  task automatic clear_model();
    frame_clock = -1;
    model_dir   = '0;
    model_code  = '0;
    model_done  = 1'b0;
  endtask

  always @(posedge reset) begin
    released = 1'b0;
    clear_model();
  end

  always @(posedge clk) begin
    if (!released) begin
      clear_model();
    end else begin
      model_done = (frame_clock == 9);
      if (frame_clock == 9)
        model_code = pattern;
      if (frame_clock >= 2 && frame_clock <= 8)
        model_dir[8 - frame_clock] = pattern[9 - frame_clock];

      if (frame_clock == -1 || frame_clock == 9)
        frame_clock = start ? 0 : -1;
      else
        frame_clock++;

      if (frame_clock == 0) begin
        pattern = next_pattern();
        frame_count++;
        if (test) test_frames++;
      end
    end
    released = !reset;
  end

  // ===========================================================================
  // Comparator
  // ===========================================================================

  // The SR output holds while the comparator resets, and changes a short
  // time after each falling edge of its clock.
  int passed = 0;
  int failed = 0;

  task automatic judge(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= MAX_REPORTS)
        $display("FAIL %0.1f ns, clock %0d: %s", $realtime, frame_clock, what);
    end
  endtask

  task automatic fire(input int bit_index);
    #2 decision = pattern[bit_index];
  endtask

  always @(negedge cmp_clk) begin
    judge(clk === 1'b0 && frame_clock >= 2 && frame_clock <= 9,
          $sformatf("cmp_clk fell with clk %b", clk));
    if (frame_clock >= 2 && frame_clock <= 9)
      fire(9 - frame_clock);
  end

  // Reset may raise cmp_clk at any time.
  always @(posedge cmp_clk)
    if ($realtime > 0)
      judge(clk === 1'b1 || reset === 1'b1, "cmp_clk rose while clk was low");

  // ===========================================================================
  // Output checks
  // ===========================================================================

  task automatic check_outputs();
    logic       in_frame;
    logic       window;
    logic       expect_sample;
    logic       expect_cmp_clk;
    logic [6:0] expect_en;

    in_frame       = frame_clock >= 0;
    window         = frame_clock >= 2 && frame_clock <= 9;
    expect_sample  = (frame_clock == 0 || frame_clock == 1) && !test;
    expect_cmp_clk = window ? clk : 1'b1;
    for (int j = 0; j < 7; j++)
      expect_en[j] = in_frame && frame_clock >= 9 - j && !test;

    judge(sample === expect_sample,
          $sformatf("sample %b, expected %b", sample, expect_sample));
    judge(cmp_clk === expect_cmp_clk,
          $sformatf("cmp_clk %b, expected %b", cmp_clk, expect_cmp_clk));
    judge(en === expect_en,
          $sformatf("en %b, expected %b", en, expect_en));
    judge(dir === model_dir,
          $sformatf("dir %b, expected %b", dir, model_dir));
    judge(dirn === ~model_dir,
          $sformatf("dirn %b, expected %b", dirn, ~model_dir));
    judge(code === model_code,
          $sformatf("code %h, expected %h", code, model_code));
    judge(done === model_done,
          $sformatf("done %b, expected %b", done, model_done));
  endtask

  always @(posedge clk) #4 check_outputs();
  always @(negedge clk) #4 check_outputs();

  // ===========================================================================
  // Stimulus
  // ===========================================================================

  // Inputs change 3 ns after a falling edge, away from every rising edge.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #3;
  endtask

  task automatic pulse_start();
    start = 1'b1;
    cycles(1);
    start = 1'b0;
  endtask

  task automatic reset_inside_frame(input real delay);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    #(delay);
    reset = 1'b1;
    #1 check_outputs();
    cycles(2);
    reset = 1'b0;
    cycles(3);
  endtask

  initial begin
    start    = 1'b0;
    reset    = 1'b1;
    test     = 1'b0;
    decision = 1'b0;
    cycles(3);
    reset = 1'b0;
    cycles(4);

    // Single frames
    repeat (FIXED_COUNT) begin
      pulse_start();
      cycles(12);
    end

    // Back to back
    start = 1'b1;
    cycles(10 * 40);
    start = 1'b0;
    cycles(12);

    // Start held for two clocks, then once more inside the frame
    start = 1'b1;
    cycles(2);
    start = 1'b0;
    cycles(3);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(10);

    // Start raised for the edge that ends a frame
    pulse_start();
    cycles(8);
    pulse_start();
    cycles(12);

    // Test mode
    test  = 1'b1;
    cycles(2);
    start = 1'b1;
    cycles(10 * 30);
    start = 1'b0;
    cycles(12);
    repeat (5) begin
      pulse_start();
      cycles(11);
    end
    test = 1'b0;
    cycles(2);

    // Leaving test mode while frames run
    start = 1'b1;
    test  = 1'b1;
    cycles(10 * 3);
    test  = 1'b0;
    cycles(10 * 5);
    start = 1'b0;
    cycles(12);

    // Reset inside a frame, at several points
    for (int point = 0; point < 10; point++)
      reset_inside_frame(point * 17.0 + 1.5);

    // Start held through reset release
    start = 1'b1;
    reset = 1'b1;
    cycles(2);
    reset = 1'b0;
    cycles(10 * 4);
    start = 1'b0;
    cycles(12);

    judge(frame_count > 100, $sformatf("only %0d frames ran", frame_count));
    judge(test_frames > 30, $sformatf("only %0d test frames ran", test_frames));

    $display("frames = %0d", frame_count);
    $display("test_frames = %0d", test_frames);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sar_logic_tb failed");
    $finish;
  end

endmodule
