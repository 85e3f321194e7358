module txpll_ctrl (
    input  logic       clk_ref2,
    input  logic       clk_fb2,
    input  logic       clk_fb2b,
    input  logic       rst_n,
    input  logic       vt_low,
    input  logic       vt_high,
    input  logic       phase_ok,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [4:0] band,
    output logic       preset,
    output logic       pfd_en,
    output logic       pd,
    output logic       lock
);

    // states
    localparam logic [2:0] OFF    = 3'd0;
    localparam logic [2:0] START  = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] SETTLE = 3'd3;
    localparam logic [2:0] TRACK  = 3'd4;

    // register addresses
    localparam logic [2:0] CTRL      = 3'd0;
    localparam logic [2:0] BAND_OVR  = 3'd1;
    localparam logic [2:0] WINDOW    = 3'd2;
    localparam logic [2:0] LOCK_CFG  = 3'd3;
    localparam logic [2:0] STATUS    = 3'd4;
    localparam logic [2:0] BAND      = 3'd5;
    localparam logic [2:0] COUNT_ERR = 3'd6;
    localparam logic [2:0] ID        = 3'd7;

    localparam logic [7:0] ID_VALUE = 8'h32;

    // lengths in clk_ref2 cycles
    localparam logic [8:0] START_CYCLES  = 9'd64;
    localparam logic [8:0] SETTLE_CYCLES = 9'd128;
    localparam logic [8:0] GUARD_CYCLES  = 9'd8;
    localparam logic [7:0] LEAST_WINDOW  = 8'd16;
    localparam logic [4:0] TRACK_LIMIT   = 5'd16;

    // the edge count sees a band change about 2.75 cycles late, and the toggle filter
    // adds a cycle
    localparam logic [8:0] CROSS_DELAY   = 9'd4;

    localparam logic [4:0] FIRST_TRIAL = 5'd16;
    localparam logic [4:0] LAST_CODE   = 5'd31;
    localparam int         COUNT_BITS  = 10;

    // reset and synchronisers
    logic rst_ref_n;

    txpll_reset_sync reset_sync (.clk(clk_ref2), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

    logic vt_low_s, vt_high_s, phase_ok_s;

    txpll_sync #(.WIDTH(3)) monitor_sync (
        .clk(clk_ref2), .rst_n(rst_ref_n),
        .d({vt_low, vt_high, phase_ok}), .q({vt_low_s, vt_high_s, phase_ok_s})
    );

    logic [COUNT_BITS-1:0] gray_rise, gray_fall, gray_rise_s, gray_fall_s;
    logic                  ref_lost, ref_lost_s, ref_stalled;
    logic [1:0]            ref_alive;
    logic                  arm, ack;

    txpll_sync #(.WIDTH(2 * COUNT_BITS + 1)) count_sync (
        .clk(clk_ref2), .rst_n(rst_ref_n),
        .d({gray_rise, gray_fall, ref_lost}), .q({gray_rise_s, gray_fall_s, ref_lost_s})
    );

    txpll_fb_clock #(.COUNT_BITS(COUNT_BITS)) fb_clock (
        .clk_fb2(clk_fb2), .clk_fb2b(clk_fb2b), .rst_n(rst_n),
        .ref_alive(ref_alive), .arm(arm), .ack(ack),
        .gray_rise(gray_rise), .gray_fall(gray_fall), .ref_lost(ref_lost), .ref_stalled(ref_stalled)
    );

    // feedback edge count
    function automatic logic [COUNT_BITS-1:0] binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] value;
        value = gray;
        for (int shift = 1; shift < COUNT_BITS; shift++)
            value = value ^ (gray >> shift);
        return value;
    endfunction

    logic [COUNT_BITS-1:0] edge_total;

    always_ff @(posedge clk_ref2 or negedge rst_ref_n)
        if (!rst_ref_n)
            edge_total <= '0;
        else
            edge_total <= binary(gray_rise_s) + binary(gray_fall_s);

    // registers
    logic       ctrl_pd, ctrl_override, ctrl_auto_recal;
    logic [4:0] band_ovr;
    logic [7:0] window_reg, window_run;
    logic [3:0] lock_cfg;
    logic       restart, override_now, clear_lol, clear_margin;

    assign restart      = we && addr == CTRL && wdata[3];
    assign override_now = we && addr == CTRL ? wdata[1] : ctrl_override;
    assign clear_lol    = we && addr == STATUS && wdata[1];
    assign clear_margin = we && addr == STATUS && wdata[4];

    always_ff @(posedge clk_ref2 or negedge rst_ref_n)
        if (!rst_ref_n) begin
            ctrl_pd         <= 1'b0;
            ctrl_override   <= 1'b0;
            ctrl_auto_recal <= 1'b0;
            band_ovr        <= 5'd16;
            window_reg      <= 8'd128;
            lock_cfg        <= 4'd4;
        end else if (we) begin
            case (addr)
                CTRL:     {ctrl_auto_recal, ctrl_override, ctrl_pd} <= wdata[2:0];
                BAND_OVR: band_ovr <= wdata[4:0];
                WINDOW:   window_reg <= wdata;
                LOCK_CFG: lock_cfg <= wdata[3:0];
                default:  ;
            endcase
        end

    // sequencer state
    logic [2:0]  state;
    logic [8:0]  timer;
    logic [2:0]  step;
    logic [4:0]  code, sar, first_code, other_code, last_code;
    logic signed [10:0] first_err, other_err, last_err, cum_err, lower_err, upper_err;
    logic [COUNT_BITS-1:0] mark, pair_mark;
    logic        override_mode, good, lock_reg, ever_locked, stepped;
    logic        win_low, win_high, win_phase, prev_low, prev_high;
    logic [4:0]  track_windows;
    logic [3:0]  phase_run;
    logic        lol, cal_done, cal_fail, tune_margin;
    logic [7:0]  count_err;

    // window arithmetic
    logic [7:0]            window_cycles;
    logic [8:0]            target;
    logic [COUNT_BITS-1:0] count;
    logic signed [10:0]    err, err_size, first_size, last_size, cum_next, cum_size;

    function automatic logic signed [10:0] magnitude(input logic signed [10:0] value);
        return value < 0 ? -value : value;
    endfunction

    function automatic logic [7:0] saturate(input logic signed [10:0] value);
        if (value > 127)
            return 8'sd127;
        if (value < -128)
            return 8'h80;
        return value[7:0];
    endfunction

    assign window_cycles = window_run < LEAST_WINDOW ? LEAST_WINDOW : window_run;
    assign target        = {window_cycles, 1'b0};
    assign count         = edge_total - mark;
    assign err           = $signed({1'b0, count}) - $signed({2'b0, target});
    assign err_size      = magnitude(err);
    assign first_size    = magnitude(first_err);
    assign last_size     = magnitude(last_err);
    assign cum_next      = cum_err + err;
    assign cum_size      = magnitude(cum_next);

    // samples of the window in progress
    logic win_low_n, win_high_n, win_phase_n, window_low, window_high;
    logic window_end, search_end, mark_search;
    logic good_window, phase_lol, count_lol, lol_event, lock_event;
    logic steps_allowed, step_down, step_up, margin_event;
    logic [3:0] run_length;
    logic [4:0] wanted;
    logic       at_edge, returning, go_back;

    assign win_low_n   = win_low | vt_low_s;
    assign win_high_n  = win_high | vt_high_s;
    assign win_phase_n = win_phase & phase_ok_s;

    // a comparator seen once counts, unless the other one was seen too
    assign window_low  = win_low_n && !win_high_n;
    assign window_high = win_high_n && !win_low_n;

    assign window_end  = timer >= {1'b0, window_cycles} - 1'b1;
    assign mark_search = timer == GUARD_CYCLES - 1'b1;
    assign search_end  = timer >= {1'b0, window_cycles} + GUARD_CYCLES - 1'b1;

    assign run_length  = lock_cfg == 4'd0 ? 4'd1 : lock_cfg;
    assign good_window = err_size <= 1 && !win_low_n && !win_high_n && win_phase_n;
    assign phase_lol   = lock_reg && !phase_ok_s && phase_run >= run_length - 1'b1;
    assign count_lol   = lock_reg && window_end && (err_size >= 2 || cum_size >= 2);
    assign lol_event   = state == TRACK && (phase_lol || count_lol);
    assign lock_event  = state == TRACK && window_end && !lock_reg && !cal_fail && good && good_window;

    // vt_low: the tune voltage sits below the window, so the band runs fast and a
    // higher code (more capacitance) is wanted
    assign steps_allowed = !override_mode && !cal_fail && (!ever_locked || ctrl_auto_recal);
    assign step_down     = window_end && steps_allowed && window_low && prev_low;
    assign step_up       = window_end && steps_allowed && window_high && prev_high;
    assign margin_event  = window_end && (window_low || window_high)
                           && (ever_locked || override_mode || cal_fail);

    assign wanted    = step_down ? code + 1'b1 : code - 1'b1;
    assign at_edge   = step_down ? code == LAST_CODE : code == 5'd0;
    assign returning = stepped && last_code == wanted;
    assign go_back   = last_size < err_size;

    // end of the search
    logic [COUNT_BITS-1:0]        span_target;
    logic signed [COUNT_BITS-1:0] span_err;
    logic                         pair_tie, remeasured, keep_other, edge_fail, upper_nearer;
    logic [4:0]                   kept_code;
    logic signed [10:0]           kept_err;
    logic signed [17:0]           kept_scaled, edge_limit;

    // The four windows of a close pair and the guards between them are read as one
    // count, so their quantisation errors cancel but for one count. 8W + 48 is kept
    // to COUNT_BITS and the difference read modulo the counter, like every window.
    // Errors one count apart are close too: each window can read one count off, so
    // such a pair can lie either side of its midpoint.
    assign span_target = {window_cycles[6:0], 3'b0} + COUNT_BITS'(48);
    assign span_err    = $signed(edge_total - pair_mark - span_target);

    // phase crossings of the running count
    logic [1:0]         total_low, stride;
    logic [2:0]         seen_step;
    logic               rise_now, fall_now, pending_rise, pending_fall, cross_event;
    logic               span_live, last_before, cross_armed, cross_waiting, cross_rising, mean_low;
    logic signed [10:0] cross_lead;
    logic signed [11:0] lead_half;
    logic signed [12:0] cross_sum;

    assign stride    = edge_total[1:0] - total_low;
    assign rise_now  = stride == 2'd3;
    assign fall_now  = stride == 2'd1;

    // A step of the count that is undone in the next cycle is a toggle, not a crossing,
    // so both are dropped and every crossing is taken one cycle late.
    assign cross_event = (pending_rise && !fall_now) || (pending_fall && !rise_now);

    assign seen_step   = timer < CROSS_DELAY ? step - 1'b1 : step;
    assign span_live   = state == SEARCH && step >= 3'd4 && seen_step >= 3'd4;
    assign last_before = (step == 3'd5 || step == 3'd7) && timer == CROSS_DELAY - 1'b1;

    // cross_lead counts up from the last crossing before a band change and down from the
    // change to the first crossing after it. lead_half, twice cross_lead plus one, is the
    // difference of the two times with the change taken 2.75 cycles after the band moved,
    // so a lone pair never ties.
    assign lead_half = {cross_lead, 1'b1};
    assign mean_low  = cross_sum > 0;

    always_ff @(posedge clk_ref2 or negedge rst_ref_n)
        if (!rst_ref_n) begin
            total_low     <= '0;
            pending_rise  <= 1'b0;
            pending_fall  <= 1'b0;
            cross_armed   <= 1'b0;
            cross_waiting <= 1'b0;
            cross_rising  <= 1'b0;
            cross_lead    <= '0;
            cross_sum     <= '0;
        end else if (state == SEARCH) begin
            total_low    <= edge_total[1:0];
            pending_rise <= rise_now && !pending_fall;
            pending_fall <= fall_now && !pending_rise;

            if (!span_live) begin
                cross_armed   <= 1'b0;
                cross_waiting <= 1'b0;
                cross_sum     <= '0;
            end else begin
                if (cross_event) begin
                    // the time on the fast code counts positive
                    if (cross_waiting && pending_rise != cross_rising)
                        cross_sum <= cross_rising ? cross_sum + lead_half : cross_sum - lead_half;
                    cross_armed   <= 1'b1;
                    cross_waiting <= 1'b0;
                    cross_rising  <= pending_rise;
                    cross_lead    <= '0;
                end else begin
                    cross_lead <= cross_waiting ? cross_lead - 1'b1 : cross_lead + 1'b1;
                end

                if (last_before) begin
                    cross_armed   <= 1'b0;
                    cross_waiting <= cross_armed || cross_event;
                end
            end
        end

    assign upper_nearer = magnitude(upper_err) < magnitude(lower_err);
    assign pair_tie   = err_size - first_size <= 11'sd1 && first_size - err_size <= 11'sd1;
    assign remeasured = step == 3'd7;
    assign keep_other = remeasured ? (span_err > 0 || (span_err == 0 && !mean_low)) == (other_code > first_code)
                                   : err_size < first_size;
    assign kept_code  = !keep_other ? first_code : remeasured ? other_code : code;
    assign kept_err   = !keep_other ? first_err : remeasured ? other_err : err;

    // An end code is out of reach when its error exceeds two counts at W = 128 (39 MHz),
    // whatever the window, since one count is 5 GHz / 2W.
    assign kept_scaled = $signed({kept_err[10], kept_err, 6'b0});
    assign edge_limit  = $signed({10'd0, window_cycles});
    assign edge_fail   = (kept_code == LAST_CODE && kept_scaled >= edge_limit)
                         || (kept_code == 5'd0 && -kept_scaled >= edge_limit);

    // sequencer
    logic lost_event;

    assign lost_event = ref_lost_s && !ack;

    always_ff @(posedge clk_ref2 or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state         <= OFF;
            timer         <= '0;
            step          <= '0;
            code          <= 5'd16;
            sar           <= '0;
            first_code    <= '0;
            first_err     <= '0;
            other_code    <= '0;
            other_err     <= '0;
            lower_err     <= '0;
            upper_err     <= '0;
            pair_mark     <= '0;
            last_code     <= '0;
            last_err      <= '0;
            cum_err       <= '0;
            mark          <= '0;
            override_mode <= 1'b0;
            good          <= 1'b0;
            lock_reg      <= 1'b0;
            ever_locked   <= 1'b0;
            stepped       <= 1'b0;
            win_low       <= 1'b0;
            win_high      <= 1'b0;
            win_phase     <= 1'b1;
            track_windows <= '0;
            window_run    <= 8'd128;
            prev_low      <= 1'b0;
            prev_high     <= 1'b0;
            phase_run     <= '0;
            lol           <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            tune_margin   <= 1'b0;
            count_err     <= '0;
            ack           <= 1'b0;
        end else begin
            ack   <= ref_lost_s;
            timer <= timer + 1'b1;

            if (clear_lol)
                lol <= 1'b0;
            if (clear_margin)
                tune_margin <= 1'b0;

            // window samples, restarted below at each window's end
            win_low   <= win_low_n;
            win_high  <= win_high_n;
            win_phase <= win_phase_n;
            phase_run <= (lock_reg && !phase_ok_s && phase_run != 4'd15) ? phase_run + 1'b1 : 4'd0;

            // no window runs before SEARCH, so WINDOW is taken while a calibration starts
            if (state == OFF || state == START)
                window_run <= window_reg;

            if (lost_event && state != OFF) begin
                // reference came back after the watchdog fired
                lol      <= 1'b1;
                lock_reg <= 1'b0;
                good     <= 1'b0;
                timer    <= '0;
                if (ctrl_auto_recal || state == START || state == SEARCH) begin
                    state         <= START;
                    cal_done      <= 1'b0;
                    cal_fail      <= 1'b0;
                    track_windows <= '0;
                    ever_locked   <= 1'b0;
                    stepped       <= 1'b0;
                    override_mode <= ctrl_override;
                    code          <= ctrl_override ? band_ovr : FIRST_TRIAL;
                end else begin
                    state <= SETTLE;
                end
            end else if (ctrl_pd) begin
                state    <= OFF;
                code     <= band_ovr;
                lock_reg <= 1'b0;
                good     <= 1'b0;
            end else if (restart || state == OFF) begin
                state         <= START;
                timer         <= '0;
                cal_done      <= 1'b0;
                cal_fail      <= 1'b0;
                track_windows <= '0;
                ever_locked   <= 1'b0;
                stepped       <= 1'b0;
                lock_reg      <= 1'b0;
                good          <= 1'b0;
                override_mode <= override_now;
                code          <= override_now ? band_ovr : FIRST_TRIAL;
            end else begin
                case (state)
                    START:
                        if (timer == START_CYCLES - 1'b1) begin
                            timer <= '0;
                            if (override_mode) begin
                                cal_done <= 1'b1;
                                state    <= SETTLE;
                            end else begin
                                state     <= SEARCH;
                                step      <= '0;
                                sar       <= '0;
                                code      <= FIRST_TRIAL;
                                lower_err <= 11'sd1023;
                                upper_err <= -11'sd1023;
                            end
                        end

                    // binary search from the MSB: a count above 2W keeps the bit
                    SEARCH: begin
                        if (mark_search)
                            mark <= edge_total;
                        if (mark_search && step == 3'd4)
                            pair_mark <= edge_total;
                        if (search_end) begin
                            timer     <= '0;
                            count_err <= saturate(err);
                            step      <= step + 1'b1;
                            if (step < 3'd4) begin
                                sar  <= err > 0 ? code : sar;
                                code <= (err > 0 ? code : sar) | (FIRST_TRIAL >> (step + 1'b1));
                                if (err > 0)
                                    lower_err <= err;
                                else
                                    upper_err <= err;
                            end else if (step == 3'd4) begin
                                first_code <= code;
                                first_err  <= err;
                                // A zero count error leaves the side open. The trials left the
                                // codes either side with errors, and the pair is taken toward the
                                // smaller.
                                if (err < 0 || (err == 0 && !upper_nearer) || code == LAST_CODE)
                                    code <= code - 1'b1;
                                else
                                    code <= code + 1'b1;
                            end else if (step == 3'd5 && pair_tie) begin
                                // errors within a count: the neighbour once more, then the found code
                                other_code <= code;
                                other_err  <= err;
                            end else if (step == 3'd6) begin
                                code <= first_code;
                            end else begin
                                // keep the nearer of the found code and its neighbour; after a
                                // close pair, the higher code unless the span count fell short, or
                                // read on target while the crossings put the pair's mean below it
                                cal_done <= 1'b1;
                                state    <= SETTLE;
                                code     <= kept_code;
                                if (edge_fail)
                                    cal_fail <= 1'b1;
                            end
                        end
                    end

                    SETTLE:
                        if (timer == SETTLE_CYCLES - 1'b1) begin
                            state     <= TRACK;
                            timer     <= '0;
                            mark      <= edge_total;
                            win_low   <= 1'b0;
                            win_high  <= 1'b0;
                            win_phase <= 1'b1;
                            prev_low  <= 1'b0;
                            prev_high <= 1'b0;
                            good      <= 1'b0;
                            cum_err   <= '0;
                        end

                    TRACK: begin
                        if (window_end) begin
                            timer     <= '0;
                            mark      <= edge_total;
                            count_err <= saturate(err);
                            win_low   <= 1'b0;
                            win_high  <= 1'b0;
                            win_phase <= 1'b1;
                            prev_low  <= window_low;
                            prev_high <= window_high;
                            good      <= good_window;
                            if (lock_reg)
                                cum_err <= cum_next;
                            if (margin_event)
                                tune_margin <= 1'b1;

                            // a loop that never passes the lock test must not stay in TRACK unreported
                            if (!ever_locked && !lock_event && track_windows != TRACK_LIMIT) begin
                                track_windows <= track_windows + 1'b1;
                                if (track_windows == TRACK_LIMIT - 1'b1)
                                    cal_fail <= 1'b1;
                            end
                        end

                        if (lock_event) begin
                            lock_reg    <= 1'b1;
                            ever_locked <= 1'b1;
                            stepped     <= 1'b0;
                            cum_err     <= '0;
                        end

                        if (lol_event) begin
                            lol       <= 1'b1;
                            lock_reg  <= 1'b0;
                            good      <= 1'b0;
                            phase_run <= '0;
                            if (ctrl_auto_recal) begin
                                state         <= START;
                                timer         <= '0;
                                cal_done      <= 1'b0;
                                cal_fail      <= 1'b0;
                                track_windows <= '0;
                                ever_locked   <= 1'b0;
                                stepped       <= 1'b0;
                                override_mode <= ctrl_override;
                                code          <= ctrl_override ? band_ovr : FIRST_TRIAL;
                            end
                        end else if (step_down || step_up) begin
                            if (at_edge) begin
                                // lock is never reported beside cal_fail, so a lock held here is
                                // dropped as a loss of lock
                                cal_fail <= 1'b1;
                                lock_reg <= 1'b0;
                                good     <= 1'b0;
                                if (lock_reg)
                                    lol <= 1'b1;
                            end else if (returning) begin
                                // 5.000 GHz lies between two codes: keep the one whose
                                // count came nearer and report from TRACK
                                cal_fail <= 1'b1;
                                if (go_back) begin
                                    code     <= last_code;
                                    state    <= SETTLE;
                                    lock_reg <= 1'b0;
                                    good     <= 1'b0;
                                end
                            end else begin
                                last_code <= code;
                                last_err  <= err;
                                stepped   <= 1'b1;
                                code      <= wanted;
                                state     <= SETTLE;
                                lock_reg  <= 1'b0;
                                good      <= 1'b0;

                                // the output moves by a step, but only a lock-loss cause starts a search
                                if (ever_locked)
                                    lol <= 1'b1;
                            end
                        end
                    end

                    default:
                        state <= OFF;
                endcase
            end
        end

    // outputs to the analog side
    logic pd_q, preset_q, en_q;

    always_ff @(posedge clk_ref2 or negedge rst_ref_n)
        if (!rst_ref_n) begin
            pd_q      <= 1'b1;
            preset_q  <= 1'b1;
            en_q      <= 1'b0;
            arm       <= 1'b0;
            ref_alive <= '0;
        end else begin
            pd_q      <= state == OFF;
            preset_q  <= state == OFF || state == START || state == SEARCH;
            en_q      <= state == SETTLE || state == TRACK;
            arm       <= state == SEARCH || state == SETTLE || state == TRACK;
            ref_alive <= {ref_alive[0], ~ref_alive[1]};
        end

    assign band   = code;
    assign pd     = pd_q;
    assign preset = preset_q;
    assign pfd_en = en_q && !ref_lost && !ref_stalled;
    assign lock   = lock_reg && !ref_lost && !ref_stalled;

    // register reads
    always_ff @(posedge clk_ref2 or negedge rst_ref_n)
        if (!rst_ref_n)
            rdata <= '0;
        else
            case (addr)
                CTRL:      rdata <= {5'd0, ctrl_auto_recal, ctrl_override, ctrl_pd};
                BAND_OVR:  rdata <= {3'd0, band_ovr};
                WINDOW:    rdata <= window_reg;
                LOCK_CFG:  rdata <= {4'd0, lock_cfg};
                STATUS:    rdata <= {state, tune_margin, cal_fail, cal_done, lol, lock_reg};
                BAND:      rdata <= {1'b0, vt_high_s, vt_low_s, code};
                COUNT_ERR: rdata <= count_err;
                ID:        rdata <= ID_VALUE;
            endcase

endmodule
