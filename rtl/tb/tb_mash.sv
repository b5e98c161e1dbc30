// MASH-111 testbench against its own identity y = frac - (1 - z^-1)^3 e3

module tb_mash;

    localparam longint ONE = 64'd1 << 20;
    localparam int     CYCLES = 65536;

    logic              clk;
    logic              rst = 1'b1;
    logic [19:0]       frac = '0;
    logic signed [3:0] y;
    logic [19:0]       e3;

    int passed = 0;
    int failed = 0;
    int seen[-3:4];

    mash111 dut (
        .clk  (clk),
        .rst  (rst),
        .frac (frac),
        .y    (y),
        .e3   (e3)
    );

    initial clk = 1'b0;
    always #5 clk = ~clk;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else    failed++;
        $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    // Inputs change 1 time unit after the rising edge, and y is read just
    // before the edge that registers it.
    task automatic run(input string name, input logic [19:0] fraction);
        longint history[4];
        longint sum = 0;
        longint residue_error;
        int     mismatches = 0;
        int     low = 99;
        int     high = -99;
        real    mean_error;

        rst  = 1'b1;
        frac = fraction;
        repeat (3) @(posedge clk);
        #1 rst = 1'b0;
        history = '{default: 0};

        // y and e3 of one sample leave the MASH together, and both are zero before the first
        for (int n = 0; n < CYCLES + dut.SEGMENTS; n++) begin
            longint sample;
            @(posedge clk);
            #1;
            sample = longint'(y);
            history[3] = history[2];
            history[2] = history[1];
            history[1] = history[0];
            history[0] = longint'(e3);
            if (sample * ONE != (n < dut.SEGMENTS ? 0 : longint'(fraction))
                    - (history[0] - 3 * history[1] + 3 * history[2] - history[3]))
                mismatches++;
            if (n < dut.SEGMENTS) continue;
            sum += sample;
            if (sample < low)  low  = int'(sample);
            if (sample > high) high = int'(sample);
            if (sample >= -3 && sample <= 4) seen[int'(sample)]++;
        end

        residue_error = sum * ONE - longint'(CYCLES) * longint'(fraction);
        mean_error    = real'(residue_error) / real'(ONE) / real'(CYCLES);

        report({name, "_identity"}, mismatches == 0, $sformatf("mismatches=%0d", mismatches));
        report({name, "_range"}, low >= -3 && high <= 4, $sformatf("y in %0d..%0d", low, high));
        // The sum differs from CYCLES * frac by -(1 - z^-1)^2 e3, which lies in (-2, 2).
        report({name, "_mean"}, residue_error > -2 * ONE && residue_error < 2 * ONE,
               $sformatf("mean(y) - frac = %.3e over %0d cycles", mean_error, CYCLES));
    endtask

    initial begin
        foreach (seen[i]) seen[i] = 0;

        run("mash_617p28", 20'd362388);
        run("mash_500p1", 20'd2097);
        run("mash_530p0", 20'd629146);
        run("mash_799p9", 20'd1046479);
        run("mash_650p05", 20'd1049);
        run("mash_integer", 20'd0);
        run("mash_lsb", 20'd1);
        run("mash_full", 20'hFFFFF);
        run("mash_half", 20'h80000);
        run("mash_odd", 20'h5A5A5);

        // every output level must occur somewhere, so the range check is not empty
        begin
            bit all_seen = 1'b1;
            string counts = "";
            foreach (seen[i]) begin
                if (seen[i] == 0) all_seen = 1'b0;
                counts = {counts, $sformatf(" %0d:%0d", i, seen[i])};
            end
            report("mash_levels_reached", all_seen, counts);
        end

        $display("DONE tb_mash %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
