`timescale 1ns / 1ps

// Reset test of coil_logic: output bits that are X or Z in reset and after the release

module logic_reset_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_addr = 2'd0;
    logic [15:0] reg_data = 16'd0;
    logic        win = 1'b0;

    logic [3:0]  p, band;
    logic        preset, pfd_en, pfd_ped_en, ped_en, gate_en, lock, ref_lost, cal_fail;
    logic [15:0] outputs;
    logic [15:0] unknown_bits = 16'd0;

    bit ref_running = 1'b0;
    bit div_running = 1'b0;
    int points = 0;

    coil_logic dut (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_data(reg_data), .win(win),
        .p(p), .band(band), .preset(preset), .pfd_en(pfd_en), .pfd_ped_en(pfd_ped_en), .ped_en(ped_en),
        .gate_en(gate_en), .lock(lock), .ref_lost(ref_lost), .cal_fail(cal_fail)
    );

    assign outputs = {p, band, preset, pfd_en, pfd_ped_en, ped_en, gate_en, lock, ref_lost, cal_fail};

    // Clocks at slightly different rates, so their edges walk past each other
    always #5.0 if (ref_running) ref_clk = ~ref_clk;
    always #4.9 if (div_running) div_clk = ~div_clk;

    // Each unknown bit counts once, at whichever point it was seen
    task automatic sample(input string point);
        logic [15:0] unknown;
        for (int index = 0; index < 16; index++)
            unknown[index] = (outputs[index] !== 1'b0) && (outputs[index] !== 1'b1);
        unknown_bits |= unknown;
        points++;
        $display("%-28s p %b band %b preset %b pfd_en %b pfd_ped_en %b ped_en %b gate_en %b lock %b ref_lost %b cal_fail %b",
                 point, p, band, preset, pfd_en, pfd_ped_en, ped_en, gate_en, lock, ref_lost, cal_fail);
    endtask

    task automatic write_register(input logic [1:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_data = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    initial begin
        // Reset with both clocks stopped, from a power-up state that is unknown inside
        #1.0 rst_n = 1'b0;
        #20.0 sample("reset_no_clocks");

        // Clocks running in reset
        ref_running = 1'b1;
        div_running = 1'b1;
        #500.0 sample("reset_clocks");

        // Release, then the bias wait, the search and a time-out with win low
        rst_n = 1'b1;
        #7.3 sample("release_7ns");
        #100.0 sample("release_107ns");
        #2000.0 sample("release_2us");
        #20000.0 sample("release_22us");
        write_register(2'd0, 16'd30);
        #1000.0 sample("int_word_30");
        write_register(2'd3, 16'd0);
        write_register(2'd0, 16'd25);
        #5000.0 sample("after_writes");

        // Reference stopped, then reset again with the reference still stopped
        ref_running = 1'b0;
        #500.0 sample("reference_stopped");
        rst_n = 1'b0;
        #20.0 sample("reset_reference_stopped");
        rst_n = 1'b1;
        #500.0 sample("release_reference_stopped");

        $display("points = %0d", points);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
