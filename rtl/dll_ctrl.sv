// ----------------------------------------------------------------------------
// dll_ctrl.sv            control logic of the DLL
// ----------------------------------------------------------------------------

module dll_ctrl
    import dll_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:1] smp,
    input  logic       tail,
    input  logic       rail_lo,
    input  logic       rail_hi,
    input  logic       ref_in,
    input  logic       pclk,
    input  logic       presetn,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       force_up,
    output logic       force_dn,
    output logic       ovr,
    output logic       pd_rst,
    output logic       vctl_preset,
    output logic       dcc_preset,
    output logic [2:0] band,
    output logic       lock,
    output logic       cal_fail
);

    // The corrector is preset only in reset, never while ref_in runs
    assign dcc_preset = ~rst_n;

    // ========================================================================
    // Reset of the clk domain
    // ========================================================================

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // ========================================================================
    // Synchronisers into clk
    // ========================================================================

    logic       tail_sync;
    logic       rail_lo_sync;
    logic       rail_hi_sync;
    logic       enable;
    logic       enable_sync;
    logic       manual;
    logic       manual_sync;
    logic [2:0] manual_band;
    logic [2:0] manual_band_sync;
    logic       restart_toggle;
    logic       restart_sync;
    logic       restart_last;
    logic       lost_request;
    logic       lost_request_sync;

    dll_sync tail_pipe (.clk(clk), .rst_n(reset_n), .d(tail), .q(tail_sync));

    // vctl counts as outside the window until the monitor has been seen
    dll_sync #(.RESET_VALUE(1'b1)) rail_lo_pipe (.clk(clk), .rst_n(reset_n), .d(rail_lo), .q(rail_lo_sync));
    dll_sync #(.RESET_VALUE(1'b1)) rail_hi_pipe (.clk(clk), .rst_n(reset_n), .d(rail_hi), .q(rail_hi_sync));

    // control bits reset to the register block's own reset values
    dll_sync #(.RESET_VALUE(1'b1)) enable_pipe (.clk(clk), .rst_n(reset_n), .d(enable), .q(enable_sync));
    dll_sync manual_pipe (.clk(clk), .rst_n(reset_n), .d(manual), .q(manual_sync));

    for (genvar i = 0; i < 3; i++) begin : manual_band_pipe
        dll_sync bit_pipe (.clk(clk), .rst_n(reset_n), .d(manual_band[i]), .q(manual_band_sync[i]));
    end

    dll_sync restart_pipe (.clk(clk), .rst_n(reset_n), .d(restart_toggle), .q(restart_sync));
    dll_sync lost_pipe (.clk(clk), .rst_n(reset_n), .d(lost_request), .q(lost_request_sync));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) restart_last <= 1'b0;
        else          restart_last <= restart_sync;

    // ========================================================================
    // Loop control
    // ========================================================================

    step_t      step;
    logic [9:1] word;
    logic       over;
    logic       under;
    logic       loop_lock;

    // a pending loss request holds the sequencer at the start of its wait
    dll_loop loop (
        .clk          (clk),
        .reset_n      (reset_n),
        .smp          (smp),
        .tail_sync    (tail_sync),
        .rail_lo_sync (rail_lo_sync),
        .rail_hi_sync (rail_hi_sync),
        .enable       (enable_sync),
        .manual       (manual_sync),
        .manual_band  (manual_band_sync),
        .restart      ((restart_sync ^ restart_last) | lost_request_sync),
        .force_up     (force_up),
        .force_dn     (force_dn),
        .ovr          (ovr),
        .pd_rst       (pd_rst),
        .vctl_preset  (vctl_preset),
        .band         (band),
        .lock         (loop_lock),
        .cal_fail     (cal_fail),
        .step         (step),
        .word         (word),
        .over         (over),
        .under        (under)
    );

    // ========================================================================
    // Loss of reference
    // ========================================================================

    logic lost;
    logic lost_ack_sync;

    dll_refmon refmon (
        .ref_in  (ref_in),
        .rst_n   (rst_n),
        .pclk    (pclk),
        .presetn (presetn),
        .lost    (lost)
    );

    // lock drops in the pclk domain, because clk stops with the reference
    assign lock = loop_lock & ~lost;

    // The request stays up until clk has seen it and the reference runs
    // again, so a loss is never missed while clk is stopped.
    dll_sync lost_ack_pipe (.clk(pclk), .rst_n(presetn), .d(lost_request_sync), .q(lost_ack_sync));

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn)           lost_request <= 1'b0;
        else if (lost)          lost_request <= 1'b1;
        else if (lost_ack_sync) lost_request <= 1'b0;

    // ========================================================================
    // Status snapshot into pclk
    // ========================================================================

    // A toggle handshake carries the multi-bit status. clk loads a new
    // snapshot only after pclk has taken the last one, so pclk never reads
    // the bus while it changes.
    localparam int SNAPSHOT_BITS = 22;

    logic [SNAPSHOT_BITS-1:0] snapshot;
    logic [SNAPSHOT_BITS-1:0] snapshot_pclk;
    logic                     snapshot_toggle;
    logic                     snapshot_toggle_sync;
    logic                     snapshot_ack;
    logic                     snapshot_ack_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            snapshot        <= '0;
            snapshot_toggle <= 1'b0;
        end else if (snapshot_ack_sync == snapshot_toggle) begin
            snapshot        <= {word, step, band, ovr, under, over, rail_hi_sync, rail_lo_sync,
                                cal_fail, loop_lock};
            snapshot_toggle <= ~snapshot_toggle;
        end

    dll_sync snapshot_ack_pipe (.clk(clk), .rst_n(reset_n), .d(snapshot_ack), .q(snapshot_ack_sync));
    dll_sync snapshot_toggle_pipe (.clk(pclk), .rst_n(presetn), .d(snapshot_toggle), .q(snapshot_toggle_sync));

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            snapshot_pclk <= '0;
            snapshot_ack  <= 1'b0;
        end else if (snapshot_toggle_sync != snapshot_ack) begin
            snapshot_pclk <= snapshot;
            snapshot_ack  <= snapshot_toggle_sync;
        end

    // ========================================================================
    // Registers
    // ========================================================================

    logic [7:0] status;

    assign status = {snapshot_pclk[6:2], lost, snapshot_pclk[1], snapshot_pclk[0] & ~lost};

    dll_regs regs (
        .pclk           (pclk),
        .presetn        (presetn),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .enable         (enable),
        .manual         (manual),
        .manual_band    (manual_band),
        .restart_toggle (restart_toggle),
        .band           (snapshot_pclk[9:7]),
        .step           (snapshot_pclk[12:10]),
        .status         (status),
        .word           (snapshot_pclk[21:13])
    );

endmodule
