// ===========================================================================
// sinc3_bits_tb.sv    sinc3 decimator fed from a recorded bitstream
// ===========================================================================

`timescale 1ns/1ps

module sinc3_bits_tb;

  localparam real    HALF_PERIOD = 250.0;
  localparam integer RESET_CYCLES = 4;
  localparam integer MAX_BITS     = 65536;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        d   = 1'b0;
  logic [18:0] word;
  logic        valid;

  sinc3_decimator dut (.clk(clk), .rst(rst), .d(d), .word(word), .valid(valid));

  logic   bits [0:MAX_BITS-1];
  integer count = 0;
  integer rising = 0;
  integer file;
  integer out;
  integer code;
  integer value;
  string  bits_path;
  string  out_path;

  // -------------------------------------------------------------------------
  // Bits, one 0 or 1 a line
  // -------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "sinc3_bits_tb: +bits=PATH and +out=PATH are needed");
    file = $fopen(bits_path, "r");
    if (file == 0)
      $fatal(1, "sinc3_bits_tb: %s cannot be opened", bits_path);
    while (!$feof(file)) begin
      code = $fscanf(file, "%d\n", value);
      if (code != 1) begin
        if ($feof(file)) break;
        $fatal(1, "sinc3_bits_tb: %s line %0d is not a number", bits_path, count + 1);
      end
      if (value != 0 && value != 1)
        $fatal(1, "sinc3_bits_tb: %s line %0d holds %0d, not 0 or 1", bits_path, count + 1, value);
      if (count == MAX_BITS)
        $fatal(1, "sinc3_bits_tb: more than %0d bits", MAX_BITS);
      bits[count] = value[0];
      count++;
    end
    $fclose(file);
    if (count == 0)
      $fatal(1, "sinc3_bits_tb: %s holds no bits", bits_path);
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "sinc3_bits_tb: %s cannot be written", out_path);
  end

  // -------------------------------------------------------------------------
  // Clock and reset, dropped at a falling edge as in the macro's benches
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

  initial begin
    repeat (RESET_CYCLES) @(negedge clk);
    rst = 1'b0;
  end

  // -------------------------------------------------------------------------
  // Samples and words
  // -------------------------------------------------------------------------
  // The decimator's synchronizer releases at the second rising edge after
  // RST falls, so sample 0 is taken at the third. Each word is printed with
  // the number of samples that it covers.
  always @(posedge clk) begin
    if (!rst) begin
      if (valid)
        $fdisplay(out, "word %0d %0d", rising - 2, word);
      rising++;
      if (rising - 2 > count) begin
        $fclose(out);
        $display("sinc3_bits_tb: %0d bits decimated", count);
        $finish;
      end
    end
  end

  always @(negedge clk)
    if (!rst && rising >= 2 && rising - 2 < count)
      d <= bits[rising - 2];

endmodule
