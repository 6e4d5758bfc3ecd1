// ===========================================================================
// sinc3_decimator.sv    sinc3 decimate-by-64 filter of the bitstream
// ===========================================================================

module sinc3_decimator (
  input  logic        clk,
  input  logic        rst,
  input  logic        d,
  output logic [18:0] word,
  output logic        valid
);

  // -------------------------------------------------------------------------
  // Reset synchronizer
  // -------------------------------------------------------------------------
  // RST asserts at once and is released on the second rising CLK edge after
  // it falls, as in the macro, so sample 0 here is the macro's decision 0.
  logic rst_meta;
  logic rst_sync;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      rst_meta <= 1'b1;
      rst_sync <= 1'b1;
    end else begin
      rst_meta <= 1'b0;
      rst_sync <= rst_meta;
    end

  // -------------------------------------------------------------------------
  // Integrators at the clock rate
  // -------------------------------------------------------------------------
  // Offset binary: D = 1 adds one, D = 0 adds nothing. Every sum wraps
  // modulo 2^19, which the combs undo because a word never exceeds 2^18.
  logic [18:0] integral1;
  logic [18:0] integral2;
  logic [18:0] integral3;
  logic [18:0] next1;
  logic [18:0] next2;
  logic [18:0] next3;

  assign next1 = integral1 + {18'd0, d};
  assign next2 = integral2 + next1;
  assign next3 = integral3 + next2;

  logic [5:0] phase;
  logic       last;

  assign last = (phase == 6'd63);

  always_ff @(posedge clk or posedge rst_sync)
    if (rst_sync) begin
      integral1 <= '0;
      integral2 <= '0;
      integral3 <= '0;
      phase     <= '0;
    end else begin
      integral1 <= next1;
      integral2 <= next2;
      integral3 <= next3;
      phase     <= phase + 6'd1;
    end

  // -------------------------------------------------------------------------
  // Combs at the output rate
  // -------------------------------------------------------------------------
  // The first two words after a release hold 17.5 % and 84.1 % of the
  // kernel, the rest of it reading the reset's zeros, so valid rises with
  // the third word.
  logic [1:0]  filled;
  logic [18:0] delay1;
  logic [18:0] delay2;
  logic [18:0] delay3;
  logic [18:0] comb1;
  logic [18:0] comb2;
  logic [18:0] comb3;

  assign comb1 = next3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or posedge rst_sync)
    if (rst_sync) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
      filled <= '0;
    end else begin
      valid <= last && filled == 2'd2;
      if (last) begin
        delay1 <= next3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
        if (filled != 2'd2) filled <= filled + 2'd1;
      end
    end

endmodule
