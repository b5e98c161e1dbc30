// Codes for the four sinking arrays of the second-order DAD. The sample on x is x[n],
// and the module keeps x[n-1] and x[n-2]. Arrays 1 and 2 form x[n] - x[n-1], arrays 3 and 4
// form -(x[n-1] - x[n-2]), and within each pair the two terms change arrays every cycle, so
// the array that sank +x[n] sinks -x[n] one cycle later and its gain error is shaped.
// A positive term is sunk as 63 - x, and the offset source returns 126 LSB, so the pump
// receives q = 126 - (d1 + d2 + d3 + d4) = x[n] - 2 x[n-1] + x[n-2] LSB, which is also
// put out beside the codes for the gain trim.

module dad_codes (
    input  logic       clk,
    input  logic       rst,
    input  logic       enable,
    input  logic [5:0] x,
    output logic [5:0] d1,
    output logic [5:0] d2,
    output logic [5:0] d3,
    output logic [5:0] d4,
    output logic signed [7:0] q
);

    logic [5:0] x_last, x_before;
    logic       swap;

    // Disabled codes are frozen at x = 0 (positive arrays full on) rather than
    // swapped, because swapping idle codes would put array mismatch at fref/2.
    always_ff @(posedge clk) begin
        if (rst) begin
            x_last   <= '0;
            x_before <= '0;
            swap     <= 1'b0;
            d1       <= 6'd63;
            d2       <= 6'd0;
            d3       <= 6'd0;
            d4       <= 6'd63;
            q        <= '0;
        end else begin
            x_last   <= x;
            x_before <= x_last;
            swap     <= ~swap;
            q        <= enable ? $signed({2'b00, x}) - $signed({1'b0, x_last, 1'b0}) + $signed({2'b00, x_before})
                               : 8'sd0;
            if (!enable) begin
                d1 <= 6'd63;
                d2 <= 6'd0;
                d3 <= 6'd0;
                d4 <= 6'd63;
            end else if (!swap) begin
                d1 <= ~x;
                d2 <= x_last;
                d3 <= x_last;
                d4 <= ~x_before;
            end else begin
                d1 <= x_last;
                d2 <= ~x;
                d3 <= ~x_before;
                d4 <= x_last;
            end
        end
    end

endmodule
