`timescale 1ns / 1fs

// Model bench: the logic closed around the block models.
//
//   loop_model +params=FILE +run=scenarios [+scenario=NAME]
//       every scenario (or one), a PASS or FAIL line each, then
//       lock_time_us, ped_margin_ps, largest_lead_ps, invariant_failures and
//       scenario_failures
//   loop_model +params=FILE +run=spur +out=FILE [+int_word=25] [+frac_word=N]
//              [+mode=pedestal|conventional] [+cycles=65536] [+settle_us=20]
//       locks, settles, then writes one line per reference cycle:
//       cycle, oscillator phase less N times the reference (cycles), divider
//       edge less reference edge (s), vctrl (V); prints largest_lead_ps
//   loop_model +params=FILE +run=gate_check
//       the gate model alone on a 1.25 GHz clock: opens, runs, closes on
//       whole pulses, opens again, then a clear 100 ps into a phase 0 pulse
//       and 300 ps into a phase 270 pulse; prints gate_runts and
//       gate_narrowest (pulse over period)
//   loop_model +params=FILE +run=filter_check
//       the filter alone: 100 uA for 1 us from 0 V, then 1 ms at rest; prints
//       the stored charge, the final voltage and the pump node's first jump
//       against their closed forms, and vctrl's integral over 2 us at -50 uA
//       against a sum of 2000 steps
//   loop_model +params=FILE +run=step +out=FILE +step_s=STEP [+step_after_us=20]
//              [+int_word=25] [+frac_word=N] [+cycles=1000] [+before=50]
//              [+edges=FILE]
//       locks, then delays the reference by STEP and writes from before
//       cycles ahead of the step: cycle (0 at the first late reference edge),
//       time (s), vctrl (V), divider edge less reference edge (s), oscillator
//       phase less N times the reference (s of oscillator time). The edges
//       file holds every edge of the same span: "ref TIME", "div TIME COUNT"
//       (oscillator cycles counted when the divider count ended) and "step
//       TIME" (the reference edge after which the reference was delayed).
//       With a one-band parameter file (vco_band, see model_params.svh) the
//       band is held at vco_band by the override register, and any other band
//       after lock stops the run.
//   any run above with +trace=FILE
//       also writes one line per reference edge: time (s), vctrl (V), band,
//       lock, preset, oscillator frequency over the cycle just ended (Hz)
//
// A fatal error (parameter file, lost lock during a record, build) exits
// non-zero.

module model_bench;

    import loop_model_pkg::*;

    logic        rst_n = 0;
    logic        reg_write = 0;
    logic [1:0]  reg_addr = 0;
    logic [15:0] reg_data = 0;
    logic        ref_clk, div_clk, win;
    logic [3:0]  p, band;
    logic        preset, pfd_en, pfd_ped_en, ped_en, gate_en, lock, ref_lost, cal_fail;

    coil_logic logic_core (.*);

    loop_plant plant (
        .ref_clk(ref_clk), .div_clk(div_clk), .win(win), .rst_n(rst_n),
        .p(p), .band(band), .preset(preset), .pfd_en(pfd_en), .ped_en(pfd_ped_en), .gate_en(gate_en)
    );

    localparam real REF_PERIOD_NS = 10.0;
    localparam real LOCK_LIMIT_US = 60.0;
    localparam real GATE_LATENCY_NS = 4.0;

    string params_file;
    model_params base_params;

    // Results
    int invariant_failures = 0;
    int scenario_failures = 0;
    string scenario_name = "";
    int scenario_errors;
    real lock_time_us = -1.0;
    real largest_lead = 0.0;
    bit margin_open = 0;
    int locked_band = -1;
    real reset_release_ns;

    // Reference outage, for the watchdog checks
    bit reference_stopped = 0;
    bit band_frozen_check = 0;
    logic [3:0] band_frozen;

    function automatic void invariant_fail(string message);
        invariant_failures++;
        $display("ASSERT FAIL %s: %s at %.3f us", scenario_name, message, $realtime / 1000.0);
    endfunction

    function automatic void scenario_fail(string message);
        scenario_errors++;
        $display("  %s: %s at %.3f us", scenario_name, message, $realtime / 1000.0);
    endfunction

    // Invariants

    // Lanes stay gated until lock, and close once lock falls
    always @(posedge gate_en)
        if (!lock || ref_lost)
            invariant_fail("gate_en high without lock");

    always @(posedge plant.lanes_open)
        if (!lock)
            invariant_fail("lane gate opened without lock");

    always @(negedge lock) begin
        #(GATE_LATENCY_NS);
        if (plant.lanes_open && !lock)
            invariant_fail("lanes still running after lock fell");
    end

    // ref_lost only for a stopped reference
    always @(posedge ref_lost)
        if (!reference_stopped)
            invariant_fail("ref_lost raised with the reference running");

    // Band frozen while the reference is gone
    always @(band)
        if (band_frozen_check && band != band_frozen)
            invariant_fail("band code changed while the reference was lost");

    // Edge differences while locked in pedestal mode
    always @(plant.cycle_done)
        if (margin_open && lock && ped_en && !reference_stopped) begin
            if (plant.last_lead > largest_lead)
                largest_lead = plant.last_lead;
            if (-plant.last_lead > largest_lead)
                largest_lead = -plant.last_lead;
        end

    // The PFD acquires with the pedestal: one reference cycle after lock was low, pfd_ped_en is
    // high whatever the register holds. Lock rises only on a reference edge, so the sample taken
    // just after the last edge still holds at this one.
    bit lock_after_edge = 0;
    bit pedestal_missing = 0;

    always @(posedge ref_clk) begin
        #1;
        if (rst_n && !lock_after_edge && !pfd_ped_en) begin
            if (!pedestal_missing)
                scenario_fail("PFD without the pedestal a cycle after lock was low");
            pedestal_missing = 1;
        end else
            pedestal_missing = 0;
        lock_after_edge = lock;
    end

    real lock_rise_ns;

    always @(posedge lock) begin
        lock_rise_ns = $realtime;
        if (scenario_name != "")
            margin_open = 1;
    end

    // Stimulus

    task automatic power_up(model_params values);
        rst_n = 0;
        reg_write = 0;
        reference_stopped = 0;
        band_frozen_check = 0;
        margin_open = 0;
        plant.configure(values, 3.0e-9);
        #(20 * REF_PERIOD_NS);
        @(posedge ref_clk);
        #(REF_PERIOD_NS / 4);
        rst_n = 1;
        reset_release_ns = $realtime;
        // The logic takes no write until its reset synchronisers let go
        repeat (4) @(posedge ref_clk);
    endtask

    task automatic write_register(logic [1:0] address, logic [15:0] data);
        margin_open = 0;
        @(posedge ref_clk);
        #1;
        reg_write = 1;
        reg_addr = address;
        reg_data = data;
        @(posedge ref_clk);
        #1;
        reg_write = 0;
    endtask

    task automatic run_us(real microseconds);
        #(microseconds * 1000.0);
    endtask

    // Waits for lock up to a limit; returns the time taken or -1
    task automatic wait_lock(real limit_us, output real taken_us);
        real start = $realtime;
        while (!lock && $realtime - start < limit_us * 1000.0)
            #(REF_PERIOD_NS);
        taken_us = lock ? (lock_rise_ns - start) / 1000.0 : -1.0;
    endtask

    // The preset ends on a falling edge, so the wait is an event with a time limit beside it
    task automatic wait_preset_end(real limit_us, output bit ended);
        bit fell = 0;
        fork
            begin
                @(negedge preset);
                fell = 1;
            end
            #(limit_us * 1000.0);
        join_any
        disable fork;
        ended = fell;
    endtask

    task automatic wait_cal_fail(real limit_us, output bit seen);
        real start = $realtime;
        while (!cal_fail && $realtime - start < limit_us * 1000.0)
            #(REF_PERIOD_NS);
        seen = cal_fail;
    endtask

    function automatic model_params scenario_params();
        model_params copy = new(params_file);
        return copy;
    endfunction

    // Average oscillator frequency against N f_ref, between reference edges
    task automatic check_frequency(real n_expected, real microseconds);
        real phase_start, time_start, ratio;
        @(plant.ref_rose);
        phase_start = plant.phase;
        time_start = plant.now;
        run_us(microseconds);
        @(plant.ref_rose);
        ratio = (plant.phase - phase_start) / (plant.now - time_start) / plant.params.get("f_ref_hz");
        if (ratio - n_expected > 1e-5 * n_expected || n_expected - ratio > 1e-5 * n_expected)
            scenario_fail($sformatf("oscillator at %.6f times f_ref, want %.6f", ratio, n_expected));
    endtask

    task automatic expect_locked_running();
        if (!lock) scenario_fail("not locked");
        if (!gate_en) scenario_fail("gate_en low while locked");
        if (!plant.lanes_open) scenario_fail("lanes not running while locked");
        if (cal_fail) scenario_fail("cal_fail high");
        if (ref_lost) scenario_fail("ref_lost high");
    endtask

    task automatic lock_or_fail(string what, output real taken_us);
        wait_lock(LOCK_LIMIT_US, taken_us);
        if (taken_us < 0.0)
            scenario_fail($sformatf("no lock within %.0f us %s", LOCK_LIMIT_US, what));
    endtask

    // A restart must lock again without a power cycle
    task automatic relock_or_fail(string what);
        real taken_us;
        wait (!lock || cal_fail);
        wait_lock(LOCK_LIMIT_US, taken_us);
        if (taken_us < 0.0)
            invariant_fail($sformatf("no lock after %s without a power cycle", what));
        if (cal_fail)
            scenario_fail($sformatf("cal_fail after %s", what));
    endtask

    // Reference stopped just after a rising edge: within 16 divider edges
    // ref_lost is up, the pump is off, lock and gate_en are down, and the band
    // stays where it is until the reference returns
    task automatic stop_reference_and_check();
        int edges = 0;
        @(posedge ref_clk);
        #0.5;
        reference_stopped = 1;
        plant.stop_reference();
        while (edges < 16) begin
            @(posedge div_clk);
            edges++;
        end
        #0.2;
        if (!ref_lost) invariant_fail("ref_lost low 16 divider cycles after the reference stopped");
        if (pfd_en || plant.pump_on()) invariant_fail("pump not tri-stated 16 divider cycles after the reference stopped");
        if (lock) invariant_fail("lock high 16 divider cycles after the reference stopped");
        if (gate_en) invariant_fail("gate_en high 16 divider cycles after the reference stopped");
        band_frozen = band;
        band_frozen_check = 1;
    endtask

    task automatic start_reference();
        band_frozen_check = 0;
        plant.start_reference(2.3e-9);
        @(posedge ref_clk);
        // ref_lost clears about 16 edges later, and the bench accepts it
        // falling any time before lock
        fork
            begin
                wait (!ref_lost);
                reference_stopped = 0;
            end
        join_none
    endtask

    // Cold start to lock, for the scenarios that start in lock
    task automatic start_locked(model_params values);
        real taken_us;
        power_up(values);
        lock_or_fail("from reset", taken_us);
        run_us(5.0);
    endtask

    task automatic expect_cal_fail(real limit_us);
        bit seen;
        wait_cal_fail(limit_us, seen);
        if (!seen) begin
            invariant_fail("cal_fail never rose");
            return;
        end
        run_us(2.0);
        if (!cal_fail) invariant_fail("cal_fail fell again");
        if (pfd_en || plant.pump_on()) invariant_fail("pump not tri-stated after cal_fail");
        if (gate_en || plant.lanes_open) invariant_fail("lanes not gated after cal_fail");
        if (lock) invariant_fail("lock high after cal_fail");
    endtask

    // Scenarios

    task automatic scenario_cold_start();
        real taken_us;
        power_up(scenario_params());
        lock_or_fail("from reset", taken_us);
        if (taken_us >= 0.0) begin
            lock_time_us = ($realtime - reset_release_ns) / 1000.0;
            locked_band = int'(band);
        end
        run_us(5.0);
        expect_locked_running();
        check_frequency(25.6, 5.0);
    endtask

    // The override is the searched band, so the loop can lock in it; the
    // search would have tried band 8 first, and any other band fails
    int override_band = -1;

    always @(band)
        if (override_band >= 0 && int'(band) != override_band)
            scenario_fail($sformatf("band %0d with the override at %0d", band, override_band));

    task automatic scenario_band_override();
        real taken_us;
        bit ended;
        int chosen = locked_band >= 0 ? locked_band : 6;
        power_up(scenario_params());
        write_register(2'd2, 16'h10 | 16'(chosen));
        wait_preset_end(LOCK_LIMIT_US, ended);
        if (!ended) begin
            scenario_fail($sformatf("preset still high %.0f us after the band override", LOCK_LIMIT_US));
            return;
        end
        override_band = chosen;
        lock_or_fail("with the band override", taken_us);
        run_us(5.0);
        expect_locked_running();
        check_frequency(25.6, 5.0);
        override_band = -1;
    endtask

    // The register reads back as written, and the PFD runs without the pedestal
    task automatic expect_conventional();
        if (ped_en) scenario_fail("ped_en reads high after a write of 0");
        if (pfd_ped_en || plant.pfd.pedestal) scenario_fail("PFD still in pedestal mode while locked");
    endtask

    // Conventional mode from reset: the search and acquisition run with the pedestal, and the
    // PFD drops it once lock is declared
    task automatic scenario_conventional();
        real taken_us;
        power_up(scenario_params());
        write_register(2'd3, 16'b10);
        lock_or_fail("in conventional mode", taken_us);
        run_us(5.0);
        expect_conventional();
        check_frequency(25.6, 10.0);
        expect_locked_running();
        write_register(2'd3, 16'b11);
        run_us(5.0);
        expect_locked_running();
        if (!pfd_ped_en || !plant.pfd.pedestal) scenario_fail("PFD without the pedestal in pedestal mode");
    endtask

    // A write while locked in conventional mode restarts the loop, which must lock again
    task automatic scenario_conventional_write();
        start_locked(scenario_params());
        write_register(2'd3, 16'b10);
        run_us(1.0);
        expect_conventional();
        write_register(2'd1, 16'd52429);
        relock_or_fail("a frac_word write in conventional mode");
        run_us(5.0);
        expect_locked_running();
        expect_conventional();
        check_frequency(25.8, 5.0);
    endtask

    // A half-period reference step in conventional mode: lock falls, and the hold runs with the
    // pedestal, so lock can return
    task automatic scenario_conventional_relock();
        start_locked(scenario_params());
        write_register(2'd3, 16'b10);
        run_us(1.0);
        expect_conventional();
        margin_open = 0;
        plant.shift_reference(5.0e-9);
        relock_or_fail("a half-period reference step in conventional mode");
        run_us(5.0);
        expect_locked_running();
        expect_conventional();
        check_frequency(25.6, 5.0);
    endtask

    task automatic scenario_conventional_reference_loss();
        start_locked(scenario_params());
        write_register(2'd3, 16'b10);
        run_us(1.0);
        expect_conventional();
        margin_open = 0;
        stop_reference_and_check();
        run_us(5.0);
        if (plant.lanes_open) invariant_fail("lanes running with the reference gone");
        start_reference();
        relock_or_fail("the reference returned in conventional mode");
        run_us(5.0);
        expect_locked_running();
        expect_conventional();
        check_frequency(25.6, 5.0);
    endtask

    task automatic scenario_lanes();
        start_locked(scenario_params());
        write_register(2'd3, 16'b01);
        run_us(0.5);
        if (gate_en || plant.lanes_open) scenario_fail("lanes still running with lane_en low");
        if (!lock) scenario_fail("lock fell with lane_en");
        write_register(2'd3, 16'b11);
        run_us(0.5);
        expect_locked_running();
        check_frequency(25.6, 2.0);
    endtask

    task automatic scenario_reference_loss();
        start_locked(scenario_params());
        margin_open = 0;
        stop_reference_and_check();
        run_us(5.0);
        if (plant.lanes_open) invariant_fail("lanes running with the reference gone");
        start_reference();
        relock_or_fail("the reference returned");
        run_us(5.0);
        expect_locked_running();
        check_frequency(25.6, 2.0);
    endtask

    task automatic scenario_stopped_reference();
        start_locked(scenario_params());
        // Stop it mid-cycle this time, a quarter period after the edge
        @(posedge ref_clk);
        #(REF_PERIOD_NS / 4);
        margin_open = 0;
        stop_reference_and_check();
        run_us(2.0);
        if (plant.lanes_open) invariant_fail("lanes running with the reference gone");
    endtask

    task automatic scenario_register_write();
        start_locked(scenario_params());
        write_register(2'd1, 16'd52429);
        relock_or_fail("a frac_word write");
        run_us(5.0);
        expect_locked_running();
        check_frequency(25.8, 5.0);
    endtask

    task automatic scenario_relock();
        start_locked(scenario_params());
        margin_open = 0;
        plant.shift_reference(5.0e-9);
        relock_or_fail("a half-period reference step");
        run_us(5.0);
        expect_locked_running();
        check_frequency(25.6, 2.0);
    endtask

    // The oscillator drifts 3 % slow, three band steps, so only a new search
    // finds the loop again
    task automatic scenario_drift();
        start_locked(scenario_params());
        margin_open = 0;
        plant.set_vco_scale(0.97);
        relock_or_fail("a 3 % oscillator drift");
        run_us(5.0);
        expect_locked_running();
        check_frequency(25.6, 2.0);
    endtask

    // Reset with the lanes running: gate_en falls with rst_n and the gate
    // closes on whole pulses before its clear, 10 ns later, cuts anything
    task automatic scenario_reset_locked();
        real taken_us;
        start_locked(scenario_params());
        margin_open = 0;
        @(posedge ref_clk);
        #3.3;
        rst_n = 0;
        #(10 * REF_PERIOD_NS);
        if (plant.lanes_open) invariant_fail("lanes running in reset");
        @(posedge ref_clk);
        #2.5;
        rst_n = 1;
        lock_or_fail("after a reset", taken_us);
        run_us(5.0);
        expect_locked_running();
    endtask

    task automatic scenario_near_integer();
        real taken_us;
        power_up(scenario_params());
        write_register(2'd1, 16'd1024);
        lock_or_fail("at 25 + 1/64", taken_us);
        run_us(20.0);
        expect_locked_running();
        check_frequency(25.0 + 1.0 / 64.0, 10.0);
    endtask

    // Two writes inside decision 1's window, then a restart timed into the
    // handshake that returns a count: the first restart shows how long the
    // search takes from a write to its first band change, and the next write
    // lands three reference cycles before that change
    task automatic scenario_double_write();
        real taken_us, write_end, to_decision;
        power_up(scenario_params());
        run_us(2.0);
        write_register(2'd1, 16'd39000);
        run_us(1.0);
        write_register(2'd1, 16'd39322);
        write_end = $realtime;
        @(band);
        to_decision = $realtime - write_end;

        write_register(2'd1, 16'd39322);
        write_end = $realtime;
        #(to_decision - 4.5 * REF_PERIOD_NS);
        write_register(2'd1, 16'd39322);

        lock_or_fail("after a restart in the count handshake", taken_us);
        run_us(5.0);
        expect_locked_running();
        check_frequency(25.6, 5.0);
    endtask

    // Scale that puts one end of the bank, at vmid, 10 % beyond the target. A flat 10 %
    // is not enough at every corner: the measured bank spares more than that on one side.
    function automatic real bank_end_scale(model_params values, int band, real offset);
        vco_model bank = new(values);
        real target = 25.6 * values.get("f_ref_hz");
        return offset * target / bank.frequency(band, values.get("vmid_v"));
    endfunction

    task automatic scenario_cal_slow();
        model_params values = scenario_params();
        power_up(values);
        plant.set_vco_scale(bank_end_scale(values, 15, 0.9));
        expect_cal_fail(LOCK_LIMIT_US + 30.0);
    endtask

    task automatic scenario_cal_fast();
        model_params values = scenario_params();
        power_up(values);
        plant.set_vco_scale(bank_end_scale(values, 0, 1.1));
        expect_cal_fail(LOCK_LIMIT_US + 30.0);
    endtask

    task automatic scenario_cal_no_divider();
        model_params values = scenario_params();
        power_up(values);
        plant.set_divider_running(0);
        expect_cal_fail(LOCK_LIMIT_US);
    endtask

    task automatic scenario_cal_int_word();
        power_up(scenario_params());
        write_register(2'd0, 16'd30);
        expect_cal_fail(10.0);
    endtask

    task automatic run_scenario(string name);
        real largest_before = largest_lead;
        scenario_name = name;
        scenario_errors = 0;
        largest_lead = 0.0;
        case (name)
            "cold_start":         scenario_cold_start();
            "band_override":      scenario_band_override();
            "conventional":       scenario_conventional();
            "conventional_write": scenario_conventional_write();
            "conventional_reference_loss": scenario_conventional_reference_loss();
            "conventional_relock": scenario_conventional_relock();
            "lanes":              scenario_lanes();
            "reference_loss":     scenario_reference_loss();
            "stopped_reference":  scenario_stopped_reference();
            "register_write":     scenario_register_write();
            "relock":             scenario_relock();
            "drift":              scenario_drift();
            "reset_locked":       scenario_reset_locked();
            "near_integer":       scenario_near_integer();
            "double_write":       scenario_double_write();
            "cal_slow":           scenario_cal_slow();
            "cal_fast":           scenario_cal_fast();
            "cal_no_divider":     scenario_cal_no_divider();
            "cal_int_word":       scenario_cal_int_word();
            default: $fatal(1, "model: no scenario %s", name);
        endcase
        scenario_failures += scenario_errors != 0;
        $display("%s scenario %s (largest locked lead %.1f ps)", scenario_errors == 0 ? "PASS" : "FAIL",
                 name, largest_lead * 1e12);
        if (largest_before > largest_lead)
            largest_lead = largest_before;
    endtask

    // Runs

    string scenarios[$] = '{"cold_start", "band_override", "conventional", "lanes", "reference_loss",
                             "stopped_reference", "register_write", "relock", "drift", "reset_locked", "near_integer",
                             "double_write", "conventional_write", "conventional_reference_loss", "conventional_relock",
                             "cal_slow", "cal_fast", "cal_no_divider", "cal_int_word"};

    task automatic run_all();
        string only;
        int runts;
        if ($value$plusargs("scenario=%s", only))
            run_scenario(only);
        else
            foreach (scenarios[i])
                run_scenario(scenarios[i]);

        runts = plant.gate.runts;
        invariant_failures += runts;
        $display("lock_time_us = %.3f", lock_time_us);
        if (largest_lead > 0.0)
            $display("ped_margin_ps = %.1f",
                     (plant.pfd.t_ped - largest_lead - plant.pfd.t_d) * 1e12);
        $display("largest_lead_ps = %.1f", largest_lead * 1e12);
        $display("invariant_failures = %0d", invariant_failures);
        $display("scenario_failures = %0d", scenario_failures);
    endtask

    int record_fd;

    task automatic open_record();
        string path;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model: +out=FILE is missing");
        record_fd = $fopen(path, "w");
        if (record_fd == 0)
            $fatal(1, "model: cannot write %s", path);
    endtask

    task automatic lock_with_words(output int int_word, output int frac_word, input bit pedestal = 1'b1);
        real taken_us;
        int_word = 25;
        frac_word = 39322;
        void'($value$plusargs("int_word=%d", int_word));
        void'($value$plusargs("frac_word=%d", frac_word));
        power_up(scenario_params());
        if (base_params.one_band())
            write_register(2'd2, 16'h10 | 16'(base_params.get_count("vco_band", 0)));
        if (int_word != 25)
            write_register(2'd0, 16'(int_word));
        if (frac_word != 39322)
            write_register(2'd1, 16'(frac_word));
        if (!pedestal)
            write_register(2'd3, 16'b10);
        wait_lock(LOCK_LIMIT_US, taken_us);
        if (taken_us < 0.0)
            $fatal(1, "model: no lock at N = %0d + %0d/65536", int_word, frac_word);
    endtask

    task automatic run_spur();
        int int_word, frac_word, cycles = 65536;
        real settle_us = 20.0, n_ratio, phase_start, largest;
        string mode = "pedestal";
        scenario_name = "spur";
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("settle_us=%f", settle_us));
        void'($value$plusargs("mode=%s", mode));
        if (mode != "pedestal" && mode != "conventional")
            $fatal(1, "model: +mode=%s is neither pedestal nor conventional", mode);
        open_record();

        // In conventional mode the loop acquires with the pedestal, and the PFD leaves it at
        // the first reference edge after lock, so the record starts settle_us less a cycle later
        lock_with_words(int_word, frac_word, mode == "pedestal");
        run_us(settle_us);
        n_ratio = int_word + frac_word / 65536.0;

        @(plant.ref_rose);
        phase_start = plant.phase;
        largest = 0.0;
        $fdisplay(record_fd, "# cycle phase_cycles lead_s vctrl_v  N = %.10f mode %s", n_ratio, mode);
        for (int k = 0; k < cycles; k++) begin
            if (k > 0)
                @(plant.ref_rose);
            if (!lock)
                $fatal(1, "model: lock lost in the spur record at cycle %0d", k);
            if (plant.pfd.pedestal != (mode == "pedestal"))
                $fatal(1, "model: the PFD left %s mode in the spur record at cycle %0d", mode, k);
            if (plant.last_lead > largest)
                largest = plant.last_lead;
            if (-plant.last_lead > largest)
                largest = -plant.last_lead;
            $fdisplay(record_fd, "%0d %.12e %.6e %.9f", k, plant.phase - phase_start - n_ratio * k,
                      plant.last_lead, plant.vctrl());
        end
        $fclose(record_fd);
        $display("spur_cycles = %0d", cycles);
        $display("largest_lead_ps = %.3f", largest * 1e12);
    endtask

    // Edge record of the step run
    int edges_fd = 0;

    always @(plant.ref_rose)
        if (edges_fd != 0)
            $fdisplay(edges_fd, "ref %.12e", plant.now);

    always @(posedge div_clk)
        if (edges_fd != 0)
            $fdisplay(edges_fd, "div %.12e %.1f", plant.now, plant.divider.count_start);

    // With a one-band file the band is held from lock to the end of the run
    bit band_held = 0;

    always @(band)
        if (band_held && int'(band) != base_params.get_count("vco_band", 0))
            $fatal(1, "model: band %0d after lock, the one-band file holds band %0d", band,
                   base_params.get_count("vco_band", 0));

    task automatic run_step();
        int int_word, frac_word, cycles = 1000, lead_in = 50;
        real step_s, step_after_us = 20.0, n_ratio, phase_start, f_ref;
        string edges_path = "";
        scenario_name = "step";
        if (!$value$plusargs("step_s=%f", step_s))
            $fatal(1, "model: +step_s=SECONDS is missing");
        void'($value$plusargs("step_after_us=%f", step_after_us));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("before=%d", lead_in));
        if (lead_in < 1)
            $fatal(1, "model: +before must be at least 1");
        open_record();
        lock_with_words(int_word, frac_word);
        if (base_params.one_band()) begin
            if (int'(band) != base_params.get_count("vco_band", 0))
                $fatal(1, "model: locked in band %0d, the one-band file holds band %0d", band,
                       base_params.get_count("vco_band", 0));
            band_held = 1;
        end
        run_us(step_after_us);
        n_ratio = int_word + frac_word / 65536.0;
        f_ref = plant.params.get("f_ref_hz");

        if ($value$plusargs("edges=%s", edges_path)) begin
            edges_fd = $fopen(edges_path, "w");
            if (edges_fd == 0)
                $fatal(1, "model: cannot write %s", edges_path);
            $fdisplay(edges_fd, "# ref time_s | div time_s count_cycles | step time_s  N = %.10f step %.6e s",
                      n_ratio, step_s);
        end

        @(plant.ref_rose);
        phase_start = plant.phase;
        $fdisplay(record_fd, "# cycle time_s vctrl_v lead_s phase_s  N = %.10f step %.6e s", n_ratio, step_s);
        for (int k = -lead_in; k < cycles; k++) begin
            if (k > -lead_in)
                @(plant.ref_rose);
            if (k == -1) begin
                plant.shift_reference(step_s);
                if (edges_fd != 0)
                    $fdisplay(edges_fd, "step %.12e", plant.now);
            end
            $fdisplay(record_fd, "%0d %.12e %.9f %.6e %.6e", k, plant.now, plant.vctrl(), plant.last_lead,
                      (plant.phase - phase_start - n_ratio * (k + lead_in)) / (n_ratio * f_ref));
        end
        $fclose(record_fd);
        if (edges_fd != 0) begin
            $fclose(edges_fd);
            edges_fd = 0;
        end
        $display("step_cycles = %0d", cycles + lead_in);
    endtask

    task automatic run_gate_check();
        gate_model gate = new();
        real quarter = 200e-12, period = 800e-12;
        int k = 0;
        scenario_name = "gate_check";
        gate.enable = 1;
        for (; k < 24; k++)
            gate.quarter(k % 4, k * quarter, period);
        gate.enable = 0;
        for (; k < 48; k++)
            gate.quarter(k % 4, k * quarter, period);
        if (gate.open())
            $fatal(1, "model: gate still open after six periods with en low");
        gate.enable = 1;
        for (; k < 69; k++)
            gate.quarter(k % 4, k * quarter, period);
        gate.clear((k - 1) * quarter + 100e-12, period);
        $display("gate_runts = %0d", gate.runts);
        $display("gate_narrowest = %.6f", gate.narrowest);
    endtask

    task automatic run_filter_check();
        filter_model filter = new(base_params);
        real c_total = filter.c1 + filter.c2 + filter.c3;
        real charge, integral, sum = 0.0;
        scenario_name = "filter_check";

        filter.hold(0.0);
        filter.advance(1e-12, 100e-6);
        $display("filter_first_step_v = %.9e", filter.pump_node());
        filter.advance(1e-6 - 1e-12, 100e-6);
        charge = filter.c1 * filter.state[0] + filter.c2 * filter.state[1] + filter.c3 * filter.state[2];
        $display("filter_charge_c = %.9e", charge);

        integral = filter.vctrl_integral(2e-6, -50e-6);
        for (int k = 0; k < 2000; k++)
            sum += 0.5 * (filter.vctrl_after(k * 1e-9, -50e-6) + filter.vctrl_after((k + 1) * 1e-9, -50e-6)) * 1e-9;
        $display("filter_integral_vs = %.9e", integral);
        $display("filter_integral_sum_vs = %.9e", sum);

        filter.advance(1e-3, 0.0);
        $display("filter_final_v = %.9e", filter.vctrl());
        $display("filter_expected_v = %.9e", 1e-10 / c_total);
    endtask

    // Reference-edge trace
    int trace_fd = 0;
    bit trace_started = 0;
    real trace_phase, trace_time;

    initial begin
        string path;
        if ($value$plusargs("trace=%s", path)) begin
            trace_fd = $fopen(path, "w");
            if (trace_fd == 0)
                $fatal(1, "model: cannot write %s", path);
            $fdisplay(trace_fd, "# time_s vctrl_v band lock preset frequency_hz");
        end
    end

    // The plant restarts its phase and time at power-up, so a cycle that
    // runs backwards is left out
    always @(plant.ref_rose)
        if (trace_fd != 0) begin
            if (trace_started && plant.now > trace_time && plant.phase >= trace_phase)
                $fdisplay(trace_fd, "%.12e %.9f %0d %0d %0d %.6f", plant.now, plant.vctrl(), plant.band_now,
                          lock, plant.preset_now, (plant.phase - trace_phase) / (plant.now - trace_time));
            trace_started = 1;
            trace_phase = plant.phase;
            trace_time = plant.now;
        end

    final
        if (trace_fd != 0)
            $fclose(trace_fd);

    initial begin
        string run;
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "model: +params=FILE is missing");
        base_params = new(params_file);
        if (!$value$plusargs("run=%s", run))
            $fatal(1, "model: +run=scenarios|spur|step is missing");
        if (base_params.one_band() && run != "step")
            $fatal(1, "model: the one-band file %s serves the step run only", params_file);
        case (run)
            "scenarios": run_all();
            "spur":      run_spur();
            "step":      run_step();
            "gate_check": run_gate_check();
            "filter_check": run_filter_check();
            default:     $fatal(1, "model: +run=%s is not scenarios, spur or step", run);
        endcase
        $finish;
    end

endmodule
