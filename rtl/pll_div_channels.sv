// Channel presets for the co-simulation tops: pll_div with nint and frac from a 3-bit select,
// clocked on the falling edge of div.

module pll_div_channels #(
    parameter int DIVIDER_LATENCY = pll_pkg::DIVIDER_LATENCY
) (
    input  logic       div,
    input  logic       rst,
    input  logic       dad_en,
    input  logic [2:0] channel,
    output logic [4:0] p,
    output logic [5:0] d1,
    output logic [5:0] d2,
    output logic [5:0] d3,
    output logic [5:0] d4,
    output logic [4:0] gain
);

    logic [4:0]  nint;
    logic [19:0] frac;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [7:0] q;
    /* verilator lint_on UNUSEDSIGNAL */

    // the transistor loop runs without the gain trim
    assign gain = 5'd16;

    // N = nint + frac / 2^20
    always_comb begin
        case (channel)
            3'd0:    begin nint = 5'd12; frac = 20'd362388;  end  // 617.28 MHz
            3'd1:    begin nint = 5'd10; frac = 20'd2097;    end  // 500.1 MHz
            3'd2:    begin nint = 5'd10; frac = 20'd629146;  end  // 530.0 MHz
            3'd3:    begin nint = 5'd15; frac = 20'd1046479; end  // 799.9 MHz
            3'd4:    begin nint = 5'd13; frac = 20'd1049;    end  // 650.05 MHz
            3'd5:    begin nint = 5'd10; frac = 20'd0;       end  // 500.0 MHz, integer
            3'd6:    begin nint = 5'd10; frac = 20'd1;       end  // N = 10 + 2^-20
            default: begin nint = 5'd16; frac = 20'd0;       end  // 800.0 MHz, integer
        endcase
    end

    pll_div #(
        .DIVIDER_LATENCY (DIVIDER_LATENCY)
    ) logic_div (
        .clk    (~div),
        .rst    (rst),
        .slow   (1'b0),
        .nint   (nint),
        .frac   (frac),
        .dad_en (dad_en),
        .p      (p),
        .d1     (d1),
        .d2     (d2),
        .d3     (d3),
        .d4     (d4),
        .q      (q)
    );

endmodule
