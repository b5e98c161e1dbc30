// Start-up sequencer on the reference clock. After a start it holds the loop at vmid and finds
// the band at modulus 20, while the comparator offset and then the pump's up/down balance are
// trimmed beside it from fresh comparator decisions. It then releases the loop and counts
// divider edges in 32-cycle windows to declare lock. A loop that cannot lock steps its band
// toward the count error.

module pll_seq (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        start,
    input  logic        lol_clear,
    input  logic        dad_en,
    input  logic        trim_en,
    input  logic        band_ovr,
    input  logic        trim_ovr,
    input  logic [4:0]  nint_in,
    input  logic [19:0] frac_in,
    input  logic [2:0]  band_set,
    input  logic [4:0]  updn_set,
    input  logic [4:0]  ofs_set,

    input  logic [7:0]  div_count,
    input  logic [5:0]  decisions,
    input  logic [5:0]  decisions_high,
    input  logic        ref_lost,
    input  logic        trim_done_div,
    input  logic        trim_fail_div,

    output logic [4:0]  nint,
    output logic [19:0] frac,
    output logic        run,
    output logic        trim_run,
    output logic [2:0]  band,
    output logic [4:0]  updn,
    output logic [4:0]  ofs,
    output logic        pfd_en,
    output logic        force_request,
    output logic        share_en,
    output logic        hold,
    output logic        locked,
    output logic        lol,
    output logic        band_fail,
    output logic        trim_done,
    output logic        trim_fail,
    output logic [1:0]  state_code
);

    // cycles of the reference clock
    localparam int RESET_CYCLES   = 100;
    localparam int APPLY_CYCLE    = 8;
    localparam int BAND_SETTLE    = 4;
    localparam int BAND_WINDOW    = 64;
    localparam int RUN_CYCLE      = 8;
    localparam int RELEASE_CYCLE  = 16;
    localparam int ACQUIRE_CYCLES = 200;
    localparam int STEP_WAIT      = 200;
    localparam int LOCK_WINDOW    = 32;
    localparam int LOCK_WINDOWS   = 4;

    // fresh comparator decisions a step
    localparam logic [4:0] OFS_DECISIONS   = 5'd16;
    localparam logic [4:0] UPDN_DECISIONS  = 5'd3;
    localparam logic [4:0] CLEAR_DECISIONS = 5'd2;

    typedef enum logic [3:0] {
        IDLE, RESET, BAND_SEARCH, TRIM_WAIT, ACQUIRE, LOCK_DETECT, BAND_WAIT, HALT
    } state_t;

    typedef enum logic [1:0] {
        PULSE, PULSE_END, DECIDE, CLEAR
    } updn_step_t;

    state_t      state;
    logic [7:0]  timer;

    logic [2:0]  band_code;
    logic [4:0]  updn_code;
    logic [4:0]  ofs_code;

    // edges since a mark
    logic [7:0]  window_mark, window_count;

    assign window_count = div_count - window_mark;

    // outputs
    assign band = band_ovr ? band_set : band_code;
    assign updn = trim_ovr ? updn_set : updn_code;
    assign ofs  = trim_ovr ? ofs_set  : ofs_code;

    always_comb begin
        run      = 1'b0;
        hold     = 1'b1;
        pfd_en   = 1'b0;
        case (state)
            ACQUIRE: begin
                run    = timer >= 8'(RUN_CYCLE);
                hold   = timer < 8'(RELEASE_CYCLE);
                pfd_en = timer >= 8'(RELEASE_CYCLE);
            end
            LOCK_DETECT, BAND_WAIT: begin
                run    = 1'b1;
                hold   = 1'b0;
                pfd_en = 1'b1;
            end
            default: ;
        endcase
    end

    always_comb begin
        case (state)
            IDLE, HALT:                         state_code = 2'd0;
            RESET, BAND_SEARCH, TRIM_WAIT:      state_code = 2'd1;
            LOCK_DETECT:                        state_code = locked ? 2'd3 : 2'd2;
            default:                            state_code = 2'd2;
        endcase
    end

    assign trim_run = locked && state == LOCK_DETECT && trim_en && dad_en && !trim_ovr && frac != '0;

    // Comparator offset search, run from the start of reset beside band search with both
    // inputs at vmid. Each step keeps its trial bit when most of 16 fresh decisions are high.
    logic search_clear;
    logic ofs_busy, ofs_last, ofs_ready;
    logic ofs_launch, ofs_step, ofs_finish;

    assign search_clear = state == IDLE || state == HALT || (state == RESET && timer == 8'd0);
    assign ofs_launch   = state == RESET && timer == 8'd0 && !trim_ovr;
    assign ofs_step     = ofs_busy && ofs_ready && !search_clear;
    assign ofs_finish   = ofs_step && ofs_last;

    pll_search #(.KEEP_HIGH(1'b1)) ofs_search (
        .clk            (clk),
        .rst_n          (rst_n),
        .launch         (ofs_launch),
        .clear          (search_clear),
        .restart        (ofs_launch || ofs_step),
        .need           (OFS_DECISIONS),
        .decisions      (decisions),
        .decisions_high (decisions_high),
        .decide         (ofs_step),
        .advance        (ofs_step),
        .ready          (ofs_ready),
        .busy           (ofs_busy),
        .last           (ofs_last),
        .code           (ofs_code)
    );

    // Up/down trim, started as soon as the offset is known and run beside band search. Each
    // step sends one forced pulse with share_en low, which leaves (Iup - Idn) times 30 ns on the
    // sampling capacitor, and a high majority of three fresh decisions means
    // up is stronger. share_en then stays high for two fresh decisions to bring the capacitor
    // back to vmid.
    updn_step_t updn_step;
    logic [1:0] updn_wait;
    logic       updn_busy, updn_last, updn_ready;
    logic       updn_launch, updn_decide, updn_cleared, updn_restart;

    assign updn_launch  = ofs_finish && (state == RESET || state == BAND_SEARCH || state == TRIM_WAIT);
    assign updn_decide  = updn_busy && updn_step == DECIDE && updn_ready && !search_clear;
    assign updn_cleared = updn_busy && updn_step == CLEAR && updn_ready && !search_clear;
    assign updn_restart = (updn_busy && updn_step == PULSE_END && updn_wait == 2'd2) || updn_decide;

    pll_search #(.KEEP_HIGH(1'b0)) updn_search (
        .clk            (clk),
        .rst_n          (rst_n),
        .launch         (updn_launch),
        .clear          (search_clear),
        .restart        (updn_restart),
        .need           (updn_step == CLEAR ? CLEAR_DECISIONS : UPDN_DECISIONS),
        .decisions      (decisions),
        .decisions_high (decisions_high),
        .decide         (updn_decide),
        .advance        (updn_cleared),
        .ready          (updn_ready),
        .busy           (updn_busy),
        .last           (updn_last),
        .code           (updn_code)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            updn_step     <= PULSE;
            updn_wait     <= '0;
            share_en      <= 1'b1;
            force_request <= 1'b0;
        end else begin
            force_request <= 1'b0;
            updn_wait     <= updn_wait + 2'd1;
            if (search_clear) begin
                share_en <= 1'b1;
            end else if (updn_launch) begin
                updn_step <= PULSE;
                updn_wait <= '0;
                share_en  <= 1'b0;
            end else if (updn_busy) begin
                case (updn_step)
                    PULSE: if (updn_wait == 2'd2) begin
                        force_request <= 1'b1;
                        updn_wait     <= '0;
                        updn_step     <= PULSE_END;
                    end
                    // the pulse ends on the second falling edge after the request
                    PULSE_END: if (updn_wait == 2'd2) updn_step <= DECIDE;
                    DECIDE: if (updn_decide) begin
                        share_en  <= 1'b1;
                        updn_step <= CLEAR;
                    end
                    CLEAR: if (updn_cleared && !updn_last) begin
                        share_en  <= 1'b0;
                        updn_wait <= '0;
                        updn_step <= PULSE;
                    end
                    default: updn_step <= PULSE;
                endcase
            end
        end
    end

    // band search error, 320 count - 16 N64 has the sign of count - 64 N / 20
    logic signed [18:0] band_error;
    logic [10:0]        n64;

    assign n64        = {nint, frac[19:14]};
    assign band_error = $signed({3'b000, window_count, 8'd0}) + $signed({5'b00000, window_count, 6'd0})
                      - $signed({4'b0000, n64, 4'd0});

    logic [1:0]         band_bit;
    logic               has_slow, has_fast;
    logic [2:0]         slow_band, fast_band;
    logic signed [18:0] slow_error, fast_error;
    logic [7:0]         failed;
    logic [2:0]         band_kept;

    assign band_kept = band_error <= 0 ? band_code : band_code & ~(3'd1 << band_bit);

    // lock detection
    logic [4:0]         window_timer;
    logic [2:0]         good_run;
    logic [1:0]         group_windows;
    logic signed [9:0]  group_error;
    logic signed [9:0]  window_error;
    logic signed [9:0]  group_total;
    logic               window_end;

    assign window_end   = window_timer == 5'(LOCK_WINDOW - 1);
    assign window_error = $signed({2'b00, window_count}) - 10'sd32;
    assign group_total  = group_error + window_error;

    logic signed [9:0] group_kept;

    assign group_kept = group_total > 10'sd64 ? 10'sd64 : group_total < -10'sd64 ? -10'sd64 : group_total;

    logic [3:0] step_target;

    assign step_target = group_total < 0 ? {1'b0, band_code} + 4'd1 : {1'b0, band_code} - 4'd1;

    logic trim_done_integer;

    task automatic start_detection();
        timer         <= '0;
        window_mark   <= div_count;
        window_timer  <= '0;
        good_run      <= '0;
        group_windows <= '0;
        group_error   <= '0;
        state         <= LOCK_DETECT;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            timer             <= '0;
            nint              <= 5'd12;
            frac              <= '0;
            band_code         <= 3'd4;
            band_bit          <= 2'd2;
            has_slow          <= 1'b0;
            has_fast          <= 1'b0;
            slow_band         <= '0;
            fast_band         <= '0;
            slow_error        <= '0;
            fast_error        <= '0;
            failed            <= '0;
            window_mark       <= '0;
            window_timer      <= '0;
            good_run          <= '0;
            group_windows     <= '0;
            group_error       <= '0;
            locked            <= 1'b0;
            lol               <= 1'b0;
            band_fail         <= 1'b0;
            trim_done         <= 1'b0;
            trim_fail         <= 1'b0;
            trim_done_integer <= 1'b0;
        end else begin
            timer         <= (timer == 8'hff) ? timer : timer + 8'd1;

            // a forced band stays in use when the override is released
            if (band_ovr) band_code <= band_set;

            // status
            if (lol_clear) lol <= 1'b0;
            if (state == LOCK_DETECT && (trim_done_div || trim_done_integer)) trim_done <= 1'b1;
            if (state == LOCK_DETECT && trim_fail_div) trim_fail <= 1'b1;
            if (locked && trim_en && dad_en && !trim_ovr && frac == '0) trim_done_integer <= 1'b1;

            if (!enable) begin
                state  <= IDLE;
                locked <= 1'b0;
            end else if (start) begin
                state             <= RESET;
                timer             <= '0;
                locked            <= 1'b0;
                lol               <= 1'b0;
                band_fail         <= 1'b0;
                trim_done         <= 1'b0;
                trim_fail         <= 1'b0;
                trim_done_integer <= 1'b0;
                failed            <= '0;
            end else begin
                case (state)
                    RESET: begin
                        // the channel is taken while the modulator has long been held
                        if (timer == 8'(APPLY_CYCLE)) begin
                            nint <= nint_in;
                            frac <= frac_in;
                        end
                        if (timer == 8'(RESET_CYCLES - 1)) begin
                            timer     <= '0;
                            band_bit  <= 2'd2;
                            has_slow  <= 1'b0;
                            has_fast  <= 1'b0;
                            band_code <= 3'b100;
                            if (band_ovr) state <= TRIM_WAIT;
                            else          state <= BAND_SEARCH;
                        end
                    end

                    // binary search on the count at modulus 20, then the nearer of the
                    // slowest band above the target and the fastest below it
                    BAND_SEARCH: begin
                        if (timer == 8'(BAND_SETTLE)) window_mark <= div_count;
                        if (timer == 8'(BAND_SETTLE + BAND_WINDOW)) begin
                            timer <= '0;
                            if (band_error <= 0) begin
                                has_slow   <= 1'b1;
                                slow_band  <= band_code;
                                slow_error <= band_error;
                            end else begin
                                has_fast   <= 1'b1;
                                fast_band  <= band_code;
                                fast_error <= band_error;
                            end
                            if (band_bit == 2'd0) begin
                                if (band_error <= 0) begin
                                    band_code <= (has_fast && fast_error < -band_error) ? fast_band : band_code;
                                end else begin
                                    band_code <= !has_slow ? band_kept
                                               : (-slow_error <= band_error) ? slow_band : band_code;
                                end
                                state <= TRIM_WAIT;
                            end else begin
                                band_code <= band_kept | (3'd1 << (band_bit - 2'd1));
                                band_bit  <= band_bit - 2'd1;
                            end
                        end
                    end

                    TRIM_WAIT: begin
                        if (!ofs_busy && !updn_busy && timer > 8'd1) begin
                            timer <= '0;
                            state <= ACQUIRE;
                        end
                    end

                    ACQUIRE: begin
                        if (timer == 8'(ACQUIRE_CYCLES - 1)) begin
                            start_detection();
                        end
                    end

                    // Lock takes four windows in a row of exactly 32 edges, and any other
                    // window clears it. Every fourth window, an error summed to more than two
                    // edges moves the band one step toward it, away from a band that failed.
                    // The sum runs on until lock rather than restarting each four windows,
                    // because a band that falls short by under 1.6% would never step otherwise.
                    LOCK_DETECT: begin
                        window_timer <= window_timer + 5'd1;
                        if (ref_lost) begin
                            // the held modulator restarts the trim as well
                            locked            <= 1'b0;
                            lol               <= 1'b1;
                            trim_done         <= 1'b0;
                            trim_fail         <= 1'b0;
                            trim_done_integer <= 1'b0;
                            timer             <= '0;
                            state             <= ACQUIRE;
                        end else if (window_end) begin
                            window_timer  <= '0;
                            window_mark   <= div_count;
                            group_windows <= group_windows + 2'd1;
                            group_error   <= group_kept;
                            if (window_count == 8'(LOCK_WINDOW)) begin
                                good_run <= (good_run == 3'(LOCK_WINDOWS)) ? good_run : good_run + 3'd1;
                                if (good_run >= 3'(LOCK_WINDOWS - 1)) begin
                                    locked      <= 1'b1;
                                    group_error <= '0;
                                end
                            end else begin
                                good_run <= '0;
                                locked   <= 1'b0;
                                if (locked) lol <= 1'b1;
                            end
                            if (group_windows == 2'd3 && !band_ovr
                                    && (group_total > 10'sd2 || group_total < -10'sd2)) begin
                                failed[band_code] <= 1'b1;
                                timer <= '0;
                                if (step_target[3] || failed[step_target[2:0]]) begin
                                    band_fail <= 1'b1;
                                    state     <= HALT;
                                end else begin
                                    band_code <= step_target[2:0];
                                    state     <= BAND_WAIT;
                                end
                            end
                        end
                    end

                    BAND_WAIT: begin
                        if (ref_lost) begin
                            lol   <= 1'b1;
                            timer <= '0;
                            state <= ACQUIRE;
                        end else if (timer == 8'(STEP_WAIT - 1)) begin
                            start_detection();
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
