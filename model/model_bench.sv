// Runner's testbench: channel and controls from plusargs, status changes printed as events

`timescale 1ps/1fs

module model_bench;

    logic       rst_n = 1'b0;
    logic       ref_clk;
    logic [3:0] reg_addr = 4'd5;
    logic [7:0] reg_wdata = '0;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic       locked, lol;
    real        vctrl, phase_error;

    localparam string STATUS_NAMES [6] = '{"locked", "lol", "band_fail", "trim_done", "trim_fail", "range_err"};

    pll_model dut (
        .rst_n       (rst_n),
        .ref_clk     (ref_clk),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_rdata   (reg_rdata),
        .locked      (locked),
        .lol         (lol),
        .vctrl       (vctrl),
        .phase_error (phase_error)
    );

    int  nint = 12, frac = 362388, dad_en = 1, trim_en = 1;
    real after_lock_us = -1.0, after_trim_us = -1.0, spur_after_trim_us = -1.0;

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
        reg_addr = 4'd5;
    endtask

    // read two falling edges after the address is set, so a registered read is covered too
    task automatic read_back(input logic [3:0] address, input logic [7:0] expected);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        @(negedge ref_clk);
        if (reg_rdata !== expected)
            $fatal(1, "register %0d reads %h after writing %h", address, reg_rdata, expected);
        reg_addr = 4'd5;
    endtask

    function automatic void event_line(string name);
        $display("event %s %.6e", name, $realtime * 1.0e-12);
    endfunction

    // A run ends on a reference edge a set time after lock or after the trim is done, and the
    // reference spur's sums start on one, so that they span whole reference periods.
    task automatic stop_later(real after_us);
        fork
            begin
                #(after_us * 1.0e6);
                @(posedge ref_clk);
                $finish;
            end
        join_none
    endtask

    task automatic spur_later(real after_us);
        fork
            begin
                #(after_us * 1.0e6);
                @(posedge ref_clk);
                dut.analog.spur_from = $realtime * 1.0e-12;
                event_line("spur_from");
            end
        join_none
    endtask

    logic [7:0] status = '0;
    initial begin
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("frac=%d", frac));
        void'($value$plusargs("dad_en=%d", dad_en));
        void'($value$plusargs("trim_en=%d", trim_en));
        void'($value$plusargs("stop_after_lock_us=%f", after_lock_us));
        void'($value$plusargs("stop_after_trim_us=%f", after_trim_us));
        void'($value$plusargs("spur_after_trim_us=%f", spur_after_trim_us));
        if ($test$plusargs("preset")) begin
            event_line("preset");
        end else begin
            #100000.0 rst_n = 1'b1;

            // The logic leaves reset through its own synchronizers, so the first writes wait.
            repeat (4) @(negedge ref_clk);
            write(4'd1, 8'(nint));
            write(4'd2, frac[7:0]);
            write(4'd3, frac[15:8]);
            write(4'd4, 8'(frac[19:16]));
            read_back(4'd1, 8'(nint));
            read_back(4'd2, frac[7:0]);
            read_back(4'd3, frac[15:8]);
            read_back(4'd4, 8'(frac[19:16]));
            write(4'd0, {4'b0000, 1'(trim_en), 1'(dad_en), 2'b01});
            event_line("enable");
            forever begin
                @(negedge ref_clk);
                if (!reg_we && reg_addr == 4'd5 && reg_rdata != status) begin
                    for (int b = 0; b < 6; b++)
                        if (reg_rdata[b] != status[b]) event_line({STATUS_NAMES[b], reg_rdata[b] ? "" : "_clear"});
                    if (reg_rdata[0] && !status[0] && after_lock_us >= 0.0) stop_later(after_lock_us);
                    if (reg_rdata[3] && !status[3] && after_trim_us >= 0.0) stop_later(after_trim_us);
                    if (reg_rdata[3] && !status[3] && spur_after_trim_us >= 0.0) spur_later(spur_after_trim_us);
                    status = reg_rdata;
                end
            end
        end
    end

    final $display("final gain %0d band %0d updn %0d ofs %0d", dut.gain, dut.band, dut.updn, dut.ofs);

endmodule
