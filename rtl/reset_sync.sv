`timescale 1ns / 1ps

// Reset asserted at once and released on the second edge of clk

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic clk_rst_n
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage     <= 1'b0;
            clk_rst_n <= 1'b0;
        end else begin
            stage     <= 1'b1;
            clk_rst_n <= stage;
        end
    end

endmodule
