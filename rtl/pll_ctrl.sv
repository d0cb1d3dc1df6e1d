// FVC dual-loop PLL control logic

module pll_ctrl (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       wr,
    output logic [7:0] rdata,

    input  logic       fb4,
    input  logic       cmp_out,
    input  logic       n_ack,
    input  logic       div_ack,

    output logic       en,
    output logic [1:0] preset,
    output logic       en_f,
    output logic       en_p,
    output logic [1:0] gain,
    output logic [2:0] band,
    output logic [4:0] n,
    output logic       n_req,
    output logic [1:0] div,
    output logic       div_req,
    output logic [2:0] angle,
    output logic [9:0] trim,
    output logic       cmp_clk,
    output logic [2:0] cmp_sel,
    output logic [3:0] ramp,
    output logic       r4,
    output logic       clk_ok
);

    // timing in reference cycles (20 ns)
    localparam int BIAS_WAIT    = 160;   // 3.2 us, bias settles in 2.01 us at slow
    localparam int BAND_WAIT    = 8;     // 160 ns, decisions after a band switch are void for 120 ns
    localparam int RAMP_WAIT    = 16;    // both FVCs take two samples of the new ramp
    localparam int PRESET_WAIT  = 32;
    localparam int TRIM_SETTLE  = 600;   // 12 us, loop at the slow end plus five cmp low-pass constants
    localparam int HOP_SETTLE   = 1000;  // 20 us, PLL settling after an N step
    localparam int TRACK_PERIOD = 600;
    localparam int LOCK_WINDOWS = 4;
    localparam int FLL_TIMEOUT  = 8;     // windows of 256 cycles
    localparam int ACQ_TIMEOUT  = 24;

    // The FVC pair's kick offset moves by up to 8.4 mV from angle code 0 to 7, up to about
    // 220 LSB of trim, so the short search starts at 128 and reaches 255 LSB either way.
    localparam int SHORT_STEP   = 128;
    localparam int DISCARD      = 8;
    localparam int DECISIONS    = 16;

    // comparator selects
    localparam logic [2:0] SEL_FVC    = 3'd0;
    localparam logic [2:0] SEL_PHASE  = 3'd1;
    localparam logic [2:0] SEL_WLO    = 3'd2;
    localparam logic [2:0] SEL_WHI    = 3'd3;
    localparam logic [2:0] SEL_RAMP   = 3'd4;

    // preset codes
    localparam logic [1:0] PRESET_OFF = 2'd0;
    localparam logic [1:0] PRESET_MID = 2'd1;
    localparam logic [1:0] PRESET_VLO = 2'd2;
    localparam logic [1:0] PRESET_VHI = 2'd3;

    localparam logic [1:0] DIV_OFF    = 2'd3;

    typedef enum logic [4:0] {
        S_IDLE, S_BIAS, S_RAMP, S_BAND, S_FLL, S_WINDOW, S_GAIN_LO, S_GAIN_HI,
        S_FLL2, S_PLL, S_TRIM, S_ANGLE, S_FINAL, S_RUN, S_HOP, S_FAIL
    } state_t;

    // assert reset at once, release it on a reference edge
    logic rst_meta, rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
        else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};
    wire rst = !rst_sync;

    // count fb4 edges in their own domain, Gray coded
    logic [11:0] fb_count, fb_gray;
    always_ff @(posedge fb4 or posedge rst)
        if (rst) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count + 12'd1;
            fb_gray  <= (fb_count + 12'd1) ^ ((fb_count + 12'd1) >> 1);
        end

    logic [11:0] gray_meta, gray_sync;
    always_ff @(posedge clk or posedge rst)
        if (rst) {gray_sync, gray_meta} <= '0;
        else     {gray_sync, gray_meta} <= {gray_meta, fb_gray};

    logic [11:0] fb_edges;
    always_comb
        for (int i = 0; i < 12; i++)
            fb_edges[i] = ^(gray_sync >> i);

    // divide the reference by four, sample f4 at both edges of r4
    logic [1:0] quarter;
    logic       fb4_meta, fb4_sync;
    logic [1:0] edge_meta, edge_sync;   // [0] r4 rose, [1] r4 fell, with the sample
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            quarter   <= 2'd0;
            fb4_meta  <= 1'b0;
            fb4_sync  <= 1'b0;
            edge_meta <= 2'b00;
            edge_sync <= 2'b00;
        end else begin
            quarter   <= quarter + 2'd1;
            fb4_meta  <= fb4;
            fb4_sync  <= fb4_meta;
            edge_meta <= {quarter == 2'd3, quarter == 2'd1};
            edge_sync <= edge_meta;
        end
    assign r4 = quarter[1];
    wire phase_flip = (edge_sync[0] && fb4_sync) || (edge_sync[1] && !fb4_sync);

    // registers
    logic       ctl_enable, ctl_mode, ctl_man_band, ctl_man_gain, ctl_man_trim, ctl_man_ramp;
    logic       start_pulse;
    logic [4:0] n_reg;
    logic [1:0] outdiv_reg;
    logic [2:0] band_reg;
    logic [2:0] angle_reg;
    logic [1:0] gain_reg;
    logic signed [9:0] trim_reg;
    logic [3:0] ramp_reg;
    logic       locked, lost, cal_fail, bad_write;
    state_t     state;

    // hold manual writes while calibrating
    logic       busy;
    logic       band_pend, gain_pend, trim_lo_pend, trim_hi_pend, ramp_pend;
    logic [2:0] band_wr;
    logic [1:0] gain_wr;
    logic [7:0] trim_lo_wr;
    logic [1:0] trim_hi_wr;
    logic [3:0] ramp_wr;

    wire trim_limit = (trim_reg == 10'sd511) || (trim_reg == -10'sd511);

    logic [2:0] state_summary;
    always_comb
        case (state)
            S_IDLE:                                 state_summary = 3'd0;
            S_BIAS, S_RAMP, S_BAND:                 state_summary = 3'd1;
            S_FLL, S_WINDOW, S_GAIN_LO, S_GAIN_HI:  state_summary = 3'd2;
            S_FLL2, S_PLL, S_TRIM, S_ANGLE:         state_summary = 3'd3;
            S_FINAL:                                state_summary = 3'd4;
            S_RUN:                                  state_summary = 3'd5;
            S_HOP:                                  state_summary = 3'd6;
            default:                                state_summary = 3'd7;
        endcase

    always_comb
        case (addr)
            4'd0:    rdata = {1'b0, ctl_man_ramp, ctl_man_trim, ctl_man_gain, ctl_man_band, 1'b0, ctl_mode, ctl_enable};
            4'd1:    rdata = {3'd0, n_reg};
            4'd2:    rdata = {6'd0, outdiv_reg};
            4'd3:    rdata = {5'd0, band_reg};
            4'd4:    rdata = {5'd0, angle_reg};
            4'd5:    rdata = {6'd0, gain_reg};
            4'd6:    rdata = trim_reg[7:0];
            4'd7:    rdata = {6'd0, trim_reg[9:8]};
            4'd8:    rdata = {state_summary, bad_write, trim_limit, cal_fail, lost, locked};
            4'd9:    rdata = {4'd0, ramp_reg};
            default: rdata = 8'd0;
        endcase

    // take a group of comparator votes on one select
    logic       dec_start, dec_busy, dec_done, dec_high;
    logic [2:0] dec_sel;
    logic [9:0] dec_wait;
    logic [9:0] dec_timer;
    logic [3:0] dec_discard;
    logic [4:0] dec_count, dec_votes;
    logic       dec_run;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            cmp_clk     <= 1'b0;
            cmp_sel     <= SEL_FVC;
            dec_busy    <= 1'b0;
            dec_done    <= 1'b0;
            dec_high    <= 1'b0;
            dec_timer   <= '0;
            dec_discard <= '0;
            dec_count   <= '0;
            dec_votes   <= '0;
            dec_run     <= 1'b0;
        end else begin
            dec_done <= 1'b0;
            if (dec_start && !dec_busy) begin
                dec_busy  <= 1'b1;
                dec_run   <= 1'b0;
                dec_timer <= dec_wait;
                dec_count <= '0;
                dec_votes <= '0;
                if (dec_sel != cmp_sel) begin
                    cmp_sel     <= dec_sel;
                    dec_discard <= 4'(DISCARD);
                end
            end else if (dec_busy && !dec_run) begin
                if (dec_timer == 0) dec_run <= 1'b1;
                else                dec_timer <= dec_timer - 10'd1;
            end else if (dec_run) begin
                cmp_clk <= !cmp_clk;
                if (cmp_clk) begin
                    if (dec_discard != 0) begin
                        dec_discard <= dec_discard - 4'd1;
                    end else begin
                        dec_count <= dec_count + 5'd1;
                        dec_votes <= dec_votes + {4'd0, cmp_out};
                        if (dec_count == 5'(DECISIONS - 1)) begin
                            dec_run  <= 1'b0;
                            dec_busy <= 1'b0;
                            dec_done <= 1'b1;
                            dec_high <= (dec_votes + {4'd0, cmp_out}) > 5'(DECISIONS / 2);
                        end
                    end
                end
            end
        end

    // judge windows of 256 reference cycles
    logic        win_restart;
    logic [7:0]  win_timer;
    logic [11:0] win_mark;
    logic        win_flip;
    logic        win_end, win_good;
    logic [2:0]  good_windows;
    logic [11:0] win_delta;
    assign win_delta = fb_edges - win_mark;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            win_timer    <= '0;
            win_mark     <= '0;
            win_flip     <= 1'b0;
            win_end      <= 1'b0;
            win_good     <= 1'b0;
            good_windows <= '0;
        end else begin
            win_end <= 1'b0;
            if (win_restart) begin
                win_timer    <= '0;
                win_mark     <= fb_edges;
                win_flip     <= 1'b0;
                good_windows <= '0;
            end else if (win_timer == 8'd255) begin
                win_timer <= '0;
                win_mark  <= fb_edges;
                win_flip  <= 1'b0;
                win_end   <= 1'b1;
                win_good  <= (win_delta >= 12'd63) && (win_delta <= 12'd65)
                             && !(en_p && (win_flip || phase_flip));
                if ((win_delta >= 12'd63) && (win_delta <= 12'd65) && !(en_p && (win_flip || phase_flip))) begin
                    if (good_windows != 3'(LOCK_WINDOWS)) good_windows <= good_windows + 3'd1;
                end else begin
                    good_windows <= '0;
                end
            end else begin
                win_timer <= win_timer + 8'd1;
                if (phase_flip) win_flip <= 1'b1;
            end
        end
    // a restart takes effect a cycle late, so the count of good windows is void meanwhile
    wire win_locked = good_windows == 3'(LOCK_WINDOWS) && !win_restart;

    // pass N and OUTDIV to the dividers as whole words
    logic [4:0] n_active;
    logic [1:0] div_target;
    logic       n_ack_meta, n_ack_sync, div_ack_meta, div_ack_sync;
    logic       n_toggle, div_toggle;
    assign div_target = clk_ok ? outdiv_reg : DIV_OFF;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            {n_ack_sync, n_ack_meta}     <= 2'b00;
            {div_ack_sync, div_ack_meta} <= 2'b00;
            n          <= 5'd20;
            n_req      <= 1'b0;
            n_toggle   <= 1'b0;
            div        <= DIV_OFF;
            div_req    <= 1'b0;
            div_toggle <= 1'b0;
        end else begin
            {n_ack_sync, n_ack_meta}     <= {n_ack_meta, n_ack};
            {div_ack_sync, div_ack_meta} <= {div_ack_meta, div_ack};
            n_toggle   <= 1'b0;
            div_toggle <= 1'b0;
            if (n_toggle) n_req <= !n_req;
            else if (n_req == n_ack_sync && n != n_active) begin
                n        <= n_active;
                n_toggle <= 1'b1;
            end
            if (div_toggle) div_req <= !div_req;
            else if (div_req == div_ack_sync && div != div_target) begin
                div        <= div_target;
                div_toggle <= 1'b1;
            end
        end
    wire n_settled = (n == n_active) && (n_req == n_ack_sync) && !n_toggle;

    // sequencer
    logic [10:0] timer;
    logic [4:0]  windows;
    logic [3:0]  step;
    logic [8:0]  trim_step;
    logic        trim_valid;
    logic        band_stepped;
    logic        restart;
    logic [11:0] count_lo;
    logic [11:0] gain_mark;
    logic [1:0]  phase;          // sub-step within a state
    logic signed [12:0] gain_diff;
    logic [2:0]  angle_pin;
    logic [2:0]  angle_next;
    logic        mode_run;

    assign busy = !(state == S_IDLE || state == S_RUN || state == S_FAIL);

    // keep the present tap for a write from 0 to 7 or back
    always_comb begin
        angle_next = angle_reg;
        if ((angle_reg == 3'd0 || angle_reg == 3'd7) && (angle_pin == 3'd0 || angle_pin == 3'd7))
            angle_next = angle_pin;
    end

    logic [11:0] win_delta_gain;
    assign win_delta_gain = fb_edges - gain_mark;
    assign gain_diff = $signed({1'b0, win_delta_gain}) - $signed({1'b0, count_lo});

    function automatic logic [1:0] gain_rule(input logic signed [12:0] d);
        if (d >= 13'sd53)      return 2'd0;
        else if (d >= 13'sd38) return 2'd1;
        else if (d >= 13'sd27) return 2'd2;
        else                   return 2'd3;
    endfunction

    function automatic logic signed [9:0] trim_clamp(input logic signed [10:0] t);
        if (t > 11'sd511)       return 10'sd511;
        else if (t < -11'sd511) return -10'sd511;
        else                    return t[9:0];
    endfunction

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            state        <= S_IDLE;
            ctl_enable   <= 1'b0;
            ctl_mode     <= 1'b0;
            ctl_man_band <= 1'b0;
            ctl_man_gain <= 1'b0;
            ctl_man_trim <= 1'b0;
            ctl_man_ramp <= 1'b0;
            start_pulse  <= 1'b0;
            n_reg        <= 5'd20;
            n_active     <= 5'd20;
            outdiv_reg   <= DIV_OFF;
            band_reg     <= 3'd0;
            angle_reg    <= 3'd4;
            angle_pin    <= 3'd4;
            gain_reg     <= 2'd1;
            trim_reg     <= '0;
            ramp_reg     <= 4'd8;
            locked       <= 1'b0;
            lost         <= 1'b0;
            cal_fail     <= 1'b0;
            bad_write    <= 1'b0;
            band_pend    <= 1'b0;
            gain_pend    <= 1'b0;
            trim_lo_pend <= 1'b0;
            trim_hi_pend <= 1'b0;
            ramp_pend    <= 1'b0;
            band_wr      <= '0;
            gain_wr      <= '0;
            trim_lo_wr   <= '0;
            trim_hi_wr   <= '0;
            ramp_wr      <= '0;
            en           <= 1'b0;
            preset       <= PRESET_MID;
            en_f         <= 1'b0;
            en_p         <= 1'b0;
            clk_ok       <= 1'b0;
            timer        <= '0;
            windows      <= '0;
            step         <= '0;
            trim_step    <= '0;
            trim_valid   <= 1'b0;
            band_stepped <= 1'b0;
            restart      <= 1'b0;
            count_lo     <= '0;
            gain_mark    <= '0;
            phase        <= '0;
            dec_start    <= 1'b0;
            dec_sel      <= SEL_FVC;
            dec_wait     <= '0;
            win_restart  <= 1'b0;
            mode_run     <= 1'b0;
        end else begin
            start_pulse <= 1'b0;
            dec_start   <= 1'b0;
            win_restart <= 1'b0;

            // take register writes
            if (wr) begin
                case (addr)
                    4'd0: begin
                        ctl_enable   <= wdata[0];
                        ctl_mode     <= wdata[1];
                        start_pulse  <= wdata[2];
                        ctl_man_band <= wdata[3];
                        ctl_man_gain <= wdata[4];
                        ctl_man_trim <= wdata[5];
                        ctl_man_ramp <= wdata[6];
                    end
                    4'd1:
                        if (wdata >= 8'd10 && wdata <= 8'd20) n_reg <= wdata[4:0];
                        else                                  bad_write <= 1'b1;
                    4'd2: outdiv_reg <= wdata[1:0];
                    4'd3: begin band_wr <= wdata[2:0]; band_pend <= 1'b1; end
                    4'd4: angle_reg <= wdata[2:0];
                    4'd5: begin gain_wr <= wdata[1:0]; gain_pend <= 1'b1; end
                    4'd6: begin trim_lo_wr <= wdata; trim_lo_pend <= 1'b1; end
                    4'd7: begin trim_hi_wr <= wdata[1:0]; trim_hi_pend <= 1'b1; end
                    4'd8: begin
                        if (wdata[1]) lost      <= 1'b0;
                        if (wdata[4]) bad_write <= 1'b0;
                    end
                    4'd9: begin ramp_wr <= wdata[3:0]; ramp_pend <= 1'b1; end
                    default: ;
                endcase
            end

            // apply manual values once calibration is over
            if (!busy && !wr) begin
                if (band_pend) begin
                    band_pend <= 1'b0;
                    if (ctl_man_band) band_reg <= band_wr;
                end
                if (gain_pend) begin
                    gain_pend <= 1'b0;
                    if (ctl_man_gain) gain_reg <= gain_wr;
                end
                if (trim_lo_pend || trim_hi_pend) begin
                    trim_lo_pend <= 1'b0;
                    trim_hi_pend <= 1'b0;
                    if (ctl_man_trim)
                        trim_reg <= trim_clamp($signed({trim_hi_pend ? trim_hi_wr[1] : trim_reg[9],
                                                        trim_hi_pend ? trim_hi_wr : trim_reg[9:8],
                                                        trim_lo_pend ? trim_lo_wr : trim_reg[7:0]}));
                end
                if (ramp_pend) begin
                    ramp_pend <= 1'b0;
                    if (ctl_man_ramp) ramp_reg <= ramp_wr;
                end
            end

            if (timer != 0) timer <= timer - 11'd1;
            if (win_end) windows <= windows + 5'd1;

            if (!ctl_enable) begin
                state   <= S_IDLE;
                en      <= 1'b0;
                preset  <= PRESET_MID;
                en_f    <= 1'b0;
                en_p    <= 1'b0;
                clk_ok  <= 1'b0;
                locked  <= 1'b0;
            end else if (start_pulse) begin
                // calibrate from scratch on start
                state      <= S_BIAS;
                en         <= 1'b1;
                preset     <= PRESET_MID;
                en_f       <= 1'b0;
                en_p       <= 1'b0;
                clk_ok     <= 1'b0;
                locked     <= 1'b0;
                cal_fail   <= 1'b0;
                trim_valid <= 1'b0;
                restart    <= 1'b0;
                timer      <= 11'(BIAS_WAIT);
                n_active   <= n_reg;
            end else begin
                case (state)
                    S_IDLE, S_FAIL: ;

                    S_BIAS:
                        if (timer == 0) begin
                            state <= S_RAMP;
                            step  <= 4'd0;
                            phase <= 2'd0;
                            if (!ctl_man_ramp) ramp_reg <= 4'd8;
                        end

                    // trim the ramp against its tap, MSB first
                    S_RAMP:
                        if (ctl_man_ramp) begin
                            state <= S_BAND;
                            phase <= 2'd0;
                            step  <= 4'd0;
                        end else if (phase == 2'd0) begin
                            dec_start <= 1'b1;
                            dec_sel   <= SEL_RAMP;
                            dec_wait  <= 10'(RAMP_WAIT);
                            phase     <= 2'd1;
                        end else if (phase == 2'd1 && dec_done) begin
                            if (dec_high) ramp_reg[3 - step[1:0]] <= 1'b0;
                            if (step == 4'd3) begin
                                state <= S_BAND;
                                step  <= 4'd0;
                                phase <= 2'd0;
                            end else begin
                                ramp_reg[2 - step[1:0]] <= 1'b1;
                                step  <= step + 4'd1;
                                phase <= 2'd0;
                            end
                        end

                    // search the band at the preset, MSB first, OTAs off
                    S_BAND:
                        if (phase == 2'd0) begin
                            preset       <= PRESET_MID;
                            en_f         <= 1'b0;
                            en_p         <= 1'b0;
                            clk_ok       <= 1'b0;
                            locked       <= 1'b0;
                            band_stepped <= 1'b0;
                            n_active     <= n_reg;
                            if (ctl_man_band) begin
                                phase <= 2'd3;
                            end else begin
                                band_reg <= 3'b100;
                                step     <= 4'd0;
                                phase    <= 2'd1;
                            end
                        end else if (phase == 2'd1) begin
                            if (n_settled) begin
                                dec_start <= 1'b1;
                                dec_sel   <= SEL_FVC;
                                dec_wait  <= 10'(BAND_WAIT);
                                phase     <= 2'd2;
                            end
                        end else if (phase == 2'd2) begin
                            if (dec_done) begin
                                // drop the bit when vf lies below vr (ring too fast)
                                if (!dec_high) band_reg[2 - step[1:0]] <= 1'b0;
                                if (step == 4'd2) begin
                                    phase <= 2'd3;
                                end else begin
                                    band_reg[1 - step[1:0]] <= 1'b1;
                                    step  <= step + 4'd1;
                                    phase <= 2'd1;
                                end
                            end
                        end else begin
                            state       <= S_FLL;
                            preset      <= PRESET_OFF;
                            en_f        <= 1'b1;
                            en_p        <= 1'b0;
                            windows     <= '0;
                            win_restart <= 1'b1;
                        end

                    // acquire frequency; a large FVC offset can keep the count off, so a timeout
                    // moves on and the window check judges the band
                    S_FLL, S_FLL2:
                        if (win_locked || windows == 5'(FLL_TIMEOUT)) begin
                            if (state == S_FLL) begin
                                state <= S_WINDOW;
                                phase <= 2'd0;
                            end else begin
                                state       <= S_PLL;
                                en_p        <= 1'b1;
                                angle_pin   <= 3'd4;
                                windows     <= '0;
                                win_restart <= 1'b1;
                            end
                        end

                    // check V_CTRL against wlo and whi, one band step allowed
                    S_WINDOW:
                        if (phase == 2'd0) begin
                            dec_start <= 1'b1;
                            dec_sel   <= SEL_WLO;
                            dec_wait  <= '0;
                            phase     <= 2'd1;
                        end else if (phase == 2'd1 && dec_done) begin
                            if (!dec_high) begin
                                // step down when below wlo
                                if (band_stepped || band_reg == 3'd0 || ctl_man_band) begin
                                    state    <= S_FAIL;
                                    cal_fail <= 1'b1;
                                    en_f     <= 1'b0;
                                end else begin
                                    band_reg     <= band_reg - 3'd1;
                                    band_stepped <= 1'b1;
                                    state        <= S_FLL;
                                    windows      <= '0;
                                    win_restart  <= 1'b1;
                                end
                            end else begin
                                dec_start <= 1'b1;
                                dec_sel   <= SEL_WHI;
                                phase     <= 2'd2;
                            end
                        end else if (phase == 2'd2 && dec_done) begin
                            if (dec_high) begin
                                // step up when above whi
                                if (band_stepped || band_reg == 3'd7 || ctl_man_band) begin
                                    state    <= S_FAIL;
                                    cal_fail <= 1'b1;
                                    en_f     <= 1'b0;
                                end else begin
                                    band_reg     <= band_reg + 3'd1;
                                    band_stepped <= 1'b1;
                                    state        <= S_FLL;
                                    windows      <= '0;
                                    win_restart  <= 1'b1;
                                end
                            end else if (ctl_man_gain) begin
                                state       <= S_FLL2;
                                windows     <= '0;
                                win_restart <= 1'b1;
                            end else begin
                                state     <= S_GAIN_LO;
                                en_f      <= 1'b0;
                                preset    <= PRESET_VLO;
                                timer     <= 11'(PRESET_WAIT);
                                phase     <= 2'd0;
                            end
                        end

                    // measure the loop gain from fb4 counts at vlo and vhi
                    S_GAIN_LO, S_GAIN_HI:
                        if (phase == 2'd0) begin
                            if (timer == 0) begin
                                gain_mark <= fb_edges;
                                timer     <= 11'd1023;   // the mark is read 1024 cycles on
                                phase     <= 2'd1;
                            end
                        end else if (timer == 0) begin
                            if (state == S_GAIN_LO) begin
                                count_lo <= win_delta_gain;
                                state    <= S_GAIN_HI;
                                preset   <= PRESET_VHI;
                                timer    <= 11'(PRESET_WAIT);
                                phase    <= 2'd0;
                            end else begin
                                gain_reg    <= gain_rule(gain_diff);
                                state       <= S_FLL2;
                                preset      <= PRESET_OFF;
                                en_f        <= 1'b1;
                                windows     <= '0;
                                win_restart <= 1'b1;
                            end
                        end

                    // acquire phase at code 4
                    S_PLL:
                        if (win_locked) begin
                            state <= S_TRIM;
                            phase <= 2'd0;
                            timer <= 11'(TRIM_SETTLE);
                            if (trim_valid) trim_step <= 9'(SHORT_STEP);
                            else begin
                                trim_step <= 9'd256;
                                if (!ctl_man_trim) trim_reg <= '0;
                            end
                        end else if (windows == 5'(ACQ_TIMEOUT)) begin
                            state    <= S_FAIL;
                            cal_fail <= 1'b1;
                            en_f     <= 1'b0;
                            en_p     <= 1'b0;
                        end

                    // search the trim on the phase pair, one settled decision a step
                    S_TRIM, S_ANGLE:
                        if (ctl_man_trim || trim_step == 0) begin
                            if (state == S_TRIM) begin
                                state     <= S_ANGLE;
                                angle_pin <= angle_next;
                                timer     <= 11'(TRIM_SETTLE);
                                trim_step <= ctl_man_trim ? 9'd0 : 9'(SHORT_STEP);
                                phase     <= 2'd0;
                            end else begin
                                trim_valid  <= 1'b1;
                                if (locked && !restart) state <= S_RUN;
                                else                    state <= S_FINAL;
                                en_p        <= ctl_mode;
                                mode_run    <= ctl_mode;
                                windows     <= '0;
                                win_restart <= 1'b1;
                                timer       <= 11'(TRACK_PERIOD);
                                phase       <= 2'd0;
                            end
                        end else if (phase == 2'd0) begin
                            if (timer == 0) begin
                                dec_start <= 1'b1;
                                dec_sel   <= SEL_PHASE;
                                dec_wait  <= '0;
                                phase     <= 2'd1;
                            end
                        end else if (dec_done) begin
                            // source more trim current when V_LF lies above V_REF
                            // A positive TRIM sinks from V_CTRL, so the register steps down.
                            trim_reg  <= trim_clamp(dec_high ? 11'(trim_reg) - 11'(trim_step)
                                                             : 11'(trim_reg) + 11'(trim_step));
                            trim_step <= trim_step >> 1;
                            timer     <= 11'(TRIM_SETTLE);
                            phase     <= 2'd0;
                        end

                    // step N: output off first, then the counter, then the window after settling
                    S_HOP: begin
                        win_restart <= 1'b1;
                        windows     <= '0;
                        if (phase == 2'd0) begin
                            if (div == DIV_OFF && div_req == div_ack_sync && !div_toggle) begin
                                n_active <= n_reg;
                                timer    <= 11'(HOP_SETTLE);
                                phase    <= 2'd1;
                            end
                        end else if (phase == 2'd1) begin
                            if (timer == 0 && n_settled) begin
                                dec_start <= 1'b1;
                                dec_sel   <= SEL_WLO;
                                dec_wait  <= '0;
                                phase     <= 2'd2;
                            end
                        end else if (dec_done) begin
                            if (phase == 2'd2 && dec_high) begin
                                dec_start <= 1'b1;
                                dec_sel   <= SEL_WHI;
                                phase     <= 2'd3;
                            end else if (phase == 2'd3 && !dec_high) begin
                                state <= S_FINAL;
                            end else begin
                                // V_CTRL outside wlo or whi after the hop counts as loss of lock
                                lost    <= 1'b1;
                                restart <= 1'b1;
                                state   <= S_BAND;
                                phase   <= 2'd0;
                            end
                        end
                    end

                    // lock in the programmed mode before the output runs
                    S_FINAL:
                        if (win_locked && n_reg != n_active) begin
                            // an N written during calibration steps before the output runs
                            state <= S_HOP;
                            phase <= 2'd0;
                        end else if (win_locked) begin
                            state       <= S_RUN;
                            locked      <= 1'b1;
                            clk_ok      <= 1'b1;
                            restart     <= 1'b0;
                            win_restart <= 1'b1;
                            timer       <= 11'(TRACK_PERIOD);
                            phase       <= 2'd0;
                        end else if (windows == 5'(ACQ_TIMEOUT)) begin
                            state    <= S_FAIL;
                            cal_fail <= 1'b1;
                            locked   <= 1'b0;
                            clk_ok   <= 1'b0;
                            en_f     <= 1'b0;
                            en_p     <= 1'b0;
                        end

                    // watch counts, samples and the window, track the trim
                    S_RUN:
                        if (win_end && !win_good) begin
                            lost    <= 1'b1;
                            locked  <= 1'b0;
                            clk_ok  <= 1'b0;
                            restart <= 1'b1;
                            state   <= S_BAND;
                            phase   <= 2'd0;
                        end else if (n_reg != n_active) begin
                            state  <= S_HOP;
                            clk_ok <= 1'b0;
                            locked <= 1'b0;
                            phase  <= 2'd0;
                        end else if (ctl_mode != mode_run) begin
                            if (ctl_mode) state <= S_PLL;
                            else          state <= S_FINAL;
                            en_p    <= ctl_mode;
                            mode_run <= ctl_mode;
                            clk_ok  <= 1'b0;
                            locked  <= 1'b0;
                            angle_pin <= ctl_mode ? 3'd4 : angle_pin;
                            windows <= '0;
                            win_restart <= 1'b1;
                        end else if (mode_run && angle_next != angle_pin && !ctl_man_trim) begin
                            state     <= S_ANGLE;
                            angle_pin <= angle_next;
                            trim_step <= 9'(SHORT_STEP);
                            timer     <= 11'(TRIM_SETTLE);
                            phase     <= 2'd0;
                        end else if (angle_next != angle_pin) begin
                            angle_pin <= angle_next;
                        end else if (phase == 2'd0) begin
                            if (timer == 0) begin
                                dec_start <= 1'b1;
                                dec_sel   <= (mode_run && !ctl_man_trim) ? SEL_PHASE : SEL_WLO;
                                dec_wait  <= '0;
                                phase     <= (mode_run && !ctl_man_trim) ? 2'd1 : 2'd2;
                            end
                        end else if (phase == 2'd1) begin
                            if (dec_done) begin
                                trim_reg  <= trim_clamp(dec_high ? 11'(trim_reg) - 11'sd1 : 11'(trim_reg) + 11'sd1);
                                dec_start <= 1'b1;
                                dec_sel   <= SEL_WLO;
                                phase     <= 2'd2;
                            end
                        end else if (dec_done) begin
                            if (phase == 2'd2 && dec_high) begin
                                dec_start <= 1'b1;
                                dec_sel   <= SEL_WHI;
                                phase     <= 2'd3;
                            end else if (phase == 2'd3 && !dec_high) begin
                                timer <= 11'(TRACK_PERIOD);
                                phase <= 2'd0;
                            end else begin
                                // V_CTRL outside wlo or whi counts as loss of lock
                                lost    <= 1'b1;
                                locked  <= 1'b0;
                                clk_ok  <= 1'b0;
                                restart <= 1'b1;
                                state   <= S_BAND;
                                phase   <= 2'd0;
                            end
                        end

                    default: state <= S_IDLE;
                endcase
            end
        end

    // drive the pins from the registers
    assign band  = band_reg;
    assign gain  = gain_reg;
    assign angle = angle_pin;
    assign ramp  = ramp_reg;
    logic signed [9:0] trim_negated;
    assign trim_negated = -trim_reg;
    assign trim = trim_reg[9] ? {1'b1, trim_negated[8:0]} : {1'b0, trim_reg[8:0]};

endmodule
