// Band search
module bandcal #(
    parameter int PROBE_CYCLES  = 1024,   // count window, >= 1024 (R6)
    parameter int SETTLE_CYCLES = 64      // ring and divider settle after a band change
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  fb_delta,
    output logic [4:0]  band,
    output logic        done,           // one cycle
    output logic        too_slow,       // band 0 still below the target at vpre
    output logic        too_fast        // band 31 still above the target at vpre
);
    localparam logic [12:0] TARGET = 13'(PROBE_CYCLES);  // fb runs at fref when f = N fref
    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, FINISH} state_t;
    state_t      state;
    logic [2:0]  bit_index;                // 5..1: search bits 4..0; 0: neighbour probe
    logic [4:0]  result, trial;
    logic [12:0] count, count_result;
    logic        result_probed;
    logic [10:0] timer;

    logic [12:0] error_result, error_neighbour;
    assign error_result    = (count_result > TARGET) ? count_result - TARGET : TARGET - count_result;
    assign error_neighbour = (count > TARGET) ? count - TARGET : TARGET - count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE; band <= 5'd16; result <= '0; trial <= '0; bit_index <= '0;
            count <= '0; count_result <= '0; result_probed <= 1'b0; timer <= '0;
            done <= 1'b0; too_slow <= 1'b0; too_fast <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    result <= '0; result_probed <= 1'b0; bit_index <= 3'd5;
                    trial <= 5'b10000; band <= 5'b10000;
                    too_slow <= 1'b0; too_fast <= 1'b0;
                    timer <= '0; state <= SETTLE;
                end
                SETTLE: begin
                    timer <= timer + 11'd1;
                    if (timer == 11'(SETTLE_CYCLES - 1)) begin timer <= '0; count <= '0; state <= COUNT; end
                end
                COUNT: begin
                    count <= count + 13'(fb_delta);
                    timer <= timer + 11'd1;
                    if (timer == 11'(PROBE_CYCLES - 1)) state <= DECIDE;
                end
                DECIDE: begin
                    if (bit_index != 0) begin
                        // keep the bit while the trial band is still at or above the target
                        logic [4:0] kept;
                        kept = (count >= TARGET) ? trial : result;
                        if (count >= TARGET) begin count_result <= count; result_probed <= 1'b1; end
                        result <= kept;
                        if (bit_index == 1) begin
                            // neighbour: the next slower band; if none was fast enough, band 0
                            // against band 1, the last trial, whose count is kept
                            band  <= (count >= TARGET || result_probed) ? ((kept == 5'd31) ? kept : kept + 5'd1) : 5'd0;
                            trial <= (count >= TARGET || result_probed) ? ((kept == 5'd31) ? kept : kept + 5'd1) : 5'd0;
                            if (!(count >= TARGET || result_probed)) begin count_result <= count; result <= 5'd1; end
                            bit_index <= 3'd0; timer <= '0; state <= SETTLE;
                        end else begin
                            trial <= kept | (5'b00001 << (bit_index - 2));
                            band  <= kept | (5'b00001 << (bit_index - 2));
                            bit_index <= bit_index - 3'd1; timer <= '0; state <= SETTLE;
                        end
                    end else begin
                        // neighbour probed: keep the one nearer the target
                        if (!result_probed) begin
                            // band 1 slow: band 0 unless it is slow too, or band 1 is nearer
                            too_slow <= (count < TARGET);
                            band <= (count < TARGET || error_neighbour <= error_result) ? 5'd0 : 5'd1;
                        end else if (trial == result) begin
                            band <= result; too_fast <= (count > TARGET);
                        end else begin
                            band <= (error_neighbour < error_result) ? trial : result;
                        end
                        state <= FINISH;
                    end
                end
                FINISH: begin done <= 1'b1; state <= IDLE; end
                default: state <= IDLE;
            endcase
        end
    end
endmodule
