`timescale 1ns / 1ps

// MASH mean modulus, output range and dither offset

module test_mash_mean;

    localparam int CYCLES = 1 << 17;
    localparam real MEAN_TOLERANCE = 1.0e-4;
    localparam real DITHER_TOLERANCE = 1.0e-4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  int_word = 5'd25;
    logic [15:0] frac_word = 16'd0;
    logic [3:0]  p_dither, p_plain;

    int failures = 0;

    mash #(.DITHER(1'b1)) dut (
        .clk(clk), .rst_n(rst_n), .int_word(int_word), .frac_word(frac_word), .p(p_dither)
    );

    mash #(.DITHER(1'b0)) reference (
        .clk(clk), .rst_n(rst_n), .int_word(int_word), .frac_word(frac_word), .p(p_plain)
    );

    always #5 clk = ~clk;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    task automatic run_word(input logic [4:0] integer_part, input logic [15:0] fraction);
        longint sum_dither = 0;
        longint sum_plain = 0;
        int     differ = 0;
        int     y_low = 99;
        int     y_high = -99;
        int     y;
        real    target, mean_dither, mean_plain;
        string  label;

        rst_n = 1'b0;
        int_word = integer_part;
        frac_word = fraction;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // The first edge after release loads p from the cleared accumulators
        repeat (CYCLES) begin
            @(negedge clk);
            y = int'(p_dither) + 16 - int'(integer_part);
            if (y < y_low) y_low = y;
            if (y > y_high) y_high = y;
            sum_dither += 16 + p_dither;
            sum_plain += 16 + p_plain;
            if (p_dither != p_plain) differ++;
        end

        target = integer_part + fraction / 65536.0;
        mean_dither = real'(sum_dither) / CYCLES;
        mean_plain = real'(sum_plain) / CYCLES;
        label = $sformatf("N=%0d+%0d/65536", integer_part, fraction);

        check({"mean ", label}, (mean_dither - target) < MEAN_TOLERANCE && (target - mean_dither) < MEAN_TOLERANCE,
              $sformatf("mean %.9f target %.9f", mean_dither, target));
        check({"range ", label}, y_low >= -1 && y_high <= 2,
              $sformatf("y from %0d to %0d", y_low, y_high));
        check({"dither_offset ", label},
              (mean_dither - mean_plain) < DITHER_TOLERANCE && (mean_plain - mean_dither) < DITHER_TOLERANCE,
              $sformatf("dithered %.9f plain %.9f", mean_dither, mean_plain));

        // A dither that never acts would pass the offset check trivially
        if (fraction != 0)
            check({"dither_active ", label}, differ > CYCLES / 10,
                  $sformatf("%0d of %0d cycles differ", differ, CYCLES));
    endtask

    initial begin
        run_word(5'd25, 16'd0);
        run_word(5'd25, 16'd1);
        run_word(5'd25, 16'd1023);
        run_word(5'd25, 16'd1024);
        run_word(5'd25, 16'd32768);
        run_word(5'd25, 16'd39322);
        run_word(5'd25, 16'd64512);
        run_word(5'd25, 16'd65535);
        run_word(5'd24, 16'd1);
        run_word(5'd27, 16'd65535);

        if (failures != 0) begin
            $display("FAIL test_mash_mean: %0d failures", failures);
            $fatal(1);
        end
        $display("PASS test_mash_mean");
        $finish;
    end

endmodule
