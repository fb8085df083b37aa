// ----------------------------------------------------------------------------
// tb_dll_ctrl_reset.sv   reset test, no unknown output after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_dll_ctrl_reset;

    localparam real PERIOD = 12.5;

    // Every flop of both copies starts at x. The running copy sees a clock
    // throughout, the stopped one gets no edge until its reset is asserted.
    logic       clk = 1'b0;
    logic       clk_stopped = 1'b0;
    bit         clk_enable = 1'b0;
    logic       rst_n = 1'bx;
    logic [9:1] smp = 'x;
    logic       rail_lo = 1'bx;
    logic       rail_hi = 1'bx;
    logic [5:0] running_out;
    logic [5:0] stopped_out;

    dll_ctrl running (
        .clk      (clk),
        .rst_n    (rst_n),
        .smp      (smp),
        .rail_lo  (rail_lo),
        .rail_hi  (rail_hi),
        .force_up (running_out[5]),
        .force_dn (running_out[4]),
        .ovr      (running_out[3]),
        .pd_rst   (running_out[2]),
        .lock     (running_out[1]),
        .timeout  (running_out[0])
    );

    dll_ctrl stopped (
        .clk      (clk_stopped),
        .rst_n    (rst_n),
        .smp      (smp),
        .rail_lo  (rail_lo),
        .rail_hi  (rail_hi),
        .force_up (stopped_out[5]),
        .force_dn (stopped_out[4]),
        .ovr      (stopped_out[3]),
        .pd_rst   (stopped_out[2]),
        .lock     (stopped_out[1]),
        .timeout  (stopped_out[0])
    );

    always #(PERIOD / 2) clk = ~clk;
    always @(clk) if (clk_enable) clk_stopped = clk;

    // ========================================================================
    // Unknown-output monitor
    // ========================================================================

    bit         watching = 1'b0;
    logic [5:0] unknown_seen = '0;
    realtime    last_rise = 0;
    int         edge_faults = 0;

    always @(posedge clk) last_rise = $realtime;

    always @(running_out or stopped_out or posedge clk or negedge clk)
        if (watching)
            for (int i = 0; i < 6; i++) begin
                if ($isunknown(running_out[i])) unknown_seen[i] = 1'b1;
                if ($isunknown(stopped_out[i])) unknown_seen[i] = 1'b1;
            end

    always @(negedge running_out[2])
        if (watching && ($realtime != last_rise || clk !== 1'b1)) edge_faults = edge_faults + 1;

    // ========================================================================
    // Sequence
    // ========================================================================

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed = passed + 1;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed = failed + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    initial begin
        int unknown_outputs;
        bit held_ok;
        bit released;

        // x state, clock running, no reset yet
        repeat (3) @(posedge clk);

        // asynchronous assertion between edges, inputs still unknown
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        held_ok = running_out === 6'b000100 && stopped_out === 6'b000100;
        report("reset_async_assert", held_ok,
               $sformatf("running %b stopped %b", running_out, stopped_out));

        clk_enable = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        held_ok = running_out === 6'b000100 && stopped_out === 6'b000100;
        report("reset_held", held_ok,
               $sformatf("running %b stopped %b", running_out, stopped_out));

        // release with a locked word and vctl in its window
        smp     = 9'b000001111;
        rail_lo = 1'b0;
        rail_hi = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;

        released = 1'b0;
        repeat (10) begin
            @(posedge clk);
            #1;
            if (running_out[2] === 1'b0 && stopped_out[2] === 1'b0) released = 1'b1;
        end
        report("reset_pd_rst_release", released && edge_faults == 0,
               $sformatf("released %b, edge faults %0d", released, edge_faults));

        repeat (100) @(posedge clk);
        #1;
        report("reset_then_lock", running_out === 6'b000010 && stopped_out === 6'b000010,
               $sformatf("running %b stopped %b", running_out, stopped_out));

        unknown_outputs = $countones(unknown_seen);
        report("reset_no_unknown_output", unknown_outputs == 0,
               $sformatf("outputs seen unknown %b", unknown_seen));
        $display("reset_unknown_outputs = %0d", unknown_outputs);

        $display("tb_dll_ctrl_reset: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
