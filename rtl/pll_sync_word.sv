// Two-flop synchronizer for a word whose bits can change together. A sample is passed on only
// when it agrees with the one before, so a sample caught while the bits change never is.

module pll_sync_word #(
    parameter int               WIDTH       = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] sample, sample_last;

    pll_sync #(.WIDTH(WIDTH)) sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (d),
        .q     (sample)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_last <= RESET_VALUE;
            q           <= RESET_VALUE;
        end else begin
            sample_last <= sample;
            if (sample == sample_last) q <= sample;
        end
    end

endmodule
