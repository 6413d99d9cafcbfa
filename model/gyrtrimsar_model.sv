// =============================================================================
// gyrtrimsar_model.sv    Real-number model of the converter
// =============================================================================

`timescale 1ns / 1ps

module gyrtrimsar_model (
  input  real        vinp, vinn, vref, vcm,
  input  logic       clk, start, reset,
  input  logic [4:0] trim,
  input  logic       test,
  output logic [7:0] code,
  output logic       done
);

  // ---------------------------------------------------------------------------
  // Noise generator
  // ---------------------------------------------------------------------------

  // xorshift32 and Box-Muller, written out here because $random and
  // $dist_normal give different draws in Verilator and Icarus
  logic [31:0] noise_state;
  integer      draws = 0;

  function automatic [31:0] seed_state(input integer seed_value);
    reg [31:0] mixed;
    mixed = seed_value * 32'd2654435761 ^ 32'h6a09e667;
    seed_state = (mixed == 0) ? 32'h1 : mixed;
  endfunction

  function automatic [31:0] xorshift(input [31:0] state);
    reg [31:0] next;
    next = state ^ (state << 13);
    next = next ^ (next >> 17);
    xorshift = next ^ (next << 5);
  endfunction

  // uniform in (0, 1) from the top 24 bits
  function automatic real uniform(input [31:0] state);
    uniform = ($itor(state[31:8]) + 0.5) / 16777216.0;
  endfunction

  task automatic gaussian(output real sample);
    real radius, angle;
    noise_state = xorshift(noise_state);
    radius = $sqrt(-2.0 * $ln(uniform(noise_state)));
    noise_state = xorshift(noise_state);
    angle = 6.283185307179586 * uniform(noise_state);
    sample = radius * $cos(angle);
    draws = draws + 1;
  endtask

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  localparam integer KEYS = 35;

  real    value [0:KEYS-1];
  integer seen  [0:KEYS-1];

  function automatic string key_name(input integer index);
    case (index)
      0:  key_name = "temp_c";
      1:  key_name = "avdd_v";
      2:  key_name = "cap_p0_ff";
      3:  key_name = "cap_p1_ff";
      4:  key_name = "cap_p2_ff";
      5:  key_name = "cap_p3_ff";
      6:  key_name = "cap_p4_ff";
      7:  key_name = "cap_p5_ff";
      8:  key_name = "cap_p6_ff";
      9:  key_name = "cap_n0_ff";
      10: key_name = "cap_n1_ff";
      11: key_name = "cap_n2_ff";
      12: key_name = "cap_n3_ff";
      13: key_name = "cap_n4_ff";
      14: key_name = "cap_n5_ff";
      15: key_name = "cap_n6_ff";
      16: key_name = "parasitic_p_ff";
      17: key_name = "parasitic_n_ff";
      18: key_name = "sample_tau_ns";
      19: key_name = "offset_mv";
      20: key_name = "offset_temp_mv_per_c";
      21: key_name = "offset_supply_mv_per_v";
      22: key_name = "step_mv";
      23: key_name = "strength_temp_per_c";
      24: key_name = "strength_supply_per_v";
      25: key_name = "half_step_mv";
      26: key_name = "noise_uv";
      27: key_name = "decision_t0_ns";
      28: key_name = "decision_tau_ns";
      29: key_name = "decision_swing_mv";
      30: key_name = "seed";
      31: key_name = "valid_temp_min_c";
      32: key_name = "valid_temp_max_c";
      33: key_name = "valid_avdd_min_v";
      34: key_name = "valid_avdd_max_v";
      default: key_name = "?";
    endcase
  endfunction

  function automatic integer key_index(input string key);
    integer index;
    key_index = -1;
    for (index = 0; index < KEYS; index = index + 1)
      if (key == key_name(index)) key_index = index;
  endfunction

  // Run conditions, comparator and array, filled from the file
  real    temperature, supply;
  real    cap_p [0:6];
  real    cap_n [0:6];
  real    total_p, total_n;
  real    sample_tau;
  real    offset_mv, step_mv, half_step_mv;
  real    strength, offset_here_mv;
  real    noise_mv;
  real    decision_t0, decision_tau, decision_swing_mv;
  integer seed;

  // n-th whitespace-separated word of a line, or "" past the last
  function automatic string word(input string text, input integer wanted);
    integer position, count, first;
    word = "";
    count = 0;
    first = -1;
    for (position = 0; position <= text.len(); position = position + 1) begin
      // space, tab, newline and carriage return by code, since Icarus reads
      // "\r" in a literal as r
      if (position < text.len() && text[position] != 8'd32 && text[position] != 8'd9
          && text[position] != 8'd10 && text[position] != 8'd13) begin
        if (first < 0) first = position;
      end else if (first >= 0) begin
        if (count == wanted) word = text.substr(first, position - 1);
        count = count + 1;
        first = -1;
      end
    end
  endfunction

  // A plain decimal number with an optional exponent, nothing else
  function automatic integer is_number(input string text);
    integer position, digits, state;
    is_number = 0;
    digits = 0;
    state = 0;
    for (position = 0; position < text.len(); position = position + 1) begin
      if ((text[position] == "+" || text[position] == "-") && (position == 0 || state == 3)) begin
        if (state == 3) state = 4;
      end else if (text[position] >= "0" && text[position] <= "9") begin
        if (state < 2) digits = digits + 1;
        if (state == 3 || state == 4) state = 5;
      end else if (text[position] == "." && state == 0) begin
        state = 1;
      end else if ((text[position] == "e" || text[position] == "E") && state < 2 && digits > 0) begin
        state = 3;
      end else begin
        return 0;
      end
    end
    is_number = digits > 0 && state != 3 && state != 4;
  endfunction

  function automatic real magnitude(input real number);
    magnitude = number < 0.0 ? -number : number;
  endfunction

  // One line a key: "name = number", with # comments and blank lines
  initial begin : read_parameters
    string  file_name, line, key, text;
    integer handle, count, index, number, bit_index;
    real    number_value, plus_value;

    for (index = 0; index < KEYS; index = index + 1) seen[index] = 0;

    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "gyrtrimsar_model: no +params=FILE");
    handle = $fopen(file_name, "r");
    if (handle == 0)
      $fatal(1, "gyrtrimsar_model: parameter file %0s cannot be opened", file_name);

    number = 0;
    while ($fgets(line, handle) > 0) begin
      number = number + 1;
      key = word(line, 0);
      if (key != "" && key[0] != "#") begin
        text = word(line, 2);
        if (word(line, 1) != "=" || !is_number(text) || word(line, 3) != "")
          $fatal(1, "gyrtrimsar_model: %0s line %0d does not parse: %0s", file_name, number, line);
        index = key_index(key);
        if (index < 0)
          $fatal(1, "gyrtrimsar_model: %0s line %0d has an unknown key %0s", file_name, number, key);
        if (seen[index] != 0)
          $fatal(1, "gyrtrimsar_model: %0s line %0d repeats key %0s", file_name, number, key);
        count = $sscanf(text, "%f", number_value);
        value[index] = number_value;
        seen[index] = 1;
      end
    end
    $fclose(handle);

    for (index = 0; index < KEYS; index = index + 1)
      if (seen[index] == 0)
        $fatal(1, "gyrtrimsar_model: %0s has no %0s", file_name, key_name(index));

    // plusargs override the run conditions and the seed
    temperature = value[0];
    supply      = value[1];
    seed        = $rtoi(value[30]);
    if ($value$plusargs("temp=%f", plus_value)) temperature = plus_value;
    if ($value$plusargs("avdd=%f", plus_value)) supply = plus_value;
    if ($value$plusargs("seed=%d", number)) seed = number;

    for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1) begin
      cap_p[bit_index] = value[2 + bit_index];
      cap_n[bit_index] = value[9 + bit_index];
    end
    total_p = value[16];
    total_n = value[17];
    for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1) begin
      total_p = total_p + cap_p[bit_index];
      total_n = total_n + cap_n[bit_index];
    end
    if (!(total_p > 0.0 && total_n > 0.0))
      $fatal(1, "gyrtrimsar_model: array totals %f and %f fF", total_p, total_n);

    sample_tau        = value[18];
    offset_mv         = value[19];
    step_mv           = value[22];
    half_step_mv      = value[25];
    noise_mv          = 1e-3 * value[26];
    decision_t0       = value[27];
    decision_tau      = value[28];
    decision_swing_mv = value[29];
    if (!(decision_swing_mv > 0.0) || decision_tau < 0.0)
      $fatal(1, "gyrtrimsar_model: decision swing %f mV, tau %f ns", decision_swing_mv, decision_tau);

    // The temperature and supply terms hold only over the points that the
    // block runs measured
    if (temperature < value[31] - 1e-9 || temperature > value[32] + 1e-9
        || supply < value[33] - 1e-9 || supply > value[34] + 1e-9)
      $fatal(1, "gyrtrimsar_model: %0.2f C and %0.3f V lie outside the measured %0.2f to %0.2f C and %0.3f to %0.3f V",
             temperature, supply, value[31], value[32], value[33], value[34]);

    // Vos(T, V) and k(T, V) at the run's conditions
    strength = (1.0 + value[23] * (temperature - 27.0)) * (1.0 + value[24] * (supply - 1.2));
    offset_here_mv = offset_mv + value[20] * (temperature - 27.0) + value[21] * (supply - 1.2);

    noise_state = seed_state(seed);
  end

  // ---------------------------------------------------------------------------
  // SAR logic
  // ---------------------------------------------------------------------------

  logic       decision = 1'b0;
  logic       sample, cmp_clk;
  logic [6:0] en, dir, dirn;

  sar_logic logic_core (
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

  // ---------------------------------------------------------------------------
  // Sampling
  // ---------------------------------------------------------------------------

  // The plates track their inputs through the source's time constant from
  // the rising edge of sample and hold at its falling edge.
  real held_p = 0.5;
  real held_n = 0.5;
  real sample_start = 0.0;

  always @(posedge sample) sample_start = $realtime;

  always @(negedge sample) begin
    held_p = vinp + (held_p - vinp) * $exp(-($realtime - sample_start) / sample_tau);
    held_n = vinn + (held_n - vinn) * $exp(-($realtime - sample_start) / sample_tau);
  end

  // ---------------------------------------------------------------------------
  // Capacitor DAC
  // ---------------------------------------------------------------------------

  // Bottom plates sit at VCM until enabled. A decision of 1 then takes the p
  // side to VSS and the n side to VREF, and each move shares its charge over
  // the whole side, parasitic included.
  function automatic real top_plate(input real held, input integer side_p);
    real    top, bottom;
    integer bit_index;
    top = held;
    for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1) begin
      if (!en[bit_index])   bottom = vcm;
      else if (side_p != 0) bottom = dir[bit_index] ? 0.0 : vref;
      else                  bottom = dir[bit_index] ? vref : 0.0;
      if (side_p != 0) top = top + (bottom - vcm) * cap_p[bit_index] / total_p;
      else             top = top + (bottom - vcm) * cap_n[bit_index] / total_n;
    end
    top_plate = top;
  endfunction

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------

  // trip(c) = Vos(T, V) + (c - 15.5) s k(T, V), and TEST adds the half-step
  // unit. TEST also shorts the inputs, so the decision is then the sign of
  // the offset and the noise.
  // A decision takes t0 + tau ln(swing / |overdrive|). One that has not
  // resolved when cmp_clk rises again is late: the latch resets unresolved,
  // the SR stage keeps the previous decision, which is the value passed on,
  // and late_decisions counts it.
  real    input_mv, trip_mv, overdrive_mv, delay_ns, noise_sample;
  integer decisions      = 0;
  integer resolved       = 0;
  integer late_decisions = 0;
  reg     candidate_value;
  integer candidate_id;
  reg [32:0] candidate = 33'd0;

  always @(negedge cmp_clk) begin
    decisions = decisions + 1;
    input_mv = test ? 0.0 : 1e3 * (top_plate(held_p, 1) - top_plate(held_n, 0));
    trip_mv  = offset_here_mv + ($itor(trim) - 15.5) * step_mv * strength
             + (test ? half_step_mv * strength : 0.0);
    gaussian(noise_sample);
    overdrive_mv = input_mv - trip_mv + noise_mv * noise_sample;
    if (magnitude(overdrive_mv) >= decision_swing_mv)
      delay_ns = decision_t0;
    else if (overdrive_mv == 0.0)
      delay_ns = 1000.0;
    else
      delay_ns = decision_t0 + decision_tau * $ln(decision_swing_mv / magnitude(overdrive_mv));
    if (delay_ns > 1000.0) delay_ns = 1000.0;
    candidate <= #(delay_ns) {overdrive_mv > 0.0, decisions[31:0]};
  end

  always @(candidate)
    if (!cmp_clk && candidate[31:0] == decisions[31:0]) begin
      decision = candidate[32];
      resolved = decisions;
    end

  always @(posedge cmp_clk)
    if (resolved != decisions) begin
      late_decisions = late_decisions + 1;
      resolved = decisions;
    end

endmodule
