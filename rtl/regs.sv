// Control registers
module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    // to the controller
    output logic [1:0] m,               // N = 2 (6 + m)
    output logic       n_change,        // one cycle: a legal N was written
    output logic       band_load,
    output logic [4:0] band_value,
    output logic       band_hold,       // override: no search, no re-centring
    output logic       trim_load,
    output logic [2:0] trim_value,
    output logic [2:0] trim_ceiling,
    // from the controller
    input  logic [4:0] band,
    input  logic [2:0] trim,
    input  logic       lock,
    input  logic       loss,
    input  logic       cal_fail,
    input  logic       calibrating
);
    localparam logic [2:0] ADDR_N = 3'd0, ADDR_BAND = 3'd1, ADDR_TRIM = 3'd2,
                           ADDR_STATUS = 3'd3, ADDR_CEILING = 3'd4;
    logic loss_seen, n_error;
    logic legal_n;

    // N in 12..18, even
    assign legal_n = (wdata >= 8'd12) && (wdata <= 8'd18) && !wdata[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m <= 2'd2; n_change <= 1'b0; band_load <= 1'b0; band_value <= 5'd16; band_hold <= 1'b0;
            trim_load <= 1'b0; trim_value <= 3'b100; trim_ceiling <= 3'b101;
            loss_seen <= 1'b0; n_error <= 1'b0;
        end else begin
            n_change <= 1'b0; band_load <= 1'b0; trim_load <= 1'b0;
            if (loss) loss_seen <= 1'b1;
            if (we) case (addr)
                ADDR_N: if (legal_n) begin m <= 2'(wdata[4:1] - 4'd6); n_change <= 1'b1; n_error <= 1'b0; end
                        else n_error <= 1'b1;                  // refused, N kept
                ADDR_BAND: begin band_value <= wdata[4:0]; band_hold <= wdata[7]; band_load <= 1'b1; end
                ADDR_TRIM: begin trim_value <= wdata[2:0]; trim_load <= 1'b1; end
                ADDR_STATUS: begin
                    if (wdata[1]) loss_seen <= 1'b0;           // write 1 to clear
                    if (wdata[3]) n_error <= 1'b0;
                end
                ADDR_CEILING: trim_ceiling <= wdata[2:0];
                default: ;
            endcase
        end
    end

    always_comb begin
        case (addr)
            ADDR_N:       rdata = {3'b000, 4'd6 + {2'b00, m}, 1'b0};
            ADDR_BAND:    rdata = {band_hold, 2'b00, band};
            ADDR_TRIM:    rdata = {5'b00000, trim};
            ADDR_STATUS:  rdata = {3'b000, calibrating, n_error, cal_fail, loss_seen, lock};
            ADDR_CEILING: rdata = {5'b00000, trim_ceiling};
            default:      rdata = 8'h00;
        endcase
    end
endmodule
