`timescale 1ns / 1fs

// Behavioural reference, oscillator and divider around coil_logic for the logic's Icarus tests

module logic_plant_tb (
    input  logic [3:0] p,
    input  logic [3:0] band,
    input  logic       preset,
    input  logic       pfd_en,
    output logic       ref_clk,
    output logic       div_clk,
    output logic       win
);

    logic window_met;

    localparam real REF_PERIOD = 10.0;
    localparam real BAND_STEP = 0.01;
    localparam real REACH = 0.012;

    // Knobs the tests set
    real n_target = 25.0 + 39322.0 / 65536.0;
    real offset = 0.0;
    real acquire_ns = 2000.0;
    bit  ref_running = 1'b1;
    bit  div_running = 1'b1;
    bit  win_broken = 1'b0;

    real closed_since = 0.0;
    real last_ref_edge = 0.0;
    int  ref_edges = 0;
    int  div_edges = 0;

    // Open-loop error of the oscillator at vmid in the current band
    function automatic real band_error();
        return offset + BAND_STEP * (real'(int'(band)) - 8.0);
    endfunction

    function automatic bit reachable();
        real error;
        error = band_error();
        return (error <= REACH) && (error >= -REACH);
    endfunction

    // The closed loop pulls the oscillator onto the target when the band reaches it, and to the
    // end of its reach otherwise.
    function automatic real vco_period();
        real error;
        error = band_error();
        if (pfd_en && !preset) begin
            if (error > REACH)
                error = error - REACH;
            else if (error < -REACH)
                error = error + REACH;
            else
                error = 0.0;
        end
        return REF_PERIOD / (n_target * (1.0 + error));
    endfunction

    // Reference
    initial begin
        ref_clk = 1'b0;
        forever begin
            wait (ref_running);
            ref_clk = 1'b1;
            last_ref_edge = $realtime;
            ref_edges++;
            #(REF_PERIOD / 2.0) ref_clk = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    // Divider, 16 + p oscillator periods each
    initial begin
        real period;
        div_clk = 1'b0;
        #3.0;
        forever begin
            wait (div_running);
            period = vco_period() * real'(16 + int'(p));
            div_clk = 1'b1;
            div_edges++;
            #(period / 2.0) div_clk = 1'b0;
            #(period / 2.0);
        end
    end

    // Phase window
    always @(pfd_en or preset) begin
        if (pfd_en && !preset)
            closed_since = $realtime;
    end

    initial window_met = 1'b0;

    always @(posedge ref_clk) begin
        window_met <= pfd_en && !preset && reachable() && !win_broken
                      && ($realtime - closed_since >= acquire_ns);
    end

    // A disabled PFD holds win low
    assign win = window_met && pfd_en;

endmodule
