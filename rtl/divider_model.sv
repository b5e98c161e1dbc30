// Behavioural divider for the loop's settling run, where the transistor divider is too slow to
// simulate for microseconds. It counts VCO rising edges and retimes its output as the transistor
// divider does: win for two VCO periods centred on div's rising edge, and div high for three
// periods. A modulus reaches the count LATENCY terminal counts after it is taken, so that p
// written after div falls at edge k sets the period from edge k + LATENCY.
module divider_model #(
    parameter int LATENCY = 2
) (
    input  logic       vco,
    input  logic [4:0] modulus,
    output logic       div,
    output logic       win
);
    // a model only: the state starts from its declaration
    /* verilator lint_off PROCASSINIT */
    logic [4:0] count = 5'd1;
    logic [4:0] pipeline [LATENCY] = '{default: 5'd12};
    logic [3:0] shift = 4'd0;
    /* verilator lint_on PROCASSINIT */
    logic       terminal;

    assign terminal = count >= pipeline[LATENCY-1];

    always_ff @(posedge vco) begin
        if (terminal) begin
            count <= 5'd1;
            // the logic's outputs are unknown until its first reset edge
            pipeline[0] <= (modulus < 5'd4) ? 5'd12 : modulus;
            for (int stage = 1; stage < LATENCY; stage++) pipeline[stage] <= pipeline[stage-1];
        end else begin
            count <= count + 5'd1;
        end
        shift <= {shift[2:0], terminal};
    end

    assign win = shift[0] | shift[1];
    assign div = shift[1] | shift[2] | shift[3];
endmodule
