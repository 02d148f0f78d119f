`timescale 1ns / 1ps

// Register block: reset values, fields, restart pulses and the held copy for the MASH

module test_regs;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_addr = 2'd0;
    logic [15:0] reg_data = 16'd0;
    logic        loop_open = 1'b0;
    logic [4:0]  int_word, div_int_word;
    logic [15:0] div_frac_word;
    logic        override_en, ped_en, lane_en, restart;
    logic [3:0]  override_band;

    int failures = 0;
    int restarts = 0;

    regs dut (
        .ref_clk(ref_clk), .ref_rst_n(rst_n), .reg_write(reg_write), .reg_addr(reg_addr),
        .reg_data(reg_data), .loop_open(loop_open), .div_clk(div_clk), .div_rst_n(rst_n),
        .int_word(int_word), .override_en(override_en), .override_band(override_band),
        .ped_en(ped_en), .lane_en(lane_en), .restart(restart),
        .div_int_word(div_int_word), .div_frac_word(div_frac_word)
    );

    always #5.0 ref_clk = ~ref_clk;
    always #4.3 div_clk = ~div_clk;

    always @(posedge ref_clk)
        if (restart === 1'b1)
            restarts++;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    task automatic write_register(input logic [1:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_data = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_data = 16'hffff;
    endtask

    // Restart pulses seen for one write
    task automatic count_restarts(input logic [1:0] address, input logic [15:0] data, output int seen);
        int earlier;
        earlier = restarts;
        write_register(address, data);
        repeat (3) @(negedge ref_clk);
        seen = restarts - earlier;
    endtask

    initial begin
        int seen;

        #2 rst_n = 1'b0;
        #20 check("reset_values", int_word == 5'd25 && div_int_word == 5'd25 && div_frac_word == 16'd39322
                  && !override_en && override_band == 4'd0 && ped_en && lane_en && !restart,
                  $sformatf("int %0d frac %0d override %b %0d ped_en %b lane_en %b", div_int_word,
                            div_frac_word, override_en, override_band, ped_en, lane_en));

        // A write on the first edge after the release is kept
        @(negedge ref_clk) rst_n = 1'b1;
        reg_addr = 2'd0;
        reg_data = 16'd26;
        reg_write = 1'b1;
        @(negedge ref_clk) reg_write = 1'b0;
        check("write_after_release", int_word == 5'd26, $sformatf("int_word %0d", int_word));
        repeat (3) @(negedge ref_clk);

        // Restart on fields 0 to 2, one pulse each, none on the control field
        count_restarts(2'd0, 16'hffe7, seen);
        check("restart_int", seen == 1 && int_word == 5'd7, $sformatf("%0d pulses, int_word %0d", seen, int_word));
        count_restarts(2'd1, 16'd12345, seen);
        check("restart_frac", seen == 1, $sformatf("%0d pulses", seen));
        count_restarts(2'd2, 16'hffeb, seen);
        check("restart_override", seen == 1 && !override_en && override_band == 4'd11,
              $sformatf("%0d pulses, override %b band %0d", seen, override_en, override_band));
        count_restarts(2'd2, 16'h0016, seen);
        check("override_enable", seen == 1 && override_en && override_band == 4'd6,
              $sformatf("%0d pulses, override %b band %0d", seen, override_en, override_band));
        count_restarts(2'd3, 16'hfffe, seen);
        check("control_no_restart", seen == 0 && !ped_en && lane_en,
              $sformatf("%0d pulses, ped_en %b lane_en %b", seen, ped_en, lane_en));
        count_restarts(2'd3, 16'h0001, seen);
        check("control_fields", seen == 0 && ped_en && !lane_en,
              $sformatf("%0d pulses, ped_en %b lane_en %b", seen, ped_en, lane_en));

        // The MASH copy holds while the loop is closed
        repeat (10) @(negedge div_clk);
        check("held_while_closed", div_int_word == 5'd25 && div_frac_word == 16'd39322,
              $sformatf("int %0d frac %0d", div_int_word, div_frac_word));
        @(negedge ref_clk) loop_open = 1'b1;
        repeat (2) @(negedge ref_clk);
        loop_open = 1'b0;
        repeat (4) @(negedge div_clk);
        check("follows_while_open", div_int_word == 5'd7 && div_frac_word == 16'd12345,
              $sformatf("int %0d frac %0d", div_int_word, div_frac_word));

        if (failures != 0) begin
            $display("FAIL test_regs: %0d failures", failures);
            $fatal(1);
        end
        $display("PASS test_regs");
        $finish;
    end

endmodule
