// Behavioural divider for the loop's settling run, where the transistor divider is too slow to
// simulate for microseconds. It counts VCO rising edges and retimes its outputs on both VCO edges
// as the transistor divider does: win for five periods from 2.5 periods before div's rising edge,
// div falling with win, and share for one period from 3 periods after div's rising edge. A
// modulus reaches the count LATENCY terminal counts after it is taken, so that p written after
// div falls at edge k sets the period from edge k + LATENCY.
module divider_model #(
    parameter int LATENCY = 2
) (
    input  logic       vco,
    input  logic [4:0] modulus,
    output logic       div,
    output logic       win,
    output logic       share
);
    // a model only: the state starts from its declaration
    /* verilator lint_off PROCASSINIT */
    logic [4:0] count = 5'd1;
    logic [4:0] pipeline [LATENCY] = '{default: 5'd12};
    logic [5:0] shift = 6'd0;
    logic       div_half = 1'b0;
    logic       share_half = 1'b0;
    /* verilator lint_on PROCASSINIT */
    logic       terminal;
    logic       late;

    assign terminal = count >= pipeline[LATENCY-1];

    // shift[j] is high for the period that starts j + 1 VCO edges after the terminal count
    always_ff @(posedge vco) begin
        if (terminal) begin
            count <= 5'd1;
            // the logic's outputs are unknown until its first reset edge
            pipeline[0] <= (modulus < 5'd7) ? 5'd12 : modulus;
            for (int stage = 1; stage < LATENCY; stage++) pipeline[stage] <= pipeline[stage-1];
        end else begin
            count <= count + 5'd1;
        end
        shift <= {shift[4:0], terminal};
    end

    // half-period steps on the falling edge
    assign late = shift[2] | shift[3] | shift[4];

    always_ff @(negedge vco) begin
        div_half   <= late;
        share_half <= shift[5];
    end

    assign win   = |shift[4:0];
    assign div   = div_half & late;
    assign share = share_half;
endmodule
