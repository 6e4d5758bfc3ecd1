// ===========================================================================
// settle_tb.sv  First integrator output after one transfer of the model
// ===========================================================================

`timescale 1ns/1ps

module settle_tb;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic [4:0] trim = 5'd16;
    real        vin = 0.0;
    logic       d;

    modulator_model dut (.clk(clk), .rst(rst), .trim(trim), .vin(vin), .d(d));

    always #250 clk = ~clk;

    // release at a falling edge, then decision 0 and its transfer
    initial begin
        void'($value$plusargs("vin=%f", vin));
        repeat (8) @(negedge clk);
        rst = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #1;
        $display("settle_tb x1 %.17e", dut.x1);
        $finish;
    end

endmodule
