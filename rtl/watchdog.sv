`timescale 1ns / 1ps

// Reference watchdog in the divider domain. The reference divided by four (each level lasts two
// reference cycles) is synchronised by two flip-flops, and every change seen clears a count of
// divider cycles. Eight divider cycles without a change raise ref_lost, and eight changes in a row
// (16 reference edges) clear it again.

module watchdog (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_clk,
    input  logic div_rst_n,
    output logic ref_lost
);

    localparam logic [2:0] MISS_LAST   = 3'd7;
    localparam logic [2:0] RETURN_LAST = 3'd7;

    logic [1:0] ref_divide;
    logic       quarter_sync;
    logic       quarter_seen;
    logic       change;
    logic [2:0] miss;
    logic [2:0] returns;

    // Reference divided by four
    // A reference-rate toggle would not do: at lock the divider edge sits within a few hundred
    // picoseconds of the reference edge, on alternate sides, and the sampled toggle can stay put.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_divide <= 2'd0;
        else
            ref_divide <= ref_divide + 2'd1;
    end

    sync_bit quarter_synchroniser (
        .clk(div_clk), .rst_n(div_rst_n), .d(ref_divide[1]), .q(quarter_sync)
    );

    assign change = quarter_sync ^ quarter_seen;

    // Miss and return counts
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            quarter_seen <= 1'b0;
            miss         <= 3'd0;
            returns      <= 3'd0;
            ref_lost     <= 1'b0;
        end else begin
            quarter_seen <= quarter_sync;
            if (change) begin
                miss <= 3'd0;
                if (ref_lost) begin
                    returns <= returns + 3'd1;
                    if (returns == RETURN_LAST)
                        ref_lost <= 1'b0;
                end
            end else if (miss == MISS_LAST) begin
                miss     <= 3'd0;
                returns  <= 3'd0;
                ref_lost <= 1'b1;
            end else begin
                miss <= miss + 3'd1;
            end
        end
    end

endmodule
