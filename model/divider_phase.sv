`timescale 1ps / 1fs

// Divider of the phase-domain settling run. A d_osc makes a set number of edges each divider
// cycle at f(vctrl) / (16 + m), and every group of that many edges ends a cycle: m takes the
// next modulus from p and div rises after the measured delay. The MASH is clocked by div, so m
// follows p with the latency of divider_behav.sv, whose counter reloads from p on the edge that
// ends a cycle.

module divider_phase (
    input  logic [1:0] inputs,
    output logic [9:0] outputs
);

    // MASH reset code, so the first cycle counts 25 as divider_behav's does
    localparam logic [3:0] P_RESET = 4'd9;

    logic        edge_in, rst_n;
    logic [4:0]  int_word;
    logic [15:0] frac_word;
    logic [3:0]  p, m;
    logic [4:0]  offset;
    logic        div;

    real    delay_ps, high_ps;
    int     int_value, frac_value, edges_per_cycle, count;

    // d_cosim connects the first node of a vector to its MSB
    assign edge_in = inputs[1];
    assign rst_n = inputs[0];
    // The modulus goes out less 25, in two's complement, so that the bridges' all-zero state at
    // the operating point already reads the first cycle's 25.
    assign offset = 5'(m) - 5'(P_RESET);
    assign outputs = {div, p, offset};

    // Run settings
    initial begin
        if (!$value$plusargs("delay_ps=%f", delay_ps) || delay_ps < 0.0)
            $fatal(1, "divider_phase: +delay_ps=<ps> is missing or negative");
        if (!$value$plusargs("high_ps=%f", high_ps) || high_ps <= 0.0)
            $fatal(1, "divider_phase: +high_ps=<ps> is missing or not positive");
        if (!$value$plusargs("edges=%d", edges_per_cycle) || edges_per_cycle < 1)
            $fatal(1, "divider_phase: +edges=<d_osc edges a divider cycle> is missing or below 1");
        if (!$value$plusargs("int_word=%d", int_value) || int_value < 0 || int_value > 31)
            $fatal(1, "divider_phase: +int_word=<0..31> is missing or out of range");
        if (!$value$plusargs("frac_word=%d", frac_value) || frac_value < 0 || frac_value > 65535)
            $fatal(1, "divider_phase: +frac_word=<0..65535> is missing or out of range");
        int_word = 5'(int_value);
        frac_word = 16'(frac_value);
        $display("divider_phase: N = %0d + %0d/65536, delay %.3f ps, high %.1f ps, %0d edges a cycle",
                 int_value, frac_value, delay_ps, high_ps, edges_per_cycle);
    end

    mash modulator (.clk(div), .rst_n(rst_n), .int_word(int_word), .frac_word(frac_word), .p(p));

    // Cycle end, modulus of the next cycle and output pulse
    // The count starts full, so the first edge after reset ends a cycle, as the first
    // oscillator edge after reset does in divider_behav.
    initial begin
        m = P_RESET;
        div = 1'b0;
    end

    always @(negedge rst_n) begin
        m <= P_RESET;
        count <= edges_per_cycle - 1;
    end

    always @(posedge edge_in) begin
        if (!rst_n) begin
            count <= edges_per_cycle - 1;
        end else if (count >= edges_per_cycle - 1) begin
            count <= 0;
            m <= p;
            div <= #(delay_ps) 1'b1;
            div <= #(delay_ps + high_ps) 1'b0;
        end else begin
            count <= count + 1;
        end
    end

endmodule
