// Multi-modulus divider with the retiming chain's div, win and share timing

module mmd_model #(
    parameter int LATENCY = 2
) (
    input  logic       vco,
    input  logic [4:0] p,
    input  int         start_modulus,
    output logic       div,
    output logic       win,
    output logic       share,
    output longint     cycles
);
    import loop_params::*;

    // half periods of the VCO since the cycle's divider edge t0
    int half;
    int modulus;
    int pipeline [LATENCY];
    real delay;

    // The oscillator starts low, so half = 1 puts every divider edge on a rising VCO edge.
    initial begin
        {div, win, share} = 3'b000;
        half = 1;
        cycles = 0;
        modulus = 0;
    end

    // A word below 4 only appears before the logic's first clock edge. It is replaced by the
    // start modulus, as the settling run's divider does, rather than counted.
    function automatic int word(logic [4:0] value);
        return value < 5'd4 ? start_modulus : int'(value);
    endfunction

    // Every output follows the VCO edge that sets it by the same retiming delay. A word on p is
    // taken at the edge that starts a cycle and counts LATENCY - 1 cycles later.
    always @(vco) begin
        if (modulus == 0) begin
            modulus = start_modulus;
            for (int stage = 0; stage < LATENCY; stage++) pipeline[stage] = start_modulus;
        end
        delay = divider_delay * 1.0e12;
        half++;
        if (vco) cycles++;
        if (half == 2 * modulus) begin
            half = 0;
            for (int stage = LATENCY - 1; stage > 0; stage--) pipeline[stage] = pipeline[stage-1];
            pipeline[0] = word(p);
            modulus = pipeline[LATENCY-1];
            div <= #(delay) 1'b1;
        end
        if (half == 5) begin
            div <= #(delay) 1'b0;
            win <= #(delay) 1'b0;
        end
        if (half == 6) share <= #(delay) 1'b1;
        if (half == 8) share <= #(delay) 1'b0;
        if (half == 2 * modulus - 5) win <= #(delay) 1'b1;
    end

endmodule
