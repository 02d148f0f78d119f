// PFD with pedestal flip-flops, as drawn: U and D set on the reference and
// divider edges and reset T_D after both are high; U_ped and D_ped set on the
// same edges and reset when the ramp has run T_ped and U and D are both low.
// win is "U and D both low" taken when the ramp reaches T_ped. With ped_en low
// the pedestal flip-flops reset with U and D (after T_D conventional), so the
// ramp only reaches T_ped when a pulse lasts that long, and win can only fall.
// That is why the logic drives pedestal (its pfd_ped_en) high until lock.
// en low holds every output low.

class pfd_model;

    localparam real NEVER = 1.0e30;

    real t_d, t_ped, t_d_conv;
    bit enable, pedestal;
    bit up, down, up_ped, down_ped, win;

    real reset_at;   // U and D reset
    real late_at;    // ramp reaches T_ped
    bit ramp_high;
    real ref_edge_at, div_edge_at;

    // Cycle result, read once by the loop
    bit cycle_done;
    real cycle_lead;     // divider edge less reference edge

    function new(model_params params);
        t_d = params.get("pfd_t_d_s");
        t_ped = params.get("pfd_t_ped_s");
        t_d_conv = params.get("pfd_t_d_conv_s");
        enable = 1'b0;
        pedestal = 1'b1;
        clear();
    endfunction

    function void clear();
        up = 0; down = 0; up_ped = 0; down_ped = 0; win = 0;
        reset_at = NEVER;
        late_at = NEVER;
        ramp_high = 0;
        cycle_done = 0;
    endfunction

    function void set_enable(bit value);
        if (!value)
            clear();
        enable = value;
    endfunction

    function real next_event();
        return reset_at < late_at ? reset_at : late_at;
    endfunction

    function bit pump_on();
        return up || down || up_ped || down_ped;
    endfunction

    function void ref_edge(real now);
        if (!enable || reset_at != NEVER)
            return;
        if (!up) begin
            up = 1;
            ref_edge_at = now;
        end
        set_pedestal(now, 1'b1);
        check_both(now);
    endfunction

    function void div_edge(real now);
        if (!enable || reset_at != NEVER)
            return;
        if (!down) begin
            down = 1;
            div_edge_at = now;
        end
        set_pedestal(now, 1'b0);
        check_both(now);
    endfunction

    function void set_pedestal(real now, bit from_ref);
        if (!up_ped && !down_ped)
            late_at = now + t_ped;
        if (from_ref)
            up_ped = 1;
        else
            down_ped = 1;
    endfunction

    function void check_both(real now);
        if (up && down && reset_at == NEVER)
            reset_at = now + (pedestal ? t_d : t_d_conv);
    endfunction

    // Events due at now
    function void process(real now);
        if (reset_at <= now) begin
            reset_at = NEVER;
            up = 0;
            down = 0;
            cycle_done = 1;
            cycle_lead = div_edge_at - ref_edge_at;
            if (!pedestal || ramp_high)
                end_pedestal();
        end
        if (late_at <= now) begin
            late_at = NEVER;
            ramp_high = 1;
            win = !up && !down;
            if (!up && !down)
                end_pedestal();
        end
    endfunction

    function void end_pedestal();
        up_ped = 0;
        down_ped = 0;
        ramp_high = 0;
        late_at = NEVER;
    endfunction

endclass
