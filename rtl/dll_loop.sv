// ----------------------------------------------------------------------------
// dll_loop.sv            decode, override, band search and lock
// ----------------------------------------------------------------------------

module dll_loop
    import dll_pkg::*;
#(
    // A search step lasts 12 cycles, not 4, because a band change reaches
    // the dead-line check only through the tail synchroniser and four
    // comparisons, about ten cycles on a line that has just died.
    parameter int WAIT_CYCLES      = 64,
    parameter int STEP_CYCLES      = 12,
    parameter int PRESET_CYCLES    = 32,
    parameter int OVERRIDE_CYCLES  = 64,
    parameter int RAIL_CYCLES      = 32,
    parameter int LOCK_CYCLES      = 64,
    parameter int DEAD_COMPARISONS = 4
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [9:1] smp,
    input  logic       tail_sync,
    input  logic       rail_lo_sync,
    input  logic       rail_hi_sync,
    input  logic       enable,
    input  logic       manual,
    input  logic [2:0] manual_band,
    input  logic       restart,
    output logic       force_up,
    output logic       force_dn,
    output logic       ovr,
    output logic       pd_rst,
    output logic       vctl_preset,
    output logic [2:0] band,
    output logic       lock,
    output logic       cal_fail,
    output step_t      step,
    output logic [9:1] word,
    output logic       over,
    output logic       under
);

    logic [2:0] band_next;
    logic       acquiring;

    assign acquiring = step == STEP_ACQUIRE;

    // ========================================================================
    // Dead-line check
    // ========================================================================

    // tail toggles once per phi9 fall. When phi9 falls close to a rising edge
    // of clk (delays near 0.5 or 1.5 Tref) a sample can resolve a cycle late,
    // and every switch between early and late resolution shows one unchanged
    // comparison on a live line. Four unchanged comparisons in a row need four
    // such switches in a row, so they are taken as a dead line. The count
    // restarts on a band change to avoid judging the new band on the old
    // band's tail.
    logic                                  tail_last;
    logic [$clog2(DEAD_COMPARISONS+1)-1:0] unchanged;
    logic                                  dead;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            tail_last <= 1'b0;
            unchanged <= '0;
        end else begin
            tail_last <= tail_sync;
            if (tail_sync != tail_last || band_next != band) unchanged <= '0;
            else if (!dead)                                  unchanged <= unchanged + 1'b1;
        end

    assign dead = unchanged == DEAD_COMPARISONS;

    // ========================================================================
    // Decode
    // ========================================================================

    // The samplers latch on the falling edge of phi0, so smp is stable for
    // half a period before the rising edge and is decoded without a register.
    // This keeps the release half a cycle from its sampling edge.
    logic [8:1] falls;
    logic       over_word;
    logic       under_word;
    logic       in_window;
    logic       over_passed;
    logic       under_passed;
    logic       below_limit;
    flag_t      flag;

    // two or more 1-to-0 steps along the taps
    assign falls        = smp[8:1] & ~smp[9:2];
    assign over_word    = (falls & (falls - 8'd1)) != 8'd0;
    assign under_word   = &smp[6:1];
    assign in_window    = smp[4] & ~smp[5];

    // A dead line reads as over everywhere. Its frozen word often reads all
    // ones, which looks like under, and the tail check sees a sample's phi9
    // fall only three cycles after the sample. Under is therefore decoded
    // from the word of three cycles ago and taken only when the tail changed
    // since, and only once that word was sampled in the current band.
    logic [9:1] word_middle;
    logic [9:1] word_late;
    logic [2:0] settle;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            word        <= '0;
            word_middle <= '0;
            word_late   <= '0;
            settle      <= '0;
        end else begin
            word        <= smp;
            word_middle <= word;
            word_late   <= word_middle;
            if (!acquiring || band_next != band) settle <= '0;
            else if (settle != 3'd4)             settle <= settle + 3'd1;
        end

    assign over         = over_word | dead;
    assign under        = &word_late[6:1] & (unchanged == '0) & (settle == 3'd4);

    // phi8 unwraps below 9/8 T, phi7 wraps above 9/7 T
    assign over_passed  = ~smp[8] & ~over;
    assign under_passed =  smp[7] & ~under_word & ~dead;

    // band search: the delay reads under 9/8 T
    assign below_limit  = ~over & (under_word | ~smp[8]);

    always_comb
        if (over)       flag = FLAG_OVER;
        else if (under) flag = FLAG_UNDER;
        else            flag = FLAG_NONE;

    // ========================================================================
    // Three-decode filter
    // ========================================================================

    flag_t flag_last;
    flag_t flag_before;
    logic  over_held;
    logic  under_held;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            flag_last   <= FLAG_NONE;
            flag_before <= FLAG_NONE;
        end else if (!acquiring) begin
            flag_last   <= FLAG_NONE;
            flag_before <= FLAG_NONE;
        end else begin
            flag_last   <= flag;
            flag_before <= flag_last;
        end

    assign over_held  = flag == FLAG_OVER  && flag_last == FLAG_OVER  && flag_before == FLAG_OVER;
    assign under_held = flag == FLAG_UNDER && flag_last == FLAG_UNDER && flag_before == FLAG_UNDER;

    // ========================================================================
    // Override
    // ========================================================================

    mode_t mode;
    mode_t mode_run;

    // An under override can meet a dead line when the frozen word read as
    // under before the tail check caught it. It turns straight to over,
    // because a dead line is too slow.
    always_comb begin
        mode_run = mode;
        case (mode)
            MODE_TRACK:
                if (over_held)         mode_run = MODE_OVER;
                else if (under_held)   mode_run = MODE_UNDER;
            MODE_OVER:
                if (over_passed)       mode_run = MODE_TRACK;
            MODE_UNDER:
                if (dead)              mode_run = MODE_OVER;
                else if (under_passed) mode_run = MODE_TRACK;
            default:
                mode_run = MODE_TRACK;
        endcase
    end

    // ========================================================================
    // Time-outs and lock detect
    // ========================================================================

    logic [$clog2(OVERRIDE_CYCLES)-1:0] run_count;
    logic [$clog2(RAIL_CYCLES)-1:0]     rail_count;
    logic [$clog2(LOCK_CYCLES)-1:0]     lock_count;
    logic                               run_on;
    logic                               override_timeout;
    logic                               rail_on;
    logic                               rail_timeout;
    logic                               lock_hit;
    logic                               lock_set;

    assign run_on           = acquiring && mode != MODE_TRACK && mode_run == mode;
    assign override_timeout = run_on && run_count == OVERRIDE_CYCLES - 1;

    assign rail_on          = acquiring && mode == MODE_TRACK && mode_run == MODE_TRACK
                              && flag == FLAG_NONE && (rail_lo_sync ^ rail_hi_sync);
    assign rail_timeout     = rail_on && rail_count == RAIL_CYCLES - 1;

    assign lock_hit         = acquiring && mode == MODE_TRACK && mode_run == MODE_TRACK
                              && flag == FLAG_NONE && in_window
                              && !rail_lo_sync && !rail_hi_sync;
    assign lock_set         = lock_hit && lock_count == LOCK_CYCLES - 1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            run_count  <= '0;
            rail_count <= '0;
            lock_count <= '0;
        end else begin
            run_count  <= run_on  && !override_timeout ? run_count + 1'b1  : '0;
            rail_count <= rail_on && !rail_timeout     ? rail_count + 1'b1 : '0;
            if (!lock_hit)      lock_count <= '0;
            else if (!lock_set) lock_count <= lock_count + 1'b1;
        end

    // ========================================================================
    // Sequencer
    // ========================================================================

    logic [$clog2(WAIT_CYCLES)-1:0] count;
    logic [1:0]                     search_bit;
    logic                           failed_once;
    logic                           research;
    logic                           rail_check;

    step_t                          step_next;
    mode_t                          mode_next;
    logic [$clog2(WAIT_CYCLES)-1:0] count_next;
    logic [1:0]                     search_bit_next;
    logic                           failed_once_next;
    logic                           research_next;
    logic                           rail_check_next;

    always_comb begin
        step_next        = step;
        mode_next        = MODE_TRACK;
        count_next       = count + 1'b1;
        search_bit_next  = search_bit;
        band_next        = band;
        failed_once_next = failed_once;
        research_next    = research;
        rail_check_next  = 1'b0;

        if (restart || !enable) begin
            step_next        = STEP_WAIT;
            count_next       = '0;
            failed_once_next = 1'b0;
        end else begin
            case (step)
                STEP_WAIT:
                    if (count == WAIT_CYCLES - 1) begin
                        count_next = '0;
                        if (manual) begin
                            band_next = manual_band;
                            step_next = STEP_ACQUIRE;
                        end else begin
                            band_next       = 3'b100;
                            search_bit_next = 2'd2;
                            step_next       = STEP_SEARCH;
                        end
                    end

                // trial bits MSB first, kept while the band reads under 9/8 T
                STEP_SEARCH:
                    if (count == STEP_CYCLES - 1) begin
                        count_next = '0;
                        if (!below_limit) band_next[search_bit] = 1'b0;
                        if (search_bit == 2'd0) begin
                            step_next = STEP_ACQUIRE;
                        end else begin
                            band_next[search_bit - 2'd1] = 1'b1;
                            search_bit_next              = search_bit - 2'd1;
                        end
                    end

                // After a fast-rail time-out the band is read at vmid. A band
                // still over 9/8 T there (a line that came back from two
                // periods) is far too slow, so the search runs again instead
                // of one band a time-out.
                STEP_PRESET:
                    if (count != PRESET_CYCLES - 1) begin
                        rail_check_next = rail_check;
                    end else begin
                        count_next = '0;
                        if (rail_check && !below_limit) begin
                            band_next       = 3'b100;
                            search_bit_next = 2'd2;
                            step_next       = STEP_SEARCH;
                        end else if (rail_check) begin
                            band_next = band - 3'd1;
                            step_next = STEP_ACQUIRE;
                        end else if (research && manual) begin
                            band_next = manual_band;
                            step_next = STEP_ACQUIRE;
                        end else if (research) begin
                            band_next       = 3'b100;
                            search_bit_next = 2'd2;
                            step_next       = STEP_SEARCH;
                        end else begin
                            step_next = STEP_ACQUIRE;
                        end
                    end

                STEP_ACQUIRE: begin
                    count_next = '0;
                    mode_next  = mode_run;

                    if (lock_set) failed_once_next = 1'b0;

                    // the second override time-out without a lock parks the loop
                    if (override_timeout) begin
                        mode_next        = MODE_TRACK;
                        research_next    = 1'b1;
                        failed_once_next = 1'b1;
                        if (failed_once) step_next = STEP_PARK;
                        else             step_next = STEP_PRESET;
                    end

                    // a rail time-out steps one band toward the rail, the fast
                    // rail's step after the check at vmid
                    if (rail_timeout) begin
                        mode_next     = MODE_TRACK;
                        research_next = 1'b0;
                        step_next     = STEP_PRESET;
                        if (rail_hi_sync) begin
                            if (manual || band == 3'd0) step_next       = STEP_PARK;
                            else                        rail_check_next = 1'b1;
                        end else begin
                            if (manual || band == 3'd7) step_next = STEP_PARK;
                            else                        band_next = band + 3'd1;
                        end
                    end
                end

                STEP_PARK:
                    count_next = '0;

                default: begin
                    step_next  = STEP_WAIT;
                    count_next = '0;
                end
            endcase
        end
    end

    // ========================================================================
    // State and outputs
    // ========================================================================

    // Outputs are registered from the next state, so pd_rst changes on the
    // rising edge only, half a period clear of the falling edges that the
    // detector compares.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            step        <= STEP_WAIT;
            mode        <= MODE_TRACK;
            count       <= '0;
            search_bit  <= 2'd2;
            band        <= 3'd0;
            failed_once <= 1'b0;
            research    <= 1'b0;
            rail_check  <= 1'b0;
            force_up    <= 1'b0;
            force_dn    <= 1'b0;
            ovr         <= 1'b0;
            pd_rst      <= 1'b1;
            vctl_preset <= 1'b1;
            lock        <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin
            step        <= step_next;
            mode        <= mode_next;
            count       <= count_next;
            search_bit  <= search_bit_next;
            band        <= band_next;
            failed_once <= failed_once_next;
            research    <= research_next;
            rail_check  <= rail_check_next;
            force_up    <= step_next == STEP_ACQUIRE && mode_next == MODE_OVER;
            force_dn    <= step_next == STEP_ACQUIRE && mode_next == MODE_UNDER;
            ovr         <= step_next == STEP_ACQUIRE && mode_next != MODE_TRACK;
            pd_rst      <= !(step_next == STEP_ACQUIRE && mode_next == MODE_TRACK);
            vctl_preset <= step_next != STEP_ACQUIRE;
            lock        <= step_next == STEP_ACQUIRE && lock_hit && (lock || lock_set);
            cal_fail    <= step_next == STEP_PARK;
        end

endmodule
