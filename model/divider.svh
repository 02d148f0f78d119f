// Divider: a count ends when the oscillator has run 16 + p cycles from the
// last count end, and the output rises div_delay(16 + p) later. The modulus of
// the next count is p at the end of this one. Moduli outside 23 to 29 (only
// while the sequencer holds the loop open) take the nearest measured delay.

class divider_model;

    localparam real NEVER = 1.0e30;
    localparam int HIGH_CYCLES = 8;

    real delays[23:29];
    real count_start;    // oscillator phase, cycles
    int modulus;
    bit running;         // false: no divider clock at all
    real rise_at, fall_at;
    bit out;

    function new(model_params params);
        for (int m = 23; m <= 29; m++)
            delays[m] = params.get($sformatf("div_delay_m%0d_s", m));
        running = 1;
        restart(0.0, 25);
    endfunction

    function void restart(real phase, int first_modulus);
        count_start = phase;
        modulus = first_modulus;
        rise_at = NEVER;
        fall_at = NEVER;
        out = 0;
    endfunction

    function real count_end_phase();
        return count_start + modulus;
    endfunction

    function real delay(int m);
        return delays[m < 23 ? 23 : (m > 29 ? 29 : m)];
    endfunction

    // A count ended at now, with the oscillator at frequency
    function void count_end(real now, real frequency, int p);
        if (running && rise_at == NEVER) begin
            rise_at = now + delay(modulus);
            fall_at = rise_at + HIGH_CYCLES / frequency;
        end
        count_start += modulus;
        modulus = 16 + p;
    endfunction

    function real next_event();
        return out ? fall_at : rise_at;
    endfunction

    // Returns 1 on a rising edge
    function bit process(real now);
        if (!out && rise_at <= now) begin
            out = 1;
            rise_at = NEVER;
            return 1;
        end
        if (out && fall_at <= now) begin
            out = 0;
            fall_at = NEVER;
        end
        return 0;
    endfunction

endclass
