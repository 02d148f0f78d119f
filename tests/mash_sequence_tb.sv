`timescale 1ns / 1ps

// Prints the modulus of each divider cycle from the RTL modulator.
module mash_sequence_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0] p;
    int cycles;
    int int_word;
    int frac_word;

    mash dut (.clk(clk), .rst_n(rst_n), .int_word(int_word[4:0]), .frac_word(frac_word[15:0]), .p(p));

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("int=%d", int_word)
                || !$value$plusargs("frac=%d", frac_word)) begin
            $display("usage: +cycles=N +int=N +frac=N");
            $fatal(1);
        end
        #12 rst_n = 1'b1;
        repeat (cycles) begin
            @(posedge clk);
            #1 $display("modulus %0d", 16 + p);
        end
        $finish;
    end

endmodule
