`timescale 1ns / 1fs

// Watchdog against a divider edge that wanders around the reference edge, a stopped reference and its return

module test_watchdog;

    localparam real REF_PERIOD = 10.0;
    localparam logic [4:0]  INT_WORD = 5'd25;
    localparam logic [15:0] FRAC_WORD = 16'd1024;
    localparam int RUN_CYCLES = 2000;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] p;
    logic       ref_lost;

    bit  ref_running = 1'b0;
    bit  div_running = 1'b0;
    real run_start = 0.0;
    real phase_offset = 0.0;
    real t_vco;
    real last_ref_edge = 0.0;
    real side_sum = 0.0;
    int  div_edges = 0;
    int  ref_edges = 0;
    int  side_changes = 0;
    int  failures = 0;

    mash modulator (.clk(div_clk), .rst_n(rst_n), .int_word(INT_WORD), .frac_word(FRAC_WORD), .p(p));

    watchdog dut (
        .ref_clk(ref_clk), .ref_rst_n(rst_n), .div_clk(div_clk), .div_rst_n(rst_n),
        .ref_lost(ref_lost)
    );

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    // Reference
    always begin
        wait (ref_running);
        if (run_start > $realtime)
            #(run_start - $realtime);
        while (ref_running) begin
            ref_clk = 1'b1;
            last_ref_edge = $realtime;
            ref_edges++;
            #(REF_PERIOD / 2.0) ref_clk = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    // Divider at exactly the MASH's mean
    // Each period is 16 + p oscillator periods, so with a zero offset the first edge falls on a
    // reference edge and later ones fall on either side of it as the MASH moves.
    always begin
        real next_edge;
        real lag, last_lag;
        wait (div_running);
        next_edge = run_start + phase_offset;
        last_lag = 0.0;
        while (div_running) begin
            #(next_edge - $realtime) div_clk = 1'b1;
            div_edges++;
            lag = next_edge - run_start - REF_PERIOD * $floor((next_edge - run_start) / REF_PERIOD + 0.5);
            if ((lag < 0.0) != (last_lag < 0.0))
                side_changes++;
            last_lag = lag;
            next_edge = next_edge + t_vco * real'(16 + int'(p));
            #(t_vco * 8.0) div_clk = 1'b0;
        end
    end

    task automatic start_run(input real offset);
        div_running = 1'b0;
        ref_running = 1'b0;
        #(4.0 * REF_PERIOD);
        rst_n = 1'b0;
        #1.0 rst_n = 1'b1;
        phase_offset = offset;
        #(REF_PERIOD - 1.0);
        run_start = $realtime + 2.0;
        ref_running = 1'b1;
        div_running = 1'b1;
    endtask

    // Reference present at every offset
    task automatic present_runs(output int false_alarms, output int runs, output int changes);
        false_alarms = 0;
        runs = 0;
        changes = 0;
        for (int step = -10; step <= 50; step++) begin
            start_run(0.02 * real'(step));
            side_changes = 0;
            repeat (RUN_CYCLES) begin
                @(posedge ref_clk);
                if (ref_lost === 1'b1 || $isunknown(ref_lost)) begin
                    $display("     ref_lost at %0.3f ns with offset %0.2f ns", $realtime - run_start, phase_offset);
                    false_alarms++;
                    break;
                end
            end
            changes += side_changes;
            runs++;
        end
    endtask

    initial begin
        int false_alarms, runs, changes;
        int edges_at_stop, edges_to_lost, edges_after_return;
        real stop_time;

        t_vco = REF_PERIOD / (25.0 + real'(FRAC_WORD) / 65536.0);

        // V1: coincident clocks at a word 1/64 from an integer
        present_runs(false_alarms, runs, changes);
        check("present_no_ref_lost", false_alarms == 0,
              $sformatf("%0d of %0d offsets from -0.2 to 1.0 ns raised ref_lost", false_alarms, runs));
        check("edges_cross_sides", changes > 10 * runs,
              $sformatf("%0d side changes of the divider edge over %0d runs", changes, runs));

        // Stopped reference
        start_run(0.0);
        repeat (RUN_CYCLES) @(posedge ref_clk);
        @(negedge ref_clk);
        ref_running = 1'b0;
        stop_time = last_ref_edge;
        edges_at_stop = div_edges;
        for (int wait_cycles = 0; wait_cycles < 40 && ref_lost !== 1'b1; wait_cycles++)
            @(posedge div_clk);
        #0.1;
        edges_to_lost = div_edges - edges_at_stop;
        check("stop_raises_ref_lost", ref_lost === 1'b1 && edges_to_lost <= 16,
              $sformatf("ref_lost = %b after %0d divider edges from the last reference edge at %0.1f ns",
                        ref_lost, edges_to_lost, stop_time));
        check("stop_not_early", edges_to_lost >= 8,
              $sformatf("ref_lost rose %0d divider edges after the last reference edge", edges_to_lost));

        // Held while the reference stays away
        repeat (200) @(posedge div_clk);
        check("held_while_stopped", ref_lost === 1'b1, $sformatf("ref_lost = %b", ref_lost));

        // Return: cleared after 16 reference edges, not before
        ref_edges = 0;
        ref_running = 1'b1;
        while (ref_lost === 1'b1 && ref_edges < 40)
            @(posedge div_clk);
        edges_after_return = ref_edges;
        check("return_clears_ref_lost", ref_lost === 1'b0 && edges_after_return >= 16 && edges_after_return <= 20,
              $sformatf("ref_lost = %b after %0d reference edges", ref_lost, edges_after_return));

        // Reference back for good
        repeat (RUN_CYCLES) @(posedge ref_clk);
        check("stays_clear", ref_lost === 1'b0, $sformatf("ref_lost = %b", ref_lost));

        if (failures != 0) begin
            $display("FAIL test_watchdog: %0d failures", failures);
            $fatal(1);
        end
        $display("PASS test_watchdog");
        $finish;
    end

endmodule
