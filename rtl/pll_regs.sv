// Register block on the reference clock. NINT and the two low FRAC bytes are only staged, and
// the channel is applied and range-checked as a whole when the FRAC high byte is written while
// enabled, or when enable or restart is written. A channel outside 10.0 to 16.0 is refused and
// sets range_err.

module pll_regs
    import pll_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    output logic        enable,
    output logic        dad_en,
    output logic        trim_en,
    output logic        band_ovr,
    output logic        trim_ovr,
    output logic        start,
    output logic        lol_clear,
    output logic [4:0]  nint,
    output logic [19:0] frac,
    output logic [2:0]  band_set,
    output logic [4:0]  gain_set,
    output logic [4:0]  updn_set,
    output logic [4:0]  ofs_set,

    input  logic        locked,
    input  logic        lol,
    input  logic        band_fail,
    input  logic        trim_done,
    input  logic        trim_fail,
    input  logic [1:0]  state,
    input  logic [2:0]  band,
    input  logic [4:0]  gain,
    input  logic [4:0]  updn,
    input  logic [4:0]  ofs
);

    logic [4:0]  nint_written;
    logic [19:0] frac_written;
    logic        request;
    logic        channel_valid;
    logic        range_err;

    assign channel_valid = (nint_written >= 5'd10 && nint_written <= 5'd15)
                        || (nint_written == 5'd16 && frac_written == '0);

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b0;
            dad_en       <= 1'b1;
            trim_en      <= 1'b1;
            band_ovr     <= 1'b0;
            trim_ovr     <= 1'b0;
            nint_written <= 5'd12;
            frac_written <= '0;
            band_set     <= 3'd4;
            gain_set     <= 5'd16;
            updn_set     <= 5'd16;
            ofs_set      <= 5'd16;
            request      <= 1'b0;
            lol_clear    <= 1'b0;
        end else begin
            request   <= 1'b0;
            lol_clear <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        enable   <= reg_wdata[0];
                        dad_en   <= reg_wdata[2];
                        trim_en  <= reg_wdata[3];
                        band_ovr <= reg_wdata[4];
                        trim_ovr <= reg_wdata[5];
                        request  <= reg_wdata[0] && (reg_wdata[1] || !enable);
                    end
                    NINT:   nint_written        <= reg_wdata[4:0];
                    FRAC0:  frac_written[7:0]   <= reg_wdata;
                    FRAC1:  frac_written[15:8]  <= reg_wdata;
                    FRAC2:  begin frac_written[19:16] <= reg_wdata[3:0]; request <= enable; end
                    STATUS: lol_clear <= reg_wdata[1];
                    BAND:   band_set <= reg_wdata[2:0];
                    TRIM:   gain_set <= reg_wdata[4:0];
                    UPDN:   updn_set <= reg_wdata[4:0];
                    CMPOFS: ofs_set  <= reg_wdata[4:0];
                    default: ;
                endcase
            end
        end
    end

    // channel handed to the sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nint      <= 5'd12;
            frac      <= '0;
            range_err <= 1'b0;
            start     <= 1'b0;
        end else begin
            start <= 1'b0;
            if (request) begin
                if (channel_valid) begin
                    nint      <= nint_written;
                    frac      <= frac_written;
                    range_err <= 1'b0;
                    start     <= 1'b1;
                end else begin
                    range_err <= 1'b1;
                end
            end
        end
    end

    // reads
    logic [7:0] frac_low, frac_middle, frac_high;

    assign frac_low    = frac_written[7:0];
    assign frac_middle = frac_written[15:8];
    assign frac_high   = {4'b0000, frac_written[19:16]};

    always_comb begin
        case (reg_addr)
            CTRL:    reg_rdata = {2'b00, trim_ovr, band_ovr, trim_en, dad_en, 1'b0, enable};
            NINT:    reg_rdata = {3'b000, nint_written};
            FRAC0:   reg_rdata = frac_low;
            FRAC1:   reg_rdata = frac_middle;
            FRAC2:   reg_rdata = frac_high;
            STATUS:  reg_rdata = {state, range_err, trim_fail, trim_done, band_fail, lol, locked};
            BAND:    reg_rdata = {5'b00000, band};
            TRIM:    reg_rdata = {3'b000, gain};
            UPDN:    reg_rdata = {3'b000, updn};
            CMPOFS:  reg_rdata = {3'b000, ofs};
            default: reg_rdata = 8'h00;
        endcase
    end

endmodule
