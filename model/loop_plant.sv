`timescale 1ns / 1fs

// Analog side of the loop around the logic. Between events the oscillator
// phase and the filter state advance in closed form, and the loop wakes only
// for reference and divider edges, PFD resets, lane-gate quarters while the
// gate is changing, and changes of the logic's outputs.

module loop_plant
    import loop_model_pkg::*;
(
    output logic       ref_clk,
    output logic       div_clk,
    output logic       win,
    input  logic       rst_n,
    input  logic [3:0] p,
    input  logic [3:0] band,
    input  logic       preset,
    input  logic       pfd_en,
    input  logic       ped_en,
    input  logic       gate_en
);

    localparam real NEVER = 1.0e30;
    localparam real LONGEST_STEP = 1e-6;
    localparam real SETTLE_TIME = 1e-15;

    model_params params;
    vco_model vco;
    pump_model pump;
    filter_model filter;
    pfd_model pfd;
    divider_model divider;
    gate_model gate;
    bias_model bias;

    bit ready = 0;
    int plan_changes = 0;
    real planned_wake;
    logic lanes_open = 0;

    // Loop state, seconds and oscillator cycles
    real now;
    real phase;
    real current;
    int band_now;
    bit preset_now;

    // Reference source
    real ref_period;
    bit ref_running;
    real ref_rise_at, ref_fall_at;

    // Gate clear
    real clear_at;
    bit clear_active;

    // Cycle records for the bench
    real last_lead;
    event cycle_done;
    event ref_rose;

    // Load a parameter set and start from power-up: filter at 0 V, logic
    // clocks low, the reference running from first_edge
    function automatic void configure(model_params values, real first_edge);
        params = values;
        vco = new(params);
        pfd = new(params);
        pump = new(params, pfd.t_d, pfd.t_ped, pfd.t_d_conv);
        filter = new(params);
        divider = new(params);
        gate = new();
        bias = new(params);

        now = $realtime * 1e-9;
        phase = 0.0;
        current = 0.0;
        band_now = 0;
        preset_now = 0;
        ref_period = 1.0 / params.get("f_ref_hz");
        ref_running = 1;
        ref_rise_at = now + first_edge;
        ref_fall_at = NEVER;
        clear_at = NEVER;
        clear_active = !rst_n;
        last_lead = 0.0;
        ref_clk = 0;
        div_clk = 0;
        win = 0;
        ready = 1;
        plan_changes++;
    endfunction

    // Reference control for the scenarios
    function automatic void stop_reference();
        ref_running = 0;
        ref_rise_at = NEVER;
    endfunction

    // The first edge comes no sooner than the loop's next look
    function automatic void start_reference(real delay);
        ref_running = 1;
        ref_rise_at = $realtime * 1e-9 + delay;
        if (ref_rise_at < planned_wake)
            ref_rise_at = planned_wake;
    endfunction

    function automatic void shift_reference(real step);
        if (step < 0.0)
            $fatal(1, "model: the reference can only be delayed");
        if (ref_running)
            ref_rise_at += step;
    endfunction

    function automatic void set_vco_scale(real scale);
        vco.scale = scale;
        plan_changes++;
    endfunction

    function automatic void set_divider_running(bit running);
        divider.running = running;
        plan_changes++;
    endfunction

    function automatic real vctrl();
        return filter.vctrl();
    endfunction

    function automatic bit pump_on();
        return pfd.pump_on();
    endfunction

    // Phase run over dt with the present current
    function automatic real phase_over(real dt);
        real start = filter.vctrl();
        if (preset_now)
            return vco.frequency(band_now, bias.vmid) * dt;
        return vco.phase(band_now, start, filter.vctrl_integral(dt, current), dt);
    endfunction

    function automatic real frequency_after(real dt);
        real start = filter.vctrl();
        if (preset_now)
            return vco.frequency(band_now, bias.vmid);
        return vco.frequency(band_now, start) + vco.gain(band_now, start) * (filter.vctrl_after(dt, current) - start);
    endfunction

    // Time to run need cycles, if within longest: Newton inside a bracket
    function automatic bit solve_phase(real need, real longest, output real dt);
        real low = 0.0, high = longest, error, next;
        if (need <= 0.0) begin
            dt = 0.0;
            return 1;
        end
        if (phase_over(longest) < need)
            return 0;
        dt = need / frequency_after(0.0);
        if (dt <= low || dt >= high)
            dt = 0.5 * (low + high);
        for (int i = 0; i < 60; i++) begin
            error = phase_over(dt) - need;
            if (error > 0.0)
                high = dt;
            else
                low = dt;
            if (error < 1e-13 && error > -1e-13)
                break;
            next = dt - error / frequency_after(dt);
            dt = (next > low && next < high) ? next : 0.5 * (low + high);
        end
        return 1;
    endfunction

    function automatic void advance(real t);
        real dt = t - now;
        if (dt <= 0.0)
            return;
        phase += phase_over(dt);
        if (preset_now)
            bias.preset(filter);
        else
            filter.advance(dt, current);
        now = t;
    endfunction

    // Apply the logic's outputs and set the pump current
    function automatic void refresh();
        if (band != band_now[3:0])
            band_now = int'(band);
        preset_now = preset;
        if (preset_now)
            bias.preset(filter);
        if (pfd_en != pfd.enable)
            pfd.set_enable(pfd_en);
        pfd.pedestal = ped_en;
        win = pfd.win;

        if (!rst_n && clear_at == NEVER && !clear_active)
            clear_at = now + gate.CLEAR_DELAY;
        if (rst_n) begin
            clear_at = NEVER;
            clear_active = 0;
        end
        gate.enable = gate_en && !clear_active;

        current = pump.current(filter.pump_node(), pfd.up, pfd.up_ped, pfd.down, pfd.down_ped);
        lanes_open = gate.open();
    endfunction

    function automatic real next_quarter();
        return ($floor(2.0 * phase + 1e-9) + 1.0) / 2.0;
    endfunction

    // Event loop
    // After each clock edge the loop looks again 1 fs later, when the logic
    // has settled, and it applies the logic's outputs from then. Every other
    // change of those outputs follows rst_n, which the loop sees at its next
    // event, never more than half a reference period away.
    initial begin
        real t_next, target, dt, quarter_phase, frequency_now, lane_period, wait_time;
        int plan;
        bit crossing, settle;

        wait (ready);
        settle = 0;
        forever begin
            refresh();

            // Next scheduled event
            t_next = now + (settle ? SETTLE_TIME : LONGEST_STEP);
            if (ref_rise_at < t_next) t_next = ref_rise_at;
            if (ref_fall_at < t_next) t_next = ref_fall_at;
            if (pfd.next_event() < t_next) t_next = pfd.next_event();
            if (divider.next_event() < t_next) t_next = divider.next_event();
            if (clear_at < t_next) t_next = clear_at;
            planned_wake = t_next;

            // Oscillator phase events before it
            target = divider.count_end_phase();
            quarter_phase = next_quarter();
            if (!gate.settled() && !clear_active && quarter_phase < target)
                target = quarter_phase;
            crossing = solve_phase(target - phase, t_next - now, dt);
            if (crossing)
                t_next = now + dt;

            // A settle waits a real 1 fs even when the loop runs behind, so the
            // logic's flip-flops have taken their new values
            plan = plan_changes;
            wait_time = t_next - $realtime * 1e-9;
            if (settle && wait_time < SETTLE_TIME)
                wait_time = SETTLE_TIME;
            #(wait_time > 0.0 ? wait_time * 1e9 : 0.0);

            // A scenario changed the loop while it waited
            if (plan != plan_changes) begin
                settle = 0;
                continue;
            end

            advance(t_next);
            if (crossing && phase < target)
                phase = target;
            settle = 0;

            // Reference
            if (ref_rise_at <= now) begin
                pfd.ref_edge(now);
                ref_rise_at = ref_running ? ref_rise_at + ref_period : NEVER;
                ref_fall_at = now + 0.5 * ref_period;
                ref_clk = 1;
                settle = 1;
                -> ref_rose;
            end
            if (ref_fall_at <= now) begin
                ref_fall_at = NEVER;
                ref_clk = 0;
                settle = 1;
            end

            // Oscillator phase events
            frequency_now = frequency_after(0.0);
            lane_period = 2.0 / frequency_now;
            if (phase >= divider.count_end_phase() - 1e-9)
                divider.count_end(now, frequency_now, int'(p));
            if (!gate.settled() && !clear_active && phase >= quarter_phase - 1e-9)
                gate.quarter(int'(2.0 * quarter_phase) % 4, now, lane_period);

            // Divider output
            if (divider.next_event() <= now) begin
                if (divider.process(now)) begin
                    pfd.div_edge(now);
                    div_clk = 1;
                end else
                    div_clk = 0;
                settle = 1;
            end

            // PFD resets, and the pump's error term at the end of each cycle
            if (pfd.next_event() <= now) begin
                pfd.process(now);
                if (pfd.cycle_done) begin
                    pfd.cycle_done = 0;
                    last_lead = pfd.cycle_lead;
                    if (!preset_now)
                        filter.inject(pump.error_charge(last_lead, pfd.pedestal));
                    -> cycle_done;
                end
            end

            // Gate clear
            if (clear_at <= now) begin
                clear_at = NEVER;
                clear_active = 1;
                gate.clear(now, lane_period);
            end
        end
    end

endmodule
