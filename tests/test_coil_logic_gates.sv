`timescale 1ns / 1fs

// Yosys netlist of coil_logic against the RTL, output for output, through one cold start and the usual events

module test_coil_logic_gates;

    logic        rst_n = 1'b1;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_addr = 2'd0;
    logic [15:0] reg_data = 16'd0;
    logic        ref_clk, div_clk, win;
    logic [3:0]  p, band;
    logic        preset, pfd_en, pfd_ped_en, ped_en, gate_en, lock, ref_lost, cal_fail;
    logic [3:0]  gates_p, gates_band;
    logic        gates_preset, gates_pfd_en, gates_pfd_ped_en, gates_ped_en, gates_gate_en, gates_lock, gates_ref_lost,
                 gates_cal_fail;

    bit comparing = 1'b0;
    int compared = 0;
    int differences = 0;
    int failures = 0;

    coil_logic rtl (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_data(reg_data), .win(win),
        .p(p), .band(band), .preset(preset), .pfd_en(pfd_en), .pfd_ped_en(pfd_ped_en), .ped_en(ped_en),
        .gate_en(gate_en), .lock(lock), .ref_lost(ref_lost), .cal_fail(cal_fail)
    );

    coil_logic_gates gates (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_data(reg_data), .win(win),
        .p(gates_p), .band(gates_band), .preset(gates_preset), .pfd_en(gates_pfd_en), .pfd_ped_en(gates_pfd_ped_en),
        .ped_en(gates_ped_en),
        .gate_en(gates_gate_en), .lock(gates_lock), .ref_lost(gates_ref_lost), .cal_fail(gates_cal_fail)
    );

    logic_plant_tb plant (
        .p(p), .band(band), .preset(preset), .pfd_en(pfd_en),
        .ref_clk(ref_clk), .div_clk(div_clk), .win(win)
    );

    // Outputs compared just after every edge of either clock
    task automatic compare();
        logic [15:0] expected, actual;
        expected = {p, band, preset, pfd_en, ped_en, gate_en, lock, ref_lost, cal_fail, pfd_ped_en};
        actual = {gates_p, gates_band, gates_preset, gates_pfd_en, gates_ped_en, gates_gate_en,
                  gates_lock, gates_ref_lost, gates_cal_fail, gates_pfd_ped_en};
        compared++;
        if (actual !== expected) begin
            differences++;
            if (differences <= 10)
                $display("     at %0.3f ns the netlist gives %b where the RTL gives %b", $realtime, actual, expected);
        end
    endtask

    always @(posedge ref_clk) if (comparing) #0.5 compare();
    always @(posedge div_clk) if (comparing) #0.5 compare();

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
    endtask

    task automatic cold_start(input real offset);
        plant.offset = offset;
        plant.ref_running = 1'b1;
        #20.0 rst_n = 1'b0;
        #50.0 comparing = 1'b1;
        rst_n = 1'b1;
    endtask

    initial begin
        // Cold start to lock, then lane and mode writes
        cold_start(0.004);
        #25000.0 check("rtl_locked", gate_en === 1'b1, $sformatf("gate_en %b band %0d", gate_en, band));
        write_register(2'd3, 16'h0001);
        #500.0 write_register(2'd3, 16'h0003);

        // New fractional word in conventional mode, then a loss of lock that comes back
        write_register(2'd3, 16'h0002);
        write_register(2'd1, 16'd26214);
        plant.n_target = 25.0 + 26214.0 / 65536.0;
        #25000.0 plant.win_broken = 1'b1;
        #500.0 plant.win_broken = 1'b0;
        #3000.0 write_register(2'd3, 16'h0003);

        // Reference stopped and back
        @(negedge ref_clk) plant.ref_running = 1'b0;
        #3000.0 plant.ref_running = 1'b1;
        #25000.0;

        // Calibration failures
        write_register(2'd0, 16'd30);
        #2000.0 write_register(2'd0, 16'd25);
        plant.offset = 0.1;
        #20000.0 check("rtl_cal_fail", cal_fail === 1'b1, $sformatf("cal_fail %b", cal_fail));

        check("netlist_matches_rtl", differences == 0 && compared > 10000,
              $sformatf("%0d differences in %0d comparisons", differences, compared));

        if (failures != 0) begin
            $display("FAIL test_coil_logic_gates: %0d failures", failures);
            $fatal(1);
        end
        $display("PASS test_coil_logic_gates");
        $finish;
    end

endmodule
