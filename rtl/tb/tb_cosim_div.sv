// Testbench of the co-simulation top cosim_div and its channel presets

module tb_cosim_div;

    localparam int CYCLES = 65536;

    logic [5:0]  in;
    logic [28:0] out;
    logic        div;
    logic        rst;
    logic        dad_en;
    logic [2:0]  channel;

    int passed = 0;
    int failed = 0;

    assign in = {channel, dad_en, rst, div};

    cosim_div dut (
        .in  (in),
        .out (out)
    );

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else    failed++;
        $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    int packing_misses = 0;
    int edge_misses = 0;

    // one divider cycle of 20 ns, high for 5 ns; returns p after the falling edge
    task automatic divider_cycle(output int modulus);
        logic [28:0] at_rise;
        div = 1'b1;
        #1 at_rise = out;
        #3.9;
        if (out != at_rise) edge_misses++;
        #0.1 div = 1'b0;
        #1;
        if (out != {dut.logic_div.p, dut.logic_div.d1, dut.logic_div.d2,
                    dut.logic_div.d3, dut.logic_div.d4})
            packing_misses++;
        modulus = int'(out[28:24]);
        #14;
    endtask

    task automatic run_preset(input string name, input int preset, input real channel_mhz);
        int     modulus;
        longint sum = 0;
        real    mean, expected, tolerance;

        channel = 3'(preset);
        dad_en  = 1'b1;
        rst     = 1'b1;
        repeat (4) divider_cycle(modulus);
        rst = 1'b0;
        // the modulus of the first sample comes MODULUS_DELAY edges out of reset
        repeat (dut.logic_div.logic_div.MODULUS_DELAY) divider_cycle(modulus);
        for (int k = 0; k < CYCLES; k++) begin
            divider_cycle(modulus);
            sum += longint'(modulus);
        end
        mean      = real'(sum) / real'(CYCLES);
        expected  = channel_mhz / 50.0;
        // modulator bound 2 / CYCLES plus rounding of frac to 20 bits
        tolerance = 2.0 / real'(CYCLES) + 1.0 / real'(1 << 21);
        report({"cosim_preset_", name}, mean - expected < tolerance && expected - mean < tolerance,
               $sformatf("mean modulus %.7f expected %.7f over %0d cycles", mean, expected, CYCLES));
    endtask

    initial begin
        div = 1'b0;
        #10;
        run_preset("617p28", 0, 617.28);
        run_preset("500p1", 1, 500.1);
        run_preset("530p0", 2, 530.0);
        run_preset("799p9", 3, 799.9);
        run_preset("650p05", 4, 650.05);
        run_preset("500p0", 5, 500.0);
        run_preset("10_plus_lsb", 6, 500.0 + 50.0 / real'(1 << 20));
        run_preset("800p0", 7, 800.0);
        report("cosim_packing", packing_misses == 0, $sformatf("misses=%0d", packing_misses));
        report("cosim_falling_edge", edge_misses == 0,
               $sformatf("output changes while div high=%0d", edge_misses));
        $display("DONE tb_cosim_div %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
