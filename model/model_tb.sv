// ===========================================================================
// model_tb.sv  Testbench writing the model's bitstream to a file
// ===========================================================================

`timescale 1ns/1ps

module model_tb;

    // -----------------------------------------------------------------------
    // Settings from plusargs
    // -----------------------------------------------------------------------
    localparam real PERIOD_NS = 500.0;
    localparam real PI        = 3.14159265358979;

    real   dc           = 0.0;     // V
    real   amplitude    = 0.0;     // V
    int    signal_bin   = 33;
    int    points       = 65536;
    int    reset_cycles = 20;
    int    settle       = 1024;
    int    bits         = 65536;
    int    code         = 16;
    string out_path     = "bits.txt";

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic [4:0] trim;
    real        vin = 0.0;
    logic       d;

    modulator_model dut (
        .clk  (clk),
        .rst  (rst),
        .trim (trim),
        .vin  (vin),
        .d    (d)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    function automatic real input_at(input int decision);
        return dc + amplitude * $sin(2.0 * PI * signal_bin * decision / points);
    endfunction

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------
    initial begin
        int file;
        int rising;
        int kept;

        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("bin=%d", signal_bin));
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("bits=%d", bits));
        void'($value$plusargs("trim=%d", code));
        void'($value$plusargs("out=%s", out_path));
        if (reset_cycles < 1 || settle < 0 || bits < 1 || points < 1 || code < 0 || code > 31)
            $fatal(1, "model_tb: bad settings");
        trim   = code[4:0];
        rising = 0;
        kept   = 0;
        vin  = input_at(0);

        file = $fopen(out_path, "w");
        if (file == 0)
            $fatal(1, "model_tb: %s cannot be written", out_path);

        // RST held, dropped at a falling edge
        repeat (reset_cycles) @(negedge clk);
        rst = 1'b0;

        // The internal reset falls at the second rising edge. Decision n is
        // sampled at the following falling edge and read at the rising edge
        // after it, so the input for decision n is set at rising edge n + 2.
        forever begin
            @(posedge clk);
            rising++;
            if (rising >= 3) begin
                if (rising - 3 >= settle) begin
                    $fdisplay(file, "%b", d);
                    kept++;
                    if (kept == bits) begin
                        $fclose(file);
                        $display("model_tb: %0d bits written to %s", kept, out_path);
                        $finish;
                    end
                end
            end
            if (rising >= 2)
                vin = input_at(rising - 2);
        end
    end

endmodule
