// Majority of fresh comparator decisions. A restart marks the moment a trim code or the pump
// node changed. The counts seen here lag the divider domain by three reference cycles, so we
// take the mark four cycles after the restart and then drop one more decision, which may have
// judged a share before the change, before the next `need` decisions are counted.

module pll_votes (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [4:0] need,
    input  logic [5:0] decisions,
    input  logic [5:0] decisions_high,
    output logic       ready,
    output logic       high
);

    localparam logic [1:0] SETTLE_CYCLES = 2'd3;

    typedef enum logic [1:0] {SETTLE, DROP, COUNT, DONE} phase_t;

    phase_t     phase;
    logic [1:0] settle;
    logic [5:0] decision_mark, high_mark, counted, votes;

    assign counted = decisions - decision_mark;
    assign votes   = decisions_high - high_mark;
    assign ready   = phase == DONE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= DONE;
            settle        <= '0;
            decision_mark <= '0;
            high_mark     <= '0;
            high          <= 1'b0;
        end else if (restart) begin
            phase  <= SETTLE;
            settle <= '0;
        end else begin
            case (phase)
                SETTLE: begin
                    settle <= settle + 2'd1;
                    if (settle == SETTLE_CYCLES) begin
                        decision_mark <= decisions;
                        phase         <= DROP;
                    end
                end
                DROP: if (decisions != decision_mark) begin
                    decision_mark <= decisions;
                    high_mark     <= decisions_high;
                    phase         <= COUNT;
                end
                COUNT: if (counted >= {1'b0, need}) begin
                    high  <= {votes, 1'b0} > {1'b0, counted};
                    phase <= DONE;
                end
                default: ;
            endcase
        end
    end

endmodule
