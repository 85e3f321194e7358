`timescale 1ps/1ps

module activity_tb;

    // every input starts unknown, so that the stimulus's first rst_n low is an edge
    logic       clk_ref2, clk_fb2, clk_fb2b, rst_n, vt_low, vt_high, phase_ok, we;
    logic [2:0] addr;
    logic [7:0] wdata;
    wire  [7:0] rdata;
    wire  [4:0] band;
    wire        preset, pfd_en, pd, lock;

    txpll_ctrl dut (
        .clk_ref2(clk_ref2), .clk_fb2(clk_fb2), .clk_fb2b(clk_fb2b), .rst_n(rst_n),
        .vt_low(vt_low), .vt_high(vt_high), .phase_ok(phase_ok),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .band(band), .preset(preset), .pfd_en(pfd_en), .pd(pd), .lock(lock)
    );

    // input changes of the logic bench's locked run, one "time_ps port value" a line
    reg [8*1024:1] stimulus_path, vcd_path;
    reg [8*16:1]   port;
    longint        at, value, window_start, window_end;
    longint        lock_rise = -1, lock_low = 0;
    integer        stimulus, fields;
    logic          dumping = 1'b0;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("vcd=%s", vcd_path)
            || !$value$plusargs("window_start=%d", window_start) || !$value$plusargs("window_end=%d", window_end))
            $fatal(1, "activity_tb needs +stimulus, +vcd, +window_start and +window_end");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "can't open %0s", stimulus_path);

        forever begin
            fields = $fscanf(stimulus, "%d %s %d\n", at, port, value);
            if (fields != 3)
                break;
            if (at < $time)
                $fatal(1, "stimulus goes back in time at %0d ps", at);
            #(at - $time);
            case (port)
                "clk_ref2": clk_ref2 = value[0];
                "clk_fb2":  clk_fb2 = value[0];
                "clk_fb2b": clk_fb2b = value[0];
                "rst_n":    rst_n = value[0];
                "vt_low":   vt_low = value[0];
                "vt_high":  vt_high = value[0];
                "phase_ok": phase_ok = value[0];
                "we":       we = value[0];
                "addr":     addr = value[2:0];
                "wdata":    wdata = value[7:0];
                default:    $fatal(1, "unknown port %0s at %0d ps", port, at);
            endcase
        end

        if (!$feof(stimulus))
            $fatal(1, "unreadable stimulus line after %0d ps", at);
        $fatal(1, "the stimulus ends at %0d ps, before the window's end", at);
    end

    // every pin of the netlist over the window alone, which ends the run
    initial begin
        #(window_start);
        $dumpfile(vcd_path);
        $dumpvars(0, dut);
        dumping = 1'b1;
        #(window_end - window_start);
        $display("lock_rise_ps = %0d", lock_rise);
        $display("lock_low_in_window = %0d", lock_low);
        $display("band = %0d", band);
        $finish;
    end

    always @(posedge lock)
        if (lock_rise < 0)
            lock_rise = $time;

    always @(posedge clk_ref2)
        if (dumping && lock !== 1'b1)
            lock_low++;

endmodule
