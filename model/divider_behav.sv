`timescale 1ps / 1fs

// Behavioural divider for the settling run, words and delay set by plusargs

module divider_behav (
    input  logic [1:0] inputs,
    output logic [4:0] outputs
);

    // Pulse width of div, in oscillator cycles
    localparam int HIGH_EDGES = 8;

    logic       osc, rst_n;
    logic [4:0] int_word;
    logic [15:0] frac_word;
    logic [3:0] p;
    logic [5:0] remaining, elapsed;
    logic       div_early, div;

    real    delay_ps;
    int     int_value, frac_value;

    // d_cosim connects the first node of a vector to its MSB
    assign osc = inputs[1];
    assign rst_n = inputs[0];
    assign outputs = {div, p};

    // Run settings
    // The words and the delay come from sim_args, so every run folder sets its
    // own corner without a rebuild. A missing or bad setting stops the run.
    initial begin
        if (!$value$plusargs("delay_ps=%f", delay_ps) || delay_ps < 0.0)
            $fatal(1, "divider_behav: +delay_ps=<ps> is missing or negative");
        if (!$value$plusargs("int_word=%d", int_value) || int_value < 0 || int_value > 31)
            $fatal(1, "divider_behav: +int_word=<0..31> is missing or out of range");
        if (!$value$plusargs("frac_word=%d", frac_value) || frac_value < 0 || frac_value > 65535)
            $fatal(1, "divider_behav: +frac_word=<0..65535> is missing or out of range");
        int_word = 5'(int_value);
        frac_word = 16'(frac_value);
        $display("divider_behav: N = %0d + %0d/65536, delay %.3f ps", int_value, frac_value, delay_ps);
    end

    mash modulator (.clk(div), .rst_n(rst_n), .int_word(int_word), .frac_word(frac_word), .p(p));

    // Modulus count
    // The first oscillator edge after reset ends a cycle, so the divider starts
    // at once with the MASH reset value of p.
    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= 6'd1;
            elapsed   <= '0;
            div_early <= 1'b0;
        end else if (remaining == 6'd1) begin
            remaining <= 6'd16 + 6'(p);
            elapsed   <= 6'd1;
            div_early <= 1'b1;
        end else begin
            remaining <= remaining - 6'd1;
            elapsed   <= elapsed + 6'd1;
            if (elapsed == 6'(HIGH_EDGES))
                div_early <= 1'b0;
        end
    end

    // Transport delay, every edge kept
    initial div = 1'b0;
    always @(div_early)
        div <= #(delay_ps) div_early;

endmodule
