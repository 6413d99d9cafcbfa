// =============================================================================
// model_bench.sv    Command-driven testbench of the converter model
// =============================================================================

`timescale 1ns / 1ps

module model_bench;

  real        vinp = 0.5, vinn = 0.5, vref = 1.0, vcm = 0.5;
  logic       clk = 1'b0, start = 1'b0, reset = 1'b1;
  logic [4:0] trim = 5'd16;
  logic       test = 1'b0;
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

  // 50 MHz
  always #10 clk = ~clk;

  // Watchdog
  // A frame that never ends would hold the bench forever, so more than 30
  // clocks without DONE stops it.
  integer idle_clocks = 0;
  always @(posedge clk) begin
    idle_clocks = done ? 0 : idle_clocks + 1;
    if (idle_clocks > 30) $fatal(1, "model_bench: no DONE for 30 clocks");
  end

  task automatic next_frame;
    @(posedge done);
    #1;
  endtask

  task automatic report;
    $display("code %0d late %0d", code, dut.late_decisions);
    $fflush;
  endtask

  // Commands, one a line, from +commands=FILE or else from standard input:
  //   convert VINP VINN   inputs in V for the next frame, prints its code
  //   frame               one more frame at the present inputs, prints its code
  //   trim CODE           trim[4:0], applied while DONE is high
  //   test LEVEL          TEST, applied while DONE is high
  //   noise COUNT         prints COUNT draws of the model's noise generator
  //   quit
  // Each code line reads "code C late L", L being the late decisions so far.
  initial begin : commands
    string         file_name, line, word;
    integer        handle, count, number, index;
    real           first, second, draw;

    if ($value$plusargs("vref=%f", first)) vref = first;
    if ($value$plusargs("vcm=%f", first)) vcm = first;
    if ($value$plusargs("commands=%s", file_name)) begin
      handle = $fopen(file_name, "r");
      if (handle == 0) $fatal(1, "model_bench: command file %0s cannot be opened", file_name);
    end else begin
      handle = 32'h8000_0000;
    end

    // reset released away from a rising edge, then the first frame thrown away
    repeat (3) @(posedge clk);
    @(negedge clk);
    reset = 1'b0;
    start = 1'b1;
    next_frame;
    $display("ready");
    $fflush;

    forever begin
      count = $fgets(line, handle);
      if (count == 0) $fatal(1, "model_bench: commands ended without quit");
      word = "";
      count = $sscanf(line, "%s", word);
      if (word != "") begin
        if (word == "convert") begin
          if ($sscanf(line, "%s %f %f", word, first, second) != 3)
            $fatal(1, "model_bench: unreadable command %0s", line);
          vinp = first;
          vinn = second;
          next_frame;
          report;
        end else if (word == "frame") begin
          next_frame;
          report;
        end else if (word == "trim") begin
          if ($sscanf(line, "%s %d", word, number) != 2 || number < 0 || number > 31)
            $fatal(1, "model_bench: unreadable command %0s", line);
          trim = number[4:0];
        end else if (word == "test") begin
          if ($sscanf(line, "%s %d", word, number) != 2 || number < 0 || number > 1)
            $fatal(1, "model_bench: unreadable command %0s", line);
          test = number[0];
        end else if (word == "noise") begin
          if ($sscanf(line, "%s %d", word, number) != 2 || number < 1)
            $fatal(1, "model_bench: unreadable command %0s", line);
          for (index = 0; index < number; index = index + 1) begin
            dut.gaussian(draw);
            $display("draw %0.17e", draw);
          end
          $fflush;
        end else if (word == "quit") begin
          $display("end decisions %0d late %0d", dut.decisions, dut.late_decisions);
          $fflush;
          $finish;
        end else begin
          $fatal(1, "model_bench: unknown command %0s", line);
        end
      end
    end
  end

endmodule
