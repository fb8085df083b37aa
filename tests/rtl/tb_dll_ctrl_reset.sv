// ----------------------------------------------------------------------------
// tb_dll_ctrl_reset.sv   reset test, no unknown output after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_dll_ctrl_reset;

    localparam real PERIOD      = 12.5;
    localparam real PCLK_PERIOD = 20.0;
    localparam int  OUTPUTS     = 20;

    // output vector in the order of the d_cosim wrapper
    localparam logic [OUTPUTS-1:0] IN_RESET = 20'h00838;
    localparam logic [OUTPUTS-1:0] LOCKED   = 20'h00bc0;

    // Every flop of both copies starts at x. The running copy sees its
    // clocks throughout, the stopped one gets no edge until reset is asserted.
    logic       clk = 1'b0;
    logic       pclk = 1'b0;
    logic       clk_stopped = 1'b0;
    logic       pclk_stopped = 1'b0;
    bit         clk_enable = 1'b0;
    logic       rst_n = 1'bx;
    logic       presetn = 1'bx;
    logic [9:1] smp = 'x;
    logic       tail = 1'bx;
    logic       rail_lo = 1'bx;
    logic       rail_hi = 1'bx;
    logic       psel = 1'bx;
    logic       penable = 1'bx;
    logic       pwrite = 1'bx;
    logic [3:0] paddr = 'x;
    logic [7:0] pwdata = 'x;

    logic [OUTPUTS-1:0] running_out;
    logic [OUTPUTS-1:0] stopped_out;

    dll_ctrl running (
        .clk         (clk),
        .rst_n       (rst_n),
        .smp         (smp),
        .tail        (tail),
        .rail_lo     (rail_lo),
        .rail_hi     (rail_hi),
        .ref_in      (clk),
        .pclk        (pclk),
        .presetn     (presetn),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .force_up    (running_out[0]),
        .force_dn    (running_out[1]),
        .ovr         (running_out[2]),
        .pd_rst      (running_out[3]),
        .vctl_preset (running_out[4]),
        .dcc_preset  (running_out[5]),
        .band        (running_out[8:6]),
        .lock        (running_out[9]),
        .cal_fail    (running_out[10]),
        .pready      (running_out[11]),
        .prdata      (running_out[19:12])
    );

    dll_ctrl stopped (
        .clk         (clk_stopped),
        .rst_n       (rst_n),
        .smp         (smp),
        .tail        (tail),
        .rail_lo     (rail_lo),
        .rail_hi     (rail_hi),
        .ref_in      (clk_stopped),
        .pclk        (pclk_stopped),
        .presetn     (presetn),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .force_up    (stopped_out[0]),
        .force_dn    (stopped_out[1]),
        .ovr         (stopped_out[2]),
        .pd_rst      (stopped_out[3]),
        .vctl_preset (stopped_out[4]),
        .dcc_preset  (stopped_out[5]),
        .band        (stopped_out[8:6]),
        .lock        (stopped_out[9]),
        .cal_fail    (stopped_out[10]),
        .pready      (stopped_out[11]),
        .prdata      (stopped_out[19:12])
    );

    always #(PERIOD / 2)      clk  = ~clk;
    always #(PCLK_PERIOD / 2) pclk = ~pclk;
    always @(clk)  if (clk_enable) clk_stopped  = clk;
    always @(pclk) if (clk_enable) pclk_stopped = pclk;

    // live line after reset: tail toggles on each falling edge
    always @(negedge clk) if (rst_n === 1'b1) tail <= ~tail;

    // ========================================================================
    // Unknown-output monitor
    // ========================================================================

    bit                 watching = 1'b0;
    logic [OUTPUTS-1:0] unknown_seen = '0;
    realtime            last_rise = 0;
    int                 edge_faults = 0;

    always @(posedge clk) last_rise = $realtime;

    always @(running_out or stopped_out or posedge clk or negedge clk or posedge pclk)
        if (watching)
            for (int i = 0; i < OUTPUTS; i++) begin
                if ($isunknown(running_out[i])) unknown_seen[i] = 1'b1;
                if ($isunknown(stopped_out[i])) unknown_seen[i] = 1'b1;
            end

    always @(negedge running_out[3])
        if (watching && ($realtime != last_rise || clk !== 1'b1)) edge_faults = edge_faults + 1;

    // ========================================================================
    // Sequence
    // ========================================================================

    `include "tb_report.svh"

    initial begin
        int unknown_outputs;
        bit held_ok;
        bit released;

        // x state, clocks running, no reset yet
        repeat (3) @(posedge clk);

        // asynchronous assertion between edges, inputs still unknown
        #(PERIOD / 4);
        rst_n   = 1'b0;
        presetn = 1'b0;
        #1;
        watching = 1'b1;
        held_ok = running_out === IN_RESET && stopped_out === IN_RESET;
        report("reset_async_assert", held_ok,
               $sformatf("running %h stopped %h", running_out, stopped_out));

        clk_enable = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        held_ok = running_out === IN_RESET && stopped_out === IN_RESET;
        report("reset_held", held_ok,
               $sformatf("running %h stopped %h", running_out, stopped_out));

        // release with a locked word, a live line, vctl in its window, APB idle
        smp     = 9'b000001111;
        tail    = 1'b0;
        rail_lo = 1'b0;
        rail_hi = 1'b0;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = 4'd0;
        pwdata  = 8'd0;
        #(PERIOD / 4);
        rst_n   = 1'b1;
        presetn = 1'b1;

        released = 1'b0;
        repeat (200) begin
            @(posedge clk);
            #1;
            if (running_out[3] === 1'b0 && stopped_out[3] === 1'b0) released = 1'b1;
        end
        report("reset_pd_rst_release", released && edge_faults == 0,
               $sformatf("released %b, edge faults %0d", released, edge_faults));

        repeat (100) @(posedge clk);
        #1;
        report("reset_then_lock", running_out === LOCKED && stopped_out === LOCKED,
               $sformatf("running %h stopped %h", running_out, stopped_out));

        unknown_outputs = $countones(unknown_seen);
        report("reset_no_unknown_output", unknown_outputs == 0,
               $sformatf("outputs seen unknown %b", unknown_seen));
        $display("reset_unknown_outputs = %0d", unknown_outputs);

        $display("tb_dll_ctrl_reset: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
