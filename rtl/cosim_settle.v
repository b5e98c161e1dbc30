// d_cosim top of the settling run: the real div-domain logic around the behavioural divider,
// clocked by the behavioural oscillator. Same channel presets as cosim_div. The output vector
// fills exactly the 32 bits that the d_cosim shim can carry.

module cosim_settle #(
    parameter int DIVIDER_LATENCY = 2
) (
    input  logic [5:0]  in,
    output logic [31:0] out
);

    logic       vco, rst, dad_en, div, win, share;
    logic [2:0] channel;
    logic [4:0] p;
    logic [5:0] d1, d2, d3, d4;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [4:0] gain;
    /* verilator lint_on UNUSEDSIGNAL */

    assign {channel, dad_en, rst, vco} = in;
    assign out = {div, win, share, p, d1, d2, d3, d4};

    divider_model #(
        .LATENCY (DIVIDER_LATENCY)
    ) divider (
        .vco     (vco),
        .modulus (p),
        .div     (div),
        .win     (win),
        .share   (share)
    );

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
