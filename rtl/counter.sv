`timescale 1ns / 1ps

// Frequency counter for the band search. The reference side opens a window of 256 or 512
// reference cycles, and the window's start and stop cross into the divider domain as toggles
// through two flip-flops. The divider side counts its own edges in between and returns the count
// with the window's two-bit number by a toggle handshake, holding the data until the
// acknowledge comes back. A count whose number is not the current window's is dropped, and a
// restart both abandons the window and clears the divider side through its own synchroniser.

module counter (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        restart,
    input  logic        start,
    input  logic        long_window,
    output logic        done,
    output logic        timed_out,
    output logic [11:0] count
);

    localparam logic [9:0]  SHORT_LAST   = 10'd255;
    localparam logic [9:0]  LONG_LAST    = 10'd511;
    localparam logic [9:0]  TIMEOUT_LAST = 10'd1023;
    localparam logic [11:0] COUNT_FULL   = 12'hfff;

    typedef enum logic [1:0] {IDLE, OPEN, WAIT} window_state_t;

    // Reference side
    window_state_t state;
    logic [9:0]    timer;
    logic [1:0]    window_number;
    logic          start_toggle;
    logic          stop_toggle;
    logic          clear_toggle;
    logic          request_sync;
    logic          request_seen;

    // Divider side
    logic          start_sync, start_seen;
    logic          stop_sync, stop_seen;
    logic          clear_sync, clear_seen;
    logic          acknowledge_sync;
    logic          counting;
    logic [11:0]   running;
    logic [1:0]    counted_number;
    logic [11:0]   result;
    logic [1:0]    result_number;
    logic          request;

    logic          result_event;
    logic [11:0]   running_next;

    // Window control
    assign result_event = request_sync ^ request_seen;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state         <= IDLE;
            timer         <= 10'd0;
            window_number <= 2'd0;
            start_toggle  <= 1'b0;
            stop_toggle   <= 1'b0;
            clear_toggle  <= 1'b0;
            request_seen  <= 1'b0;
            done          <= 1'b0;
            timed_out     <= 1'b0;
            count         <= 12'd0;
        end else begin
            done         <= 1'b0;
            timed_out    <= 1'b0;
            request_seen <= request_sync;

            if (restart) begin
                state         <= IDLE;
                window_number <= window_number + 2'd1;
                clear_toggle  <= !clear_toggle;
            end else begin
                case (state)
                    IDLE: if (start) begin
                        state         <= OPEN;
                        timer         <= long_window ? LONG_LAST : SHORT_LAST;
                        window_number <= window_number + 2'd1;
                        start_toggle  <= !start_toggle;
                    end
                    OPEN: if (timer == 10'd0) begin
                        state       <= WAIT;
                        timer       <= TIMEOUT_LAST;
                        stop_toggle <= !stop_toggle;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                    WAIT: if (result_event && result_number == window_number) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        count <= result;
                    end else if (timer == 10'd0) begin
                        state     <= IDLE;
                        done      <= 1'b1;
                        timed_out <= 1'b1;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end

    sync_bit request_synchroniser (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(request), .q(request_sync)
    );

    // Toggles into the divider domain
    sync_bit start_synchroniser (
        .clk(div_clk), .rst_n(div_rst_n), .d(start_toggle), .q(start_sync)
    );
    sync_bit stop_synchroniser (
        .clk(div_clk), .rst_n(div_rst_n), .d(stop_toggle), .q(stop_sync)
    );
    sync_bit clear_synchroniser (
        .clk(div_clk), .rst_n(div_rst_n), .d(clear_toggle), .q(clear_sync)
    );
    sync_bit acknowledge_synchroniser (
        .clk(div_clk), .rst_n(div_rst_n), .d(request_seen), .q(acknowledge_sync)
    );

    // Divider edge count
    // The count includes the edge that sees the stop, so a divider at exactly the reference
    // frequency returns the window length. The window number is read only when the start is
    // seen, two flip-flops after it was set, and the result is only rewritten once the last one
    // has been acknowledged.
    assign running_next = (running == COUNT_FULL) ? running : running + 12'd1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            start_seen     <= 1'b0;
            stop_seen      <= 1'b0;
            clear_seen     <= 1'b0;
            counting       <= 1'b0;
            running        <= 12'd0;
            counted_number <= 2'd0;
            result         <= 12'd0;
            result_number  <= 2'd0;
            request        <= 1'b0;
        end else begin
            start_seen <= start_sync;
            stop_seen  <= stop_sync;
            clear_seen <= clear_sync;

            if (counting)
                running <= running_next;

            if ((stop_sync ^ stop_seen) && counting) begin
                counting <= 1'b0;
                if (request == acknowledge_sync) begin
                    result        <= running_next;
                    result_number <= counted_number;
                    request       <= !request;
                end
            end

            if (clear_sync ^ clear_seen) begin
                counting <= 1'b0;
                running  <= 12'd0;
            end

            if (start_sync ^ start_seen) begin
                counting       <= 1'b1;
                running        <= 12'd0;
                counted_number <= window_number;
            end
        end
    end

endmodule
