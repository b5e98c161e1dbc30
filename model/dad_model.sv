// DAD arrays: measured current per code, independent unit-element mismatch, gain code

package dad_model;
    import loop_params::*;

    real error [4][ARRAY_CODES];
    real gain_scale = 1.0;
    longint unsigned state;

    // xorshift64* seeded through splitmix64, and Box-Muller, so a seed gives the same draw in
    // every simulator and neighbouring seeds give unrelated draws
    function automatic real uniform();
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // Bit b of an array holds 2^b units, each off by sigma from its own draw. Their sum is drawn
    // directly with sigma * sqrt(2^b), which has the same distribution.
    function automatic void draw(int seed, real sigma);
        real bit_error [6];
        real unit;
        state = longint'(seed) + 64'h9E3779B97F4A7C15;
        state = (state ^ (state >> 30)) * 64'hBF58476D1CE4E5B9;
        state = (state ^ (state >> 27)) * 64'h94D049BB133111EB;
        state = state ^ (state >> 31);
        for (int array = 0; array < 4; array++) begin
            unit = dad_array[array][ARRAY_CODES-1] / (ARRAY_CODES - 1);
            for (int b = 0; b < 6; b++) bit_error[b] = sigma * $sqrt(real'(1 << b)) * gaussian() * unit;
            for (int code = 0; code < ARRAY_CODES; code++) begin
                error[array][code] = 0.0;
                for (int b = 0; b < 6; b++) if (code[b]) error[array][code] += bit_error[b];
            end
        end
    endfunction

    // into pump while win is high: the offset source less what the four arrays sink
    function automatic real current(logic [5:0] d1, logic [5:0] d2, logic [5:0] d3, logic [5:0] d4, logic [4:0] gain);
        real sunk;
        sunk = dad_array[0][d1] + error[0][d1] + dad_array[1][d2] + error[1][d2]
             + dad_array[2][d3] + error[2][d3] + dad_array[3][d4] + error[3][d4];
        return gain_scale * dad_gain[gain] * (dad_offset - sunk);
    endfunction

    // the logic's q of a cycle, in VCO periods, from its codes
    function automatic real code_q(logic [5:0] d1, logic [5:0] d2, logic [5:0] d3, logic [5:0] d4);
        return (126.0 - d1 - d2 - d3 - d4) / 64.0;
    endfunction

endpackage
