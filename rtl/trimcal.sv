// Trim calibration
module trimcal #(
    parameter int SETTLE_CYCLES = 1024    // loop settles at the limit band before vc_lo/vc_hi are read
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       search,            // a band search starts: cal_fail cleared
    input  logic       start,             // bandcal ended at a limit band, loop closed there
    input  logic       too_slow,          // band 0 below the target at vpre
    input  logic       too_fast,          // band 31 above the target at vpre
    input  logic       vc_lo,
    input  logic       vc_hi,
    input  logic [2:0] trim_ceiling,      // highest code, chosen for 100 mV of dropout at 0.95 VDD
                                          // with typical devices; slow devices at 100 C leave less
    input  logic       trim_load,         // register override
    input  logic [2:0] trim_value,
    output logic [2:0] trim,
    output logic       done,              // one cycle: the target is inside the window
    output logic       retry,             // one cycle: trim stepped, search again
    output logic       cal_fail           // trim exhausted, held until the next search
);
    typedef enum logic [1:0] {IDLE, SETTLE, DECIDE} state_t;
    state_t      state;
    logic [10:0] timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE; timer <= '0; trim <= 3'b100;
            done <= 1'b0; retry <= 1'b0; cal_fail <= 1'b0;
        end else begin
            done <= 1'b0; retry <= 1'b0;
            if (trim_load) trim <= (trim_value > trim_ceiling) ? trim_ceiling : trim_value;
            if (search) cal_fail <= 1'b0;
            case (state)
                IDLE: if (start) begin timer <= '0; state <= SETTLE; end
                SETTLE: begin
                    timer <= timer + 11'd1;
                    if (timer == 11'(SETTLE_CYCLES - 1)) state <= DECIDE;
                end
                DECIDE: begin
                    state <= IDLE;
                    // toward the limit only, and only when the window's edge is reached
                    if (too_slow && vc_hi) begin
                        if (trim < trim_ceiling) begin trim <= trim + 3'd1; retry <= 1'b1; end
                        else cal_fail <= 1'b1;
                    end else if (too_fast && vc_lo) begin
                        if (trim > 3'd0) begin trim <= trim - 3'd1; retry <= 1'b1; end
                        else cal_fail <= 1'b1;
                    end else begin
                        done <= 1'b1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end
endmodule
