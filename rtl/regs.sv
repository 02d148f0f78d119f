`timescale 1ns / 1ps

// Register block in the reference domain. A write of the integer, fractional or band override
// field gives a one-cycle restart pulse, and a write of the control field does not. The MASH
// takes its words from a held copy that follows the registers only while the loop is open, and
// the copy reaches the divider domain through two flip-flops, so the words never move under a
// closed loop and every bit has settled long before the next count window.

module regs (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        reg_write,
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_data,
    input  logic        loop_open,
    input  logic        div_clk,
    input  logic        div_rst_n,
    output logic [4:0]  int_word,
    output logic        override_en,
    output logic [3:0]  override_band,
    output logic        ped_en,
    output logic        lane_en,
    output logic        restart,
    output logic [4:0]  div_int_word,
    output logic [15:0] div_frac_word
);

    localparam logic [4:0]  INT_RESET  = 5'd25;
    localparam logic [15:0] FRAC_RESET = 16'd39322;

    localparam logic [1:0] ADDR_INT      = 2'd0;
    localparam logic [1:0] ADDR_FRAC     = 2'd1;
    localparam logic [1:0] ADDR_OVERRIDE = 2'd2;
    localparam logic [1:0] ADDR_CONTROL  = 2'd3;

    logic [15:0] frac_word;
    logic [4:0]  held_int;
    logic [15:0] held_frac;
    logic [4:0]  stage_int;
    logic [15:0] stage_frac;

    // Write port
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            int_word      <= INT_RESET;
            frac_word     <= FRAC_RESET;
            override_en   <= 1'b0;
            override_band <= 4'd0;
            ped_en        <= 1'b1;
            lane_en       <= 1'b1;
            restart       <= 1'b0;
        end else begin
            restart <= reg_write && (reg_addr != ADDR_CONTROL);
            if (reg_write) begin
                case (reg_addr)
                    ADDR_INT:      int_word <= reg_data[4:0];
                    ADDR_FRAC:     frac_word <= reg_data;
                    ADDR_OVERRIDE: {override_en, override_band} <= reg_data[4:0];
                    ADDR_CONTROL:  {lane_en, ped_en} <= reg_data[1:0];
                endcase
            end
        end
    end

    // Held copy for the MASH
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            held_int  <= INT_RESET;
            held_frac <= FRAC_RESET;
        end else if (loop_open) begin
            held_int  <= int_word;
            held_frac <= frac_word;
        end
    end

    // Divider-domain copy
    // The held words are quasi-static: they change only while the loop is open and the
    // sequencer waits at least 16 cycles before it counts, so a plain two-stage bus is enough.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            stage_int     <= INT_RESET;
            stage_frac    <= FRAC_RESET;
            div_int_word  <= INT_RESET;
            div_frac_word <= FRAC_RESET;
        end else begin
            stage_int     <= held_int;
            stage_frac    <= held_frac;
            div_int_word  <= stage_int;
            div_frac_word <= stage_frac;
        end
    end

endmodule
