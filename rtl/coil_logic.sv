`timescale 1ns / 1ps

// Logic of the synthesiser: registers, start-up sequencer, frequency counter, lock detector and
// reference watchdog in the reference domain, and the MASH in the divider domain. ref_lost acts
// on pfd_en, gate_en and lock without waiting for a reference edge, because the reference
// domain has no clock while the reference is gone.

module coil_logic (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_data,
    input  logic        win,
    output logic [3:0]  p,
    output logic [3:0]  band,
    output logic        preset,
    output logic        pfd_en,
    output logic        pfd_ped_en,
    output logic        ped_en,
    output logic        gate_en,
    output logic        lock,
    output logic        ref_lost,
    output logic        cal_fail
);

    logic        ref_rst_n;
    logic        div_rst_n;

    logic [4:0]  int_word;
    logic        override_en;
    logic [3:0]  override_band;
    logic        lane_en;
    logic        restart_request;
    logic [4:0]  div_int_word;
    logic [15:0] div_frac_word;

    logic        count_start;
    logic        count_long;
    logic        count_done;
    logic        count_timed_out;
    logic [11:0] count;
    logic        restart;
    logic        sequencer_pfd_en;
    logic        locked;

    // Resets
    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .clk_rst_n(ref_rst_n));
    reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .clk_rst_n(div_rst_n));

    // Reference domain
    // The registers take rst_n directly, so a write on the first edge after the release is kept.
    // Without a write every register's next value is its reset value, so a release close to an
    // edge cannot upset them.
    regs registers (
        .ref_clk(ref_clk), .ref_rst_n(rst_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_data(reg_data),
        .loop_open(preset),
        .div_clk(div_clk), .div_rst_n(div_rst_n),
        .int_word(int_word),
        .override_en(override_en), .override_band(override_band),
        .ped_en(ped_en), .lane_en(lane_en), .restart(restart_request),
        .div_int_word(div_int_word), .div_frac_word(div_frac_word)
    );

    sequencer sequence_control (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .restart_request(restart_request),
        .int_word(int_word), .override_en(override_en), .override_band(override_band),
        .lock(lock), .ref_lost(ref_lost),
        .count_done(count_done), .count_timed_out(count_timed_out), .count(count),
        .count_start(count_start), .count_long(count_long), .restart(restart),
        .band(band), .preset(preset), .pfd_en(sequencer_pfd_en), .locked(locked),
        .cal_fail(cal_fail)
    );

    lock_detect lock_detector (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .clear(restart || !sequencer_pfd_en), .ref_lost(ref_lost),
        .win(win), .lock(lock)
    );

    // Both domains
    counter frequency_counter (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
        .div_clk(div_clk), .div_rst_n(div_rst_n),
        .restart(restart), .start(count_start), .long_window(count_long),
        .done(count_done), .timed_out(count_timed_out), .count(count)
    );

    watchdog reference_watchdog (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
        .div_clk(div_clk), .div_rst_n(div_rst_n),
        .ref_lost(ref_lost)
    );

    // Divider domain
    mash modulator (
        .clk(div_clk), .rst_n(div_rst_n),
        .int_word(div_int_word), .frac_word(div_frac_word), .p(p)
    );

    // Asynchronous gating on ref_lost
    assign pfd_en  = sequencer_pfd_en && !ref_lost;
    assign gate_en = locked && lock && lane_en && !ref_lost;

    // PFD pedestal enable
    // The PFD runs with the pedestal until lock, because with it off win can only fall, so
    // conventional mode (ped_en low) takes effect only while lock is high and every restart
    // acquires in pedestal mode. One flip-flop drives the PFD, so the input cannot glitch when
    // lock and the register change on the same edge. It follows a lock cleared by ref_lost only
    // at the next reference edge, but pfd_en is low from ref_lost until the loop closes again.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            pfd_ped_en <= 1'b1;
        else
            pfd_ped_en <= ped_en || !lock;
    end

endmodule
