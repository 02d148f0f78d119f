`timescale 1ns / 1ps

// MASH noise shaping, second order from low to high frequency

module test_mash_shaping;

    localparam int  LENGTH = 1024;
    localparam int  SEGMENTS = 128;
    localparam int  LOW_FIRST = 8;
    localparam int  HIGH_FIRST = 248;
    localparam int  BAND_BINS = 8;
    localparam real TOLERANCE_DB = 6.0;
    localparam real PI = 3.14159265358979;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  int_word = 5'd25;
    logic [15:0] frac_word = 16'd0;
    logic [3:0]  p;

    real window[LENGTH];
    real cosine[LENGTH];
    real sine[LENGTH];

    int failures = 0;

    mash dut (.clk(clk), .rst_n(rst_n), .int_word(int_word), .frac_word(frac_word), .p(p));

    always #5 clk = ~clk;

    function automatic real power_db(input real ratio);
        return 10.0 * $log10(ratio);
    endfunction

    // Band power ratio of (1 - z^-1)^2 noise, Hann window ignored
    function automatic real second_order_db();
        real low = 0.0;
        real high = 0.0;
        for (int k = 0; k < BAND_BINS; k++) begin
            low += $pow(2.0 * $sin(PI * (LOW_FIRST + k) / LENGTH), 4);
            high += $pow(2.0 * $sin(PI * (HIGH_FIRST + k) / LENGTH), 4);
        end
        return power_db(high / low);
    endfunction

    task automatic run_word(input logic [15:0] fraction);
        real low_re[BAND_BINS], low_im[BAND_BINS], high_re[BAND_BINS], high_im[BAND_BINS];
        real low_power = 0.0;
        real high_power = 0.0;
        real alpha, sample, measured, expected;
        int  low_index, high_index;

        rst_n = 1'b0;
        frac_word = fraction;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        alpha = fraction / 65536.0;

        // Settle past the reset transient
        repeat (LENGTH) @(negedge clk);

        for (int segment = 0; segment < SEGMENTS; segment++) begin
            for (int k = 0; k < BAND_BINS; k++) begin
                low_re[k] = 0.0; low_im[k] = 0.0;
                high_re[k] = 0.0; high_im[k] = 0.0;
            end

            for (int n = 0; n < LENGTH; n++) begin
                @(negedge clk);
                sample = (int'(p) + 16 - int'(int_word) - alpha) * window[n];
                for (int k = 0; k < BAND_BINS; k++) begin
                    low_index = ((LOW_FIRST + k) * n) % LENGTH;
                    high_index = ((HIGH_FIRST + k) * n) % LENGTH;
                    low_re[k] += sample * cosine[low_index];
                    low_im[k] -= sample * sine[low_index];
                    high_re[k] += sample * cosine[high_index];
                    high_im[k] -= sample * sine[high_index];
                end
            end

            for (int k = 0; k < BAND_BINS; k++) begin
                low_power += low_re[k] * low_re[k] + low_im[k] * low_im[k];
                high_power += high_re[k] * high_re[k] + high_im[k] * high_im[k];
            end
        end

        expected = second_order_db();
        if (low_power <= 0.0) begin
            $display("FAIL shaping N=25+%0d/65536 no power in the low band", fraction);
            failures++;
            return;
        end
        measured = power_db(high_power / low_power);
        if (measured > expected - TOLERANCE_DB && measured < expected + TOLERANCE_DB) begin
            $display("PASS shaping N=25+%0d/65536 high/low %.1f dB, second order %.1f dB", fraction, measured, expected);
        end else begin
            $display("FAIL shaping N=25+%0d/65536 high/low %.1f dB, second order %.1f dB", fraction, measured, expected);
            failures++;
        end
    endtask

    initial begin
        for (int n = 0; n < LENGTH; n++) begin
            window[n] = 0.5 - 0.5 * $cos(2.0 * PI * n / LENGTH);
            cosine[n] = $cos(2.0 * PI * n / LENGTH);
            sine[n] = $sin(2.0 * PI * n / LENGTH);
        end

        // Near-integer words leave slow ramps in the first residue, so a
        // swapped carry sign shows up there as first-order shaping.
        run_word(16'd1023);
        run_word(16'd64513);
        run_word(16'd39322);

        if (failures != 0) begin
            $display("FAIL test_mash_shaping: %0d failures", failures);
            $fatal(1);
        end
        $display("PASS test_mash_shaping");
        $finish;
    end

endmodule
