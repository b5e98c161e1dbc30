// Logic of the synthesizer in two clock domains. The reference domain holds the registers and
// the sequencer, and the divider domain, on the falling edge of div, holds the modulator, the
// DAD codes, the gain trim, a Gray edge counter and the reference watchdog. Channel settings
// only change while the modulator is held, and status crosses through two-flop synchronizers.

module pll_ctrl
    import pll_pkg::*;
(
    input  logic       ref_clk,
    input  logic       div,
    input  logic       rst_n,
    input  logic       cmpq,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [4:0] p,
    output logic [5:0] d1,
    output logic [5:0] d2,
    output logic [5:0] d3,
    output logic [5:0] d4,
    output logic [4:0] gain,
    output logic [2:0] band,
    output logic [4:0] updn,
    output logic [4:0] ofs,
    output logic       pfd_en,
    output logic       pfd_force,
    output logic       share_en,
    output logic       hold,
    output logic       locked,
    output logic       lol
);

    logic div_clk;
    logic ref_rst_n, div_rst_n;

    assign div_clk = ~div;

    pll_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    pll_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(div_rst_n));

    // reference domain signals
    logic        enable, dad_en, trim_en, band_ovr, trim_ovr, start, lol_clear;
    logic [4:0]  nint_written, nint;
    logic [19:0] frac_written, frac;
    logic [2:0]  band_set;
    logic [4:0]  gain_set, updn_set, ofs_set;
    logic        run, trim_run, force_request;
    logic        locked_ref, lol_ref, band_fail, trim_done, trim_fail;
    logic [1:0]  state_code;
    logic [7:0]  div_count;
    logic [5:0]  decisions, decisions_high;
    logic        ref_lost_ref, trim_done_ref, trim_fail_ref;
    logic [4:0]  gain_ref;

    // divider domain signals
    logic        run_div, trim_run_div, dad_en_div, trim_ovr_div;
    logic [4:0]  gain_forced;
    logic        modulator_rst;
    logic signed [7:0] charge;
    logic [4:0]  gain_trimmed;
    logic        trim_done_div, trim_fail_div;
    logic        ref_lost;

    pll_regs registers (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .enable    (enable),
        .dad_en    (dad_en),
        .trim_en   (trim_en),
        .band_ovr  (band_ovr),
        .trim_ovr  (trim_ovr),
        .start     (start),
        .lol_clear (lol_clear),
        .nint      (nint_written),
        .frac      (frac_written),
        .band_set  (band_set),
        .gain_set  (gain_set),
        .updn_set  (updn_set),
        .ofs_set   (ofs_set),
        .locked    (locked),
        .lol       (lol),
        .band_fail (band_fail),
        .trim_done (trim_done),
        .trim_fail (trim_fail),
        .state     (state_code),
        .band      (band),
        .gain      (gain_ref),
        .updn      (updn),
        .ofs       (ofs)
    );

    pll_seq sequencer (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .start         (start),
        .lol_clear     (lol_clear),
        .dad_en        (dad_en),
        .trim_en       (trim_en),
        .band_ovr      (band_ovr),
        .trim_ovr      (trim_ovr),
        .nint_in       (nint_written),
        .frac_in       (frac_written),
        .band_set      (band_set),
        .updn_set      (updn_set),
        .ofs_set       (ofs_set),
        .div_count     (div_count),
        .decisions     (decisions),
        .decisions_high(decisions_high),
        .ref_lost      (ref_lost_ref),
        .trim_done_div (trim_done_ref),
        .trim_fail_div (trim_fail_ref),
        .nint          (nint),
        .frac          (frac),
        .run           (run),
        .trim_run      (trim_run),
        .band          (band),
        .updn          (updn),
        .ofs           (ofs),
        .pfd_en        (pfd_en),
        .force_request (force_request),
        .share_en      (share_en),
        .hold          (hold),
        .locked        (locked_ref),
        .lol           (lol_ref),
        .band_fail     (band_fail),
        .trim_done     (trim_done),
        .trim_fail     (trim_fail),
        .state_code    (state_code)
    );

    // The force pulse runs from a rising reference edge to the falling edge one period later
    // (30 ns), so that the switching charge at its ends is small against the current it
    // compares. Each term is gated by a flop that changes only while its own term is off, and
    // the hand-overs at the two middle edges overlap rather than leave a gap.
    logic force_arm, force_mid, force_late;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            force_arm  <= 1'b0;
            force_late <= 1'b0;
        end else begin
            force_arm  <= force_request;
            force_late <= force_arm;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) force_mid <= 1'b0;
        else            force_mid <= force_arm;
    end

    assign pfd_force = (force_arm & ref_clk) | force_mid | (force_late & ref_clk);

    // The watchdog lives in the divider domain, because a stopped reference freezes the
    // reference domain with its outputs as they were.
    assign locked = locked_ref & ~ref_lost;
    assign lol    = lol_ref | ref_lost;

    // reference to divider
    pll_sync #(.WIDTH(4)) to_div (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     ({run, trim_run, dad_en, trim_ovr}),
        .q     ({run_div, trim_run_div, dad_en_div, trim_ovr_div})
    );

    pll_sync_word #(.WIDTH(5), .RESET_VALUE(5'd16)) gain_to_div (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (gain_set),
        .q     (gain_forced)
    );

    // modulator and DAD codes
    assign modulator_rst = ~run_div | ~div_rst_n;

    pll_div #(
        .DIVIDER_LATENCY (DIVIDER_LATENCY)
    ) modulator (
        .clk    (div_clk),
        .rst    (modulator_rst),
        .slow   (~run_div),
        .nint   (nint),
        .frac   (frac),
        .dad_en (dad_en_div),
        .p      (p),
        .d1     (d1),
        .d2     (d2),
        .d3     (d3),
        .d4     (d4),
        .q      (charge)
    );

    gain_trim trim (
        .clk  (div_clk),
        .rst  (modulator_rst),
        .run  (trim_run_div),
        .cmpq (cmpq),
        .q    (charge),
        .gain (gain_trimmed),
        .done (trim_done_div),
        .fail (trim_fail_div)
    );

    assign gain = trim_ovr_div ? gain_forced : gain_trimmed;

    // Comparator decisions are counted as highs and lows, each in Gray code. Only one bit of
    // the pair changes at a divider edge, so every sample in the reference domain holds whole
    // decisions, and the searches there can tell a fresh decision from one they have seen.
    logic [5:0] highs, lows, highs_gray, lows_gray, highs_sync, lows_sync;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            highs      <= '0;
            lows       <= '0;
            highs_gray <= '0;
            lows_gray  <= '0;
        end else if (cmpq) begin
            highs      <= highs + 6'd1;
            highs_gray <= 6'(binary_to_gray({2'b00, highs + 6'd1}));
        end else begin
            lows       <= lows + 6'd1;
            lows_gray  <= 6'(binary_to_gray({2'b00, lows + 6'd1}));
        end
    end

    pll_sync #(.WIDTH(12)) decisions_to_ref (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({highs_gray, lows_gray}),
        .q     ({highs_sync, lows_sync})
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            decisions_high <= '0;
            decisions      <= '0;
        end else begin
            decisions_high <= 6'(gray_to_binary({2'b00, highs_sync}));
            decisions      <= 6'(gray_to_binary({2'b00, highs_sync})) + 6'(gray_to_binary({2'b00, lows_sync}));
        end
    end

    // The Gray edge counter counts rising divider edges, the detector's edge, which in lock lies
    // within a few ns of the rising reference edge. The sample on the falling reference edge
    // then keeps about 6 ns from every count change.
    logic [7:0] edges, edges_gray, gray_sample, gray_ref;

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            edges      <= '0;
            edges_gray <= '0;
        end else begin
            edges      <= edges + 8'd1;
            edges_gray <= binary_to_gray(edges + 8'd1);
        end
    end

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) gray_sample <= '0;
        else            gray_sample <= edges_gray;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_ref  <= '0;
            div_count <= '0;
        end else begin
            gray_ref  <= gray_sample;
            div_count <= gray_to_binary(gray_ref);
        end
    end

    // divider to reference
    pll_sync #(.WIDTH(3)) to_ref (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({ref_lost, trim_done_div, trim_fail_div}),
        .q     ({ref_lost_ref, trim_done_ref, trim_fail_ref})
    );

    pll_sync_word #(.WIDTH(5), .RESET_VALUE(5'd16)) gain_to_ref (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (gain),
        .q     (gain_ref)
    );

    // Reference watchdog. A 2-bit Gray count of reference edges is watched from the divider
    // domain, where eight divider edges without a change set ref_lost until the modulator is
    // next held. Two bits cannot alias unless the divider period is a multiple of 80 ns.
    logic [1:0] ref_ticks, ticks_div, ticks_last;
    logic [3:0] quiet;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) ref_ticks <= '0;
        else            ref_ticks <= {ref_ticks[0], ~ref_ticks[1]};
    end

    pll_sync #(.WIDTH(2)) ticks_to_div (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (ref_ticks),
        .q     (ticks_div)
    );

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ticks_last <= '0;
            quiet      <= '0;
            ref_lost   <= 1'b0;
        end else begin
            ticks_last <= ticks_div;
            if (!run_div) begin
                quiet    <= '0;
                ref_lost <= 1'b0;
            end else if (ticks_div != ticks_last) begin
                quiet <= '0;
            end else if (quiet != 4'd8) begin
                quiet <= quiet + 4'd1;
                if (quiet == 4'd7) ref_lost <= 1'b1;
            end
        end
    end

endmodule
