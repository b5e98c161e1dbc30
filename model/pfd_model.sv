// Tri-state detector with reset delay, enable and forced pulses

module pfd_model (
    input  logic ref_clk,
    input  logic div,
    input  logic en,
    input  logic force_on,
    output logic up,
    output logic dn
);
    import loop_params::*;

    logic up_flop = 1'b0;
    logic dn_flop = 1'b0;

    always @(posedge ref_clk) if (en) up_flop = 1'b1;
    always @(posedge div) if (en) dn_flop = 1'b1;

    // both flops set: clear them after the reset path's delay
    always @(posedge (up_flop && dn_flop)) begin
        #(pfd_reset_delay * 1.0e12);
        up_flop = 1'b0;
        dn_flop = 1'b0;
    end

    always @(negedge en) begin
        up_flop = 1'b0;
        dn_flop = 1'b0;
    end

    assign up = up_flop || force_on;
    assign dn = dn_flop || force_on;

endmodule
