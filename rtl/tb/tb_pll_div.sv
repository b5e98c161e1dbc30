// pll_div testbench around an index-level model of a divider of latency DIV_L

module tb_pll_div;

    parameter int RTL_L = 1;
    parameter int DIV_L = 1;

    localparam longint ONE = 64'd1 << 20;
    localparam longint LSB = 64'd1 << 14;
    // truncation of e3 to 6 bits leaves t in [0, 1/64), and the second difference of t
    // stays within 2 (2^14 - 1) units of 2^-20 VCO period, just under 2 LSB
    localparam longint BOUND = 2 * (LSB - 1);
    localparam int     CYCLES = 65536;
    localparam int     DEPTH = 8;

    logic        clk;
    logic        rst = 1'b1;
    logic [4:0]  nint = 5'd12;
    logic [19:0] frac = '0;
    logic        dad_en = 1'b1;
    logic [4:0]  p;
    logic [5:0]  d1, d2, d3, d4;
    logic signed [7:0] q;

    int passed = 0;
    int failed = 0;

    pll_div #(
        .DIVIDER_LATENCY (RTL_L)
    ) dut (
        .clk    (clk),
        .rst    (rst),
        .slow   (1'b0),
        .nint   (nint),
        .frac   (frac),
        .dad_en (dad_en),
        .p      (p),
        .d1     (d1),
        .d2     (d2),
        .d3     (d3),
        .d4     (d4),
        .q      (q)
    );

    initial clk = 1'b0;
    always #5 clk = ~clk;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else    failed++;
        $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    // history of the last DEPTH logic edges, index 0 newest
    int  modulus_log [DEPTH];
    int  code_log    [DEPTH][4];
    bit  enable_log  [DEPTH];
    int  x_log       [DEPTH];

    // one logic edge: inputs were set 1 unit after the previous edge, outputs read 1 unit after this one
    task automatic step(input logic enable);
        int x_in;
        dad_en = enable;
        x_in = int'(dut.x);
        @(posedge clk);
        #1;
        for (int i = DEPTH - 1; i > 0; i--) begin
            modulus_log[i] = modulus_log[i-1];
            code_log[i]    = code_log[i-1];
            enable_log[i]  = enable_log[i-1];
            x_log[i]       = x_log[i-1];
        end
        modulus_log[0] = int'(p);
        code_log[0]    = '{int'(d1), int'(d2), int'(d3), int'(d4)};
        enable_log[0]  = enable;
        x_log[0]       = x_in;
    endtask

    function automatic int charge(input int unsigned k);
        return 126 - code_log[k][0] - code_log[k][1] - code_log[k][2] - code_log[k][3];
    endfunction

    task automatic restart(input logic [4:0] integer_part, input logic [19:0] fraction,
                           input int reset_edges);
        rst  = 1'b1;
        nint = integer_part;
        frac = fraction;
        repeat (reset_edges) step(1'b1);
        #0 rst = 1'b0;
    endtask

    // Phase is accumulated from the first divider edge whose following period is set by the
    // modulator's first sample, MODULUS_DELAY + DIV_L edges after the first edge out of reset.
    // Any earlier start only adds a constant that the loop takes out.
    task automatic run_channel(input string name, input logic [4:0] integer_part,
                               input logic [19:0] fraction, input int reset_edges,
                               input int gap_start, input int gap_length);
        longint n_fixed = longint'(integer_part) * ONE + longint'(fraction);
        longint phase = 0;
        longint worst = 0;
        longint worst_phase = 0;
        int     q_low = 999, q_high = -999;
        int     p_low = 99, p_high = -99;
        int     misses = 0, checked = 0;
        int     idle_misses = 0, idle_checked = 0;
        int     swap_misses = 0, role_misses = 0, swap_checked = 0;
        int     mapping_misses = 0;
        int     charge_port_misses = 0;
        int     last_role = -1;

        int     start = dut.MODULUS_DELAY + DIV_L;

        restart(integer_part, fraction, reset_edges);

        // edge k = 0 is the first edge out of reset; m counts divider rising edges
        for (int k = 0; k < CYCLES; k++) begin
            int m;
            logic enable = !(k >= gap_start && k < gap_start + gap_length);
            step(enable);

            if (int'(q) != charge(0)) charge_port_misses++;
            if (int'(p) < p_low)  p_low  = int'(p);
            if (int'(p) > p_high) p_high = int'(p);

            // rising edge m = k + 1 uses the codes just written at edge k
            m = k + 1;
            if (m > start) begin
                // period m - 1 was set by the modulus written at edge m - 1 - DIV_L
                phase += longint'(modulus_log[DIV_L]) * ONE - n_fixed;
            end
            if (m >= start) begin
                if (enable_log[0]) begin
                    longint error = longint'(charge(0)) * LSB + phase;
                    checked++;
                    if (error > BOUND || error < -BOUND) misses++;
                    if (error > worst) worst = error;
                    if (-error > worst) worst = -error;
                    if (phase > worst_phase) worst_phase = phase;
                    if (-phase > worst_phase) worst_phase = -phase;
                    if (charge(0) < q_low)  q_low  = charge(0);
                    if (charge(0) > q_high) q_high = charge(0);
                end else begin
                    idle_checked++;
                    if (charge(0) != 0 || code_log[0][0] != 63 || code_log[0][1] != 0
                            || code_log[0][2] != 0 || code_log[0][3] != 63)
                        idle_misses++;
                end
            end

            // code mapping and pair swap, in cycles enabled now and one edge back
            if (k >= 3 && enable_log[0] && enable_log[1]) begin
                int xn = x_log[0], x1 = x_log[1], x2 = x_log[2];
                int role;
                bit even = code_log[0][0] == 63 - xn && code_log[0][1] == x1
                        && code_log[0][2] == x1 && code_log[0][3] == 63 - x2;
                bit odd  = code_log[0][0] == x1 && code_log[0][1] == 63 - xn
                        && code_log[0][2] == 63 - x2 && code_log[0][3] == x1;
                if (!even && !odd) mapping_misses++;
                role = (even && !odd) ? 0 : (odd && !even) ? 1 : -1;
                if (role >= 0 && last_role >= 0 && role == last_role) role_misses++;
                if (role >= 0) last_role = role;
                else if (last_role >= 0) last_role = 1 - last_role;
                // Every array carries one sample in two consecutive cycles with opposite
                // signs, so its two codes add to 63. In pair (1, 2) the sample enters as
                // +x[n], in pair (3, 4) as -x[n-1].
                for (int a = 0; a < 4; a++) begin
                    bit reversal = (a == 0 || a == 2) ? (role == 1) : (role == 0);
                    if (role >= 0 && reversal) begin
                        swap_checked++;
                        if (code_log[1][a] + code_log[0][a] != 63) swap_misses++;
                    end
                end
            end else begin
                last_role = -1;
            end
        end

        if (RTL_L == DIV_L) begin
            report({name, "_alignment"}, misses == 0 && checked > 0,
                   $sformatf("edges=%0d worst=%.3f LSB bound=%.3f LSB q in %0d..%0d phase up to %.3f Tvco",
                             checked, real'(worst) / real'(LSB), real'(BOUND) / real'(LSB),
                             q_low, q_high, real'(worst_phase) / real'(ONE)));
        end else begin
            report({name, "_misalignment_seen"}, misses > 0,
                   $sformatf("rtl L=%0d divider L=%0d misses=%0d of %0d worst=%.3f LSB",
                             RTL_L, DIV_L, misses, checked, real'(worst) / real'(LSB)));
        end
        report({name, "_modulus_range"},
               p_low >= int'(integer_part) - 3 && p_high <= int'(integer_part) + 4,
               $sformatf("p in %0d..%0d", p_low, p_high));
        report({name, "_code_mapping"}, mapping_misses == 0, $sformatf("misses=%0d", mapping_misses));
        report({name, "_charge_port"}, charge_port_misses == 0, $sformatf("misses=%0d", charge_port_misses));
        report({name, "_pair_swap"}, role_misses == 0 && swap_misses == 0 && swap_checked > CYCLES,
               $sformatf("reversals checked=%0d repeated roles=%0d arrays not reversing=%0d",
                         swap_checked, role_misses, swap_misses));
        if (gap_length > 0)
            report({name, "_disabled_zero_net"}, idle_misses == 0 && idle_checked == gap_length,
                   $sformatf("idle edges=%0d misses=%0d", idle_checked, idle_misses));
    endtask

    task automatic check_reset();
        int misses = 0;
        rst  = 1'b1;
        nint = 5'd13;
        frac = 20'd1049;
        for (int k = 0; k < 4; k++) begin
            step(1'b1);
            if (k > 0 && (p != 5'd13 || d1 != 6'd63 || d2 != 6'd0 || d3 != 6'd0 || d4 != 6'd63))
                misses++;
        end
        report("reset_state", misses == 0 && q == 8'sd0,
               $sformatf("misses=%0d q=%0d", misses, q));
    endtask

    initial begin
        check_reset();
        // the last two restart from a reset of a single edge
        run_channel("div_617p28", 5'd12, 20'd362388, 8, 20000, 300);
        run_channel("div_500p1", 5'd10, 20'd2097, 8, 0, 0);
        run_channel("div_530p0", 5'd10, 20'd629146, 8, 0, 0);
        run_channel("div_799p9", 5'd15, 20'd1046479, 8, 0, 0);
        run_channel("div_650p05", 5'd13, 20'd1049, 1, 0, 0);
        run_channel("div_odd", 5'd11, 20'h5A5A5, 1, 0, 0);
        $display("DONE tb_pll_div_rtl%0d_div%0d %0d passed, %0d failed", RTL_L, DIV_L, passed, failed);
        $finish;
    end

endmodule
