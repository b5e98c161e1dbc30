// Loop model: real-number analog blocks around the synthesizer logic pll_ctrl.
// The detector, divider and oscillator place every edge at its own time, and the pump node and
// filter are integrated between those edges, so each pulse's charge and centroid are exact.
// With +preset the div-domain logic runs alone from preset codes and voltages, as the
// transistor loop starts, and the reference runs free from +step_ns after the divider's first edge.

`timescale 1ps/1fs

module pll_model (
    input  logic       rst_n,
    output logic       ref_clk,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       locked,
    output logic       lol,
    output real        vctrl,
    output real        phase_error
);
    import loop_params::*;

    localparam real TREF_PS = 20000.0;

    // plusargs
    string params_file, record_file;
    int    seed = 1, pump_sample = 0, preset_band = 4, preset_gain = 16, preset_nint = 12;
    int    preset_frac = 362388, preset_dad = 1, preset_updn = 16;
    real   mismatch_pct = 0.0, osc_scale = 1.0, ref_stop_us = 1.0e9, cmp_offset_mv = 0.0;
    real   dad_gain_scale = 1.0, record_from_us = 0.0, stop_us = 100.0, spur_from_us = -1.0;
    real   preset_vctrl = 0.9, step_ns = 2.0, osc_scale_us = 0.0;
    bit    preset = 1'b0;

    logic run = 1'b0;

    // blocks
    logic       div, win, window, share, up, dn, vco, cmpq;
    logic [4:0] p, gain, updn, ofs;
    logic [5:0] d1, d2, d3, d4;
    logic [2:0] band;
    logic       pfd_en, pfd_force, share_en, hold;
    longint     vco_cycles;
    int         start_modulus;

    logic [4:0] ctrl_p, ctrl_gain, ctrl_updn, ctrl_ofs;
    logic [5:0] ctrl_d1, ctrl_d2, ctrl_d3, ctrl_d4;
    logic [2:0] ctrl_band;
    logic       ctrl_pfd_en, ctrl_force, ctrl_share_en, ctrl_hold;

    logic [4:0] fixed_p;
    logic [5:0] fixed_d1, fixed_d2, fixed_d3, fixed_d4;
    logic       fixed_rst = 1'b1;

    pll_ctrl logic_top (
        .ref_clk   (ref_clk),
        .div       (div),
        .rst_n     (rst_n && !preset),
        .cmpq      (cmpq),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .p         (ctrl_p),
        .d1        (ctrl_d1),
        .d2        (ctrl_d2),
        .d3        (ctrl_d3),
        .d4        (ctrl_d4),
        .gain      (ctrl_gain),
        .band      (ctrl_band),
        .updn      (ctrl_updn),
        .ofs       (ctrl_ofs),
        .pfd_en    (ctrl_pfd_en),
        .pfd_force (ctrl_force),
        .share_en  (ctrl_share_en),
        .hold      (ctrl_hold),
        .locked    (locked),
        .lol       (lol)
    );

    // One clock edge in reset before the first window, so that window carries the reset codes
    // 63, 0, 0, 63 as the transistor loop's logic does after the divider's power-up periods.
    logic boot = 1'b1;
    initial #1 boot = 1'b0;

    // div domain alone for the preset start, the reference-domain outputs held as tie cells would
    pll_div fixed_div (
        .clk    (~div && !boot),
        .rst    (fixed_rst),
        .slow   (1'b0),
        .nint   (5'(preset_nint)),
        .frac   (20'(preset_frac)),
        .dad_en (preset_dad != 0),
        .p      (fixed_p),
        .d1     (fixed_d1),
        .d2     (fixed_d2),
        .d3     (fixed_d3),
        .d4     (fixed_d4),
        .q      ()
    );

    assign p         = preset ? fixed_p : ctrl_p;
    assign {d1, d2, d3, d4} = preset ? {fixed_d1, fixed_d2, fixed_d3, fixed_d4} : {ctrl_d1, ctrl_d2, ctrl_d3, ctrl_d4};
    assign gain      = preset ? 5'(preset_gain) : ctrl_gain;
    assign band      = preset ? 3'(preset_band) : ctrl_band;
    assign updn      = preset ? 5'(preset_updn) : ctrl_updn;
    assign ofs       = preset ? 5'd16 : ctrl_ofs;
    assign pfd_en    = preset ? 1'b1 : ctrl_pfd_en;
    assign pfd_force = preset ? 1'b0 : ctrl_force;
    assign share_en  = preset ? 1'b1 : ctrl_share_en;
    assign hold      = preset ? 1'b0 : ctrl_hold;

    pfd_model detector (
        .ref_clk  (ref_clk),
        .div      (div),
        .en       (pfd_en),
        .force_on (pfd_force),
        .up       (up),
        .dn       (dn)
    );

    mmd_model #(
        .LATENCY (pll_pkg::DIVIDER_LATENCY)
    ) divider (
        .vco           (vco),
        .p             (p),
        .start_modulus (start_modulus),
        .div           (div),
        .win           (win),
        .share         (share),
        .cycles        (vco_cycles)
    );

    // the DAD window is gated by the detector enable, so nothing fires into the held pump node
    assign window = win && pfd_en;

    loop_analog analog (
        .run      (run),
        .up       (up),
        .dn       (dn),
        .win      (window),
        .share    (share),
        .share_en (share_en),
        .hold     (hold),
        .band     (band),
        .updn     (updn),
        .gain     (gain),
        .ofs      (ofs),
        .d1       (d1),
        .d2       (d2),
        .d3       (d3),
        .d4       (d4),
        .vco      (vco),
        .cmpq     (cmpq)
    );

    // set-up from the plusargs before anything moves
    initial begin
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "+params=FILE is required");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("mismatch_pct=%f", mismatch_pct));
        void'($value$plusargs("osc_scale=%f", osc_scale));
        void'($value$plusargs("osc_scale_us=%f", osc_scale_us));
        void'($value$plusargs("ref_stop_us=%f", ref_stop_us));
        void'($value$plusargs("cmp_offset_mv=%f", cmp_offset_mv));
        void'($value$plusargs("dad_gain_scale=%f", dad_gain_scale));
        void'($value$plusargs("pump_sample=%d", pump_sample));
        void'($value$plusargs("record_from_us=%f", record_from_us));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("spur_from_us=%f", spur_from_us));
        preset = $test$plusargs("preset");
        void'($value$plusargs("preset_band=%d", preset_band));
        void'($value$plusargs("preset_gain=%d", preset_gain));
        void'($value$plusargs("preset_vctrl=%f", preset_vctrl));
        void'($value$plusargs("preset_dad=%d", preset_dad));
        void'($value$plusargs("preset_updn=%d", preset_updn));
        void'($value$plusargs("nint=%d", preset_nint));
        void'($value$plusargs("frac=%d", preset_frac));
        void'($value$plusargs("step_ns=%f", step_ns));

        load(params_file);
        pump_model::select(pump_sample);
        dad_model::draw(seed, mismatch_pct / 100.0);
        dad_model::gain_scale = dad_gain_scale;
        if (osc_scale_us <= 0.0) vco_model::scale = osc_scale;
        analog.extra_offset = cmp_offset_mv * 1.0e-3;
        if (spur_from_us >= 0.0) analog.spur_from = spur_from_us * 1.0e-6;
        division = preset_nint + preset_frac / 1048576.0;
        analog.nominal_frequency = division * fref;
        start_modulus = preset ? preset_nint : 20;
        if (preset) analog.preset(preset_vctrl);
        if ($value$plusargs("record=%s", record_file)) begin
            record = $fopen(record_file, "w");
            if (record == 0) $fatal(1, "cannot write %s", record_file);
            $fdisplay(record, "time phase_error q gain band vctrl vco_error locked");
        end
        run = 1'b1;
    end

    // crystal reference, or for the preset start a free-running one whose first edge follows the
    // divider's first edge by step_ns
    initial begin
        ref_clk = 1'b0;
        wait (run);
        if (preset) begin
            @(posedge div);
            #(step_ns * 1000.0);
        end else begin
            #3000.0;
        end
        while ($realtime < ref_stop_us * 1.0e6) begin
            ref_clk = 1'b1;
            #(TREF_PS / 2) ref_clk = 1'b0;
            #(TREF_PS / 2);
        end
    end

    // a later oscillator scale takes effect once the phase has been integrated up to it
    initial begin
        wait (run);
        if (osc_scale_us > 0.0) begin
            #(osc_scale_us * 1.0e6);
            analog.advance();
            vco_model::scale = osc_scale;
        end
    end

    // preset start: the logic leaves reset 1 ns after div first falls
    initial begin
        wait (run);
        if (preset) begin
            @(negedge div);
            #1000.0 fixed_rst = 1'b0;
        end
    end

    // channel as written on the bus, for the oscillator's own phase error
    real division = 12.0;
    logic [19:0] bus_frac = '0;
    logic [4:0]  bus_nint = 5'd12;
    always @(posedge ref_clk) if (reg_we && !preset) begin
        case (reg_addr)
            4'd1: bus_nint = reg_wdata[4:0];
            4'd2: bus_frac[7:0] = reg_wdata;
            4'd3: bus_frac[15:8] = reg_wdata;
            4'd4: bus_frac[19:16] = reg_wdata[3:0];
            default: ;
        endcase
        division = bus_nint + bus_frac / 1048576.0;
        analog.nominal_frequency = division * fref;
    end

    // observation: each reference edge is paired with the one divider edge within half a
    // period of it, once the next reference edge has come
    real div_times [4] = '{default: -1.0};
    real window_times [4] = '{default: -1.0};
    real window_q [4] = '{default: 0.0};
    real last_ref = -1.0, last_vco_error = 0.0, last_vctrl = 0.0;
    int  record = 0;

    always @(posedge div) begin
        for (int index = 3; index > 0; index--) div_times[index] = div_times[index-1];
        div_times[0] = $realtime * 1.0e-12;
    end

    always @(posedge win) begin
        for (int index = 3; index > 0; index--) begin
            window_times[index] = window_times[index-1];
            window_q[index] = window_q[index-1];
        end
        window_times[0] = $realtime * 1.0e-12;
        window_q[0] = dad_model::code_q(d1, d2, d3, d4);
    end

    always @(posedge ref_clk) begin
        real now, error, q, paired;
        int  found;
        analog.advance();
        now = $realtime * 1.0e-12;
        vctrl = analog.v_ctrl;
        if (last_ref >= 0.0) begin
            found = 0;
            paired = 0.0;
            foreach (div_times[index])
                if (div_times[index] >= 0.0 && div_times[index] > last_ref - 0.5 * TREF_PS * 1.0e-12
                    && div_times[index] < last_ref + 0.5 * TREF_PS * 1.0e-12) begin
                    found++;
                    paired = div_times[index];
                end
            error = (found == 1) ? paired - last_ref : 0.0 / 0.0;
            phase_error = error;
            q = 0.0;
            for (int index = 3; index >= 0; index--)
                if (window_times[index] >= 0.0 && window_times[index] < paired) q = window_q[index];
            if (record != 0 && last_ref >= record_from_us * 1.0e-6)
                $fdisplay(record, "%.6e %.6e %.6f %0d %0d %.6f %.6e %0d", last_ref, error, q, gain, band,
                          last_vctrl, last_vco_error, locked);
        end
        last_ref = now;
        last_vctrl = vctrl;
        last_vco_error = (analog.phase - division * fref * now) / (division * fref);
    end

    initial begin
        wait (run);
        #(stop_us * 1.0e6);
        $finish;
    end

    final begin
        analog.advance();
        if (record != 0) $fclose(record);
        if (analog.spur_start >= 0.0)
            for (int k = 0; k < 3; k++)
                $display("spur %0d %.9e %.9e %.9e %.9e", k + 1, analog.spur_re[k], analog.spur_im[k],
                         analog.spur_start, analog.spur_stop);
    end

endmodule
