`timescale 1ns / 1ps

// Lock detector: run lengths, clear, and the asynchronous clear on ref_lost with the reference stopped

module test_lock_detect;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic clear = 1'b0;
    logic ref_lost = 1'b0;
    logic win = 1'b0;
    logic lock;

    bit clock_running = 1'b1;
    int failures = 0;

    lock_detect dut (.clk(clk), .rst_n(rst_n), .clear(clear), .ref_lost(ref_lost), .win(win), .lock(lock));

    always begin
        #5 if (clock_running) clk = ~clk;
    end

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    // Hold win for a number of cycles, changing it away from the sampling edge
    task automatic hold_win(input logic level, input int cycles);
        @(negedge clk) win = level;
        repeat (cycles - 1) @(negedge clk);
    endtask

    // Cycles of win high until lock, from a cleared detector
    task automatic cycles_to_lock(output int cycles);
        cycles = 0;
        @(negedge clk) win = 1'b1;
        while (lock !== 1'b1 && cycles < 400) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    initial begin
        int cycles;

        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check("reset_unlocked", lock === 1'b0, $sformatf("lock = %b", lock));

        // 127 high cycles are not enough, 128 are, with two cycles of synchroniser
        hold_win(1'b1, 127);
        hold_win(1'b0, 8);
        check("short_run_no_lock", lock === 1'b0, $sformatf("lock = %b", lock));
        cycles_to_lock(cycles);
        check("lock_after_128", lock === 1'b1 && cycles >= 128 && cycles <= 131,
              $sformatf("lock after %0d cycles of win high", cycles));

        // 3 low cycles keep lock, 4 lose it
        hold_win(1'b0, 3);
        hold_win(1'b1, 8);
        check("three_low_keep", lock === 1'b1, $sformatf("lock = %b", lock));
        hold_win(1'b0, 4);
        hold_win(1'b1, 3);
        check("four_low_lose", lock === 1'b0, $sformatf("lock = %b", lock));

        // Clear holds the count at zero
        hold_win(1'b1, 300);
        @(negedge clk) clear = 1'b1;
        repeat (3) @(negedge clk);
        check("clear_drops_lock", lock === 1'b0, $sformatf("lock = %b", lock));
        repeat (200) @(negedge clk);
        check("clear_holds", lock === 1'b0, $sformatf("lock = %b", lock));
        clear = 1'b0;
        cycles_to_lock(cycles);
        check("lock_after_clear", lock === 1'b1 && cycles >= 126 && cycles <= 131,
              $sformatf("lock after %0d cycles", cycles));

        // ref_lost with the clock stopped: lock falls at once
        @(negedge clk) clock_running = 1'b0;
        #30 ref_lost = 1'b1;
        #1 check("ref_lost_without_clock", lock === 1'b0, $sformatf("lock = %b 1 ns after ref_lost", lock));

        // Release: ref_lost falls, the clock returns, and the count starts again from zero
        #100 ref_lost = 1'b0;
        #20 clock_running = 1'b1;
        win = 1'b1;
        repeat (100) @(negedge clk);
        check("release_counts_again", lock === 1'b0, $sformatf("lock = %b 100 cycles after the release", lock));
        repeat (40) @(negedge clk);
        check("release_then_lock", lock === 1'b1, $sformatf("lock = %b 140 cycles after the release", lock));

        if (failures != 0) begin
            $display("FAIL test_lock_detect: %0d failures", failures);
            $fatal(1);
        end
        $display("PASS test_lock_detect");
        $finish;
    end

endmodule
