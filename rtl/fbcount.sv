// Feedback edge counter
module fbcount (
    input  logic       fb,
    input  logic       ref_clk,
    input  logic       rst_n,        // async assert; fb may be still while in reset
    output logic [3:0] fb_delta      // fb edges in the last ref cycle
);
    logic [3:0] count_fb, gray_fb;
    logic [3:0] gray_half, gray_sync, bin_now, bin_last;

    // counter in the fb domain, Gray register output
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) count_fb <= '0;
        else        count_fb <= count_fb + 4'd1;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) gray_fb <= '0;
        else        gray_fb <= (count_fb + 4'd1) ^ ((count_fb + 4'd1) >> 1);

    // Sample on ref's falling edge, because in lock fb rises beside ref's rising edge (R7).
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) gray_half <= '0;
        else        gray_half <= gray_fb;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) gray_sync <= '0;
        else        gray_sync <= gray_half;

    // Gray to binary
    always_comb
        for (int i = 0; i < 4; i++) bin_now[i] = ^(gray_sync >> i);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) bin_last <= '0;
        else        bin_last <= bin_now;

    assign fb_delta = bin_now - bin_last;
endmodule
