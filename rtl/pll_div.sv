// Divider-domain logic, clocked on the falling edge of div. The MASH sets the modulus
// p = nint + y, and the top six bits of its third residue drive the DAD codes. A modulus acts
// DIVIDER_LATENCY divider periods after it is written while codes act at the next divider edge,
// so the residue is delayed by DIVIDER_LATENCY edges and the DAD charge at every divider edge
// equals minus that edge's accumulated phase error. With slow high the modulus is held at 20,
// the longest divider cycle, for band search.

module pll_div #(
    parameter int DIVIDER_LATENCY = pll_pkg::DIVIDER_LATENCY
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        slow,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    input  logic        dad_en,
    output logic [4:0]  p,
    output logic [5:0]  d1,
    output logic [5:0]  d2,
    output logic [5:0]  d3,
    output logic [5:0]  d4,
    output logic signed [7:0] q
);

    // edges from the first edge out of reset to the modulus of the first sample, read by the testbench
    /* verilator lint_off UNUSEDPARAM */
    localparam int MODULUS_DELAY = 5;
    /* verilator lint_on UNUSEDPARAM */

    logic signed [3:0] y;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [19:0]       e3;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [5:0]        x;

    mash111 modulator (
        .clk  (clk),
        .rst  (rst),
        .frac (frac),
        .y    (y),
        .e3   (e3)
    );

    always_ff @(posedge clk) begin
        if (slow)     p <= 5'd20;
        else if (rst) p <= nint;
        else          p <= nint + {y[3], y};
    end

    // residue delay to match the divider
    if (DIVIDER_LATENCY < 1) begin : bad_latency
        $error("DIVIDER_LATENCY must be 1 or more");
    end else begin : delay_line
        logic [5:0] stage [DIVIDER_LATENCY];
        always_ff @(posedge clk) begin
            if (rst) begin
                for (int i = 0; i < DIVIDER_LATENCY; i++) stage[i] <= '0;
            end else begin
                stage[0] <= e3[19:14];
                for (int i = 1; i < DIVIDER_LATENCY; i++) stage[i] <= stage[i-1];
            end
        end
        assign x = stage[DIVIDER_LATENCY-1];
    end

    dad_codes differentiator (
        .clk    (clk),
        .rst    (rst),
        .enable (dad_en),
        .x      (x),
        .d1     (d1),
        .d2     (d2),
        .d3     (d3),
        .d4     (d4),
        .q      (q)
    );

endmodule
