// =============================================================================
// model_tb.sv    Self-checking testbench around the converter model
// =============================================================================

`timescale 1ns / 1ps

module model_tb;

  localparam real LSB         = 2.0 / 256.0;
  localparam int  MAX_REPORTS = 20;

  real        vinp = 0.5, vinn = 0.5;
  real        vref = 1.0, vcm = 0.5;
  logic       clk = 1'b0;
  logic       start = 1'b0, reset = 1'b1, test = 1'b0;
  logic [4:0] trim = 5'd16;
  logic [7:0] code;
  logic       done;

  gyrtrimsar_model dut (
    .vinp  (vinp),
    .vinn  (vinn),
    .vref  (vref),
    .vcm   (vcm),
    .clk   (clk),
    .start (start),
    .reset (reset),
    .trim  (trim),
    .test  (test),
    .code  (code),
    .done  (done)
  );

  always #10 clk = ~clk;

  // ===========================================================================
  // Checks
  // ===========================================================================

  int passed = 0;
  int failed = 0;

  task automatic judge(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= MAX_REPORTS) $display("FAIL %0.1f ns: %0s", $realtime, what);
    end
  endtask

  // ===========================================================================
  // Reference frame
  // ===========================================================================

  // frame_clock is -1 while idle and 0 to 9 inside a frame. The code a frame
  // should give is fixed when it starts, from the input then applied.
  int         frame_clock    = -1;
  int         frames         = 0;
  int         done_count     = 0;
  int         decisions      = 0;
  logic       released       = 1'b0;
  logic [7:0] input_code     = '0;
  logic [7:0] frame_code     = '0;
  logic [7:0] expect_code    = '0;
  logic       expect_done    = 1'b0;
  int         frame_decisions = 0;

  always @(posedge reset) begin
    released    = 1'b0;
    frame_clock = -1;
    expect_code = '0;
    expect_done = 1'b0;
  end

  always @(posedge clk) begin
    if (!released) begin
      frame_clock = -1;
      expect_done = 1'b0;
    end else begin
      expect_done = (frame_clock == 9);
      if (frame_clock == 9) begin
        expect_code = frame_code;
        judge(frame_decisions == 8,
              $sformatf("%0d decisions in a frame", frame_decisions));
      end
      if (frame_clock == -1 || frame_clock == 9)
        frame_clock = start ? 0 : -1;
      else
        frame_clock++;
      if (frame_clock == 0) begin
        frames++;
        frame_decisions = 0;
      end

      // Inputs, TEST and TRIM are all settled when sampling ends
      if (frame_clock == 2) frame_code = input_code;
    end
    released = !reset;
  end

  always @(posedge done) done_count++;

  // Sampling from rising edge 0 to rising edge 2, every en low in test mode
  task automatic check_outputs();
    logic       expect_sample;
    logic [6:0] expect_en;
    expect_sample = (frame_clock == 0 || frame_clock == 1) && !test;
    for (int j = 0; j < 7; j++)
      expect_en[j] = frame_clock >= 9 - j && !test;
    judge(dut.sample === expect_sample,
          $sformatf("sample %b, expected %b at clock %0d", dut.sample, expect_sample, frame_clock));
    judge(dut.en === expect_en,
          $sformatf("en %b, expected %b at clock %0d", dut.en, expect_en, frame_clock));
    judge(code === expect_code,
          $sformatf("code %0d, expected %0d", code, expect_code));
    judge(done === expect_done,
          $sformatf("done %b, expected %b", done, expect_done));
  endtask

  always @(posedge clk) #4 check_outputs();
  always @(negedge clk) #4 check_outputs();

  // Decisions on falling edges 2 to 9 only
  always @(negedge dut.cmp_clk) begin
    decisions++;
    frame_decisions++;
    judge(clk === 1'b0 && frame_clock >= 2 && frame_clock <= 9,
          $sformatf("comparator fired with clk %b at clock %0d", clk, frame_clock));
  end

  // ===========================================================================
  // Stimulus
  // ===========================================================================

  // Inputs change 3 ns after a falling edge, away from every rising edge
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #3;
  endtask

  // Vid = -1 V + (k + 0.5) LSB about VCM
  task automatic apply(input int k);
    real vid;
    vid  = -1.0 + (k + 0.5) * LSB;
    vinp = vcm + vid / 2.0;
    vinn = vcm - vid / 2.0;
    input_code = k[7:0];
  endtask

  // Input for the next frame, applied in clock 5 of the frame in progress
  task automatic next_input(input int k);
    wait (frame_clock == 5);
    @(negedge clk) #3;
    apply(k);
  endtask

  task automatic release_reset();
    @(negedge clk) #3;
    reset = 1'b0;
  endtask

  // Codes at both ends and both sides of mid-scale. The order is not
  // symmetric, so a swapped or reversed bit changes the sequence.
  localparam int CODE_COUNT = 12;
  int codes [CODE_COUNT] = '{1, 254, 36, 219, 91, 164, 127, 128, 0, 255, 200, 19};

  // With the trim step of the bench's parameter file, TEST gives every
  // decision 1 below trim code 16 and 0 from 16 up. Codes 1 and 30 become
  // 16 and 15 when the trim bits are reversed.
  localparam int TRIM_COUNT = 6;
  logic [4:0] trim_codes  [TRIM_COUNT] = '{5'd15, 5'd16, 5'd0, 5'd31, 5'd1, 5'd30};
  logic [7:0] trim_expect [TRIM_COUNT] = '{8'hff, 8'h00, 8'hff, 8'h00, 8'hff, 8'h00};

  real  release_time;
  real  done_time;
  int   done_mark;

  initial begin
    // Power-up frame
    apply(codes[0]);
    cycles(3);
    release_reset();
    start = 1'b1;
    @(posedge done);

    // DC codes, back to back
    for (int index = 0; index < CODE_COUNT; index++) begin
      if (index + 1 < CODE_COUNT) next_input(codes[index + 1]);
      @(posedge done) #1;
      judge(code === codes[index][7:0],
            $sformatf("DC input %0d read %0d", codes[index], code));
    end

    // DONE on every frame with an unchanged code
    done_mark = done_count;
    repeat (10 * 3) @(posedge clk);
    #1;
    judge(done_count - done_mark == 3,
          $sformatf("%0d DONE pulses in three frames of one input", done_count - done_mark));

    // START falls inside a frame: that frame ends, then the converter idles
    wait (frame_clock == 4);
    @(negedge clk) #3 start = 1'b0;
    done_mark = done_count;
    cycles(30);
    judge(done_count - done_mark == 1,
          $sformatf("%0d DONE pulses after START fell", done_count - done_mark));
    judge(frame_clock == -1, "converter not idle after START fell");

    // One frame from a single START pulse
    apply(164);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    @(posedge done) #1;
    judge(code === 8'd164, $sformatf("single frame read %0d", code));
    cycles(15);

    // RESET asserted inside a frame, away from any edge
    apply(219);
    start = 1'b1;
    wait (frame_clock == 6);
    @(posedge clk) #7;
    reset = 1'b1;
    #1;
    judge(code === 8'd0 && done === 1'b0 && dut.sample === 1'b0 && dut.en === 7'd0,
          $sformatf("reset left code %0d done %b sample %b en %b", code, done, dut.sample, dut.en));
    cycles(3);

    // Release with START high, first DONE 11 to 12 clocks later
    @(negedge clk) #3;
    reset = 1'b0;
    release_time = $realtime;
    @(posedge done);
    done_time = $realtime;
    judge(done_time - release_time >= 11 * 20.0 && done_time - release_time <= 12 * 20.0,
          $sformatf("first DONE %0.1f ns after RESET fell", done_time - release_time));
    #1;
    judge(code === 8'd219, $sformatf("first frame after reset read %0d", code));

    // TEST: sampling off and every en low (checked each half clock), and
    // the trim code alone sets the decisions. Each change is made while DONE
    // is high.
    @(posedge done);
    for (int index = 0; index < TRIM_COUNT; index++) begin
      @(negedge clk) #3;
      test = 1'b1;
      trim = trim_codes[index];
      input_code = trim_expect[index];
      @(posedge done) #1;
      judge(code === trim_expect[index],
            $sformatf("TEST with trim %0d read %0d, expected %0d",
                      trim_codes[index], code, trim_expect[index]));
    end
    @(negedge clk) #3;
    test  = 1'b0;
    trim  = 5'd16;
    start = 1'b0;
    apply(219);
    @(posedge done) #1;
    judge(code === 8'd219, $sformatf("first frame after TEST read %0d", code));
    cycles(12);

    judge(frames >= 25, $sformatf("only %0d frames ran", frames));

    $display("frames = %0d", frames);
    $display("decisions = %0d", decisions);
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish;
  end

  // Watchdog
  initial begin
    #200000;
    $display("FAIL watchdog: the bench did not finish");
    $display("failures = %0d", failed + 1);
    $finish;
  end

endmodule
