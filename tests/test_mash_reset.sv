`timescale 1ns / 1ps

// MASH reset test, fails on any unknown output

module test_mash_reset;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  int_word = 5'd25;
    logic [15:0] frac_word = 16'd39322;
    logic [3:0]  p;

    int failures = 0;
    int unknown_cycles = 0;

    mash dut (.clk(clk), .rst_n(rst_n), .int_word(int_word), .frac_word(frac_word), .p(p));

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    task automatic watch(input int cycles);
        repeat (cycles) begin
            #5 clk = 1'b1;
            #1 if ($isunknown(p)) unknown_cycles++;
            #4 clk = 1'b0;
            if ($isunknown(p)) unknown_cycles++;
        end
    endtask

    initial begin
        // Power-up state is unknown until the first reset
        #3 check("unknown_at_power_up", $isunknown(p), $sformatf("p = %b", p));

        // Reset acts without a clock
        rst_n = 1'b0;
        #1 check("reset_without_clock", !$isunknown(p), $sformatf("p = %b", p));

        // Clock during reset, then run
        unknown_cycles = 0;
        watch(8);
        rst_n = 1'b1;
        watch(4096);
        check("run_after_reset", unknown_cycles == 0, $sformatf("%0d unknown samples", unknown_cycles));

        // Reset in the middle of a clock high phase, then every valid integer word
        #5 clk = 1'b1;
        #2 rst_n = 1'b0;
        #1 check("reset_mid_cycle", !$isunknown(p), $sformatf("p = %b", p));
        #2 clk = 1'b0;
        unknown_cycles = 0;
        for (int word = 24; word <= 27; word++) begin
            rst_n = 1'b0;
            int_word = 5'(word);
            frac_word = 16'(word * 9973);
            watch(2);
            rst_n = 1'b1;
            watch(1024);
        end
        check("words_after_reset", unknown_cycles == 0, $sformatf("%0d unknown samples", unknown_cycles));

        if (failures != 0) begin
            $display("FAIL test_mash_reset: %0d failures", failures);
            $fatal(1);
        end
        $display("PASS test_mash_reset");
        $finish;
    end

endmodule
