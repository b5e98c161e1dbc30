// Reset test of the whole logic: every output bit must be known in reset and after it.

`timescale 1ns / 1ps

module tb_reset;

    import pll_pkg::*;

    logic       ref_clk = 1'b0;
    logic       div = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmpq = 1'b0;
    logic [3:0] reg_addr = CTRL;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;

    logic [7:0] reg_rdata;
    logic [4:0] p, gain, updn, ofs;
    logic [5:0] d1, d2, d3, d4;
    logic [2:0] band;
    logic       pfd_en, pfd_force, share_en, hold, locked, lol;

    pll_ctrl dut (.*);

    // 50 MHz reference, divided clock at modulus 20 of a 600 MHz ring
    always #10 ref_clk = ~ref_clk;
    always #16.667 div = ~div;

    logic [70:0] outputs;

    assign outputs = {reg_rdata, p, gain, updn, ofs, d1, d2, d3, d4, band,
                      pfd_en, pfd_force, share_en, hold, locked, lol};

    int unknowns = 0;
    int checks = 0;

    task automatic check(input string when);
        int here;
        here = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) here++;
        if (here > 0) $display("unknown output bits %s: %0d (%b)", when, here, outputs);
        unknowns += here;
        checks++;
    endtask

    initial begin
        // in reset, once both clocks have run a few edges
        #200;
        check("in reset");

        // every register address read back after release
        #3 rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        for (int address = 0; address < 16; address++) begin
            @(negedge ref_clk);
            reg_addr = 4'(address);
            #1 check($sformatf("reading address %0d", address));
        end

        // a start, checked every reference cycle
        @(negedge ref_clk);
        reg_addr  = CTRL;
        reg_wdata = 8'h0d;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_addr  = STATUS;
        repeat (400) begin
            @(negedge ref_clk);
            cmpq = ~cmpq;
            #1 check("after start");
        end

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
