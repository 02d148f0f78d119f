`timescale 1ns / 1fs

// Sequencer, counter, lock detector and watchdog together in coil_logic, around a behavioural oscillator

module test_coil_logic;

    logic        rst_n = 1'b1;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_addr = 2'd0;
    logic [15:0] reg_data = 16'd0;
    logic        ref_clk, div_clk, win;
    logic [3:0]  p, band;
    logic        preset, pfd_en, pfd_ped_en, ped_en, gate_en, lock, ref_lost, cal_fail;

    // Codes of the sequencer's and the counter's states
    localparam int PRESET = 2;
    localparam int SETTLE = 3;
    localparam int COUNT = 4;
    localparam int WINDOW_OPEN = 1;
    localparam int WINDOW_WAIT = 2;

    int failures = 0;
    int counts_taken = 0;
    int count_mismatches = 0;

    coil_logic dut (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_data(reg_data), .win(win),
        .p(p), .band(band), .preset(preset), .pfd_en(pfd_en), .pfd_ped_en(pfd_ped_en), .ped_en(ped_en),
        .gate_en(gate_en), .lock(lock), .ref_lost(ref_lost), .cal_fail(cal_fail)
    );

    logic_plant_tb plant (
        .p(p), .band(band), .preset(preset), .pfd_en(pfd_en),
        .ref_clk(ref_clk), .div_clk(div_clk), .win(win)
    );

    // Every count the sequencer takes must match the oscillator it was taken on
    always @(posedge ref_clk) begin
        if (dut.sequence_control.state == COUNT && dut.count_done === 1'b1 && dut.count_timed_out === 1'b0) begin
            real expected;
            expected = (dut.count_long ? 512.0 : 256.0) * (1.0 + plant.band_error());
            counts_taken++;
            if (real'(dut.count) > expected + 2.0 || real'(dut.count) < expected - 2.0) begin
                count_mismatches++;
                $display("     count %0d where %0.1f was expected, band %0d", dut.count, expected, band);
            end
        end
    end

    // pfd_ped_en is ped_en or not lock, one reference cycle late
    int pedestal_checks = 0;
    int pedestal_mismatches = 0;

    always @(posedge ref_clk) begin
        logic expected;
        if (dut.ref_rst_n === 1'b1 && rst_n === 1'b1) begin
            expected = ped_en || !lock;
            #0.5;
            if (rst_n === 1'b1) begin
                pedestal_checks++;
                if (pfd_ped_en !== expected) begin
                    pedestal_mismatches++;
                    if (pedestal_mismatches <= 5)
                        $display("     pfd_ped_en %b where %b was expected at %0.1f ns", pfd_ped_en, expected,
                                 $realtime);
                end
            end
        end
    end

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    task automatic write_register(input logic [1:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_data = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic cold_start(input real offset);
        plant.offset = offset;
        plant.ref_running = 1'b1;
        plant.div_running = 1'b1;
        plant.win_broken = 1'b0;
        plant.n_target = 25.0 + 39322.0 / 65536.0;
        #20.0 rst_n = 1'b0;
        #50.0 rst_n = 1'b1;
    endtask

    // Wait for gate_en or cal_fail, returning the time from the call in microseconds
    task automatic settle(input real limit_us, output real elapsed_us);
        real start;
        start = $realtime;
        while (!(gate_en === 1'b1 || cal_fail === 1'b1) && $realtime - start < limit_us * 1000.0)
            #10.0;
        elapsed_us = ($realtime - start) / 1000.0;
    endtask

    function automatic string flags();
        return $sformatf("band %0d preset %b pfd_en %b pfd_ped_en %b lock %b gate_en %b ref_lost %b cal_fail %b",
                         band, preset, pfd_en, pfd_ped_en, lock, gate_en, ref_lost, cal_fail);
    endfunction

    // Cold start and search over oscillator offsets
    // The search and verify leave the band within the verify's 4 counts (0.8 %) of the target.
    task automatic search_cases();
        real offset, elapsed, residual;
        bit  open_during_search;
        for (int index = -15; index <= 15; index++) begin
            offset = 0.005 * real'(index) + 0.0013;
            cold_start(offset);
            open_during_search = 1'b1;
            fork
                settle(60.0, elapsed);
                while (gate_en !== 1'b1 && cal_fail !== 1'b1) begin
                    @(posedge ref_clk);
                    if ((dut.sequence_control.state == SETTLE || dut.sequence_control.state == COUNT) && (preset !== 1'b1 || pfd_en !== 1'b0))
                        open_during_search = 1'b0;
                end
            join
            residual = plant.band_error();
            check($sformatf("search_%0.4f", offset),
                  gate_en === 1'b1 && lock === 1'b1 && cal_fail === 1'b0
                  && residual <= 0.008 && residual >= -0.008 && elapsed < 40.0,
                  $sformatf("%s, band error %0.2f %%, %0.1f us", flags(), 100.0 * residual, elapsed));
            check($sformatf("search_open_%0.4f", offset), open_during_search,
                  "preset high and pfd_en low through search and verify");
        end
    endtask

    // Calibration that must fail
    task automatic failing_cases();
        real elapsed;

        cold_start(-0.10);
        settle(60.0, elapsed);
        check("slow_10_percent", cal_fail === 1'b1 && preset === 1'b1 && pfd_en === 1'b0 && gate_en === 1'b0,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        cold_start(0.10);
        settle(60.0, elapsed);
        check("fast_10_percent", cal_fail === 1'b1 && preset === 1'b1 && pfd_en === 1'b0 && gate_en === 1'b0,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        cold_start(0.0);
        plant.div_running = 1'b0;
        settle(60.0, elapsed);
        check("no_divider_clock", cal_fail === 1'b1 && pfd_en === 1'b0 && gate_en === 1'b0,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        cold_start(0.0);
        #2000.0 write_register(2'd0, 16'd30);
        settle(60.0, elapsed);
        check("int_word_30", cal_fail === 1'b1 && preset === 1'b1 && pfd_en === 1'b0 && gate_en === 1'b0,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        // A valid word clears cal_fail and the loop locks without a reset
        write_register(2'd0, 16'd25);
        #100.0 check("write_clears_cal_fail", cal_fail === 1'b0, flags());
        plant.n_target = 25.0 + 39322.0 / 65536.0;
        settle(60.0, elapsed);
        check("relock_after_write", gate_en === 1'b1 && cal_fail === 1'b0,
              $sformatf("%s after %0.1f us", flags(), elapsed));
    endtask

    // Band override
    task automatic override_cases();
        real elapsed;
        bit  band_moved;

        // Writes wait for the reset release, two reference cycles
        cold_start(-0.02);
        #200.0 write_register(2'd2, 16'h001a);
        band_moved = 1'b0;
        fork
            settle(60.0, elapsed);
            while (gate_en !== 1'b1 && cal_fail !== 1'b1) begin
                @(posedge ref_clk);
                if (dut.sequence_control.state > PRESET && band != 4'd10)
                    band_moved = 1'b1;
            end
        join
        check("override_skips_search", band == 4'd10 && gate_en === 1'b1 && !band_moved && elapsed < 12.0,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        write_register(2'd2, 16'h0019);
        #100.0 settle(60.0, elapsed);
        check("override_band_9_fails_verify", band == 4'd9 && cal_fail === 1'b1 && pfd_en === 1'b0,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        write_register(2'd2, 16'h0000);
        #100.0 settle(60.0, elapsed);
        check("override_off_searches", band == 4'd10 && gate_en === 1'b1,
              $sformatf("%s after %0.1f us", flags(), elapsed));
    endtask

    // Verify more than 3 counts fast steps one band down
    // The band counted in the search always read 257 or less, so the oscillator is moved once
    // the verify starts, as a drift between the two counts would.
    task automatic step_case(input real drift, input bit should_lock);
        real elapsed;
        string name;
        cold_start(0.0);
        wait (dut.sequence_control.verifying === 1'b1);
        plant.offset = drift;
        settle(60.0, elapsed);
        name = $sformatf("verify_drift_%0.3f", drift);
        if (should_lock)
            check(name, gate_en === 1'b1 && cal_fail === 1'b0 && band == 4'd7
                  && dut.sequence_control.stepped === 1'b1,
                  $sformatf("%s, %0.1f us", flags(), elapsed));
        else
            check(name, cal_fail === 1'b1 && gate_en === 1'b0 && pfd_en === 1'b0 && band == 4'd7,
                  $sformatf("%s, %0.1f us", flags(), elapsed));
    endtask

    // Loss of lock in the locked state
    task automatic lock_loss_cases();
        real elapsed;

        cold_start(0.0);
        settle(60.0, elapsed);

        // Back within 256 cycles: no restart
        @(posedge ref_clk) plant.win_broken = 1'b1;
        repeat (8) @(posedge ref_clk);
        check("loss_closes_gate", lock === 1'b0 && gate_en === 1'b0 && pfd_en === 1'b1, flags());
        plant.win_broken = 1'b0;
        repeat (140) @(posedge ref_clk);
        check("loss_returns", gate_en === 1'b1 && dut.sequence_control.retried === 1'b0, flags());

        // Not back: restart from preset, then lock again
        plant.win_broken = 1'b1;
        repeat (300) @(posedge ref_clk);
        check("loss_restarts", preset === 1'b1 && pfd_en === 1'b0 && gate_en === 1'b0 && cal_fail === 1'b0,
              flags());
        plant.win_broken = 1'b0;
        settle(60.0, elapsed);
        check("restart_relocks", gate_en === 1'b1 && cal_fail === 1'b0,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        // A restart that does not lock raises cal_fail
        plant.win_broken = 1'b1;
        repeat (10) @(posedge ref_clk);
        settle(100.0, elapsed);
        check("failed_restart", cal_fail === 1'b1 && pfd_en === 1'b0 && gate_en === 1'b0,
              $sformatf("%s after %0.1f us", flags(), elapsed));
        plant.win_broken = 1'b0;

        // Lock that never comes after the first close
        cold_start(0.0);
        plant.win_broken = 1'b1;
        settle(100.0, elapsed);
        check("no_lock_after_close", cal_fail === 1'b1 && gate_en === 1'b0 && elapsed > 40.0,
              $sformatf("%s after %0.1f us", flags(), elapsed));
        plant.win_broken = 1'b0;
    endtask

    // Register writes while locked
    task automatic write_cases();
        real elapsed;

        cold_start(0.0);
        settle(60.0, elapsed);
        write_register(2'd3, 16'h0001);
        repeat (4) @(posedge ref_clk);
        check("lane_disable", gate_en === 1'b0 && lock === 1'b1 && pfd_en === 1'b1 && ped_en === 1'b1, flags());
        write_register(2'd3, 16'h0002);
        repeat (4) @(posedge ref_clk);
        check("lane_enable_conventional", gate_en === 1'b1 && ped_en === 1'b0 && pfd_en === 1'b1
              && pfd_ped_en === 1'b0, flags());
        write_register(2'd3, 16'h0003);

        // A new fractional word opens the loop and locks again on the new target
        write_register(2'd1, 16'd26214);
        plant.n_target = 25.0 + 26214.0 / 65536.0;
        repeat (4) @(posedge ref_clk);
        check("write_restarts", gate_en === 1'b0 && preset === 1'b1 && pfd_en === 1'b0, flags());
        settle(60.0, elapsed);
        check("write_relocks", gate_en === 1'b1 && dut.registers.div_frac_word == 16'd26214,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        // The same restart in conventional mode acquires with the pedestal, and drops it at lock
        write_register(2'd3, 16'h0002);
        repeat (4) @(posedge ref_clk);
        check("conventional_locked", lock === 1'b1 && ped_en === 1'b0 && pfd_ped_en === 1'b0, flags());
        plant.n_target = 25.0 + 39322.0 / 65536.0;
        write_register(2'd1, 16'd39322);
        wait (preset === 1'b1);
        wait (preset === 1'b0);
        @(posedge ref_clk) #0.5;
        check("conventional_acquires_with_pedestal", pfd_en === 1'b1 && lock === 1'b0 && ped_en === 1'b0
              && pfd_ped_en === 1'b1, flags());
        settle(60.0, elapsed);
        repeat (2) @(posedge ref_clk);
        #0.5 check("conventional_relocks", gate_en === 1'b1 && ped_en === 1'b0 && pfd_ped_en === 1'b0,
                   $sformatf("%s after %0.1f us", flags(), elapsed));
        write_register(2'd3, 16'h0003);
        @(posedge ref_clk) #0.5;
        check("pedestal_while_locked", lock === 1'b1 && ped_en === 1'b1 && pfd_ped_en === 1'b1, flags());
    endtask

    // Reference stopped and back
    task automatic reference_cases();
        real elapsed;
        int  edges_at_stop, edges_to_clear;
        logic [3:0] band_before;
        bit  band_moved;

        cold_start(0.0);
        settle(60.0, elapsed);
        @(negedge ref_clk) plant.ref_running = 1'b0;
        edges_at_stop = plant.div_edges;
        band_before = band;
        edges_to_clear = -1;
        for (int edge_count = 0; edge_count < 40; edge_count++) begin
            @(posedge div_clk) #0.5;
            if (edges_to_clear < 0 && lock === 1'b0 && gate_en === 1'b0 && pfd_en === 1'b0 && ref_lost === 1'b1)
                edges_to_clear = plant.div_edges - edges_at_stop;
        end
        check("stop_clears_within_16", edges_to_clear > 0 && edges_to_clear <= 16,
              $sformatf("lock, gate_en and pfd_en low and ref_lost high %0d divider edges after the last reference edge",
                        edges_to_clear));

        band_moved = 1'b0;
        repeat (500) begin
            @(posedge div_clk);
            if (band !== band_before || pfd_en !== 1'b0 || gate_en !== 1'b0 || lock !== 1'b0)
                band_moved = 1'b1;
        end
        check("stopped_state_held", !band_moved && ref_lost === 1'b1, flags());

        // The return restarts from preset
        plant.ref_edges = 0;
        plant.ref_running = 1'b1;
        wait (ref_lost === 1'b0);
        check("return_clears_ref_lost", plant.ref_edges >= 16 && plant.ref_edges <= 20,
              $sformatf("after %0d reference edges", plant.ref_edges));
        settle(60.0, elapsed);
        check("return_relocks", gate_en === 1'b1 && cal_fail === 1'b0,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        // A loss during the search
        cold_start(0.0);
        wait (dut.sequence_control.decision == 2'd1);
        @(negedge ref_clk) plant.ref_running = 1'b0;
        #1000.0 plant.ref_running = 1'b1;
        settle(60.0, elapsed);
        check("loss_in_search_relocks", gate_en === 1'b1 && cal_fail === 1'b0 && band == 4'd8,
              $sformatf("%s after %0.1f us", flags(), elapsed));

        // The return clears cal_fail
        cold_start(-0.10);
        settle(60.0, elapsed);
        @(negedge ref_clk) plant.ref_running = 1'b0;
        #1000.0 plant.ref_running = 1'b1;
        wait (ref_lost === 1'b0);
        repeat (6) @(posedge ref_clk);
        check("return_clears_cal_fail", cal_fail === 1'b0 && preset === 1'b1, flags());
        settle(60.0, elapsed);
        check("return_fails_again", cal_fail === 1'b1, flags());
    endtask

    // Restarts that meet a count window or its handshake
    task automatic restart_cases();
        real elapsed;

        // Two writes inside the first decision's window, and two writes 3 us apart
        for (int spacing = 0; spacing < 2; spacing++) begin
            cold_start(0.0);
            wait (dut.frequency_counter.state == WINDOW_OPEN);
            repeat (50) @(posedge ref_clk);
            write_register(2'd0, 16'd25);
            if (spacing == 0)
                repeat (100) @(posedge ref_clk);
            else
                #3000.0;
            write_register(2'd0, 16'd25);
            settle(60.0, elapsed);
            check($sformatf("two_writes_%0s", spacing == 0 ? "one_window" : "3us"),
                  gate_en === 1'b1 && cal_fail === 1'b0 && band == 4'd8,
                  $sformatf("%s after %0.1f us", flags(), elapsed));
        end

        // A write at every phase of the count's return
        for (int delay = 0; delay < 10; delay++) begin
            cold_start(0.0);
            wait (dut.frequency_counter.state == WINDOW_WAIT);
            repeat (delay) @(posedge ref_clk);
            write_register(2'd1, 16'd39322);
            settle(60.0, elapsed);
            check($sformatf("write_in_handshake_%0d", delay),
                  gate_en === 1'b1 && cal_fail === 1'b0 && band == 4'd8,
                  $sformatf("%s after %0.1f us", flags(), elapsed));
        end
    endtask

    initial begin
        reference_cases();
        restart_cases();
        step_case(0.009, 1'b1);
        step_case(0.014, 1'b1);
        step_case(0.020, 1'b0);
        lock_loss_cases();
        write_cases();
        search_cases();
        failing_cases();
        override_cases();

        check("pfd_ped_en_follows", pedestal_mismatches == 0 && pedestal_checks > 100000,
              $sformatf("%0d of %0d reference edges off", pedestal_mismatches, pedestal_checks));
        check("counts_match", count_mismatches == 0 && counts_taken > 100,
              $sformatf("%0d of %0d counts off by more than 2", count_mismatches, counts_taken));

        if (failures != 0) begin
            $display("FAIL test_coil_logic: %0d failures", failures);
            $fatal(1);
        end
        $display("PASS test_coil_logic");
        $finish;
    end

endmodule
