// ===========================================================================
// sinc3_decimator_tb.sv    sinc3 decimator against a direct convolution
// ===========================================================================

`timescale 1ns/1ps

module sinc3_decimator_tb;

  // -------------------------------------------------------------------------
  // Settings
  // -------------------------------------------------------------------------
  localparam real    HALF_PERIOD = 250.0;
  localparam real    RESET_ON    = 100.0;
  localparam real    RESET_OFF   = 10250.0;
  localparam real    OFFSET      = 0.10;
  localparam real    AMPLITUDE   = 0.50;
  localparam real    FREQUENCY   = 1.7e3;
  localparam real    PI          = 3.14159265358979;
  localparam integer RATIO       = 64;
  localparam integer TAPS        = 3 * (RATIO - 1) + 1;
  localparam integer PARTIAL     = 2;
  localparam integer WORDS_FIRST = 160;
  localparam integer WORDS_AGAIN = 150;
  localparam integer SAMPLES     = RATIO * WORDS_FIRST;
  localparam integer SYNC_EDGES  = 2;
  localparam integer EDGE_LIMIT  = RATIO * (WORDS_FIRST + WORDS_AGAIN) + 200;

  // The second reset rises between clock edges, 17 samples into the word
  // after the first run's last, and falls at a falling edge.
  localparam integer AGAIN_SAMPLE = RATIO * WORDS_FIRST + 17;
  localparam real    AGAIN_DELAY  = 120.0;
  localparam integer AGAIN_CYCLES = 6;

  // -------------------------------------------------------------------------
  // Model and decimator
  // -------------------------------------------------------------------------
  logic        clk = 1'b0;
  logic        rst = 1'b0;
  logic [4:0]  trim = 5'd16;
  real         vin = 0.0;
  logic        d;
  logic [18:0] word;
  logic        valid;

  modulator_model model (.clk(clk), .rst(rst), .trim(trim), .vin(vin), .d(d));

  sinc3_decimator dut (.clk(clk), .rst(rst), .d(d), .word(word), .valid(valid));

  // -------------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------------
  initial begin
    #(2.0 * HALF_PERIOD);
    forever begin
      clk = 1'b1;
      #(HALF_PERIOD);
      clk = 1'b0;
      #(HALF_PERIOD);
    end
  end

  // RST rises before the first clock edge, so the decimator starts from
  // unknown registers, and falls at a falling CLK edge.
  initial begin
    #(RESET_ON);
    rst = 1'b1;
    #(RESET_OFF - RESET_ON);
    rst = 1'b0;
  end

  always @(posedge clk)
    vin = OFFSET + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1e-9);

  // -------------------------------------------------------------------------
  // Kernel of (1 + z^-1 + ... + z^-63)^3
  // -------------------------------------------------------------------------
  int     bits   [SAMPLES];
  longint kernel [TAPS];
  longint pair   [2 * RATIO - 1];
  longint kernel_sum = 0;

  initial begin
    for (int k = 0; k < 2 * RATIO - 1; k++) begin
      pair[k] = 0;
      for (int i = 0; i < RATIO; i++)
        if (k - i >= 0 && k - i < RATIO) pair[k] += 1;
    end
    for (int k = 0; k < TAPS; k++) begin
      kernel[k] = 0;
      for (int j = 0; j < RATIO; j++)
        if (k - j >= 0 && k - j < 2 * RATIO - 1) kernel[k] += pair[k - j];
    end
    for (int k = 0; k < TAPS; k++) kernel_sum += kernel[k];
    if (kernel_sum != RATIO ** 3 || kernel[0] != 1 || kernel[TAPS - 1] != 1)
      $fatal(1, "sinc3 kernel sums to %0d, not %0d", kernel_sum, RATIO ** 3);
  end

  // Each run starts from zero, so a word of index PARTIAL or more covers a
  // full kernel of that run's samples.
  function automatic longint expected_word(input int index);
    longint sum = 0;
    int     last = RATIO * index + RATIO - 1;
    for (int k = 0; k < TAPS; k++)
      if (last - k >= 0) sum += kernel[k] * bits[last - k];
    return sum;
  endfunction

  function automatic int unknown_bits(input logic [19:0] value);
    int count = 0;
    for (int i = 0; i < 20; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // -------------------------------------------------------------------------
  // Capture and comparison
  // -------------------------------------------------------------------------
  // Sample 0 is the third rising edge after RST falls: two edges pass the
  // synchronizer and the next one reads decision 0.
  int     edges               = 0;
  int     edges_after_release = 0;
  int     releases            = 0;
  int     failures            = 0;
  int     checked             = 0;
  int     unknown_outputs     = 0;
  int     unknown_before      = 0;
  bit     released            = 1'b0;
  bit     again               = 1'b0;
  bit     done                = 1'b0;
  longint expected;

  initial begin
    #(RESET_ON / 2.0);
    unknown_before = unknown_bits({word, valid});
  end

  always @(posedge rst) begin
    released = 1'b0;
    edges_after_release = 0;
  end

  always @(negedge rst) begin
    released = 1'b1;
    releases++;
  end

  initial begin
    wait (again);
    #(AGAIN_DELAY);
    rst = 1'b1;
    repeat (AGAIN_CYCLES) @(negedge clk);
    rst = 1'b0;
  end

  always @(posedge clk) begin
    int sample;

    edges++;
    if (edges > EDGE_LIMIT) $fatal(1, "no result after %0d clock edges", EDGE_LIMIT);

    if (released) edges_after_release++;
    sample = edges_after_release - SYNC_EDGES - 1;

    if (sample >= 0 && sample < SAMPLES) begin
      if (d !== 1'b0 && d !== 1'b1) begin
        failures++;
        bits[sample] = 0;
      end else begin
        bits[sample] = d;
      end
    end

    #1;
    unknown_outputs += unknown_bits({word, valid});

    if (sample >= RATIO * PARTIAL && sample < SAMPLES && sample % RATIO == RATIO - 1) begin
      expected = expected_word(sample / RATIO);
      checked++;
      if (valid !== 1'b1 || word !== expected[18:0]) begin
        failures++;
        if (failures <= 10)
          $display("run %0d word %0d: got %0d valid %b, expected %0d",
                   releases, sample / RATIO, word, valid, expected);
      end
    end else if (valid !== 1'b0) begin
      failures++;
      if (failures <= 10)
        $display("run %0d: valid %b at sample %0d", releases, valid, sample);
    end

    if (releases == 1 && sample == AGAIN_SAMPLE) again = 1'b1;
    if (releases == 2 && sample == RATIO * WORDS_AGAIN + 2) done = 1'b1;
  end

  // -------------------------------------------------------------------------
  // Report
  // -------------------------------------------------------------------------
  initial begin
    wait (done);
    $display("outputs unknown before reset: %0d bits", unknown_before);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
