// ngspice d_cosim wrapper around pll_div with a table of channel presets.
// vlnggen reorders separate ports, so everything travels in one input and one output
// vector. The output stays within 32 bits because the d_cosim shim shifts an int per bit,
// and the constant gain code is therefore left out.

module cosim_div #(
    parameter int DIVIDER_LATENCY = 2
) (
    input  logic [5:0]  in,
    output logic [28:0] out
);

    logic       div, rst, dad_en;
    logic [2:0] channel;
    logic [4:0] p;
    logic [5:0] d1, d2, d3, d4;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [4:0] gain;
    /* verilator lint_on UNUSEDSIGNAL */

    assign {channel, dad_en, rst, div} = in;
    assign out = {p, d1, d2, d3, d4};

    pll_div_channels #(
        .DIVIDER_LATENCY (DIVIDER_LATENCY)
    ) logic_div (
        .div     (div),
        .rst     (rst),
        .dad_en  (dad_en),
        .channel (channel),
        .p       (p),
        .d1      (d1),
        .d2      (d2),
        .d3      (d3),
        .d4      (d4),
        .gain    (gain)
    );

endmodule
