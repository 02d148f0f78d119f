`timescale 1ns / 1fs

// Frequency counter: counts at known ratios, time-out, and restarts that abandon a window or its handshake

module test_counter;

    localparam real REF_PERIOD = 10.0;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        restart = 1'b0;
    logic        start = 1'b0;
    logic        long_window = 1'b0;
    logic        done, timed_out;
    logic [11:0] count;

    real div_period = REF_PERIOD;
    bit  div_running = 1'b1;
    localparam int WINDOW_WAIT = 2;

    int  failures = 0;
    int  done_pulses = 0;

    counter dut (
        .ref_clk(ref_clk), .ref_rst_n(rst_n), .div_clk(div_clk), .div_rst_n(rst_n),
        .restart(restart), .start(start), .long_window(long_window),
        .done(done), .timed_out(timed_out), .count(count)
    );

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    initial begin
        #1.7;
        forever begin
            if (div_running) begin
                div_clk = 1'b1;
                #(div_period / 2.0) div_clk = 1'b0;
                #(div_period / 2.0);
            end else begin
                #1.0;
            end
        end
    end

    always @(posedge ref_clk)
        if (done === 1'b1)
            done_pulses++;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    task automatic pulse_start();
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
    endtask

    task automatic pulse_restart();
        @(negedge ref_clk) restart = 1'b1;
        @(negedge ref_clk) restart = 1'b0;
    endtask

    // One window, returning the count, whether it timed out and the cycles from start to done
    task automatic measure(input bit long, output int value, output bit expired, output int cycles);
        long_window = long;
        pulse_start();
        cycles = 1;
        while (done !== 1'b1 && cycles < 4000) begin
            @(posedge ref_clk) #0.1;
            cycles++;
        end
        value = int'(count);
        expired = timed_out;
    endtask

    initial begin
        int  value, cycles;
        bit  expired;
        real ratios[5];
        int  pulses_before;

        ratios = '{1.0, 1.1, 0.9, 1.0037, 0.9961};
        #2.0 rst_n = 1'b0;
        #20.0 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // Counts at known ratios, short then long and long then short
        foreach (ratios[index]) begin
            div_period = REF_PERIOD / ratios[index];
            for (int order = 0; order < 2; order++) begin
                bit long;
                long = (order == index % 2);
                measure(long, value, expired, cycles);
                check($sformatf("count_%0.4f_%0d", ratios[index], long ? 512 : 256),
                      !expired && $abs(real'(value) - (long ? 512.0 : 256.0) * ratios[index]) <= 1.0,
                      $sformatf("count %0d, expected %0.1f, done after %0d cycles", value,
                                (long ? 512.0 : 256.0) * ratios[index], cycles));
            end
        end
        div_period = REF_PERIOD;

        // No divider clock: the time-out ends the wait 1024 cycles after the window
        div_running = 1'b0;
        measure(1'b0, value, expired, cycles);
        check("no_divider_times_out", expired && cycles >= 256 + 1024 && cycles <= 256 + 1024 + 4,
              $sformatf("timed_out %b after %0d cycles", expired, cycles));
        div_running = 1'b1;
        repeat (10) @(posedge ref_clk);

        // A restart in the middle of a window, then a fresh window
        long_window = 1'b0;
        pulse_start();
        repeat (100) @(posedge ref_clk);
        pulse_restart();
        pulses_before = done_pulses;
        repeat (1400) @(posedge ref_clk);
        check("restart_abandons_window", done_pulses == pulses_before,
              $sformatf("%0d done pulses after the restart", done_pulses - pulses_before));
        measure(1'b0, value, expired, cycles);
        check("window_after_restart", !expired && value >= 255 && value <= 257,
              $sformatf("count %0d", value));

        // A restart at every phase of the count's return drops that count, and the next is right
        for (int delay = 0; delay < 10; delay++) begin
            long_window = 1'b0;
            pulse_start();
            wait (dut.state == WINDOW_WAIT);
            repeat (delay) @(posedge ref_clk);
            pulse_restart();
            // A count taken on the restart's own edge was complete before it
            pulses_before = done_pulses;
            repeat (40) @(posedge ref_clk);
            check($sformatf("restart_in_handshake_%0d", delay), done_pulses == pulses_before,
                  $sformatf("%0d done pulses after the restart", done_pulses - pulses_before));
            div_period = REF_PERIOD * 256.0 / 250.0;
            measure(1'b0, value, expired, cycles);
            check($sformatf("count_after_handshake_%0d", delay), !expired && value >= 249 && value <= 251,
                  $sformatf("count %0d", value));
            div_period = REF_PERIOD;
        end

        // Ordinary window once more
        measure(1'b0, value, expired, cycles);
        check("present_again", !expired && value >= 255 && value <= 257, $sformatf("count %0d", value));

        if (failures != 0) begin
            $display("FAIL test_counter: %0d failures", failures);
            $fatal(1);
        end
        $display("PASS test_counter");
        $finish;
    end

endmodule
