// Binary search of a 5-bit trim code on fresh comparator decisions. It starts at 10000 and
// tries one bit a step from the top, and the majority of each step's votes keeps or clears the
// trial bit. The caller restarts the votes and says how many it needs, and it may judge a bit
// and move on to the next one in different cycles, as the up/down trim does around its pulse.

module pll_search #(
    parameter bit KEEP_HIGH = 1'b1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       launch,
    input  logic       clear,
    input  logic       restart,
    input  logic [4:0] need,
    input  logic [5:0] decisions,
    input  logic [5:0] decisions_high,
    input  logic       decide,
    input  logic       advance,
    output logic       ready,
    output logic       busy,
    output logic       last,
    output logic [4:0] code
);

    logic       high;
    logic [2:0] position;
    logic [4:0] kept;

    pll_votes majority (
        .clk,
        .rst_n,
        .restart,
        .need,
        .decisions,
        .decisions_high,
        .ready,
        .high
    );

    assign last = position == 3'd0;
    assign kept = high == KEEP_HIGH ? code : code & ~(5'd1 << position);

    // A launch wins over a clear, because the offset search launches in the very cycle that
    // clears the searches at the start of reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            code     <= 5'd16;
            position <= 3'd4;
        end else if (launch) begin
            busy     <= 1'b1;
            code     <= 5'b10000;
            position <= 3'd4;
        end else if (clear) begin
            busy <= 1'b0;
        end else begin
            if (decide) code <= last ? kept : kept | (5'd1 << (position - 3'd1));
            if (advance) begin
                if (last) busy <= 1'b0;
                else      position <= position - 3'd1;
            end
        end
    end

endmodule
