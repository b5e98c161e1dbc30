// Testbench of the logic around the loop model, one case a run chosen by +case

`ifndef LOOP_MODEL
`define LOOP_MODEL pll_model
`endif

module tb_logic;

    timeunit 1ns;
    timeprecision 1ps;

    import pll_pkg::*;

    // CTRL and STATUS bits
    localparam logic [7:0] ENABLE    = 8'h01;
    localparam logic [7:0] DAD_EN    = 8'h04;
    localparam logic [7:0] TRIM_EN   = 8'h08;
    localparam logic [7:0] BAND_OVR  = 8'h10;
    localparam int LOCKED    = 0;
    localparam int LOL       = 1;
    localparam int BAND_FAIL = 2;
    localparam int TRIM_DONE = 3;
    localparam int TRIM_FAIL = 4;
    localparam int RANGE_ERR = 5;

    // limits of the specification and the architecture
    localparam real LOCK_US      = 20.0;
    localparam real TRIM_US      = 40.0;
    localparam int  HOLD_WINDOWS = 64;
    localparam real WINDOW_US    = 0.64;

    logic       rst_n = 1'b0;
    logic       ref_clk;
    logic [3:0] reg_addr = STATUS;
    logic [7:0] reg_wdata = '0;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic       locked, lol;
    real        vctrl, phase_error;

    `LOOP_MODEL loop (.*);

    // case settings
    string case_name = "";
    int    nint = 12, frac = 362388;
    int    next_nint = 10, next_frac = 629146;
    int    forced_band = -1;
    real   cmp_total_mv = 0.0, cmp_step_mv = 0.5;
    real   osc_scale_us = 0.0, ref_stop_us = 0.0;
    real   updn_ideal = -1.0;
    real   gain_ideal = -1.0;
    real   vmid = 0.9;

    bit    finished = 1'b0;

    // First rise of each STATUS bit in us, and the largest step of vctrl from vmid during
    // band search (2 to 6 us from the start), when the detector must be quiet. Reset before
    // it brings vctrl from its cold value, and the up/down trim after it moves vctrl by design.
    real   rise_us [6] = '{default: -1.0};
    real   held_worst_mv = 0.0;
    real   enable_us = 1.0e9;

    always @(negedge ref_clk) begin
        #1;
        if (reg_addr == STATUS && !reg_we) begin
            for (int index = 0; index < 6; index++)
                if (reg_rdata[index] && rise_us[index] < 0.0) rise_us[index] = now_us();
            if (reg_rdata[7:6] == 2'd1 && now_us() > enable_us + 2.0 && now_us() < enable_us + 6.0) begin
                if ((vctrl - vmid) * 1.0e3 > held_worst_mv) held_worst_mv = (vctrl - vmid) * 1.0e3;
                if ((vmid - vctrl) * 1.0e3 > held_worst_mv) held_worst_mv = (vmid - vctrl) * 1.0e3;
            end
        end
    end

    // reference duty, measured on the clock the logic sees
    real   ref_rise_ns = -1.0, ref_high_ns = 0.0, ref_period_ns = 0.0;

    always @(ref_clk) begin
        if (ref_clk) begin
            if (ref_rise_ns >= 0.0) ref_period_ns = $realtime - ref_rise_ns;
            ref_rise_ns = $realtime;
        end else if (ref_rise_ns >= 0.0) begin
            ref_high_ns = $realtime - ref_rise_ns;
        end
    end

    function automatic real ref_duty();
        return ref_period_ns > 0.0 ? ref_high_ns / ref_period_ns : 0.0;
    endfunction

    // Margin of the edge count around its sample on the falling reference edge while locked,
    // in zero-delay logic, so gate delays come off it.
    real   count_change_ns = -1.0e9, count_sample_ns = -1.0;
    real   count_setup_ns = 1.0e9, count_hold_ns = 1.0e9;

    always @(loop.logic_top.edges_gray) begin
        count_change_ns = $realtime;
        if (locked && count_sample_ns >= 0.0 && $realtime - count_sample_ns < count_hold_ns)
            count_hold_ns = $realtime - count_sample_ns;
    end

    always @(negedge ref_clk) begin
        count_sample_ns = locked ? $realtime : -1.0;
        if (locked && $realtime - count_change_ns < count_setup_ns) count_setup_ns = $realtime - count_change_ns;
    end

    // Start-up steps, taken from inside the sequencer for the record only. They are printed
    // as one STEPS line and judged by nothing.
    real   offset_end_us = -1.0, updn_end_us = -1.0, band_end_us = -1.0, acquire_us = -1.0;

    always @(negedge loop.logic_top.sequencer.ofs_busy)
        if (offset_end_us < 0.0) offset_end_us = now_us() - enable_us;
    always @(negedge loop.logic_top.sequencer.updn_busy)
        if (updn_end_us < 0.0) updn_end_us = now_us() - enable_us;
    always @(posedge ref_clk) begin
        if (band_end_us < 0.0 && loop.logic_top.sequencer.state.name() == "TRIM_WAIT")
            band_end_us = now_us() - enable_us;
        if (acquire_us < 0.0 && loop.logic_top.sequencer.state.name() == "ACQUIRE")
            acquire_us = now_us() - enable_us;
    end

    task automatic report_steps(input real lock_us);
        $display("STEPS %s offset %.2f us, up/down %.2f us, band search %.2f us, acquisition from %.2f us, lock %.2f us",
                 case_name, offset_end_us, updn_end_us, band_end_us, acquire_us, lock_us);
    endtask

    function automatic real now_us();
        return $realtime / 1000.0;
    endfunction

    task automatic report(input bit ok, input string detail);
        $display("%s %s %s", ok ? "PASS" : "FAIL", case_name, detail);
        $display("DONE");
        finished = 1'b1;
        $finish;
    endtask

    // bus, driven on the falling reference edge and left on STATUS
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_addr  = STATUS;
    endtask

    // the address is held to the next falling edge, so the STATUS monitor never sees other data
    task automatic read(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
        @(negedge ref_clk);
        reg_addr = STATUS;
    endtask

    task automatic write_channel(input int integer_part, input int fraction);
        write(NINT, 8'(integer_part));
        write(FRAC0, 8'(fraction));
        write(FRAC1, 8'(fraction >> 8));
        write(FRAC2, 8'(fraction >> 16));
    endtask

    // wait for a STATUS bit to reach a level; returns the time in us, or -1 at the limit
    task automatic wait_status(input int index, input bit level, input real limit_us, output real at_us);
        real deadline;
        deadline = now_us() + limit_us;
        at_us = -1.0;
        while (now_us() < deadline) begin
            @(negedge ref_clk);
            #1;
            if (reg_addr == STATUS && reg_rdata[index] == level) begin
                at_us = now_us();
                return;
            end
        end
    endtask

    // count STATUS samples in which a bit differs from a level over a span
    task automatic watch_status(input int index, input bit level, input real span_us, output int misses);
        real deadline;
        deadline = now_us() + span_us;
        misses = 0;
        while (now_us() < deadline) begin
            @(negedge ref_clk);
            #1;
            if (reg_addr == STATUS && reg_rdata[index] != level) misses++;
        end
    endtask

    task automatic start(input int integer_part, input int fraction, input logic [7:0] extra);
        write_channel(integer_part, fraction);
        write(CTRL, ENABLE | DAD_EN | TRIM_EN | extra);
        enable_us = now_us();
    endtask

    // Lock from cold start within 20 us, the lock held for 64 windows, then the trim done
    // within 40 us of lock without trim_fail. The pump code must lie within one step of the
    // balance point where one is given.
    task automatic lock_case(input bit hold_long, input int gain_low, input int gain_high);
        real        begin_us, lock_us, done_us, trim_us, updn_error, gain_error;
        int         lost;
        logic [7:0] band, gain, updn, ofs, status;
        start(nint, frac, 8'h00);
        begin_us = now_us();
        wait_status(LOCKED, 1'b1, 2.0 * LOCK_US, lock_us);
        if (lock_us < 0.0) begin
            read(BAND, band);
            report(1'b0, $sformatf("no lock within %.0f us, band %0d vctrl %.3f", 2.0 * LOCK_US, band, vctrl));
            return;
        end
        lock_us -= begin_us;
        watch_status(LOL, 1'b0, hold_long ? HOLD_WINDOWS * WINDOW_US : 8 * WINDOW_US, lost);
        wait_status(TRIM_DONE, 1'b1, TRIM_US, done_us);
        read(STATUS, status);
        read(BAND, band);
        read(TRIM, gain);
        read(UPDN, updn);
        read(CMPOFS, ofs);
        trim_us = rise_us[TRIM_DONE] < 0.0 ? -1.0 : rise_us[TRIM_DONE] - rise_us[LOCKED];
        updn_error = updn_ideal < 0.0 ? 0.0 : $itor(updn) - updn_ideal;
        gain_error = gain_ideal < 0.0 ? 0.0 : $itor(gain) - gain_ideal;
        report_steps(lock_us);
        report(lock_us <= LOCK_US && lost == 0 && done_us >= 0.0 && trim_us <= TRIM_US && !status[TRIM_FAIL]
               && status[LOCKED] && int'(gain) >= gain_low && int'(gain) <= gain_high
               && updn_error <= 1.0 && updn_error >= -1.0 && gain_error <= 1.0 && gain_error >= -1.0,
               $sformatf("lock %.2f us, lol samples %0d over %0d windows, trim done %.2f us after lock, band %0d gain %0d%s updn %0d%s ofs %0d status %02h, reference duty %.1f%%, count settled %.2f ns before its sample and held %.2f ns after",
                         lock_us, lost, hold_long ? HOLD_WINDOWS : 8, trim_us, band, gain,
                         gain_ideal < 0.0 ? "" : $sformatf(" (ideal %.2f)", gain_ideal), updn,
                         updn_ideal < 0.0 ? "" : $sformatf(" (balance %.2f)", updn_ideal), ofs, status,
                         100.0 * ref_duty(), count_setup_ns, count_hold_ns));
    endtask

    // A DAD too weak for the whole range must push the code to 31 and raise trim_fail.
    task automatic trim_fail_case();
        real        lock_us, fail_us;
        logic [7:0] gain, status;
        start(nint, frac, 8'h00);
        wait_status(LOCKED, 1'b1, 2.0 * LOCK_US, lock_us);
        wait_status(TRIM_FAIL, 1'b1, 2.0 * TRIM_US, fail_us);
        read(STATUS, status);
        read(TRIM, gain);
        report(lock_us >= 0.0 && fail_us >= 0.0 && !status[TRIM_DONE] && gain == 8'd31,
               $sformatf("lock at %.2f us, trim_fail at %.2f us, gain %0d status %02h", lock_us, fail_us, gain, status));
    endtask

    task automatic band_fail_case();
        real        fail_us;
        logic [7:0] band, status;
        start(nint, frac, 8'h00);
        wait_status(BAND_FAIL, 1'b1, 4.0 * LOCK_US, fail_us);
        read(STATUS, status);
        read(BAND, band);
        report(fail_us >= 0.0 && !status[LOCKED],
               $sformatf("band_fail at %.2f us, band %0d status %02h", fail_us, band, status));
    endtask

    // The reference stops after lock, and the watchdog must clear locked within 1 us.
    task automatic reference_stop_case();
        real lock_us, cleared_us;
        int  relapses;
        start(nint, frac, 8'h00);
        wait_status(LOCKED, 1'b1, 2.0 * LOCK_US, lock_us);
        if (lock_us < 0.0 || lock_us > ref_stop_us) begin
            report(1'b0, $sformatf("no lock before the reference stops at %.1f us", ref_stop_us));
            return;
        end
        #((ref_stop_us - now_us()) * 1000.0);
        cleared_us = -1.0;
        for (int step = 0; step < 200; step++) begin
            #10;
            if (!locked && lol) begin
                cleared_us = now_us() - ref_stop_us;
                break;
            end
        end

        // the reference domain is frozen, so the status must stay as the watchdog left it
        relapses = 0;
        for (int step = 0; step < 500 && cleared_us >= 0.0; step++) begin
            #10;
            if (locked || !lol) relapses++;
        end
        report(cleared_us >= 0.0 && cleared_us <= 1.0 && relapses == 0,
               $sformatf("lock at %.2f us, locked cleared and lol set %.3f us after the stop, %0d samples out of that state over the next 5 us",
                         lock_us, cleared_us, relapses));
    endtask

    // The band is forced near the top of its range for the first lock and then released; once
    // the oscillator slows by 2% the loop must lose lock, step one band up and lock again.
    task automatic oscillator_slow_case();
        real        lock_us, lost_us, relock_us;
        logic [7:0] band_before, band_after, status;
        write(BAND, 8'(forced_band));
        start(nint, frac, BAND_OVR);
        wait_status(LOCKED, 1'b1, 2.0 * LOCK_US, lock_us);
        write(CTRL, ENABLE | DAD_EN | TRIM_EN);
        read(BAND, band_before);
        if (lock_us < 0.0 || now_us() > osc_scale_us) begin
            report(1'b0, $sformatf("no lock before the oscillator slows at %.1f us", osc_scale_us));
            return;
        end
        wait_status(LOL, 1'b1, osc_scale_us - now_us() + 10.0, lost_us);
        wait_status(LOCKED, 1'b1, 2.0 * LOCK_US, relock_us);
        read(BAND, band_after);
        read(STATUS, status);
        report(lost_us >= osc_scale_us && relock_us >= 0.0 && band_after == band_before + 8'd1 && !status[BAND_FAIL],
               $sformatf("lock at %.2f us in band %0d, lol at %.2f us, lock again at %.2f us in band %0d status %02h",
                         lock_us, band_before, lost_us, relock_us, band_after, status));
    endtask

    // A new channel is written while locked, NINT first. The loop must stay locked on the old
    // channel until the FRAC high byte is written, then take the whole channel at once and
    // lock again within 20 us. range_err must never rise, although NINT = 16 with the old FRAC
    // is out of range.
    task automatic channel_change_case();
        real        lock_us, change_us, relock_us, unlocked_us;
        int         lost;
        logic [7:0] status, band;
        start(nint, frac, 8'h00);
        wait_status(LOCKED, 1'b1, 2.0 * LOCK_US, lock_us);
        if (lock_us < 0.0) begin
            report(1'b0, "no first lock");
            return;
        end
        #(5.0 * 1000.0);
        write(NINT, 8'(next_nint));
        write(FRAC0, 8'(next_frac));
        write(FRAC1, 8'(next_frac >> 8));
        watch_status(LOCKED, 1'b1, 1.0, lost);
        write(FRAC2, 8'(next_frac >> 16));
        change_us = now_us();
        wait_status(LOCKED, 1'b0, 1.0, unlocked_us);
        wait_status(LOCKED, 1'b1, 2.0 * LOCK_US, relock_us);
        read(STATUS, status);
        read(BAND, band);
        report(lost == 0 && unlocked_us >= 0.0 && relock_us >= 0.0 && relock_us - change_us <= LOCK_US
               && rise_us[RANGE_ERR] < 0.0 && !status[LOL],
               $sformatf("lock at %.2f us, unlocked samples %0d while staged, channel %0d + %0d/2^20 applied at %.2f us, lock again %.2f us later in band %0d, range_err %s, status %02h",
                         lock_us, lost, next_nint, next_frac, change_us,
                         relock_us < 0.0 ? -1.0 : relock_us - change_us, band,
                         rise_us[RANGE_ERR] < 0.0 ? "never set" : $sformatf("set at %.2f us", rise_us[RANGE_ERR]), status));
    endtask

    // NINT = 16 with the running FRAC gives a division above 16.0. Once the FRAC high byte is
    // written it must be refused with range_err while the lock is kept.
    task automatic range_case();
        real        lock_us, error_us;
        int         lost;
        logic [7:0] status, integer_part;
        start(nint, frac, 8'h00);
        wait_status(LOCKED, 1'b1, 2.0 * LOCK_US, lock_us);
        write(NINT, 8'd16);
        write(FRAC2, 8'(frac >> 16));
        wait_status(RANGE_ERR, 1'b1, 1.0, error_us);
        watch_status(LOCKED, 1'b1, 4 * WINDOW_US, lost);
        read(STATUS, status);
        read(NINT, integer_part);
        report(lock_us >= 0.0 && error_us >= 0.0 && lost == 0 && status[LOCKED] && !status[LOL],
               $sformatf("lock at %.2f us, NINT %0d with FRAC %0d gives range_err after %.2f us, unlocked samples %0d status %02h",
                         lock_us, integer_part, frac, error_us < 0.0 ? -1.0 : error_us - lock_us, lost, status));
    endtask

    // With the comparator offset at its largest the search must end within one step of it,
    // and vctrl must stay within 10 mV of vmid through band search.
    task automatic offset_case();
        real        lock_us, residual_mv;
        logic [7:0] ofs;
        int         steps;
        start(nint, frac, 8'h00);
        wait_status(LOCKED, 1'b1, 2.0 * LOCK_US, lock_us);
        read(CMPOFS, ofs);
        steps = int'(ofs) - 16;
        residual_mv = cmp_total_mv + steps * cmp_step_mv;
        report(lock_us >= 0.0 && lock_us <= LOCK_US && residual_mv <= cmp_step_mv && residual_mv >= -cmp_step_mv
               && held_worst_mv <= 10.0,
               $sformatf("offset %.2f mV, code %0d leaves %.3f mV against a step of %.3f mV, vctrl within %.3f mV of vmid in band search, lock at %.2f us",
                         cmp_total_mv, ofs, residual_mv, cmp_step_mv, held_worst_mv, lock_us));
    endtask

    initial begin
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("frac=%d", frac));
        void'($value$plusargs("next_nint=%d", next_nint));
        void'($value$plusargs("next_frac=%d", next_frac));
        void'($value$plusargs("forced_band=%d", forced_band));
        void'($value$plusargs("cmp_total_mv=%f", cmp_total_mv));
        void'($value$plusargs("cmp_step_mv=%f", cmp_step_mv));
        void'($value$plusargs("osc_scale_us=%f", osc_scale_us));
        void'($value$plusargs("ref_stop_us=%f", ref_stop_us));
        void'($value$plusargs("updn_ideal=%f", updn_ideal));
        void'($value$plusargs("gain_ideal=%f", gain_ideal));
        void'($value$plusargs("vmid=%f", vmid));

        #200;
        rst_n = 1'b1;
        #100;

        case (case_name)
            "lock_530p0", "lock_799p9",
            "between_bands":             lock_case(1'b0, 0, 31);
            "lock_617p28", "lock_500p1": lock_case(1'b1, 0, 31);
            "gain_strong", "gain_weak":  lock_case(1'b0, 0, 31);
            "integer_10p0":              lock_case(1'b0, 16, 16);
            "integer_plus_lsb":          lock_case(1'b0, 15, 17);
            "gain_low":                  lock_case(1'b0, 22, 24);
            "trim_fail":                 trim_fail_case();
            "band_fail":                 band_fail_case();
            "reference_stop":            reference_stop_case();
            "oscillator_slow":           oscillator_slow_case();
            "channel_change":            channel_change_case();
            "range_error":               range_case();
            "offset_largest":            offset_case();
            default:                     report(1'b0, "unknown case");
        endcase
    end

    // a case that runs away is a failure
    initial begin
        real limit_us;
        limit_us = 200.0;
        void'($value$plusargs("limit_us=%f", limit_us));
        #(limit_us * 1000.0);
        if (!finished) begin
            $display("FAIL %s no result within %.0f us", case_name, limit_us);
            $display("DONE");
            $finish;
        end
    end

endmodule
