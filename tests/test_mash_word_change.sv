`timescale 1ns / 1ps

// A word of zero after a non-zero word gives a constant modulus

module test_mash_word_change;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  int_word = 5'd25;
    logic [15:0] frac_word = 16'd39322;
    logic [3:0]  p;

    int failures = 0;
    int moved;

    mash dut (.clk(clk), .rst_n(rst_n), .int_word(int_word), .frac_word(frac_word), .p(p));

    task automatic cycle();
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    task automatic settle_and_count(input logic [3:0] expected, output int wrong);
        wrong = 0;
        repeat (8) cycle();
        repeat (1000) begin
            cycle();
            if (p !== expected) wrong++;
        end
    endtask

    initial begin
        #7 rst_n = 1'b1;
        repeat (1237) cycle();

        // Integer word after a fractional one
        frac_word = 16'd0;
        settle_and_count(4'd9, moved);
        if (moved != 0) begin
            $display("FAIL zero_after_fraction p left 9 in %0d of 1000 cycles", moved);
            failures++;
        end else begin
            $display("PASS zero_after_fraction p = 9 for 1000 cycles");
        end

        // And back, then to another integer
        frac_word = 16'd1024;
        repeat (517) cycle();
        int_word = 5'd26;
        frac_word = 16'd0;
        settle_and_count(4'd10, moved);
        if (moved != 0) begin
            $display("FAIL zero_after_small_fraction p left 10 in %0d of 1000 cycles", moved);
            failures++;
        end else begin
            $display("PASS zero_after_small_fraction p = 10 for 1000 cycles");
        end

        if (failures != 0) $fatal(1, "test_mash_word_change: %0d failures", failures);
        $finish;
    end

endmodule
