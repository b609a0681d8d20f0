// Test-mode controller testbench

`timescale 1ns / 1ps

module tm_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam real SETTLE = 10.0;
    localparam logic [5:0] KEY = 6'b101100;
    localparam int RANDOM_EDGES = 4000;

    logic tm_clk = 1'b0;
    logic tm_din = 1'b0;
    logic tm_latch = 1'b0;
    logic rst_n = 1'b1;
    logic pd;
    logic bias_en;

    int failures = 0;
    int checks = 0;
    int seed = 20240601;

    // Reference state: every bit since reset, newest last
    bit history[$];
    logic expected_pd = 1'b0;
    logic expected_bias_en = 1'b0;

    tm_ctrl dut (
        .tm_clk(tm_clk),
        .tm_din(tm_din),
        .tm_latch(tm_latch),
        .rst_n(rst_n),
        .pd(pd),
        .bias_en(bias_en)
    );

    function automatic logic [7:0] last_eight();
        logic [7:0] frame = '0;
        for (int i = 0; i < 8 && i < history.size(); i++)
            frame[i] = history[history.size() - 1 - i];
        return frame;
    endfunction

    function automatic string mode_name(logic pd_value, logic bias_value);
        if (pd_value === 1'b1 && bias_value === 1'b0) return "iddq";
        if (pd_value === 1'b0 && bias_value === 1'b1) return "bias";
        if (pd_value === 1'b0 && bias_value === 1'b0) return "normal";
        return $sformatf("pd=%b bias_en=%b", pd_value, bias_value);
    endfunction

    // Compare outputs with the reference
    task automatic check(string label);
        checks++;
        if (pd !== expected_pd || bias_en !== expected_bias_en) begin
            failures++;
            $display("FAIL %-28s at %0t ns: %s, expected %s", label, $time,
                     mode_name(pd, bias_en), mode_name(expected_pd, expected_bias_en));
        end
    endtask

    // Check one named mode as well as the reference
    task automatic expect_mode(string label, string mode);
        checks++;
        if (mode_name(pd, bias_en) != mode) begin
            failures++;
            $display("FAIL %-28s at %0t ns: %s, expected %s", label, $time,
                     mode_name(pd, bias_en), mode);
        end
        check(label);
    endtask

    // Clock one bit in with the data set half a period before the edge
    task automatic clock_bit(bit data, bit latch, string label);
        logic [7:0] frame;
        tm_din = data;
        tm_latch = latch;
        #(PERIOD / 2);
        tm_clk = 1'b1;
        if (rst_n)
            history.push_back(data);
        if (rst_n && latch) begin
            frame = last_eight();
            expected_pd = frame[7:2] == KEY && frame[1:0] == 2'b01;
            expected_bias_en = frame[7:2] == KEY && frame[1:0] == 2'b10;
        end
        #(SETTLE);
        check(label);
        #(PERIOD / 2 - SETTLE);
        tm_clk = 1'b0;
    endtask

    // Shift a frame MSB first, latching on its last bit
    task automatic send_frame(logic [7:0] frame, string label, bit latch = 1'b1);
        for (int i = 7; i >= 0; i--)
            clock_bit(frame[i], latch && i == 0, label);
    endtask

    // Shift only the low bits of a frame
    task automatic send_bits(logic [7:0] bits, int count, bit latch_last, string label);
        for (int i = count - 1; i >= 0; i--)
            clock_bit(bits[i], latch_last && i == 0, label);
    endtask

    // Pulse reset between clock edges
    task automatic pulse_reset(string label);
        #(PERIOD / 4);
        rst_n = 1'b0;
        history.delete();
        expected_pd = 1'b0;
        expected_bias_en = 1'b0;
        #(SETTLE);
        check({label, " (asserted)"});
        #(PERIOD / 4 - SETTLE);
        rst_n = 1'b1;
        #(PERIOD / 4);
        check({label, " (released)"});
    endtask

    initial begin
        logic [7:0] frame;
        bit data;
        bit latch;

        $display("tm_ctrl_tb: reset");
        rst_n = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        #(PERIOD);
        expect_mode("after reset", "normal");

        $display("tm_ctrl_tb: every code with the right key");
        send_frame({KEY, 2'b01}, "code 01");
        expect_mode("code 01", "iddq");
        send_frame({KEY, 2'b10}, "code 10");
        expect_mode("code 10", "bias");
        send_frame({KEY, 2'b11}, "code 11");
        expect_mode("code 11", "normal");
        send_frame({KEY, 2'b01}, "code 01 again");
        send_frame({KEY, 2'b00}, "code 00");
        expect_mode("code 00", "normal");

        $display("tm_ctrl_tb: mode holds while bits shift without tm_latch");
        send_frame({KEY, 2'b10}, "bias before shifting");
        send_frame({KEY, 2'b01}, "shift without latch", 1'b0);
        send_frame(8'b0101_0011, "shift without latch", 1'b0);
        expect_mode("held through 16 bits", "bias");

        $display("tm_ctrl_tb: wrong keys");
        for (int position = 0; position < 6; position++) begin
            for (int code = 1; code <= 2; code++) begin
                send_frame({KEY, code[1:0]}, "valid frame before bad key");
                frame = {KEY ^ (6'b1 << position), code[1:0]};
                send_frame(frame, $sformatf("key bit %0d flipped, code %0d", position, code));
                expect_mode($sformatf("key bit %0d flipped", position), "normal");
            end
        end
        send_frame(8'hff, "all ones");
        send_frame(8'h00, "all zeros");
        expect_mode("all zeros", "normal");

        $display("tm_ctrl_tb: partial frames");
        for (int count = 1; count < 8; count++) begin
            pulse_reset($sformatf("reset before %0d bits", count));
            send_bits({KEY, 2'b01}, count, 1'b1, $sformatf("%0d bits of iddq frame", count));
            expect_mode($sformatf("%0d bits after reset", count), "normal");
        end
        send_frame({KEY, 2'b01}, "iddq before short frame");
        send_bits({KEY, 2'b10}, 4, 1'b1, "4 bits after full frame");
        expect_mode("4 bits after full frame", "normal");
        send_bits({4'b0000, KEY[5:2]}, 4, 1'b0, "first half of bias frame");
        send_bits({KEY[1:0], 2'b10}, 4, 1'b1, "second half of bias frame");
        expect_mode("frame in two halves", "bias");

        $display("tm_ctrl_tb: reset during a frame");
        send_frame({KEY, 2'b01}, "iddq before reset");
        send_bits({KEY, 2'b10}, 5, 1'b0, "first bits before reset");
        pulse_reset("reset during frame");
        expect_mode("reset clears iddq", "normal");
        send_bits({KEY, 2'b10}, 3, 1'b1, "rest of frame after reset");
        expect_mode("rest of frame after reset", "normal");
        send_frame({KEY, 2'b10}, "full frame after reset");
        expect_mode("full frame after reset", "bias");
        #(PERIOD / 4);
        rst_n = 1'b0;
        history.delete();
        expected_pd = 1'b0;
        expected_bias_en = 1'b0;
        tm_clk = 1'b1;
        #(SETTLE);
        expect_mode("reset with clock high", "normal");
        #(PERIOD / 2 - SETTLE);
        tm_clk = 1'b0;
        send_bits({KEY, 2'b01}, 3, 1'b1, "edges while reset held");
        expect_mode("edges while reset held", "normal");
        rst_n = 1'b1;
        tm_clk = 1'b0;
        #(PERIOD / 2);

        $display("tm_ctrl_tb: latch without a full frame");
        pulse_reset("reset before lone latch");
        clock_bit(1'b1, 1'b1, "latch on first edge");
        expect_mode("latch on first edge", "normal");
        send_bits({KEY, 2'b01}, 8, 1'b0, "frame without latch");
        clock_bit(1'b0, 1'b1, "latch one bit late");
        expect_mode("latch one bit late", "normal");
        frame = {KEY, 2'b10};
        for (int i = 7; i >= 0; i--)
            clock_bit(frame[i], 1'b1, "latch held through frame");
        expect_mode("latch held through frame", "bias");

        $display("tm_ctrl_tb: %0d random edges", RANDOM_EDGES);
        void'($urandom(seed));
        for (int edge_count = 0; edge_count < RANDOM_EDGES; edge_count++) begin
            if ($urandom_range(0, 15) == 0) begin
                frame = {KEY, 2'($urandom_range(0, 3))};
                send_frame(frame, "random valid frame");
            end else if ($urandom_range(0, 63) == 0) begin
                pulse_reset("random reset");
            end else begin
                data = 1'($urandom_range(0, 1));
                latch = $urandom_range(0, 7) == 0;
                clock_bit(data, latch, "random edge");
            end
        end

        $display("tm_ctrl_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
