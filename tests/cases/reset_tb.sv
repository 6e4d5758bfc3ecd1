// ===========================================================================
// reset_tb.sv  Reset and decision 0 timing of the modulator model
// ===========================================================================

`timescale 1ns/1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic [4:0] trim = 5'd16;
    real        vin = 0.2;
    logic       d;
    int         checks = 0;
    int         failures = 0;

    modulator_model dut (.clk(clk), .rst(rst), .trim(trim), .vin(vin), .d(d));

    always #250 clk = ~clk;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("reset_tb: FAIL at %0t: %s (d %b, x1 %g, x2 %g)", $time, what, d, dut.x1, dut.x2);
        end
    endtask

    // -----------------------------------------------------------------------
    // Held in reset
    // -----------------------------------------------------------------------
    always @(clk)
        if (rst) begin
            #1;
            check(d === 1'b0, "D low in reset");
            check(dut.x1 == 0.0 && dut.x2 == 0.0, "states zero in reset");
        end

    initial begin
        realtime fall;

        // release at a falling edge
        repeat (8) @(negedge clk);
        rst = 1'b0;

        @(posedge clk); #0.5;
        check(dut.held === 1'b1, "internal reset held after the first rising edge");
        @(negedge clk); #3;
        check(d === 1'b0, "no decision before the internal release");
        @(posedge clk); #0.5;
        check(dut.held === 1'b0, "internal reset released after the second rising edge");
        check(d === 1'b0, "D low at the release");

        // decision 0: made as CLK falls, D moves 2 ns later
        @(negedge clk);
        fall = $realtime;
        #1.9;
        check(d === 1'b0, "D unchanged 1.9 ns after the falling edge");
        #0.2;
        check(d === 1'b1, "D high 2.1 ns after the falling edge for a positive input");
        check(dut.x1 != 0.0, "first integrator moved in the first charge transfer");
        @(posedge clk);
        check(d === 1'b1 && $realtime - fall == 250.0, "decision 0 read at the next rising edge");

        // asynchronous reset in the middle of ph1
        vin = 0.3;
        repeat (40) @(posedge clk);
        #100;
        check(dut.x1 != 0.0 && dut.x2 != 0.0, "states nonzero before the reset");
        rst = 1'b1;
        #0.001;
        check(dut.x1 == 0.0 && dut.x2 == 0.0, "states cleared at once");
        check(d === 1'b0, "D low at once");
        check(dut.held === 1'b1, "internal reset at once");
        repeat (4) @(posedge clk);

        $display("reset_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
