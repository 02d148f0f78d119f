`timescale 1ns / 1ps

// Start-up sequencer in the reference domain. After the bias wait it holds vctrl at vmid with
// the pump tri-stated and the MASH running, picks the band by four binary decisions on divider
// counts, verifies the band on a longer count, then closes the loop and waits for lock. Any
// count that misses, a lock that does not come back after one restart, or an integer word
// outside 24 to 27 leaves the loop open with cal_fail set until the next restart.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart_request,
    input  logic [4:0]  int_word,
    input  logic        override_en,
    input  logic [3:0]  override_band,
    input  logic        lock,
    input  logic        ref_lost,
    input  logic        count_done,
    input  logic        count_timed_out,
    input  logic [11:0] count,
    output logic        count_start,
    output logic        count_long,
    output logic        restart,
    output logic [3:0]  band,
    output logic        preset,
    output logic        pfd_en,
    output logic        locked,
    output logic        cal_fail
);

    localparam logic [11:0] BIAS_LAST      = 12'd127;
    localparam logic [11:0] SETTLE_LAST    = 12'd15;
    localparam logic [11:0] LOCK_WAIT_LAST = 12'd2047;
    localparam logic [11:0] HOLD_LAST      = 12'd255;

    // Counts of divider edges: 256 and 512 at the target frequency
    localparam logic [11:0] SEARCH_FAST = 12'd257;
    localparam logic [11:0] VERIFY_STEP = 12'd515;
    localparam logic [11:0] VERIFY_HIGH = 12'd516;
    localparam logic [11:0] VERIFY_LOW  = 12'd508;

    localparam logic [3:0] BAND_MIDDLE = 4'b1000;

    typedef enum logic [3:0] {
        START, BIAS_WAIT, PRESET, SETTLE, COUNT, CLOSE,
        LOCK_WAIT, LOCKED, HOLD, FAILED, REF_WAIT
    } state_t;

    state_t      state;
    logic [11:0] timer;
    logic [1:0]  decision;
    logic        verifying;
    logic        stepped;
    logic        retried;
    logic        failing;
    logic        ref_lost_sync;
    logic        word_valid;
    logic        loop_closed;
    logic        fast;
    logic [3:0]  band_decided;

    sync_bit ref_lost_synchroniser (.clk(clk), .rst_n(rst_n), .d(ref_lost), .q(ref_lost_sync));

    assign word_valid = (int_word >= 5'd24) && (int_word <= 5'd27);

    // Search decision
    // A count of 257 keeps the trial bit: the 1-count margin (0.4 %) puts the chosen band
    // within about half a band step of the target on either side.
    assign fast = count > SEARCH_FAST;

    always_comb begin
        band_decided = band;
        if (fast)
            band_decided[decision] = 1'b0;
        if (decision != 2'd0)
            band_decided[decision - 2'd1] = 1'b1;
    end

    // States
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= START;
            timer       <= 12'd0;
            decision    <= 2'd3;
            verifying   <= 1'b0;
            stepped     <= 1'b0;
            retried     <= 1'b0;
            band        <= BAND_MIDDLE;
            failing     <= 1'b0;
            count_start <= 1'b0;
            restart     <= 1'b0;
        end else begin
            count_start <= 1'b0;
            restart     <= 1'b0;
            if (timer != 12'd0)
                timer <= timer - 12'd1;

            if (ref_lost_sync && state != START && state != REF_WAIT) begin
                state <= REF_WAIT;
            end else if (restart_request && state != START && state != BIAS_WAIT
                         && state != REF_WAIT) begin
                state    <= PRESET;
                restart  <= 1'b1;
                retried  <= 1'b0;
                failing  <= 1'b0;
            end else begin
                case (state)
                    START: begin
                        state <= BIAS_WAIT;
                        timer <= BIAS_LAST;
                    end

                    BIAS_WAIT: if (timer == 12'd0) begin
                        state   <= PRESET;
                        restart <= 1'b1;
                    end

                    PRESET: begin
                        stepped <= 1'b0;
                        timer   <= SETTLE_LAST;
                        if (!word_valid) begin
                            state    <= FAILED;
                            failing  <= 1'b1;
                        end else if (override_en) begin
                            state     <= SETTLE;
                            band      <= override_band;
                            verifying <= 1'b1;
                        end else begin
                            state     <= SETTLE;
                            band      <= BAND_MIDDLE;
                            decision  <= 2'd3;
                            verifying <= 1'b0;
                        end
                    end

                    SETTLE: if (timer == 12'd0) begin
                        state       <= COUNT;
                        count_start <= 1'b1;
                    end

                    COUNT: if (count_done) begin
                        timer <= SETTLE_LAST;
                        if (count_timed_out) begin
                            state    <= FAILED;
                            failing  <= 1'b1;
                        end else if (!verifying) begin
                            state     <= SETTLE;
                            band      <= band_decided;
                            decision  <= decision - 2'd1;
                            verifying <= (decision == 2'd0);
                        end else if (count > VERIFY_STEP && !stepped && !override_en) begin
                            if (band == 4'd0) begin
                                state    <= FAILED;
                                failing  <= 1'b1;
                            end else begin
                                state   <= SETTLE;
                                band    <= band - 4'd1;
                                stepped <= 1'b1;
                            end
                        end else if (count >= VERIFY_HIGH || count <= VERIFY_LOW) begin
                            state    <= FAILED;
                            failing  <= 1'b1;
                        end else begin
                            state <= CLOSE;
                        end
                    end

                    CLOSE: begin
                        state <= LOCK_WAIT;
                        timer <= LOCK_WAIT_LAST;
                    end

                    LOCK_WAIT: if (lock) begin
                        state   <= LOCKED;
                        retried <= 1'b0;
                    end else if (timer == 12'd0) begin
                        if (retried) begin
                            state    <= FAILED;
                            failing  <= 1'b1;
                        end else begin
                            state   <= PRESET;
                            restart <= 1'b1;
                            retried <= 1'b1;
                        end
                    end

                    LOCKED: if (!lock) begin
                        state <= HOLD;
                        timer <= HOLD_LAST;
                    end

                    HOLD: if (lock) begin
                        state <= LOCKED;
                    end else if (timer == 12'd0) begin
                        if (retried) begin
                            state    <= FAILED;
                            failing  <= 1'b1;
                        end else begin
                            state   <= PRESET;
                            restart <= 1'b1;
                            retried <= 1'b1;
                        end
                    end

                    FAILED: ;

                    REF_WAIT: if (!ref_lost_sync) begin
                        state    <= PRESET;
                        restart  <= 1'b1;
                        retried  <= 1'b0;
                        failing  <= 1'b0;
                    end

                    default: state <= START;
                endcase
            end
        end
    end

    // Outputs
    // They follow the state one cycle late and together, each from its own flip-flop.
    assign loop_closed = (state == CLOSE) || (state == LOCK_WAIT) || (state == LOCKED)
                         || (state == HOLD);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            preset   <= 1'b1;
            pfd_en   <= 1'b0;
            locked   <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            preset   <= !loop_closed;
            pfd_en   <= loop_closed;
            locked   <= (state == LOCKED);
            cal_fail <= failing;
        end
    end

    assign count_long = verifying;

endmodule
