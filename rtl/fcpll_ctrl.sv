// PLL controller
module fcpll_ctrl (
    input  logic       ref_clk,         // 250 MHz reference
    input  logic       rst_n,           // async assert, sync release
    input  logic       fb,              // divided clock
    input  logic       inwin,
    input  logic       vc_lo,
    input  logic       vc_hi,
    output logic       en_reg,
    output logic       en_ring,
    output logic       en_loop,
    output logic       preset,
    output logic       rstb,
    output logic [1:0] m,
    output logic [4:0] b,
    output logic [2:0] trim,
    // register port
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       lock,
    output logic       cal_fail
);
    // reset: async assert, sync release
    logic rst_meta, rst_sync_n;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

    // Synchronise the detector and comparator status. inwin is clocked by the first of ref and
    // fb, so out of lock it can change at any time.
    logic [1:0] lo_sync, hi_sync, win_sync;
    always_ff @(posedge ref_clk or negedge rst_sync_n)
        if (!rst_sync_n) begin lo_sync <= '0; hi_sync <= '0; win_sync <= '0; end
        else begin
            lo_sync <= {lo_sync[0], vc_lo}; hi_sync <= {hi_sync[0], vc_hi}; win_sync <= {win_sync[0], inwin};
        end

    logic [3:0] fb_delta;
    logic       n_change, band_load, band_hold, trim_load;
    logic [4:0] band_value, cal_band;
    logic [2:0] trim_value, trim_ceiling;
    logic       cal_start, cal_done, too_slow, too_fast;
    logic       trim_start, trim_done, trim_retry;
    logic       track, recentre, loss, calibrating;

    fbcount u_fbcount (.fb, .ref_clk, .rst_n(rst_sync_n), .fb_delta);

    regs u_regs (
        .clk(ref_clk), .rst_n(rst_sync_n), .addr, .wdata, .we, .rdata,
        .m, .n_change, .band_load, .band_value, .band_hold, .trim_load, .trim_value, .trim_ceiling,
        .band(b), .trim, .lock, .loss, .cal_fail, .calibrating);

    bandcal u_bandcal (
        .clk(ref_clk), .rst_n(rst_sync_n), .start(cal_start), .fb_delta,
        .band(cal_band), .done(cal_done), .too_slow, .too_fast);

    trimcal u_trimcal (
        .clk(ref_clk), .rst_n(rst_sync_n), .search(cal_start), .start(trim_start), .too_slow, .too_fast,
        .vc_lo(lo_sync[1]), .vc_hi(hi_sync[1]), .trim_ceiling, .trim_load, .trim_value,
        .trim, .done(trim_done), .retry(trim_retry), .cal_fail);

    lockdet u_lockdet (
        .clk(ref_clk), .rst_n(rst_sync_n), .enable(track), .fb_delta, .inwin(win_sync[1]),
        .recentre, .lock, .loss);

    seq u_seq (
        .clk(ref_clk), .rst_n(rst_sync_n), .n_change, .band_load, .band_value, .band_hold,
        .vc_lo(lo_sync[1]), .vc_hi(hi_sync[1]),
        .cal_start, .cal_done, .cal_band, .too_slow, .too_fast,
        .trim_start, .trim_done, .trim_retry, .cal_fail,
        .lock, .loss, .track, .recentre,
        .en_reg, .en_ring, .en_loop, .preset, .rstb, .band(b), .calibrating);
endmodule
