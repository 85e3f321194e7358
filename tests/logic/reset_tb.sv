`timescale 1ps / 1ps

module reset_tb;

    localparam int REF_HALF_PS = 6400;
    localparam int FB_HALF_PS  = 6250;
    localparam int RELEASE_PS  = 503_300;
    localparam int CYCLES      = 2000;

    logic       clk_ref2 = 1'b0;
    logic       clk_fb2 = 1'b0;
    wire        clk_fb2b = ~clk_fb2;
    logic       rst_n = 1'b1;
    logic       vt_low = 1'b0;
    logic       vt_high = 1'b0;
    logic       phase_ok = 1'b0;
    logic [2:0] addr = 3'd7;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    wire  [7:0] rdata;
    wire  [4:0] band;
    wire        preset, pfd_en, pd, lock;

    txpll_ctrl dut (.*);

    // the feedback clock runs only while the oscillator is powered
    always #(REF_HALF_PS) clk_ref2 = ~clk_ref2;
    always #(FB_HALF_PS) clk_fb2 = (pd === 1'b0) ? ~clk_fb2 : 1'b0;

    int  cycles_after = -1;
    bit  [5:0] unknown;
    int  count;

    initial begin
        #1000 rst_n = 1'b0;
        #(RELEASE_PS - 1000) rst_n = 1'b1;
    end

    task automatic sample();
        unknown[0] |= $isunknown(rdata);
        unknown[1] |= $isunknown(band);
        unknown[2] |= $isunknown(preset);
        unknown[3] |= $isunknown(pfd_en);
        unknown[4] |= $isunknown(pd);
        unknown[5] |= $isunknown(lock);
    endtask

    // feedback-clock edges are sampled too
    always @(posedge clk_fb2)
        if (cycles_after >= 2)
            sample();

    always @(posedge clk_ref2) begin
        if (rst_n && cycles_after < 0)
            cycles_after = 0;
        else if (cycles_after >= 0)
            cycles_after++;
        if (cycles_after >= 2)
            sample();
        if (cycles_after == CYCLES) begin
            count = 0;
            foreach (unknown[index])
                count += unknown[index];
            $display("unknown: rdata %0d band %0d preset %0d pfd_en %0d pd %0d lock %0d",
                     unknown[0], unknown[1], unknown[2], unknown[3], unknown[4], unknown[5]);
            $display("unknown_outputs = %0d", count);
            $finish;
        end
    end

endmodule
