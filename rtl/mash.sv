`timescale 1ns / 1ps

// Second-order MASH 1-1 that sets the divider modulus, clocked by the divider output.
// Two 17-bit accumulators run in cascade, the first on 2 * frac_word plus the dither and the second on the
// first one's residue, and y = c1 + c2 - c2(n-1) swings from -1 to +2 before p = int_word + y - 16 is registered.
// The dither is one LFSR bit whose sign flips on every other cycle. Over two periods of the 23-bit LFSR (an odd
// period) each state meets both signs once, so the dither sums to exactly zero every 2 * (2^23 - 1) cycles and the
// mean of 16 + p is exactly int_word + frac_word / 2^16.

module mash #(
    parameter bit DITHER = 1'b1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  int_word,
    input  logic [15:0] frac_word,
    output logic [3:0]  p
);

    localparam logic [22:0] LFSR_SEED = 23'h5a5a5a;
    localparam logic [3:0]  P_RESET = 4'd9;

    logic [22:0] lfsr;
    logic        negate;
    logic [16:0] residue1, residue2;
    logic        carry2_last;
    logic [15:0] frac_last;

    logic        dither;
    logic [17:0] input1, sum1, sum2;
    logic signed [2:0] y;
    logic signed [6:0] p_next;

    // Dither
    // It stays off for frac_word = 0, where y is already constant and a
    // negative first input could take y down to -2.
    assign dither = DITHER && lfsr[22] && (frac_word != 16'd0);

    always_comb begin
        input1 = {1'b0, frac_word, 1'b0};
        if (dither)
            input1 = negate ? input1 - 18'd1 : input1 + 18'd1;
    end

    // Accumulators and output
    assign sum1 = {1'b0, residue1} + input1;
    assign sum2 = {1'b0, residue2} + {1'b0, sum1[16:0]};

    assign y = $signed({2'b00, sum1[17]}) + $signed({2'b00, sum2[17]}) - $signed({2'b00, carry2_last});
    assign p_next = $signed({2'b00, int_word}) + 7'(y) - 7'sd16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr        <= LFSR_SEED;
            negate      <= 1'b0;
            residue1    <= '0;
            residue2    <= '0;
            carry2_last <= 1'b0;
            frac_last   <= '0;
            p           <= P_RESET;
        end else begin
            lfsr        <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            negate      <= ~negate;
            frac_last   <= frac_word;

            // Restart the accumulators on a new word. A residue left from the old word keeps
            // the second stage overflowing, which is a tone when the new word is zero.
            if (frac_word != frac_last) begin
                residue1    <= '0;
                residue2    <= '0;
                carry2_last <= 1'b0;
            end else begin
                residue1    <= sum1[16:0];
                residue2    <= sum2[16:0];
                carry2_last <= sum2[17];
            end

            // Saturate for words outside 24 to 27, which the sequencer rejects
            if (p_next < 0)
                p <= 4'd0;
            else if (p_next > 15)
                p <= 4'd15;
            else
                p <= p_next[3:0];
        end
    end

endmodule
