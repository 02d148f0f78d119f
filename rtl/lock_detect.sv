`timescale 1ns / 1ps

// Lock detector in the reference domain. Lock is declared after 128 cycles in a row with win
// high, and lost after 4 cycles in a row with win low. The count clears while clear is high, and
// at once on ref_lost, which needs no reference edge because the reference may be gone; the
// release after ref_lost is synchronised to the reference.

module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,
    input  logic ref_lost,
    input  logic win,
    output logic lock
);

    localparam logic [6:0] LOCK_LAST   = 7'd127;
    localparam logic [6:0] UNLOCK_LAST = 7'd3;

    logic       run_rst_n;
    logic       win_sync;
    logic [6:0] run;

    reset_sync release_synchroniser (
        .clk(clk), .rst_n(rst_n && !ref_lost), .clk_rst_n(run_rst_n)
    );

    sync_bit win_synchroniser (.clk(clk), .rst_n(rst_n), .d(win), .q(win_sync));

    // Runs of win high and low
    always_ff @(posedge clk or negedge run_rst_n) begin
        if (!run_rst_n) begin
            run  <= 7'd0;
            lock <= 1'b0;
        end else if (clear) begin
            run  <= 7'd0;
            lock <= 1'b0;
        end else if (win_sync == lock) begin
            run <= 7'd0;
        end else if (run == (lock ? UNLOCK_LAST : LOCK_LAST)) begin
            run  <= 7'd0;
            lock <= !lock;
        end else begin
            run <= run + 7'd1;
        end
    end

endmodule
