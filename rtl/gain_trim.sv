// DAD gain trim by sign-sign LMS in the divider domain. Each comparator decision is
// correlated with the sign of the DAD charge of the cycle it judged, and a block of such
// products moves the gain code when it leans clearly one way. The step halves on every reversal
// and every block that does not move, and the trim is done once the code stays within one of
// where it settled at one-code steps, or fails when it pushes against an end. Vote, block sum,
// code update and the settling check are separate register stages, so the 12 ns divider clock
// holds at the slow corner.

module gain_trim #(
    parameter int BLOCK     = 32,
    parameter int THRESHOLD = 10,
    parameter int SETTLED   = 4,
    parameter int STUCK     = 4,
    parameter int IDLE      = 1024
) (
    input  logic              clk,
    input  logic              rst,
    input  logic              run,
    input  logic              cmpq,
    input  logic signed [7:0] q,
    output logic [4:0]        gain,
    output logic              done,
    output logic              fail
);

    localparam int ACC_WIDTH = $clog2(BLOCK) + 2;
    localparam logic signed [ACC_WIDTH-1:0] LIMIT = ACC_WIDTH'(THRESHOLD);

    // The decision taken at this edge is the share that followed the previous divider edge,
    // whose codes were written one edge before that, so q is delayed by one more edge.
    logic signed [7:0] q_judged;

    always_ff @(posedge clk) begin
        if (rst) q_judged <= '0;
        else     q_judged <= q;
    end

    // vote
    logic usable, too_strong;
    logic vote_valid, vote_strong;
    logic [$clog2(IDLE)-1:0] idle;

    // A high decision with positive charge means the DAD sourced too much. Cycles with |q| of
    // one LSB or less are skipped, because near an integer channel the residue moves slowly and
    // such a q is the 6-bit truncation itself, which reads as too much gain at any code.
    assign usable     = q_judged > 8'sd1 || q_judged < -8'sd1;
    assign too_strong = cmpq == (q_judged > 0);

    always_ff @(posedge clk) begin
        if (rst) begin
            vote_valid  <= 1'b0;
            vote_strong <= 1'b0;
        end else begin
            vote_valid  <= run && usable;
            vote_strong <= too_strong;
        end
    end

    // block sum
    logic signed [ACC_WIDTH-1:0] sum, sum_next;
    logic [$clog2(BLOCK)-1:0]    taken;
    logic                        block_end, lean_down, lean_up, starved;

    assign sum_next = vote_strong ? sum + ACC_WIDTH'(1) : sum - ACC_WIDTH'(1);

    always_ff @(posedge clk) begin
        if (rst) begin
            sum       <= '0;
            taken     <= '0;
            idle      <= '0;
            block_end <= 1'b0;
            lean_down <= 1'b0;
            lean_up   <= 1'b0;
            starved   <= 1'b0;
        end else begin
            block_end <= 1'b0;
            starved   <= 1'b0;
            if (vote_valid) begin
                if (taken == '0) idle <= '0;
                if (taken != ($clog2(BLOCK))'(BLOCK - 1)) begin
                    taken <= taken + 1'b1;
                    sum   <= sum_next;
                end else begin
                    taken     <= '0;
                    sum       <= '0;
                    block_end <= 1'b1;
                    lean_down <= sum_next > LIMIT;
                    lean_up   <= sum_next < -LIMIT;
                end
            end else if (run) begin
                // a channel that gives almost no usable cycles has nothing to trim
                if (idle == ($clog2(IDLE))'(IDLE - 1)) begin
                    starved <= 1'b1;
                    taken   <= '0;
                    sum     <= '0;
                end
                idle <= idle + 1'b1;
            end
        end
    end

    // code update
    logic [2:0] step, new_step;
    logic       moved, moved_down, against;
    logic [5:0] wide;
    logic [4:0] new_gain, anchor;
    logic [3:0] settled;
    logic [2:0] stuck;
    logic       updated, updated_against;

    assign against = (lean_down && gain == 5'd0) || (lean_up && gain == 5'd31);

    always_comb begin
        new_step = step;
        if (step != 3'd1 && (!(lean_up || lean_down) || (moved && moved_down != lean_down)))
            new_step = step >> 1;

        wide = {1'b0, gain};
        if (lean_down) wide = (gain < {2'b00, new_step}) ? 6'd0 : wide - {3'b000, new_step};
        if (lean_up)   wide = (wide + {3'b000, new_step} > 6'd31) ? 6'd31 : wide + {3'b000, new_step};
    end

    assign new_gain = wide[4:0];

    always_ff @(posedge clk) begin
        if (rst) begin
            gain            <= 5'd16;
            step            <= 3'd4;
            moved           <= 1'b0;
            moved_down      <= 1'b0;
            stuck           <= '0;
            fail            <= 1'b0;
            updated         <= 1'b0;
            updated_against <= 1'b0;
        end else begin
            updated         <= block_end;
            updated_against <= against;
            if (block_end) begin
                if (lean_up || lean_down) begin
                    moved      <= 1'b1;
                    moved_down <= lean_down;
                end
                step <= new_step;
                gain <= new_gain;

                // against an end
                if (against) begin
                    if (stuck == 3'(STUCK - 1)) fail <= 1'b1;
                    else                         stuck <= stuck + 3'd1;
                end else begin
                    stuck <= '0;
                end
            end
        end
    end

    // settled within one code at the finest step, judged a cycle after the update
    always_ff @(posedge clk) begin
        if (rst) begin
            anchor  <= 5'd16;
            settled <= '0;
            done    <= 1'b0;
        end else if (starved) begin
            done <= !fail;
        end else if (updated) begin
            if (step == 3'd1 && !updated_against
                    && {1'b0, gain} <= {1'b0, anchor} + 6'd1 && {1'b0, gain} + 6'd1 >= {1'b0, anchor}) begin
                if (settled == 4'(SETTLED - 1)) done <= 1'b1;
                else                            settled <= settled + 4'd1;
            end else begin
                anchor  <= gain;
                settled <= '0;
            end
        end
    end

endmodule
