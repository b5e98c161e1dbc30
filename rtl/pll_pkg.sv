// Constants and helpers shared by the synthesizer logic, its testbenches and scripts

package pll_pkg;

    // divider periods between a modulus write and the period it sets
    localparam int DIVIDER_LATENCY = 2;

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
