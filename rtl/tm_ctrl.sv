// Test-mode controller

`timescale 1ns / 1ps

module tm_ctrl (
    input  logic tm_clk,
    input  logic tm_din,
    input  logic tm_latch,
    input  logic rst_n,
    output logic pd,
    output logic bias_en
);

    localparam logic [5:0] KEY = 6'b101100;
    localparam logic [1:0] CODE_IDDQ = 2'b01;
    localparam logic [1:0] CODE_BIAS = 2'b10;

    logic [6:0] shift;
    logic [7:0] frame;
    logic       key_ok;

    // The frame is taken after this edge's shift, with the key's MSB sent
    // first, so the edge that has tm_latch high also clocks in code[0].
    // Seven flip-flops hold the older bits and tm_din supplies the eighth.
    assign frame  = {shift, tm_din};
    assign key_ok = frame[7:2] == KEY;

    // Shift serial data
    always_ff @(posedge tm_clk or negedge rst_n) begin
        if (!rst_n)
            shift <= '0;
        else
            shift <= frame[6:0];
    end

    // Load mode on latch
    always_ff @(posedge tm_clk or negedge rst_n) begin
        if (!rst_n) begin
            pd      <= 1'b0;
            bias_en <= 1'b0;
        end else if (tm_latch) begin
            pd      <= key_ok && frame[1:0] == CODE_IDDQ;
            bias_en <= key_ok && frame[1:0] == CODE_BIAS;
        end
    end

endmodule
