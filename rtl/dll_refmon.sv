// ----------------------------------------------------------------------------
// dll_refmon.sv          loss-of-reference detection on pclk
// ----------------------------------------------------------------------------

module dll_refmon #(
    parameter int LOSS_CYCLES = 128
) (
    input  logic ref_in,
    input  logic rst_n,
    input  logic pclk,
    input  logic presetn,
    output logic lost
);

    // ========================================================================
    // Divider in the reference domain
    // ========================================================================

    logic [1:0] ref_reset_pipe;
    logic       ref_reset_n;
    logic [4:0] divider;

    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n) ref_reset_pipe <= 2'b00;
        else        ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

    assign ref_reset_n = ref_reset_pipe[1];

    always_ff @(posedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) divider <= '0;
        else              divider <= divider + 5'd1;

    // ========================================================================
    // Level watch on pclk
    // ========================================================================

    // A divided level lasts 16 reference periods (400 ns at 40 MHz), far
    // under LOSS_CYCLES at 100 MHz, and spans at least two pclk periods at
    // 80 MHz and 10 MHz, so a running reference never aliases to a held level.
    logic                           level_sync;
    logic                           level_last;
    logic [$clog2(LOSS_CYCLES)-1:0] idle_count;

    dll_sync level_pipe (
        .clk   (pclk),
        .rst_n (presetn),
        .d     (divider[4]),
        .q     (level_sync)
    );

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            level_last <= 1'b0;
            idle_count <= '0;
            lost       <= 1'b0;
        end else begin
            level_last <= level_sync;
            if (level_sync != level_last) begin
                idle_count <= '0;
                lost       <= 1'b0;
            end else if (idle_count == LOSS_CYCLES - 1) begin
                lost       <= 1'b1;
            end else begin
                idle_count <= idle_count + 1'b1;
            end
        end

endmodule
