// Reset test
`timescale 1ps/1ps
module reset_test;
    logic       ref_clk = 1'b0, rst_n = 1'b0, fb = 1'b0, inwin = 1'b0, vc_lo = 1'b0, vc_hi = 1'b0;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    logic       en_reg, en_ring, en_loop, preset, rstb, lock, cal_fail;
    logic [1:0] m;
    logic [4:0] b;
    logic [2:0] trim;
    logic [7:0] rdata;

    fcpll_ctrl dut (.*);

    always #2000 ref_clk = ~ref_clk;

    // count X or Z bits, every address read back
    function automatic int unknown(input logic [31:0] v, input int width);
        int count = 0;
        for (int i = 0; i < width; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) count++;
        return count;
    endfunction

    int total;
    initial begin
        #10000;                              // reset held with the clock running
        total = unknown(en_reg, 1) + unknown(en_ring, 1) + unknown(en_loop, 1) + unknown(preset, 1)
              + unknown(rstb, 1) + unknown(lock, 1) + unknown(cal_fail, 1)
              + unknown(m, 2) + unknown(b, 5) + unknown(trim, 3);
        for (int a = 0; a < 8; a++) begin
            addr = a[2:0];
            #1;
            total += unknown(rdata, 8);
        end
        $display("reset: en_reg %b en_ring %b en_loop %b preset %b rstb %b m %b b %b trim %b lock %b cal_fail %b",
                 en_reg, en_ring, en_loop, preset, rstb, m, b, trim, lock, cal_fail);
        $display("unknown_outputs = %0d", total);
        $finish;
    end
endmodule
