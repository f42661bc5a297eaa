// Lock detector
module lockdet #(
    parameter int LOCK_CYCLES    = 256,
    parameter int OUT_CYCLES     = 8,
    parameter int RECENTRE_GUARD = 256    // window ignored after a re-centring move (second review, case 1)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,            // loop closed, tracking
    input  logic [3:0] fb_delta,
    input  logic       inwin,
    input  logic       recentre,          // band moved by one step in lock
    output logic       lock,
    output logic       loss               // one cycle: slip, or out of window too long
);
    logic [8:0] in_count;
    logic [3:0] out_count;
    logic [8:0] guard;
    logic       slip;

    // in lock exactly one fb edge falls in each ref cycle
    assign slip = (fb_delta != 4'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_count <= '0; out_count <= '0; guard <= '0; lock <= 1'b0; loss <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!enable) begin
                in_count <= '0; out_count <= '0; guard <= '0; lock <= 1'b0;
            end else if (!lock) begin
                // acquiring: any slip or cycle out of window starts the count again
                if (slip || !inwin) in_count <= '0;
                else if (in_count == 9'(LOCK_CYCLES - 1)) begin lock <= 1'b1; in_count <= '0; end
                else in_count <= in_count + 9'd1;
                out_count <= '0;
            end else begin
                if (recentre) guard <= RECENTRE_GUARD[8:0] - 9'd1;
                else if (guard != 0) guard <= guard - 9'd1;
                if (inwin || guard != 0 || recentre) out_count <= '0;
                else out_count <= out_count + 4'd1;
                if (slip || (out_count == 4'(OUT_CYCLES - 1) && !inwin && guard == 0 && !recentre)) begin
                    lock <= 1'b0; loss <= 1'b1; out_count <= '0;
                end
            end
        end
    end
endmodule
