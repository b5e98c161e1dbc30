// Idealised loop around pll_ctrl with the loop model's ports and plusargs, for quick debugging

`timescale 1ns / 1ps

module loop_standin (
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

    localparam real VMID       = 0.9;
    localparam real ICP        = 100.0e-6;
    localparam real CS         = 2.0e-12;
    localparam real CMP_STEP   = 0.5e-3;
    localparam real CMP_NOISE  = 0.1e-3;
    localparam real UPDN_STEP  = 0.0025;
    localparam real MISMATCH   = -0.013;
    localparam real PROPORTION = 2.67e11;
    localparam real INTEGRAL   = 1.33e10;

    // stress settings
    real osc_scale = 1.0;
    real osc_scale_us = 0.0;
    real ref_stop_us = 1.0e9;
    real cmp_offset_mv = 2.0;
    real dad_gain_scale = 1.0;
    int  seed = 1;

    initial begin
        void'($value$plusargs("osc_scale=%f", osc_scale));
        void'($value$plusargs("osc_scale_us=%f", osc_scale_us));
        void'($value$plusargs("ref_stop_us=%f", ref_stop_us));
        void'($value$plusargs("cmp_offset_mv=%f", cmp_offset_mv));
        void'($value$plusargs("dad_gain_scale=%f", dad_gain_scale));
        void'($value$plusargs("seed=%d", seed));
    end

    logic       vco, div, share, cmpq;
    logic [4:0] p, gain, updn, ofs;
    logic [5:0] d1, d2, d3, d4;
    logic [2:0] band;
    logic       pfd_en, pfd_force, share_en, hold;

    pll_ctrl logic_top (.*);

    // reference, stopped low
    initial begin
        ref_clk = 1'b0;
        forever begin
            #10 ref_clk = ($realtime < ref_stop_us * 1.0e3) ? ~ref_clk : 1'b0;
        end
    end

    // Band centres at vmid run from 450 MHz up by 12.6% a band, and each band tunes by 1.3
    // across 0.55 to 1.25 V and stays flat outside, so a band has hard ends.
    real v_int = VMID;

    function automatic real frequency(input logic [2:0] code, input real v);
        real scale;
        scale = ($realtime >= osc_scale_us * 1.0e3) ? osc_scale : 1.0;
        if (v < 0.55) v = 0.55;
        if (v > 1.25) v = 1.25;
        return scale * 450.0e6 * (1.126 ** code) * (1.3 ** ((v - VMID) / 0.7));
    endfunction

    initial begin
        vco = 1'b0;
        vctrl = VMID;
        #1;
        forever #(0.5e9 / frequency(band, vctrl)) vco = ~vco;
    end

    // divider with the retiming chain's timing, latency 2
    int half = 0;
    int modulus = 20;
    int pipeline [2] = '{20, 20};
    real t_vco;

    always @(vco) begin
        half++;
        if (half == 2 * modulus) begin
            half = 0;
            pipeline[1] = pipeline[0];
            pipeline[0] = (p < 5'd4) ? 4 : int'(p);
            modulus = pipeline[1];
            div = 1'b1;
        end
        if (half == 5) div = 1'b0;
        if (half == 6) share = 1'b1;
        if (half == 8) share = 1'b0;
    end

    initial begin
        div = 1'b0;
        share = 1'b0;
        cmpq = 1'b0;
    end

    // tri-state detector, charge in coulombs gathered on the sampling capacitor
    real charge = 0.0;
    real pulse_start = 0.0;
    int  pfd_state = 0;
    real t_ref = 0.0, t_div = 0.0;

    always @(posedge ref_clk) begin
        t_ref = $realtime;
        if (pfd_en) begin
            if (pfd_state < 0) begin
                charge -= ICP * ($realtime - pulse_start) * 1.0e-9;
                pfd_state = 0;
            end else if (pfd_state == 0) begin
                pfd_state = 1;
                pulse_start = $realtime;
            end
        end else begin
            pfd_state = 0;
        end
    end

    always @(posedge div) begin
        t_div = $realtime;
        phase_error = (t_div - t_ref) * 1.0e-9;
        if (phase_error > 10.0e-9) phase_error -= 20.0e-9;
        t_vco = 1.0e9 / frequency(band, vctrl);
        if (pfd_en) begin
            if (pfd_state > 0) begin
                charge += ICP * ($realtime - pulse_start) * 1.0e-9;
                pfd_state = 0;
            end else if (pfd_state == 0) begin
                pfd_state = -1;
                pulse_start = $realtime;
            end
            // DAD charge returned at the divider edge
            charge += dad_gain_scale * (48.0 + gain) / 64.0
                    * (126.0 - d1 - d2 - d3 - d4) / 64.0 * ICP * t_vco * 1.0e-9;
        end
    end

    // forced pulses carry the up/down difference
    always @(negedge pfd_force) begin
        charge += ICP * (MISMATCH + (updn - 16.0) * UPDN_STEP) * 10.0e-9;
    end

    // comparator, then share into a proportional-integral filter
    real threshold, noise;

    always @(posedge share) begin
        threshold = cmp_offset_mv * 1.0e-3 + (ofs - 16.0) * CMP_STEP;
        noise = CMP_NOISE * $dist_normal(seed, 0, 1000) / 1000.0;
        cmpq = charge / CS + noise > threshold;
        if (hold) begin
            v_int = VMID;
            vctrl = VMID;
        end
        if (share_en) begin
            if (!hold) begin
                v_int += INTEGRAL * charge;
                if (v_int < 0.0) v_int = 0.0;
                if (v_int > 1.8) v_int = 1.8;
                vctrl = v_int + PROPORTION * charge;
            end
            charge = 0.0;
        end
    end

endmodule
