// Test-mode controller reset test

`timescale 1ns / 1ps

module tm_ctrl_reset_tb;

    localparam real PERIOD = 100.0;
    localparam real SETTLE = 10.0;

    logic tm_clk;
    logic tm_din;
    logic tm_latch;
    logic rst_n;
    logic pd;
    logic bias_en;

    int unknown_outputs = 0;
    int samples = 0;

    tm_ctrl dut (
        .tm_clk(tm_clk),
        .tm_din(tm_din),
        .tm_latch(tm_latch),
        .rst_n(rst_n),
        .pd(pd),
        .bias_en(bias_en)
    );

    // Count outputs that are X or Z
    task automatic sample(string label);
        samples++;
        if ($isunknown(pd)) begin
            unknown_outputs++;
            $display("UNKNOWN pd = %b %s at %0t ns", pd, label, $time);
        end
        if ($isunknown(bias_en)) begin
            unknown_outputs++;
            $display("UNKNOWN bias_en = %b %s at %0t ns", bias_en, label, $time);
        end
    endtask

    // Drive pins from time zero
    // rst_n is set here rather than by a declaration initializer, because an
    // initializer makes no falling edge and the flip-flops would stay unknown.
    initial begin
        rst_n = 1'b0;
        tm_clk = 1'b0;
        tm_din = 1'bx;
        tm_latch = 1'bx;
    end

    initial begin
        $display("tm_ctrl_reset_tb: rst_n low from time zero, no clock");
        #(SETTLE);
        sample("with rst_n low, no clock");
        #(PERIOD);
        sample("with rst_n low, no clock");

        $display("tm_ctrl_reset_tb: clock and unknown data while rst_n is low");
        for (int i = 0; i < 4; i++) begin
            #(PERIOD / 2) tm_clk = 1'b1;
            #(SETTLE) sample("after an edge in reset");
            #(PERIOD / 2 - SETTLE) tm_clk = 1'b0;
        end
        tm_din = 1'b1;
        tm_latch = 1'b1;
        for (int i = 0; i < 4; i++) begin
            #(PERIOD / 2) tm_clk = 1'b1;
            #(SETTLE) sample("after a latch edge in reset");
            #(PERIOD / 2 - SETTLE) tm_clk = 1'b0;
        end

        $display("tm_ctrl_reset_tb: release with the pins at rest");
        tm_din = 1'b0;
        tm_latch = 1'b0;
        #(PERIOD / 2) rst_n = 1'b1;
        #(SETTLE) sample("after release");
        for (int i = 0; i < 4; i++) begin
            #(PERIOD / 2) tm_clk = 1'b1;
            #(SETTLE) sample("after an edge out of reset");
            #(PERIOD / 2 - SETTLE) tm_clk = 1'b0;
        end

        $display("tm_ctrl_reset_tb: %0d samples of two outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
