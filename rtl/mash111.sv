// Third-order MASH of three first-order accumulators on a 20-bit fraction, recombined as
// y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3 = frac - (1 - z^-1)^3 e3 with y in -3..+4. Each
// accumulator is cut into four 5-bit segments with registered carries to meet the 12 ns
// divider clock, so segment j runs j cycles behind segment 0. Every register is cleared at its
// own skew, so the identity holds exactly from reset and the first y appears SEGMENTS edges
// after the first edge out of reset. frac may change only in reset, because the segments would
// take a new value at different samples.

module mash111 (
    input  logic              clk,
    input  logic              rst,
    input  logic [19:0]       frac,
    output logic signed [3:0] y,
    output logic [19:0]       e3
);

    localparam int SEGMENTS = 4;
    localparam int WIDTH = 5;

    // A register that holds sample n - f after edge n is in skew f and is cleared by held[f],
    // which rises with rst and falls f edges after it, so a reset of any length clears every skew.
    logic [SEGMENTS+1:0] held;
    logic [SEGMENTS+1:1] held_late;
    logic [WIDTH-1:0]    part1 [SEGMENTS];
    logic [WIDTH-1:0]    part2 [SEGMENTS];
    logic [WIDTH-1:0]    part3 [SEGMENTS];
    logic [WIDTH:0]      sum1  [SEGMENTS];
    logic [WIDTH:0]      sum2  [SEGMENTS];
    logic [WIDTH:0]      sum3  [SEGMENTS];
    logic [2:0]          carry [SEGMENTS];
    logic                c2_last, c3_last, c3_before;
    logic [2:0]          rising, falling;

    assign held = {held_late | {(SEGMENTS + 1){rst}}, rst};

    always_ff @(posedge clk) held_late <= held[SEGMENTS:0];

    // accumulator segments, stage 2 and 3 add the previous stage's new residue
    for (genvar j = 0; j < SEGMENTS; j++) begin : segment
        logic [2:0] carry_in;

        // Icarus rejects a continuous assignment to one element of a variable array
        if (j == 0) begin : first
            assign carry_in = '0;
        end else begin : later
            assign carry_in = carry[j-1];
        end

        assign sum1[j] = {1'b0, part1[j]} + {1'b0, frac[j*WIDTH +: WIDTH]} + {{WIDTH{1'b0}}, carry_in[0]};
        assign sum2[j] = {1'b0, part2[j]} + {1'b0, sum1[j][WIDTH-1:0]} + {{WIDTH{1'b0}}, carry_in[1]};
        assign sum3[j] = {1'b0, part3[j]} + {1'b0, sum2[j][WIDTH-1:0]} + {{WIDTH{1'b0}}, carry_in[2]};

        always_ff @(posedge clk) begin
            if (held[j]) begin
                part1[j] <= '0;
                part2[j] <= '0;
                part3[j] <= '0;
            end else begin
                part1[j] <= sum1[j][WIDTH-1:0];
                part2[j] <= sum2[j][WIDTH-1:0];
                part3[j] <= sum3[j][WIDTH-1:0];
            end
        end

        // carries into the next segment, or the stage carries from the top one
        always_ff @(posedge clk) begin
            if (held[j]) carry[j] <= '0;
            else         carry[j] <= {sum3[j][WIDTH], sum2[j][WIDTH], sum1[j][WIDTH]};
        end

        // residue e3 brought to skew SEGMENTS
        logic [WIDTH-1:0] aligned [1:SEGMENTS-j];
        for (genvar i = 1; i <= SEGMENTS - j; i++) begin : delay
            logic [WIDTH-1:0] source;
            if (i == 1) begin : from_segment
                assign source = part3[j];
            end else begin : from_delay
                assign source = aligned[i-1];
            end
            always_ff @(posedge clk) begin
                if (held[j+i]) aligned[i] <= '0;
                else           aligned[i] <= source;
            end
        end
        assign e3[j*WIDTH +: WIDTH] = aligned[SEGMENTS-j];
    end

    // recombination, stage carries in skew SEGMENTS - 1, y in skew SEGMENTS
    assign rising  = {2'b00, carry[SEGMENTS-1][0]} + {2'b00, carry[SEGMENTS-1][1]}
                   + {2'b00, carry[SEGMENTS-1][2]} + {2'b00, c3_before};
    assign falling = {2'b00, c2_last} + {1'b0, c3_last, 1'b0};

    always_ff @(posedge clk) begin
        if (held[SEGMENTS+1]) begin
            c3_before <= 1'b0;
        end else begin
            c3_before <= c3_last;
        end
        if (held[SEGMENTS]) begin
            c2_last <= 1'b0;
            c3_last <= 1'b0;
            y       <= '0;
        end else begin
            c2_last <= carry[SEGMENTS-1][1];
            c3_last <= carry[SEGMENTS-1][2];
            y       <= $signed({1'b0, rising}) - $signed({1'b0, falling});
        end
    end

endmodule
