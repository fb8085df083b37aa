// ----------------------------------------------------------------------------
// tb_dll_ctrl.sv         dll_ctrl around a behavioural delay line
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_dll_ctrl;

    localparam real PERIOD = 12.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [9:1] smp = '0;
    logic       tail = 1'b0;
    logic       rail_lo = 1'b0;
    logic       rail_hi = 1'b0;
    logic       force_up;
    logic       force_dn;
    logic       ovr;
    logic       pd_rst;
    logic       vctl_preset;
    logic       dcc_preset;
    logic [2:0] band;
    logic       lock;
    logic       cal_fail;
    logic [7:0] prdata;
    logic       pready;

    // registers stay at their reset values, which run the whole sequence
    dll_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .smp         (smp),
        .tail        (tail),
        .rail_lo     (rail_lo),
        .rail_hi     (rail_hi),
        .ref_in      (clk),
        .pclk        (clk),
        .presetn     (rst_n),
        .psel        (1'b0),
        .penable     (1'b0),
        .pwrite      (1'b0),
        .paddr       (4'd0),
        .pwdata      (8'd0),
        .prdata      (prdata),
        .pready      (pready),
        .force_up    (force_up),
        .force_dn    (force_dn),
        .ovr         (ovr),
        .pd_rst      (pd_rst),
        .vctl_preset (vctl_preset),
        .dcc_preset  (dcc_preset),
        .band        (band),
        .lock        (lock),
        .cal_fail    (cal_fail)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ========================================================================
    // Line model
    // ========================================================================

    // Delays are in reference periods. Under force the line moves by step a
    // cycle, otherwise the detector pulls it by gain toward the whole number
    // of periods that it paired when pd_rst was released. The vctl preset
    // returns the line to its start delay.
    real        delay       = 1.0;
    real        start_delay = 1.0;
    real        step        = 0.02;
    real        gain        = 0.3;
    real        delay_min   = 0.3;
    real        delay_max   = 3.0;
    bit         frozen      = 1'b0;
    real        target      = 1.0;
    logic [9:1] inject_word = '0;
    int         inject_left = 0;

    function automatic logic [9:1] sample_word(real d);
        real phase;
        for (int k = 1; k <= 9; k++) begin
            phase = k * d / 9.0;
            phase = phase - $floor(phase);
            sample_word[k] = phase > 0.0 && phase < 0.5;
        end
    endfunction

    always @(negedge pd_rst)
        target = $floor(delay + 0.5);

    always @(negedge clk) begin
        if (!frozen) begin
            if (vctl_preset)   delay = start_delay;
            else if (force_up) delay = delay - step;
            else if (force_dn) delay = delay + step;
            else if (!pd_rst) delay = delay - gain * (delay - target);
            if (delay < delay_min) delay = delay_min;
            if (delay > delay_max) delay = delay_max;
        end
        tail <= ~tail;
        if (inject_left > 0) begin
            smp <= inject_word;
            inject_left = inject_left - 1;
        end else begin
            smp <= sample_word(delay);
        end
    end

    // ========================================================================
    // Monitors
    // ========================================================================

    realtime last_rise = 0;
    int      edge_faults = 0;
    int      both_forces = 0;
    int      ovr_rises = 0;
    int      force_seen = 0;
    int      hit_run = 0;
    int      hit_run_at_lock = -1;
    logic    lock_before = 1'b0;

    always @(posedge clk) begin
        last_rise = $realtime;
        if (dut.loop.lock_hit === 1'b1) hit_run = hit_run + 1;
        else                       hit_run = 0;
    end

    always @(negedge pd_rst)
        if ($realtime != last_rise || clk !== 1'b1) begin
            edge_faults = edge_faults + 1;
            $display("  pd_rst released off a rising edge at %0t", $realtime);
        end

    always @(posedge ovr) ovr_rises = ovr_rises + 1;

    always @(negedge clk) begin
        if (force_up && force_dn) both_forces = both_forces + 1;
        if (force_up || force_dn) force_seen = force_seen + 1;
        if (lock && !lock_before) hit_run_at_lock = hit_run;
        lock_before = lock;
    end

    // ========================================================================
    // Helpers
    // ========================================================================

    `include "tb_report.svh"

    task automatic restart(input real start, input real new_step, input real new_gain,
                           input bit freeze);
        @(posedge clk);
        rst_n       = 1'b0;
        delay       = start;
        start_delay = start;
        step        = new_step;
        gain        = new_gain;
        frozen      = freeze;
        delay_min   = 0.3;
        delay_max   = 3.0;
        rail_lo     = 1'b0;
        rail_hi     = 1'b0;
        inject_left = 0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        rst_n       = 1'b1;
        while (vctl_preset !== 1'b0) @(posedge clk);
        edge_faults = 0;
        both_forces = 0;
        ovr_rises   = 0;
        force_seen  = 0;
        hit_run_at_lock = -1;
    endtask

    // Outputs settle in the NBA region, so read them just after the edge
    task automatic tick;
        @(posedge clk);
        #1;
    endtask

    task automatic inject(input logic [9:1] word);
        @(posedge clk);
        inject_word = word;
        inject_left = 1;
        @(negedge clk);
    endtask

    // ========================================================================
    // Decode table
    // ========================================================================

    task automatic check_decode(input real d, input bit want_over, input bit want_under,
                                input bit want_window);
        bit    ok;
        string name;
        restart(d, 0.02, 0.3, 1'b1);
        repeat (10) @(posedge clk);
        #1;
        ok = dut.loop.over === want_over && dut.loop.under === want_under
             && dut.loop.in_window === want_window
             && force_up === want_over && force_dn === want_under
             && ovr === (want_over | want_under) && pd_rst === (want_over | want_under);
        name = $sformatf("decode_%0.2fT", d);
        report(name, ok, $sformatf("word %b over %b under %b window %b force_up %b force_dn %b",
               dut.loop.word, dut.loop.over, dut.loop.under, dut.loop.in_window, force_up, force_dn));
    endtask

    // ========================================================================
    // Three-decode filter
    // ========================================================================

    task automatic check_filter;
        restart(1.0, 0.02, 0.3, 1'b0);
        repeat (20) @(posedge clk);

        force_seen = 0;
        inject(sample_word(0.6));
        repeat (8) @(posedge clk);
        report("filter_one_under_word", force_seen == 0, $sformatf("force cycles %0d", force_seen));

        force_seen = 0;
        inject(sample_word(1.6));
        inject(sample_word(1.6));
        repeat (8) @(posedge clk);
        report("filter_two_over_words", force_seen == 0, $sformatf("force cycles %0d", force_seen));

        force_seen = 0;
        inject(sample_word(0.6));
        inject(sample_word(1.6));
        inject(sample_word(0.6));
        repeat (8) @(posedge clk);
        report("filter_mixed_words", force_seen == 0, $sformatf("force cycles %0d", force_seen));

        force_seen = 0;
        inject(sample_word(1.6));
        inject(sample_word(1.6));
        inject(sample_word(1.6));
        repeat (8) @(posedge clk);
        report("filter_three_over_words", force_seen > 0 && edge_faults == 0,
               $sformatf("force cycles %0d, edge faults %0d", force_seen, edge_faults));
    endtask

    // ========================================================================
    // Overrides
    // ========================================================================

    task automatic check_override(input real start, input real new_step, input real new_gain);
        bit    is_over;
        real   pass_point;
        real   released;
        real   beyond;
        int    cycles;
        bit    ok;
        string detail;

        is_over    = start > 1.0;
        pass_point = is_over ? 9.0 / 8.0 : 9.0 / 7.0;
        restart(start, new_step, new_gain, 1'b0);

        cycles = 0;
        while (!ovr && cycles < 20) begin
            tick;
            cycles = cycles + 1;
        end
        ok = ovr && pd_rst && (is_over ? force_up && !force_dn : force_dn && !force_up);
        detail = $sformatf("ovr %b force_up %b force_dn %b", ovr, force_up, force_dn);

        cycles = 0;
        while (ovr && cycles < 200) begin
            tick;
            cycles = cycles + 1;
        end
        released = delay;
        beyond   = is_over ? pass_point - released : released - pass_point;
        ok = ok && !ovr && beyond > 0.0 && beyond <= 3.0 * new_step
             && released > 0.75 && released < 1.5;
        detail = $sformatf("%s, released at %0.4f T after %0d cycles", detail, released, cycles);

        repeat (150) @(posedge clk);
        #1;
        ok = ok && lock && ovr_rises == 1 && edge_faults == 0 && both_forces == 0
             && delay > 0.98 && delay < 1.02;
        detail = $sformatf("%s, then delay %0.4f T lock %b overrides %0d edge faults %0d",
                           detail, delay, lock, ovr_rises, edge_faults);
        report($sformatf("override_from_%0.1fT_step_%0.2f", start, new_step), ok, detail);
    endtask

    // The line cannot pass 9/7 T, so the override times out, the loop is
    // preset and searched again, and the second time-out parks it
    task automatic check_timeout;
        int cycles;
        int preset_cycles;
        bit ok;
        bit lock_seen;
        restart(0.6, 0.02, 0.05, 1'b0);
        delay_max = 1.2;

        while (!ovr) tick;
        cycles = 0;
        while (!vctl_preset && cycles < 100) begin
            tick;
            cycles = cycles + 1;
        end
        ok = vctl_preset && !ovr && !force_dn && pd_rst && !cal_fail && cycles == 64;
        report("override_timeout", ok,
               $sformatf("preset after %0d override cycles, ovr %b cal_fail %b", cycles, ovr,
                         cal_fail));

        preset_cycles = 0;
        lock_seen     = 1'b0;
        while (vctl_preset && preset_cycles < 200) begin
            tick;
            preset_cycles = preset_cycles + 1;
        end
        cycles = 0;
        while (!cal_fail && cycles < 200) begin
            tick;
            if (lock) lock_seen = 1'b1;
            cycles = cycles + 1;
        end
        repeat (20) tick;
        ok = cal_fail && !lock_seen && !lock && !ovr && !force_up && !force_dn && pd_rst
             && vctl_preset && preset_cycles == 32 + 36;
        report("override_timeout_twice", ok,
               $sformatf("re-search after %0d cycles, cal_fail %0d cycles later, lock seen %b",
                         preset_cycles, cycles, lock_seen));
    endtask

    // ========================================================================
    // Lock
    // ========================================================================

    task automatic check_lock;
        int cycles;

        restart(1.0, 0.02, 0.3, 1'b0);
        repeat (100) @(posedge clk);
        #1;
        report("lock_after_64", lock && hit_run_at_lock == 64,
               $sformatf("lock %b after a run of %0d", lock, hit_run_at_lock));

        delay = 1.6;
        cycles = 0;
        while (lock && cycles < 10) begin
            tick;
            cycles = cycles + 1;
        end
        report("lock_drops_on_flag", !lock && cycles <= 3 && force_seen == 0,
               $sformatf("lock %b after %0d cycles, force cycles %0d", lock, cycles, force_seen));

        restart(1.0, 0.02, 0.3, 1'b0);
        repeat (100) tick;
        rail_hi = 1'b1;
        cycles = 0;
        while (lock && cycles < 10) begin
            tick;
            cycles = cycles + 1;
        end
        report("lock_drops_on_rail_hi", !lock && cycles <= 4,
               $sformatf("lock %b after %0d cycles", lock, cycles));

        rail_hi = 1'b0;
        repeat (100) tick;
        rail_lo = 1'b1;
        cycles = 0;
        while (lock && cycles < 10) begin
            tick;
            cycles = cycles + 1;
        end
        report("lock_drops_on_rail_lo", !lock && cycles <= 4,
               $sformatf("lock %b after %0d cycles", lock, cycles));

        rail_lo = 1'b0;
        repeat (40) @(posedge clk);
        inject(sample_word(1.2));
        hit_run_at_lock = -1;
        repeat (100) @(posedge clk);
        report("lock_miss_restarts_count", lock && hit_run_at_lock == 64,
               $sformatf("lock %b after a run of %0d", lock, hit_run_at_lock));
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    initial begin
        check_decode(0.5,  1'b0, 1'b1, 1'b0);
        check_decode(0.7,  1'b0, 1'b1, 1'b0);
        check_decode(0.8,  1'b0, 1'b0, 1'b0);
        check_decode(0.95, 1'b0, 1'b0, 1'b1);
        check_decode(1.0,  1'b0, 1'b0, 1'b1);
        check_decode(1.05, 1'b0, 1'b0, 1'b1);
        check_decode(1.2,  1'b0, 1'b0, 1'b0);
        check_decode(1.4,  1'b0, 1'b0, 1'b0);
        check_decode(1.6,  1'b1, 1'b0, 1'b0);
        check_decode(1.9,  1'b1, 1'b0, 1'b0);
        check_decode(2.0,  1'b1, 1'b0, 1'b0);

        check_filter;

        check_override(0.6, 0.02, 0.05);
        check_override(1.8, 0.02, 0.3);
        check_override(2.0, 0.02, 0.3);
        check_override(0.6, 0.07, 0.05);
        check_override(1.8, 0.07, 0.3);
        check_override(2.0, 0.07, 0.3);
        check_timeout;

        check_lock;

        $display("tb_dll_ctrl: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #2ms;
        $display("FAIL tb_dll_ctrl: watchdog expired");
        $finish;
    end

endmodule
