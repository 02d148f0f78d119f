// Lane gate: two flip-flops on phase 0 take en, the 0 and 90 degree latches
// take it from them and the 180 and 270 degree latches from those. Each latch
// is transparent while its phase is low, and a lane is its phase and its latch.
// clr (rst_n through about 10 ns) clears everything at once.

class gate_model;

    localparam real CLEAR_DELAY = 10e-9;
    localparam real RUNT_LIMIT = 0.45;

    bit enable;
    bit sync1, sync2;
    bit latch[4];
    bit phase_level[4];
    bit lane[4];
    real lane_rise[4];
    int runts;
    real narrowest;   // smallest pulse over period seen

    function new();
        enable = 0;
        sync1 = 0;
        sync2 = 0;
        latch = '{0, 0, 0, 0};
        phase_level = '{0, 0, 0, 0};
        lane = '{0, 0, 0, 0};
        runts = 0;
        narrowest = 1.0;
    endfunction

    // Needs its phase edges only while something is to change
    function bit settled();
        return sync1 == enable && sync2 == enable
            && latch[0] == enable && latch[1] == enable && latch[2] == enable && latch[3] == enable;
    endfunction

    function bit open();
        return latch[0] || latch[1] || latch[2] || latch[3];
    endfunction

    // Quarter k of the lane period starts at phase 0.5 k cycles of the
    // oscillator: phase k / 2 rises, phase (k + 2) mod 4 falls
    function void quarter(int k, real now, real period);
        int rising = k % 4;
        int falling = (k + 2) % 4;

        phase_level[falling] = 0;
        update_lane(falling, now, period);
        if (rising == 0) begin
            sync2 = sync1;
            sync1 = enable;
        end
        phase_level[rising] = 1;
        transparent();
        update_lane(rising, now, period);
    endfunction

    function void transparent();
        if (!phase_level[0]) latch[0] = sync2;
        if (!phase_level[1]) latch[1] = sync2;
        if (!phase_level[2]) latch[2] = latch[0];
        if (!phase_level[3]) latch[3] = latch[1];
    endfunction

    function void update_lane(int k, real now, real period);
        bit level = phase_level[k] && latch[k];
        real ratio;
        if (level && !lane[k])
            lane_rise[k] = now;
        if (!level && lane[k]) begin
            ratio = (now - lane_rise[k]) / period;
            if (ratio < narrowest)
                narrowest = ratio;
            if (ratio < RUNT_LIMIT) begin
                runts++;
                $display("ASSERT FAIL runt: lane %0d pulse %.1f ps, %.3f of its period at %.3f us",
                         k, (now - lane_rise[k]) * 1e12, ratio, now * 1e6);
            end
        end
        lane[k] = level;
    endfunction

    function void clear(real now, real period);
        sync1 = 0;
        sync2 = 0;
        latch = '{0, 0, 0, 0};
        for (int k = 0; k < 4; k++)
            update_lane(k, now, period);
    endfunction

endclass
