// Constants and helpers shared by the synthesizer logic, its testbenches and scripts

package pll_pkg;

    // divider periods between a modulus write and the period it sets
    localparam int DIVIDER_LATENCY = 2;

    // Register addresses. The divider-domain lint reads this package without the register
    // block, where they are unused.
    /* verilator lint_off UNUSEDPARAM */
    localparam logic [3:0] CTRL   = 4'd0;
    localparam logic [3:0] NINT   = 4'd1;
    localparam logic [3:0] FRAC0  = 4'd2;
    localparam logic [3:0] FRAC1  = 4'd3;
    localparam logic [3:0] FRAC2  = 4'd4;
    localparam logic [3:0] STATUS = 4'd5;
    localparam logic [3:0] BAND   = 4'd6;
    localparam logic [3:0] TRIM   = 4'd7;
    localparam logic [3:0] UPDN   = 4'd8;
    localparam logic [3:0] CMPOFS = 4'd9;
    /* verilator lint_on UNUSEDPARAM */

    function automatic logic [7:0] binary_to_gray(input logic [7:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary = gray;
        for (int shift = 1; shift < 8; shift++) binary = binary ^ (gray >> shift);
        return binary;
    endfunction

endpackage
