// ----------------------------------------------------------------------------
// tb_dll_seq.sv          dll_ctrl sequences around a delay-line stand-in
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_dll_seq;

    import dll_pkg::*;

    localparam real VMID       = 0.9;
    localparam real VREF_LO    = 0.45;
    localparam real VREF_HI    = 1.25;
    localparam real VDD        = 1.8;
    localparam real FORCE_STEP = 0.04;
    localparam real GAIN       = 0.6;
    localparam real GUARD_STEP = 0.02;
    localparam real DEAD_LIMIT = 1.75;

    // ========================================================================
    // Clocks
    // ========================================================================

    // clk is the reference itself, so it stops when the reference does
    real  period      = 12.5;
    bit   ref_run     = 1'b1;
    logic ref_stopped = 1'b0;
    logic clk         = 1'b0;
    real  pclk_period = 20.0;
    logic pclk        = 1'b0;

    initial forever begin
        if (ref_run) begin
            clk = 1'b1;
            #(period / 2);
            clk = 1'b0;
            #(period / 2);
        end else begin
            clk = ref_stopped;
            wait (ref_run);
        end
    end

    always #(pclk_period / 2) pclk = ~pclk;

    // ========================================================================
    // DUT
    // ========================================================================

    logic       rst_n = 1'b0;
    logic       presetn = 1'b0;
    logic [9:1] smp = '0;
    logic       tail = 1'b0;
    logic       rail_lo = 1'b0;
    logic       rail_hi = 1'b0;
    logic       psel = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite = 1'b0;
    logic [3:0] paddr = '0;
    logic [7:0] pwdata = '0;
    logic [7:0] prdata;
    logic       pready;
    logic       force_up;
    logic       force_dn;
    logic       ovr;
    logic       pd_rst;
    logic       vctl_preset;
    logic       dcc_preset;
    logic [2:0] band;
    logic       lock;
    logic       cal_fail;

    dll_ctrl dut (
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

    // ========================================================================
    // Delay-line stand-in
    // ========================================================================

    // The line delay is base_ns at vmid in band 0, ratio more a band code,
    // and falls exponentially with vctl, reaching fast_reach at vref_hi and
    // slow_reach at vref_lo. Above DEAD_LIMIT periods the line stops passing
    // the clock: tail stands still and the samplers read all ones. The pump
    // takes a fixed step under force, the detector's proportional step
    // otherwise, and the guard's short dn pulse when phi9 never falls.
    real base_ns    = 7.5;
    real ratio      = 1.2;
    real fast_reach = 1.13;
    real slow_reach = 1.45;
    real vctl       = VMID;
    real delay      = 0.6;
    bit  alive      = 1'b1;
    int  paired     = 1;

    function automatic real line_delay_ns(input logic [2:0] code, input real v);
        real a_fast;
        real a_slow;
        real scale;
        a_fast = $ln(fast_reach) / (VREF_HI - VMID);
        a_slow = $ln(slow_reach) / (VMID - VREF_LO);
        if (v >= VMID) scale = $exp(-a_fast * (v - VMID));
        else           scale = $exp(a_slow * (VMID - v));
        return base_ns * $pow(ratio, code) * scale;
    endfunction

    function automatic logic [9:1] sample_word(input real d);
        real phase;
        for (int k = 1; k <= 9; k++) begin
            phase = k * d / 9.0;
            phase = phase - $floor(phase);
            sample_word[k] = phase > 0.0 && phase < 0.5;
        end
    endfunction

    function automatic real limit(input real x, input real low, input real high);
        if (x < low)  return low;
        if (x > high) return high;
        return x;
    endfunction

    task automatic update_line;
        delay = line_delay_ns(band, vctl) / period;
        alive = delay < DEAD_LIMIT;
    endtask

    always @(negedge pd_rst) begin
        paired = int'($floor(delay + 0.5));
        if (paired < 1) paired = 1;
    end

    int late_every = 0;
    int toggles    = 0;

    // After a band change the line passes no edge for stall_cycles cycles,
    // as the band-step runs show on transistors, so the samplers keep their
    // word and tail stands still.
    int         stall_cycles = 0;
    int         stall_left   = 0;
    logic [2:0] band_seen    = 3'd0;

    always @(negedge clk) begin
        real step;
        bit  late;
        bit  stalled;

        if (band != band_seen) stall_left = stall_cycles;
        band_seen = band;
        stalled   = stall_left > 0;
        if (stalled) stall_left = stall_left - 1;

        if (vctl_preset)   vctl = vctl + 0.2 * (VMID - vctl);
        else if (force_up) vctl = vctl + FORCE_STEP;
        else if (force_dn) vctl = vctl - FORCE_STEP;
        else if (!pd_rst) begin
            if (alive && !stalled) step = limit(GAIN * (delay - paired), -0.1, 0.1);
            else                   step = -GUARD_STEP;
            vctl = vctl + step;
        end
        vctl = limit(vctl, 0.0, VDD);
        update_line;

        rail_lo <= vctl < VREF_LO;
        rail_hi <= vctl > VREF_HI;
        if (!stalled) smp <= alive ? sample_word(delay) : 9'h1ff;

        // Tail toggles at the phi9 fall that this phi0 fall launches. Every
        // late_every-th toggle is held past the next rising edge, as a sampler
        // resolving late at the edge would see it.
        if (alive && !stalled) begin
            toggles = toggles + 1;
            late    = late_every > 0 && toggles % late_every == 0;
            fork
                begin
                    #(delay * period);
                    if (late) #(period / 2 + 0.1);
                    tail = ~tail;
                end
            join_none
        end
    end

    // ========================================================================
    // Monitors
    // ========================================================================

    int    cycle;
    int    first_lock;
    bit    lock_seen;
    int    lock_drops;
    int    searches;
    int    override_timeouts;
    int    rail_steps;
    int    up_cycles;
    int    dn_cycles;
    int    edge_faults;
    step_t last_step;
    logic  lock_last;
    real   last_rise;

    // release of an override: latency from the sampling edge that first read
    // past the passing point, and the delay when the pump stops
    real   pass_time;
    real   worst_latency;
    real   release_low;
    real   release_high;
    int    releases;

    task automatic clear_monitors;
        cycle             = 0;
        first_lock        = -1;
        lock_seen         = 1'b0;
        lock_drops        = 0;
        searches          = 0;
        override_timeouts = 0;
        rail_steps        = 0;
        up_cycles         = 0;
        dn_cycles         = 0;
        edge_faults       = 0;
        pass_time         = -1.0;
        worst_latency     = 0.0;
        release_low       = 10.0;
        release_high      = 0.0;
        releases          = 0;
    endtask

    always @(posedge clk) begin
        last_rise = $realtime;
        #0.01;
        cycle = cycle + 1;
        if (dut.loop.step == STEP_SEARCH && last_step != STEP_SEARCH) searches = searches + 1;
        if (last_step == STEP_ACQUIRE && dut.loop.step == STEP_PRESET) begin
            if (dut.loop.research) override_timeouts = override_timeouts + 1;
            else                   rail_steps        = rail_steps + 1;
        end
        if (force_up) up_cycles = up_cycles + 1;
        if (force_dn) dn_cycles = dn_cycles + 1;
        if (lock === 1'b1) begin
            lock_seen = 1'b1;
            if (first_lock < 0) first_lock = cycle;
        end
        last_step = dut.loop.step;
    end

    always @(negedge lock) lock_drops = lock_drops + 1;

    always @(negedge pd_rst)
        if ($realtime != last_rise || clk !== 1'b1) edge_faults = edge_faults + 1;

    function automatic bit one_fall_at_most(input logic [9:1] w);
        logic [8:1] falls;
        falls = w[8:1] & ~w[9:2];
        return (falls & (falls - 8'd1)) == 8'd0;
    endfunction

    // the samplers latch on this falling edge
    always @(negedge clk) begin
        #0.01;
        if (pass_time < 0.0 && force_up && alive && !smp[8] && one_fall_at_most(smp))
            pass_time = $realtime - 0.01;
        if (pass_time < 0.0 && force_dn && alive && smp[7] && !(&smp[6:1]))
            pass_time = $realtime - 0.01;
    end

    always @(negedge ovr) begin
        real latency;
        if (pass_time >= 0.0) begin
            latency = ($realtime - pass_time) / period;
            if (latency > worst_latency) worst_latency = latency;
        end else begin
            worst_latency = 99.0;
        end
        if (delay < release_low)  release_low  = delay;
        if (delay > release_high) release_high = delay;
        releases  = releases + 1;
        pass_time = -1.0;
    end

    // ========================================================================
    // Helpers
    // ========================================================================

    `include "tb_report.svh"

    task automatic setup_line(input real new_period, input real base_periods,
                              input real new_fast, input real new_slow, input real v);
        period     = new_period;
        base_ns    = base_periods * new_period;
        fast_reach = new_fast;
        slow_reach = new_slow;
        vctl       = v;
        update_line;
    endtask

    // reset of both domains, then the full sequence from step 1
    task automatic power_up;
        ref_run = 1'b1;
        @(posedge clk);
        rst_n   = 1'b0;
        presetn = 1'b0;
        repeat (3) @(posedge clk);
        #(period / 4);
        rst_n   = 1'b1;
        presetn = 1'b1;
        clear_monitors;
    endtask

    // The bench start state of the d_cosim wrapper: acquiring in a given
    // band from the first rising edge after reset, with vctl where it is.
    task automatic start_acquire(input logic [2:0] code, input real v);
        ref_run = 1'b1;
        @(posedge clk);
        rst_n   = 1'b0;
        presetn = 1'b0;
        repeat (3) @(posedge clk);
        #(period / 4);
        rst_n   = 1'b1;
        presetn = 1'b1;
        @(posedge clk);
        #0.001;
        dut.reset_pipe       = 2'b11;
        dut.loop.step        = STEP_ACQUIRE;
        dut.loop.mode        = MODE_TRACK;
        dut.loop.band        = code;
        dut.loop.count       = '0;
        dut.loop.force_up    = 1'b0;
        dut.loop.force_dn    = 1'b0;
        dut.loop.ovr         = 1'b0;
        dut.loop.pd_rst      = 1'b0;
        dut.loop.vctl_preset = 1'b0;
        vctl = v;
        update_line;
        #0.001;
        clear_monitors;
    endtask

    task automatic run_until_lock(input int max_cycles);
        while (lock !== 1'b1 && cycle < max_cycles) @(posedge clk);
        #0.02;
    endtask

    // after a disturbance, lock must drop before a new one is timed
    task automatic wait_lock_drop(input int max_cycles);
        int count;
        count = 0;
        while (lock === 1'b1 && count < max_cycles) begin
            @(posedge clk);
            count = count + 1;
        end
        #0.02;
    endtask

    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
        #0.02;
    endtask

    // locked on one period with vctl inside the window
    function automatic bit settled;
        return lock === 1'b1 && delay > 0.99 && delay < 1.01 && vctl > VREF_LO && vctl < VREF_HI
               && !cal_fail && !ovr && !pd_rst && !vctl_preset;
    endfunction

    function automatic string summary;
        return $sformatf({"band %0d delay %0.3f T vctl %0.3f V lock at cycle %0d, searches %0d, ",
                          "override time-outs %0d, rail steps %0d, cal_fail %b"},
                         band, delay, vctl, first_lock, searches, override_timeouts,
                         rail_steps, cal_fail);
    endfunction

    // ========================================================================
    // APB master
    // ========================================================================

    task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
        @(posedge pclk);
        #1;
        psel    = 1'b1;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(posedge pclk);
        #1;
        penable = 1'b1;
        @(posedge pclk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic apb_read(input logic [3:0] address, output logic [7:0] data);
        @(posedge pclk);
        #1;
        psel    = 1'b1;
        pwrite  = 1'b0;
        paddr   = address;
        @(posedge pclk);
        #1;
        penable = 1'b1;
        @(posedge pclk);
        data    = prdata;
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    // ========================================================================
    // Power-up from each rail
    // ========================================================================

    task automatic check_power_up(input string name, input real v, input int stall);
        stall_cycles = stall;
        setup_line(12.5, 0.6, 1.13, 1.45, v);
        power_up;
        run_until_lock(500);
        run_cycles(20);
        report(name, settled() && band == 3'd3 && searches == 1 && first_lock <= 300
                     && override_timeouts == 0 && rail_steps == 0 && edge_faults == 0,
               summary());
        stall_cycles = 0;
    endtask

    // ========================================================================
    // Kept band whose window ends short of the period
    // ========================================================================

    // Band 3 reads 1.124 T at vmid and reaches only x1.10 inside the window,
    // so the detector holds vctl past vref_hi with no flag. One step to the
    // faster band must follow, with no second search.
    task automatic check_band_short(input string name, input int stall);
        stall_cycles = stall;
        setup_line(12.5, 1.124 / $pow(1.2, 3), 1.10, 1.45, VMID);
        power_up;
        run_until_lock(800);
        run_cycles(20);
        report(name, settled() && band == 3'd2 && searches == 1 && rail_steps == 1
                     && override_timeouts == 0,
               summary());
        stall_cycles = 0;
    endtask

    // ========================================================================
    // Override time-out, preset and a new search
    // ========================================================================

    // Locked in band 3 at 80 MHz, the reference steps to 40 MHz. Band 3
    // cannot reach 9/7 T there, so the under override times out, and the
    // new search finds band 7.
    task automatic check_timeout_research;
        bit locked_before;
        setup_line(12.5, 0.6, 1.13, 1.45, VMID);
        power_up;
        run_until_lock(500);
        locked_before = settled() && band == 3'd3;

        @(negedge clk);
        period = 25.0;
        clear_monitors;
        wait_lock_drop(10);
        run_until_lock(800);
        run_cycles(20);
        report("override_timeout_research", locked_before && settled() && band == 3'd7
                                            && override_timeouts == 1 && searches == 1
                                            && dn_cycles >= 64 && up_cycles == 0,
               $sformatf("%s, force_dn cycles %0d", summary(), dn_cycles));

        // back to 80 MHz: band 7 times out again, and the lock in between
        // must have cleared the failure count
        @(negedge clk);
        period = 12.5;
        clear_monitors;
        wait_lock_drop(10);
        run_until_lock(800);
        run_cycles(20);
        report("lock_clears_failure_count", settled() && band == 3'd3 && override_timeouts == 1
                                            && searches == 1,
               summary());
    endtask

    // ========================================================================
    // Tail sampled at its own edge
    // ========================================================================

    // A late sample gives two unchanged comparisons in a row on a live
    // line. One late sample in three must never read as a dead line.
    task automatic check_late_tail;
        bit locked_before;
        bit dead_seen;
        setup_line(12.5, 0.6, 1.13, 1.45, VMID);
        power_up;
        run_until_lock(500);
        locked_before = settled();

        late_every = 3;
        clear_monitors;
        dead_seen = 1'b0;
        repeat (300) begin
            @(posedge clk);
            if (dut.loop.dead) dead_seen = 1'b1;
        end
        late_every = 0;
        report("tail_sampled_late_one_in_three", locked_before && !dead_seen && lock_drops == 0
                                                 && up_cycles == 0 && settled(),
               $sformatf("dead seen %b, lock drops %0d, %s", dead_seen, lock_drops, summary()));
    endtask

    // ========================================================================
    // Reference step from 40 to 80 MHz
    // ========================================================================

    // Locked in band 7 at 40 MHz, the line is at 2 T after the step, with
    // stages over the dead limit. It must be overridden up, never down.
    task automatic check_step_up;
        bit locked_before;
        setup_line(25.0, 0.3, 1.13, 1.45, VMID);
        power_up;
        run_until_lock(500);
        locked_before = settled() && band == 3'd7;

        @(negedge clk);
        period = 12.5;
        clear_monitors;
        wait_lock_drop(10);
        run_until_lock(800);
        run_cycles(20);
        report("reference_step_40_to_80", locked_before && settled() && band == 3'd3
                                          && dn_cycles == 0 && up_cycles > 0,
               $sformatf("%s, force_up cycles %0d force_dn cycles %0d", summary(), up_cycles,
                         dn_cycles));
    endtask

    // ========================================================================
    // Dead line at 1.8 T
    // ========================================================================

    task automatic check_dead_line;
        real v_start;
        bit  dead_at_start;
        setup_line(12.5, 1.0, 1.13, 1.45, VMID);
        v_start = VMID - $ln(1.8) / ($ln(1.45) / (VMID - VREF_LO));
        start_acquire(3'd0, v_start);
        dead_at_start = !alive;
        run_until_lock(400);
        run_cycles(20);
        report("dead_line_1.8T_overridden_up", dead_at_start && settled() && dn_cycles == 0
                                               && up_cycles > 0 && releases == 1
                                               && release_high <= 9.0 / 8.0,
               $sformatf("%s, force_up cycles %0d force_dn cycles %0d, released at %0.3f T",
                         summary(), up_cycles, dn_cycles, release_high));
    endtask

    // ========================================================================
    // Release latency
    // ========================================================================

    // The release must reach the pump within two cycles of the sampling
    // edge that first reads past the passing point, and land inside the
    // window between the passing point and the other flag.
    task automatic check_release(input real new_period, input real start);
        real   v_start;
        bit    is_over;
        bit    ok;
        string name;
        is_over = start > 1.0;
        if (is_over) begin
            setup_line(new_period, 1.0, 1.13, 1.45, VMID);
            v_start = VMID - $ln(start) / ($ln(1.45) / (VMID - VREF_LO));
        end else begin
            setup_line(new_period, 0.75, 1.13, 1.45, VMID);
            v_start = VMID + $ln(0.75 / start) / ($ln(1.13) / (VREF_HI - VMID));
        end
        start_acquire(3'd0, v_start);
        run_until_lock(400);
        run_cycles(20);
        if (is_over) ok = release_low > 0.75 && release_high <= 9.0 / 8.0;
        else         ok = release_low >= 9.0 / 7.0 && release_high < 1.5;
        ok = ok && settled() && releases == 1 && worst_latency <= 2.0 && edge_faults == 0;
        name = $sformatf("release_from_%0.2fT_at_%0dMHz", start, int'(1000.0 / new_period));
        report(name, ok, $sformatf("released at %0.3f T, %0.2f cycles after the sampling edge, %s",
                                   release_high, worst_latency, summary()));
    endtask

    // ========================================================================
    // References that no band reaches
    // ========================================================================

    // The band 0 delay at the fast end of its window, or the band 7 delay at
    // the slow end, is the given factor beyond the reference period.
    task automatic check_unreachable(input bit fast_end, input real factor);
        int    cal_fail_cycle;
        bit    parked;
        string name;
        if (fast_end) setup_line(12.5, 1.13 * factor, 1.13, 1.45, VMID);
        else          setup_line(12.5, 1.0 / (factor * 1.45 * $pow(1.2, 7)), 1.13, 1.45, VMID);
        power_up;
        while (!cal_fail && cycle < 1000) @(posedge clk);
        cal_fail_cycle = cycle;
        run_cycles(100);
        parked = cal_fail && !ovr && !force_up && !force_dn && pd_rst && vctl_preset;
        name = $sformatf("cal_fail_%s_end_%0.2f", fast_end ? "fast" : "slow", factor);
        report(name, parked && !lock_seen && band == (fast_end ? 3'd0 : 3'd7),
               $sformatf("cal_fail at cycle %0d, parked %b, lock seen %b, %s", cal_fail_cycle,
                         parked, lock_seen, summary()));
    endtask

    // ========================================================================
    // Loss of reference
    // ========================================================================

    // The reference runs 20 ppm fast against pclk. Lock must drop although
    // clk has stopped, once the divided level has been held at least 1 us and
    // no later than LOSS_CYCLES pclk periods, the synchronisers and the poll.
    real level_changed_at = 0.0;

    always @(dut.refmon.divider[4]) level_changed_at = $realtime;

    task automatic check_loss(input real pclk_mhz, input real ref_mhz, input logic stop_level,
                              input int run_count);
        real        stopped_at;
        real        held;
        real        bound;
        bit         lost_while_running;
        int         drops_running;
        bit         locked_before;
        bit         restarted;
        logic [7:0] status;
        string      name;

        pclk_period = 1000.0 / pclk_mhz;
        setup_line(1000.0 / ref_mhz / (1.0 + 20e-6), 0.6 * ref_mhz / 80.0, 1.13, 1.45, VMID);
        power_up;
        run_until_lock(500);
        locked_before = settled();

        clear_monitors;
        lost_while_running = 1'b0;
        repeat (run_count) begin
            @(posedge clk);
            if (dut.lost) lost_while_running = 1'b1;
        end

        drops_running = lock_drops;
        @(negedge clk);
        ref_stopped = stop_level;
        ref_run     = 1'b0;
        stopped_at  = $realtime;
        while (lock === 1'b1 && $realtime - stopped_at < 40000.0) @(posedge pclk);
        held  = $realtime - level_changed_at;
        bound = (dut.refmon.LOSS_CYCLES + 6) * pclk_period;
        apb_read(4'h2, status);

        #2000;
        ref_run = 1'b1;
        clear_monitors;
        while (dut.loop.step != STEP_WAIT && cycle < 100) @(posedge clk);
        restarted = vctl_preset && pd_rst && !lock;
        run_until_lock(600);

        name = $sformatf("loss_pclk_%0dMHz_ref_%0dMHz", int'(pclk_mhz), int'(ref_mhz));
        report(name, locked_before && !lost_while_running && drops_running == 0
                     && held >= 1000.0 && held <= bound
                     && status[2] && !status[0] && restarted && settled() && !dut.lost
                     && searches == 1,
               $sformatf({"no loss over %0d cycles %b, lock low with the level held %0.0f ns ",
                          "(bound %0.0f ns), status %b, restart %b, relock at cycle %0d"},
                         run_count, !lost_while_running, held, bound, status, restarted,
                         first_lock));
    endtask

    // ========================================================================
    // Registers
    // ========================================================================

    task automatic check_registers;
        logic [7:0] value;
        logic [7:0] word_low;
        logic [7:0] word_high;
        logic [7:0] status;
        bit         ok;

        pclk_period = 20.0;
        setup_line(12.5, 0.6, 1.13, 1.45, VMID);
        power_up;

        apb_read(4'h0, value);
        ok = value == 8'h01 && pready;
        apb_read(4'h1, value);
        ok = ok && value[2:0] == 3'd0;
        apb_read(4'hf, value);
        ok = ok && value == 8'h00;
        report("registers_reset_values", ok, "control 0x01, band 0, unmapped address reads 0");

        // locked: band, status and the sampled word
        run_until_lock(500);
        run_cycles(10);
        apb_read(4'h1, value);
        apb_read(4'h2, status);
        apb_read(4'h3, word_low);
        apb_read(4'h4, word_high);
        report("registers_locked_status",
               value == {1'b0, 3'(STEP_ACQUIRE), 1'b0, 3'd3} && status == 8'h01
               && {word_high[0], word_low} == smp && word_high[7:1] == 7'd0,
               $sformatf("band register %h, status %h, word %b against %b", value, status,
                         {word_high[0], word_low}, smp));

        // manual band 5 with restart: no search, band 5 used
        apb_write(4'h0, 8'h97);
        apb_read(4'h0, value);
        clear_monitors;
        run_cycles(200);
        report("registers_manual_band", value == 8'h17 && band == 3'd5 && searches == 0,
               $sformatf("control reads %h, restart self-cleared, band %0d, searches %0d", value,
                         band, searches));

        // enable low parks the loop in step 1
        apb_write(4'h0, 8'h00);
        run_cycles(200);
        apb_read(4'h1, value);
        report("registers_enable_low_parks",
               dut.loop.step == STEP_WAIT && vctl_preset && pd_rst && !ovr && !lock
               && value[6:4] == 3'(STEP_WAIT),
               $sformatf("step %0d vctl_preset %b pd_rst %b lock %b", dut.loop.step, vctl_preset,
                         pd_rst, lock));

        // back to automatic: the full sequence runs again
        apb_write(4'h0, 8'h01);
        clear_monitors;
        run_until_lock(500);
        report("registers_enable_high_runs", settled() && band == 3'd3 && searches == 1,
               summary());

        // an override shows in status; the over flag with it
        wait (dut.snapshot_pclk[0] === 1'b1);
        force smp = 9'b011100011;
        run_cycles(6);
        repeat (4) @(posedge pclk);
        apb_read(4'h2, status);
        release smp;
        report("registers_override_status", status[7] && status[5] && !status[6] && !status[0],
               $sformatf("status %b", status));
    endtask

    // A restart written after cal_fail clears it and runs the sequence again
    task automatic check_restart_clears_cal_fail;
        logic [7:0] status_before;
        logic [7:0] status_after;
        setup_line(12.5, 1.13 * 1.4, 1.13, 1.45, VMID);
        power_up;
        while (!cal_fail && cycle < 1000) @(posedge clk);
        repeat (8) @(posedge pclk);
        apb_read(4'h2, status_before);

        fast_reach = 1.13;
        base_ns    = 0.6 * period;
        update_line;
        apb_write(4'h0, 8'h81);
        clear_monitors;
        run_cycles(4);
        run_until_lock(500);
        repeat (8) @(posedge pclk);
        apb_read(4'h2, status_after);
        report("restart_clears_cal_fail", status_before[1] && !status_after[1] && status_after[0]
                                          && settled() && searches == 1,
               $sformatf("status %b before, %b after, %s", status_before, status_after, summary()));
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    initial begin
        clear_monitors;
        last_step = STEP_WAIT;

        check_power_up("power_up_from_rail_lo", 0.0, 0);
        check_power_up("power_up_from_rail_hi", VDD, 0);
        check_band_short("kept_band_short_of_period", 0);

        // The band-step runs on transistors lost at most four phi9 falls,
        // in a gap of up to 4.15 periods, after a step into a band that
        // still passes the clock.
        check_power_up("search_with_stopped_line", 0.0, 5);
        check_band_short("rail_step_with_stopped_line", 5);

        check_timeout_research;
        check_step_up;
        check_dead_line;
        check_late_tail;

        check_release(12.5, 0.6);
        check_release(12.5, 1.6);
        check_release(25.0, 0.6);
        check_release(25.0, 1.6);

        check_unreachable(1'b1, 1.05);
        check_unreachable(1'b1, 1.4);
        check_unreachable(1'b0, 1.05);
        check_unreachable(1'b0, 1.4);

        check_registers;
        check_restart_clears_cal_fail;

        check_loss(10.0,  80.0, 1'b0, 40000);
        check_loss(25.0,  80.0, 1'b1, 40000);
        check_loss(50.0,  80.0, 1'b0, 40000);
        check_loss(100.0, 80.0, 1'b1, 40000);
        check_loss(10.0,  40.0, 1'b1, 20000);
        check_loss(25.0,  40.0, 1'b0, 20000);
        check_loss(50.0,  40.0, 1'b1, 20000);
        check_loss(100.0, 40.0, 1'b0, 20000);

        $display("tb_dll_seq: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #50ms;
        $display("FAIL tb_dll_seq: watchdog expired");
        $finish;
    end

endmodule
