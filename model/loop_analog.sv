// Pump node, sampled filter, oscillator phase and trim comparator, integrated between events

module loop_analog (
    input  logic       run,
    input  logic       up,
    input  logic       dn,
    input  logic       win,
    input  logic       share,
    input  logic       share_en,
    input  logic       hold,
    input  logic [2:0] band,
    input  logic [4:0] updn,
    input  logic [4:0] gain,
    input  logic [4:0] ofs,
    input  logic [5:0] d1,
    input  logic [5:0] d2,
    input  logic [5:0] d3,
    input  logic [5:0] d4,
    output logic       vco,
    output logic       cmpq
);
    import loop_params::*;

    localparam real MOVING_STEP = 20.0e-12;
    localparam real QUIET_STEP = 250.0e-12;
    localparam real TWO_PI = 6.283185307179586;
    localparam int  HARMONICS = 3;

    // node voltages and the oscillator's phase in cycles since time zero
    real v_pump = 0.0, v_filt = 0.0, v_zero = 0.0, v_ctrl = 0.0;
    real phase = 0.0;
    real now_s = 0.0;

    // inputs as they were since the last event
    logic       up_on = 1'b0, dn_on = 1'b0, win_on = 1'b0, hold_on = 1'b0;
    logic       switch_on = 1'b0, switch_closed = 1'b0;
    logic [2:0] band_now = '0;
    logic [4:0] updn_now = 5'd16;
    real        dad_now = 0.0;

    // comparator offset beyond the measured one, and the reference spur's Fourier sums
    real extra_offset = 0.0;
    real spur_from = 1.0e300;
    real nominal_frequency = 0.0;
    real spur_re [HARMONICS], spur_im [HARMONICS];
    real spur_start = -1.0, spur_stop = -1.0;

    function automatic void preset(real voltage);
        v_pump = voltage;
        v_filt = voltage;
        v_zero = voltage;
        v_ctrl = voltage;
    endfunction

    function automatic real node_current(real v);
        real current;
        current = 0.0;
        if (up_on) current += pump_model::up_current(v, updn_now);
        if (dn_on) current -= pump_model::down_current(v, updn_now);
        if (win_on) current += dad_now;
        return current;
    endfunction

    function automatic real hold_current(real v, real ron);
        return hold_on ? (vmid - v) / ron : 0.0;
    endfunction

    // node equations: Cs at pump, share switch to filt, C2 at filt, R1-C1 zero, R3-C3 to vctrl
    function automatic void slope(input real vp, input real vf, input real vz, input real vc,
                                  output real dvp, output real dvf, output real dvz, output real dvc,
                                  output real dphase);
        real i_share;
        i_share = switch_closed ? (vf - vp) / share_ron : 0.0;
        // the DAD's internal nodes follow the pump node while the window is open
        dvp = (node_current(vp) + i_share) / (win_on ? cs + window_cap : cs);
        dvf = (-i_share - (vf - vz) / r1 - (vf - vc) / r3 + hold_current(vf, hold_ron_filt)) / c2;
        dvz = ((vf - vz) / r1 + hold_current(vz, hold_ron_zero)) / c1;
        dvc = ((vf - vc) / r3 + hold_current(vc, hold_ron_vctrl)) / c3;
        dphase = vco_model::frequency(band_now, vc);
    endfunction

    // Fourier sums of the frequency's deviation at the reference harmonics. The substep's
    // deviation is taken as constant over it, so the weight is the exact integral of the
    // harmonic over the substep, and unequal substeps leave no error coherent with the reference.
    function automatic void spur_sum(real middle, real h, real deviation);
        real angle, weight;
        if (spur_start < 0.0) spur_start = middle - 0.5 * h;
        spur_stop = middle + 0.5 * h;
        for (int k = 1; k <= HARMONICS; k++) begin
            angle = TWO_PI * k * fref * middle;
            weight = deviation * $sin(0.5 * TWO_PI * k * fref * h) / (0.5 * TWO_PI * k * fref * h);
            spur_re[k-1] += weight * $cos(angle);
            spur_im[k-1] -= weight * $sin(angle);
        end
    endfunction

    // RK4 substeps up to the present time, short while any current flows or share is closed
    function automatic void advance();
        real target, h, step_limit, dphase_total, middle;
        real k1 [5], k2 [5], k3 [5], k4 [5];
        target = $realtime * 1.0e-12;
        step_limit = (up_on || dn_on || win_on || switch_closed) ? MOVING_STEP : QUIET_STEP;
        while (now_s < target) begin
            h = target - now_s;
            if (h > step_limit) h = step_limit;
            if (now_s < spur_from && now_s + h > spur_from) h = spur_from - now_s;
            slope(v_pump, v_filt, v_zero, v_ctrl, k1[0], k1[1], k1[2], k1[3], k1[4]);
            slope(v_pump + 0.5 * h * k1[0], v_filt + 0.5 * h * k1[1], v_zero + 0.5 * h * k1[2],
                  v_ctrl + 0.5 * h * k1[3], k2[0], k2[1], k2[2], k2[3], k2[4]);
            slope(v_pump + 0.5 * h * k2[0], v_filt + 0.5 * h * k2[1], v_zero + 0.5 * h * k2[2],
                  v_ctrl + 0.5 * h * k2[3], k3[0], k3[1], k3[2], k3[3], k3[4]);
            slope(v_pump + h * k3[0], v_filt + h * k3[1], v_zero + h * k3[2], v_ctrl + h * k3[3],
                  k4[0], k4[1], k4[2], k4[3], k4[4]);
            v_pump += h / 6.0 * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + k4[0]);
            v_filt += h / 6.0 * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + k4[1]);
            v_zero += h / 6.0 * (k1[2] + 2.0 * k2[2] + 2.0 * k3[2] + k4[2]);
            v_ctrl += h / 6.0 * (k1[3] + 2.0 * k2[3] + 2.0 * k3[3] + k4[3]);
            dphase_total = h / 6.0 * (k1[4] + 2.0 * k2[4] + 2.0 * k3[4] + k4[4]);
            phase += dphase_total;
            if (!(v_pump > -1.0e3 && v_pump < 1.0e3 && v_ctrl > -1.0e3 && v_ctrl < 1.0e3 && phase < 1.0e300))
                $fatal(1, "node voltages undefined at %.3f ns (up %b dn %b win %b share %b hold %b, dad %g A)",
                       now_s * 1.0e9, up_on, dn_on, win_on, switch_closed, hold_on, dad_now);
            middle = now_s + 0.5 * h;
            now_s += h;
            if (middle > spur_from) spur_sum(middle, h, dphase_total - nominal_frequency * h);
        end
    endfunction

    // new switch states and codes take effect from now on
    function automatic void latch();
        up_on = up;
        dn_on = dn;
        win_on = win;
        switch_closed = switch_on;
        hold_on = hold;
        band_now = band;
        updn_now = updn;
        dad_now = dad_model::current(d1, d2, d3, d4, gain);
    endfunction

    always @(up or dn or win or switch_on or hold or band or updn or gain or d1 or d2 or d3 or d4) begin
        advance();
        latch();
    end

    // The switch closes after the comparator, clocked by the raw share, has decided.
    always @(share or share_en) switch_on <= #(share_delay * 1.0e12) share && share_en;

    real threshold;
    always @(posedge share) begin
        advance();
        threshold = cmp_offset + extra_offset + (real'(ofs) - 16.0) * cmp_step;
        cmpq = (v_pump - v_filt) > threshold;
    end

    // The DAD's internal nodes (window_cap) open at the dump level, which the servo holds at the
    // resting pump node, so only the switches' own charge lands as the window opens.
    always @(posedge win) begin
        advance();
        v_pump += window_charge_open / (cs + window_cap);
    end

    // Charge of the switched internal nodes, measured against q, lands as the window closes.
    // The window's q is kept from its opening, because the codes change as it closes.
    real q_window = 0.0;
    always @(posedge win) q_window = dad_model::code_q(d1, d2, d3, d4);

    always @(negedge win) begin
        advance();
        v_pump += window_charge_close / cs;
        if (qres_points > 1) v_pump += interpolate(q_window, qres_q, qres_charge, qres_points) / cs;
    end

    // Each edge is placed where the phase reaches the next half cycle. The wait is refined
    // once more when vctrl moved during it, so an edge lands within 2 fs of its crossing.
    real edge_phase = 0.5;
    real remaining;
    initial begin
        vco = 1'b0;
        cmpq = 1'b0;
        spur_re = '{default: 0.0};
        spur_im = '{default: 0.0};
        wait (run);
        latch();
        forever begin
            advance();
            remaining = (edge_phase - phase) / vco_model::frequency(band_now, v_ctrl);
            if (remaining < 2.0e-15) begin
                vco = ~vco;
                edge_phase += 0.5;
            end else begin
                #(remaining * 1.0e12);
            end
        end
    end

endmodule
