// ----------------------------------------------------------------------------
// dll_ctrl.sv            delay decode, override and lock detect
// ----------------------------------------------------------------------------

module dll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:1] smp,
    input  logic       rail_lo,
    input  logic       rail_hi,
    output logic       force_up,
    output logic       force_dn,
    output logic       ovr,
    output logic       pd_rst,
    output logic       lock,
    output logic       timeout
);

    localparam int LOCK_CYCLES    = 64;
    localparam int TIMEOUT_CYCLES = 64;

    typedef enum logic [1:0] {
        FLAG_NONE  = 2'd0,
        FLAG_OVER  = 2'd1,
        FLAG_UNDER = 2'd2
    } flag_t;

    typedef enum logic [1:0] {
        MODE_TRACK = 2'd0,
        MODE_OVER  = 2'd1,
        MODE_UNDER = 2'd2
    } mode_t;

    // ========================================================================
    // Reset and synchronisers
    // ========================================================================

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // vctl counts as outside the window until the monitor has been seen
    logic [1:0] rail_lo_pipe;
    logic [1:0] rail_hi_pipe;
    logic       rail_lo_sync;
    logic       rail_hi_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            rail_lo_pipe <= 2'b11;
            rail_hi_pipe <= 2'b11;
        end else begin
            rail_lo_pipe <= {rail_lo_pipe[0], rail_lo};
            rail_hi_pipe <= {rail_hi_pipe[0], rail_hi};
        end

    assign rail_lo_sync = rail_lo_pipe[1];
    assign rail_hi_sync = rail_hi_pipe[1];

    // ========================================================================
    // Sampled word and decode
    // ========================================================================

    // The samplers latch on the falling edge, so one register is enough
    logic [9:1] word;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) word <= '0;
        else          word <= smp;

    logic [8:1] falls;
    logic       over;
    logic       under;
    logic       in_window;
    logic       over_passed;
    logic       under_passed;
    flag_t      flag;

    // two or more 1-to-0 steps along the taps
    assign falls        = word[8:1] & ~word[9:2];
    assign over         = (falls & (falls - 8'd1)) != 8'd0;
    assign under        = &word[6:1];
    assign in_window    = word[4] & ~word[5];

    // phi8 unwraps below 9/8 T, phi7 wraps above 9/7 T
    assign over_passed  = ~word[8] & ~over;
    assign under_passed =  word[7] & ~under;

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
    mode_t mode_next;

    always_comb begin
        mode_next = mode;
        case (mode)
            MODE_TRACK:
                if (over_held)       mode_next = MODE_OVER;
                else if (under_held) mode_next = MODE_UNDER;
            MODE_OVER:
                if (over_passed)     mode_next = MODE_TRACK;
            MODE_UNDER:
                if (under_passed)    mode_next = MODE_TRACK;
            default:
                mode_next = MODE_TRACK;
        endcase
    end

    // pd_rst changes on the rising edge only, half a period clear of the
    // falling edges that the detector compares
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode     <= MODE_TRACK;
            force_up <= 1'b0;
            force_dn <= 1'b0;
            ovr      <= 1'b0;
            pd_rst   <= 1'b1;
        end else begin
            mode     <= mode_next;
            force_up <= mode_next == MODE_OVER;
            force_dn <= mode_next == MODE_UNDER;
            ovr      <= mode_next != MODE_TRACK;
            pd_rst   <= mode_next != MODE_TRACK;
        end

    // ========================================================================
    // Override timeout
    // ========================================================================

    logic [5:0] run_count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            run_count <= '0;
            timeout   <= 1'b0;
        end else if (mode_next == MODE_TRACK || mode_next != mode) begin
            run_count <= '0;
            timeout   <= 1'b0;
        end else if (run_count == 6'(TIMEOUT_CYCLES - 1)) begin
            timeout   <= 1'b1;
        end else begin
            run_count <= run_count + 6'd1;
        end

    // ========================================================================
    // Lock detect
    // ========================================================================

    logic [5:0] lock_count;
    logic       lock_hit;

    assign lock_hit = mode == MODE_TRACK && mode_next == MODE_TRACK && flag == FLAG_NONE
                      && in_window && !rail_lo_sync && !rail_hi_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            lock_count <= '0;
            lock       <= 1'b0;
        end else if (!lock_hit) begin
            lock_count <= '0;
            lock       <= 1'b0;
        end else if (lock_count == 6'(LOCK_CYCLES - 1)) begin
            lock       <= 1'b1;
        end else begin
            lock_count <= lock_count + 6'd1;
        end

endmodule
