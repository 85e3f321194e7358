module txpll_fb_clock #(
    parameter int COUNT_BITS = 10,
    parameter int WATCHDOG_CYCLES = 16
) (
    input  logic                  clk_fb2,
    input  logic                  clk_fb2b,
    input  logic                  rst_n,
    input  logic [1:0]            ref_alive,
    input  logic                  arm,
    input  logic                  ack,
    output logic [COUNT_BITS-1:0] gray_rise,
    output logic [COUNT_BITS-1:0] gray_fall,
    output logic                  ref_lost,
    output logic                  ref_stalled
);

    logic rst_fb_n;

    txpll_reset_sync reset_sync (.clk(clk_fb2), .rst_n(rst_n), .rst_sync_n(rst_fb_n));

    // edge counters
    logic [COUNT_BITS-1:0] count_rise, count_fall;
    logic [COUNT_BITS-1:0] next_rise, next_fall;

    assign next_rise = count_rise + 1'b1;
    assign next_fall = count_fall + 1'b1;

    always_ff @(posedge clk_fb2 or negedge rst_fb_n)
        if (!rst_fb_n) begin
            count_rise <= '0;
            gray_rise  <= '0;
        end else begin
            count_rise <= next_rise;
            gray_rise  <= next_rise ^ (next_rise >> 1);
        end

    // the falling-edge counter runs on the analog side's complement of clk_fb2, because the
    // library has no negative-edge flip-flop; it leaves reset half a cycle after the rising one
    always_ff @(posedge clk_fb2b or negedge rst_fb_n)
        if (!rst_fb_n) begin
            count_fall <= '0;
            gray_fall  <= '0;
        end else begin
            count_fall <= next_fall;
            gray_fall  <= next_fall ^ (next_fall >> 1);
        end

    // reference watchdog
    logic [1:0] alive_sync, alive_last;
    logic       arm_sync, ack_sync;
    logic [4:0] idle;

    txpll_sync #(.WIDTH(4)) inputs_sync (
        .clk(clk_fb2), .rst_n(rst_fb_n),
        .d({ref_alive, arm, ack}), .q({alive_sync, arm_sync, ack_sync})
    );

    always_ff @(posedge clk_fb2 or negedge rst_fb_n)
        if (!rst_fb_n) begin
            alive_last  <= '0;
            idle        <= '0;
            ref_lost    <= 1'b0;
            ref_stalled <= 1'b0;
        end else begin
            alive_last  <= alive_sync;
            ref_stalled <= alive_sync == alive_last && idle >= WATCHDOG_CYCLES[4:0] - 1'b1;

            if (alive_sync != alive_last)
                idle <= '0;
            else if (idle != WATCHDOG_CYCLES[4:0])
                idle <= idle + 1'b1;

            // Four-phase handshake, held until the reference domain has seen it. A reference that
            // stops again while ack is high can't raise ref_lost, so ref_stalled gates the outputs.
            if (ref_lost && ack_sync)
                ref_lost <= 1'b0;
            else if (!ref_lost && !ack_sync && arm_sync && alive_sync == alive_last
                     && idle >= WATCHDOG_CYCLES[4:0] - 1'b1)
                ref_lost <= 1'b1;
        end

endmodule
