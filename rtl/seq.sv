// Start-up sequencer
module seq #(
    parameter int BIAS_CYCLES     = 3072, // vreg settles behind its filtered vref (6-9 us; 12.3 us)
    parameter int RING_CYCLES     = 64,
    parameter int RECENTRE_CYCLES = 64    // vc_lo or vc_hi held this long before a band move
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       n_change,
    input  logic       band_load,
    input  logic [4:0] band_value,
    input  logic       band_hold,
    input  logic       vc_lo,
    input  logic       vc_hi,
    // bandcal
    output logic       cal_start,
    input  logic       cal_done,
    input  logic [4:0] cal_band,
    input  logic       too_slow,
    input  logic       too_fast,
    // trimcal
    output logic       trim_start,
    input  logic       trim_done,
    input  logic       trim_retry,
    input  logic       cal_fail,
    // lockdet
    input  logic       lock,
    input  logic       loss,
    output logic       track,
    output logic       recentre,
    // analog
    output logic       en_reg,
    output logic       en_ring,
    output logic       en_loop,
    output logic       preset,
    output logic       rstb,
    output logic [4:0] band,
    output logic       calibrating
);
    typedef enum logic [2:0] {OFF, BIAS, RING, CAL, TRIM, TRACK, FAIL} state_t;
    state_t      state;
    logic [11:0] timer;
    logic [6:0]  hi_count, lo_count;
    logic [4:0]  band_locked;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF; timer <= '0; cal_start <= 1'b0; trim_start <= 1'b0; recentre <= 1'b0;
            hi_count <= '0; lo_count <= '0; band_locked <= 5'd16;
        end else begin
            cal_start <= 1'b0; trim_start <= 1'b0; recentre <= 1'b0;
            if (band_load) band_locked <= band_value;
            case (state)
                OFF: begin timer <= '0; state <= BIAS; end
                BIAS: begin
                    timer <= timer + 12'd1;
                    if (timer == 12'(BIAS_CYCLES - 1)) begin timer <= '0; state <= RING; end
                end
                RING: begin
                    timer <= timer + 12'd1;
                    if (timer == 12'(RING_CYCLES - 1)) begin
                        timer <= '0;
                        if (band_hold) state <= TRACK;
                        else begin cal_start <= 1'b1; state <= CAL; end
                    end
                end
                CAL: if (cal_done) begin
                    band_locked <= cal_band;
                    if (too_slow || too_fast) begin trim_start <= 1'b1; state <= TRIM; end
                    else state <= TRACK;
                end
                TRIM: begin
                    if (trim_retry) begin cal_start <= 1'b1; state <= CAL; end
                    else if (trim_done) state <= TRACK;
                    else if (cal_fail) state <= FAIL;
                end
                TRACK: begin
                    // re-centre vctrl in lock: one band toward the middle of the window (R6)
                    hi_count <= (lock && vc_hi && !band_hold) ? hi_count + 7'd1 : '0;
                    lo_count <= (lock && vc_lo && !band_hold) ? lo_count + 7'd1 : '0;
                    if (hi_count == 7'(RECENTRE_CYCLES - 1) && band_locked != 5'd0) begin
                        band_locked <= band_locked - 5'd1; recentre <= 1'b1; hi_count <= '0;
                    end else if (lo_count == 7'(RECENTRE_CYCLES - 1) && band_locked != 5'd31) begin
                        band_locked <= band_locked + 5'd1; recentre <= 1'b1; lo_count <= '0;
                    end
                    if (loss && !band_hold) begin cal_start <= 1'b1; state <= CAL; end
                end
                FAIL: ;                          // held for software: a new N starts again
                default: state <= OFF;
            endcase
            if (n_change && state != OFF && state != BIAS && state != RING) begin
                timer <= '0; state <= RING;      // divider reset, then a new search
            end
        end
    end

    assign en_reg      = (state != OFF);
    assign en_ring     = (state == RING) || (state == CAL) || (state == TRIM) || (state == TRACK) || (state == FAIL);
    assign rstb        = en_ring && !(state == RING && timer < 12'd8);   // divider held for 8 cycles
    // Preset from en_reg, so that vctrl follows vpre while the ladder starts and the ring starts
    // at vpre.
    assign preset      = (state == BIAS) || (state == CAL) || (state == RING) || (state == FAIL);
    assign en_loop     = (state == TRIM) || (state == TRACK);
    assign track       = (state == TRACK);
    assign calibrating = (state == CAL) || (state == TRIM);
    assign band        = (state == CAL) ? cal_band : band_locked;
endmodule
