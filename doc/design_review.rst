.. ---------------------------------------------------------------------------
.. design_review.rst      review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=============================
tenon-clock: design review
=============================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through it,
and then fixed. A second reading of the fixed plan added cases C1 to C5, and a
review of the first loop on transistors added findings L1 to L10, and a
review of the model, the logic and the corners added M1 to M13, and a
review after the rounds of CPU cuts added N1 to N11, and a crossing run
added N12. The table
below gives each case, its severity, the fix, and the test or run that covers
it. Every test named here runs in CI, either as a row of ``signoff run
signoff/dll.toml`` or as a case of ``make test`` (``tests/rtl/run.sh`` and the
pytest tests), unless it is marked *pending*, which means that it does not
exist yet and stands in ``signoff/pending``, or *miss*, which means that it
runs and is not met yet and stands there with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A band kept against one period reaches only 0.975 Tref at the pump's
       limit, and lock is claimed with the pump at a rail.
     - blocks lock
     - Band search against 9/8 Tref, each band reaching x1.13 faster and x1.45
       slower from vmid, a vctl window monitor, and lock only with vctl inside
       the window.
     - rows range_low, range_high and band_overlap (tuning bench); logic
       cases power_up_from_rail_lo, power_up_from_rail_hi,
       kept_band_short_of_period and cal_fail_* at 1.05 and 1.40 beyond each
       end band; rows lock_rail_low and lock_rail_high (model bench); row
       logic_unreachable_reference (cocotb logic bench); sweep (pending)
   * - R2
     - An override at full pump current jumps the release window, and a
       detector reset released just after phi0 falls pairs the wrong edges.
     - blocks lock
     - Bounded override current (``ovr`` selects 3 of the pump's 11 units,
       for a fixed time each cycle); ``pd_rst`` is released on a rising edge
       of phi0.
     - rows override_step_low and override_step_high; logic cases
       override_from_* and release_from_*; rows override_from_under and
       override_from_over; transistor loop from two periods (pending, a
       sweep case)
   * - R3
     - PMOS loads gated directly by vctl are off over most of the pump range.
     - blocks lock
     - vctl drives the line through ``vcdl_replica``; every band toggles from
       0 V to vdd.
     - rows range_low and range_high (tuning bench at 0 V and vdd in every
       band)
   * - R4
     - Unequal tap loads move phi0 against phi9 and shorten one output period.
     - misses period_dj
     - S0 of the stage design, dummy S10, equal real or dummy loads on every
       level shifter, samplers clocked through ``clk_buf``.
     - rows period_dj (miss at ss and 40 MHz) and period_dj_mismatch (miss;
       three attempts on the level shifter recorded in
       doc/failures/edges_mismatch_level_shift.md)
   * - R5
     - Duty error added after the corrector is outside its loop and is nine
       times larger at the output.
     - misses output_duty
     - The corrector senses duty at phi0, after S0 and LS0.
     - rows corrector_duty, corrector_duty_mismatch and output_duty
   * - R6
     - The bandwidth approximation and band-scaled current miss the bandwidth
       rows.
     - misses bandwidth rows
     - g = 0.13 to 0.40 from the sampled loop, Cf = 5 pF, Icp about 110 uA,
       no band scaling, PTAT pump current.
     - rows bandwidth_low and bandwidth_high (model bench at every band
       locking at 80 MHz, lock point at vref_lo, at lock and at vref_hi)
   * - R7
     - Jitter and phase-error budgets held only at 80 MHz.
     - misses period_dj_mismatch
     - Stage matching sized for 2.78 ns, rows at 40 and 80 MHz.
     - row period_dj_mismatch (miss: the level shifters' offset and the
       line's duty drift dominate, not the stages)
   * - R8
     - CI time over the 30-minute aim.
     - degrades margin
     - Short benches, a loop run measured for CPU time.
     - .ci/run prints the CPU time of every run and the wall time (open:
       5761 s of wall time in the last run, doc/cpu_time.md, section 9)
   * - R9
     - Loss-of-reference detection aliases, and the corrector can deadlock at
       power-up.
     - blocks lock
     - Detection on a divided ref_in in its own domain; corrector controls
       preset to mid-range.
     - row corrector_from_rails; logic cases loss_pclk_*
       (reference stopped and restarted against pclk at 10 to 100 MHz)
   * - R10
     - Four missing pulses held high force a needless recalibration.
     - degrades margin
     - A flag acts after three identical decodes; lock clears the failure
       count.
     - logic cases filter_*; row lock_missing_pulses (model bench); cocotb
       cases missing_pulses_* (logic bench)
   * - C1
     - The pump cannot tell an override from normal pumping, so an override
       runs at the full 150 uA and jumps the 9/7 to 1.5 Tref window.
     - blocks lock
     - The pump has an ``ovr`` input, driven by the logic during every
       override, that replaces Icp by the bounded override current.
     - rows override_step_low and override_step_high
   * - C2
     - The signs of vctl, up, force_up and the rail flags were undefined, so
       the override could ship inverted with every model row passing.
     - blocks lock
     - Signs fixed in the datasheet: a higher vctl shortens the delay, up and
       force_up raise vctl, rail_hi means the line is at its fast end.
     - logic decode and override cases with the same signs; rows
       override_from_under and override_from_over
   * - C3
     - A band kept at start-up with its vmid delay near 1.10 Tref has 1 to 2%
       of fast reach left, so temperature drift forces a band change in
       service.
     - degrades margin
     - The fast reach inside the monitor window must exceed 1.125 times the
       line's delay drift over temperature and supply.
     - rows reach_fast_window and reach_slow_window (miss); row
       band_drift_reach (miss)
   * - C4
     - ref_in divided by 16 is a 5 MHz square wave that a 10 MHz pclk 20 ppm
       away can read as stuck for 2.5 us, so a good lock is dropped.
     - degrades margin
     - Divide ref_in by 32 so every level spans two pclk periods, with a
       time-out of at least 1 us for every allowed pclk.
     - logic cases loss_pclk_10MHz to loss_pclk_100MHz at 40 and 80 MHz with
       a 20 ppm offset
   * - C5
     - Escape from a two-period lock steps one band per 64-cycle time-out
       and takes over 300 cycles.
     - misses lock_two_period
     - After the first override time-out, preset vctl and rerun the band
       search; set cal_fail if the searched band also times out. The
       detector revives a dead line before an override starts, so after a
       fast-rail time-out a band reading over 9/8 Tref at vmid also searches
       again.
     - logic cases override_timeout_research and override_timeout_twice;
       row lock_two_period (model bench); cocotb cases two_period_*
   * - L1
     - A line that stops passing the clock reads as under, and the override
       runs the wrong way from about 1.8 Tref.
     - blocks lock
     - A toggle flop clocked by phi9 feeds the logic, which reads a line
       whose tail has not toggled over four comparisons as over in the
       decode, the override and the band search.
     - row dead_line_flop (tail bench); logic cases
       dead_line_1.8T_overridden_up and reference_step_40_to_80; row
       override_from_over (locks on the detector alone); row step_window
       (miss: the detector revives the line before force_up asserts)
   * - L2
     - The lock figure pairs each phi0 fall with the nearest phi9 fall, so a
       two-period lock reads a small error.
     - hides a two-period lock
     - The loop figure follows each edge from phi0 through phi1 to phi9 and
       requires a delay of one period.
     - pytest cases test_one_period_line,
       test_two_period_line_reads_two_periods, test_missing_phase and
       test_garbled_record; rows lock_typical and lock_corners
   * - L3
     - The wrap period is about 98 ps long, so period_dj reads 101 ps against
       80.
     - misses period_dj
     - A dummy of the corrector's sense input and its route on every tap
       other than phi0, a dummy S11 that loads S10, a conditioning stage
       ahead of S0, and filters on the driver's bias pins. The edges bench
       starts near lock with the corrector in its loop and takes the phi0 to
       phi9 offset out of the wrap period.
     - rows period_dj (miss at ss and 40 MHz) and period_dj_mismatch (miss;
       three attempts on the level shifter recorded in
       doc/failures/edges_mismatch_level_shift.md)
   * - L4
     - A whole-cycle override releases late at 80 MHz and can pass 1.5 Tref
       at 40 MHz.
     - misses a row
     - The release acts on the first decode past the passing point with no
       filter, and the override current runs for a fixed time each cycle, set
       by the ovr_pulse cell.
     - rows override_step_low and override_step_high; logic cases
       release_from_0.60T and release_from_1.60T at 40 and 80 MHz; row
       override_from_under (locks on the detector alone, so it does not
       show the release); model bench release figures
       (release_under_min_tref, release_under_max_tref, printed by
       frequency)
   * - L5
     - The transistor loop undershoots and creeps back, a second pole that a
       first-order model will not follow.
     - misses model_agreement
     - The undershoot came from the loop bench's start, where the corrector
       moved phi0 for several cycles. The bench now starts as the tracking
       bench does, and the model stays first order. The pump's normal
       current is 3 + 8 units (about 110 uA), which places g inside the
       bandwidth limits at both ends of the window at every corner.
     - rows model_agreement (loop bench), bandwidth_low and bandwidth_high
       (model bench)
   * - L6
     - The sign-off and the loop run took too much CPU time for CI.
     - degrades margin
     - Simulator settings that keep the answer (charge tolerance, voltage
       tolerance, saved vectors only), acquisition sequences on the model,
       and transistor windows of about 12 cycles.
     - .ci/run prints the CPU time of every run; design runs tabled in
       doc/cpu_time.md
   * - L7
     - Cases C3 to C5 were in no circuit or logic.
     - blocks lock
     - Built with the acquisition logic.
     - as under C3 to C5
   * - L8
     - The pump, corrector_rails, bias and sampler benches had no row, so
       sign-off never ran them.
     - degrades margin
     - Each bench that a finding names has a row of the project's own.
     - rows pfd_guard_low, pfd_guard_high, gap_vctl_change, pfd_charge_sign,
       override_step_low, override_step_high, corrector_from_rails,
       window_low_trip, window_high_headroom, bias_ptat and
       sampler_resolution
   * - L9
     - A rail time-out that repeats the band search keeps the same band and
       ends in cal_fail.
     - blocks lock
     - A rail time-out steps one band toward the rail that was hit and never
       searches again, and the reach is budgeted inside the window.
     - logic case kept_band_short_of_period; rows reach_fast_window and
       reach_slow_window (miss); row band_drift_reach (miss)
   * - L10
     - With the reference stopped, the detector holds dn for the whole gap
       and throws vctl to a rail.
     - degrades margin
     - The detector ends any up or dn pulse after about 8 ns and holds its
       flops in reset until the next rising edge of phi0.
     - rows pfd_guard_low, pfd_guard_high, gap_vctl_change and
       pfd_charge_sign; row lock_missing_pulses (model bench, guard in the
       gap step)
   * - M1
     - The loop bench's first cycles are not the loop's own response, and the
       model leaves out the replica bias's lag, which widens the bandwidth.
     - hides a bandwidth miss
     - Not built yet: a clean phase step from a settled loop, a faster
       replica bias and the lag as a second state of the model.
     - rows bandwidth_low, bandwidth_high and model_agreement (pending,
       find_line_bias_lag)
   * - M2
     - The sign-off fills CI's time, so no later part can land.
     - blocks the remaining parts
     - Decks that keep every row, corner and sample at less CPU: the line
       grid stops each run at phi9's fall with KLU and starts its operating
       points from node sets, the fit runs only the pump deck's charge runs
       that it reads, the tuning and drift benches stop at phi9's fall, and
       the edges and corrector benches use KLU, and the edges deck takes a
       step limit of 1/1200 period. About 0.76 of the run on record by
       pairs, not yet half; the whole-loop decks keep their 27 ps limit, and
       a faster corrector and ties on the band capacitors' bottom plates
       were measured on their own benches and are not in the design yet
       (doc/cpu_time.md, sections 8 to 11).
     - .ci/run prints each run's CPU and the total; pairs of runs tabled in
       doc/cpu_time.md (open, find_ci_wall_time)
   * - M3
     - The corrector swallows the reference at ss, 1.71 V and -40 C.
     - blocks lock
     - Not mended yet.
     - pending, crossing_corrector_slow_cold
   * - M4
     - The detector's pulse guard leaves its window at the crossings.
     - degrades margin
     - Not mended yet.
     - pending, crossing_pfd_guard
   * - M5
     - A preset of 32 cycles ends before vctl reaches vmid.
     - degrades margin
     - Not mended yet (a low-impedance copy of vmid, see M10).
     - pending, find_preset_length
   * - M6
     - A level shifter can sit at a false operating point.
     - silently wrong results
     - Not mended yet; the whole-loop decks set a2 and b2 by .ic.
     - pending, find_level_shift_operating_point
   * - M7
     - The reach change waits on M6.
     - misses reach rows
     - Not taken yet.
     - rows reach_fast_window, reach_slow_window and band_drift_reach
       (miss)
   * - M8
     - The override step bench printed a step of 0 for a case it could not
       measure.
     - hides a miss
     - Every stop time comes from a measured phi9 edge, and a case with no
       figure leaves the run without a step figure, so both rows fail.
     - rows override_step_low and override_step_high; crossing runs in
       doc/crossings.md
   * - M9
     - Period jitter at 40 MHz is set by the taps' slope.
     - misses period_dj_mismatch
     - Mended once every part is built.
     - row period_dj_mismatch (miss)
   * - M10
     - A preset long enough for the bias ladder leaves the two-period lock
       row almost no room.
     - misses a row
     - Not built yet: a low-impedance copy of vmid and a 16-cycle preset.
     - pending, find_preset_length
   * - M11
     - Lowering g shrinks the fixed-width override step.
     - misses override_step_low
     - g is to be set by the pump's normal units or Cf, never by the
       override.
     - rows override_step_low and override_step_high
   * - M12
     - g doubles at 40 MHz, where the lagged loop rings.
     - degrades margin
     - Not built yet: a faster replica bias and the overshoot printed at
       40 MHz.
     - pending, find_line_bias_lag and find_loop_gain_40mhz_ff
   * - M13
     - The loop runs' CPU grows as g falls.
     - degrades margin
     - Loop runs budgeted by cycles times the deck's CPU a cycle
       (doc/cpu_time.md, section 8). The CPU a cycle of the loop, tracking
       and step decks is set by their 27 ps step limit, which a coarser
       limit cannot replace within 2 ps (doc/cpu_time.md, section 11).
     - .ci/run prints each run's CPU (open, find_ci_wall_time)
   * - N1
     - The sign-off's CPU stopped falling at the deck settings.
     - degrades margin
     - The halving stays open after its three recorded rounds. Every change
       keeps .ci/run within 100 minutes on 8 cores and gives each bench that
       it adds or changes a pair ratio (doc/cpu_time.md, section 12).
     - .ci/run prints each run's CPU and the total (open, find_ci_wall_time)
   * - N2
     - The off band capacitors' bottom plates float and are pumped below
       ground, so the line's duty drifts and period_dj misses at ss and
       40 MHz.
     - misses period_dj
     - Each plate held at vdd by a PMOS switch when its bit is 1 and tied
       to its own tap by a minimum PMOS when it is 0 (failure note on the
       floating plates). It went in with the pump's mirror units at four
       times the area, because the redrawn mismatch samples of the change
       alone missed static_phase_error_mismatch (failure note on the pump's
       mirror units), and with the driver's bias filter on res_high_po,
       because the ties led the solver to a false point at the crossing of
       slow devices with low passives.
     - rows period_dj, static_phase_error_mismatch, range_high; tuning at
       the crossings (doc/crossings.md, section 4)
   * - N3
     - The edges bench reads period_dj on a cycle that has not settled.
     - hides a miss
     - A figure only when period_dj_pp and each of the nine periods stay
       within 2 ps over the last three whole cycles.
     - rows period_dj and period_dj_mismatch (miss); tests/test_edges.py
   * - N4
     - The whole-loop transistor response decays faster than the model.
     - hides a bandwidth miss
     - Belongs to the lag in the model; the loop bench prints both decays
       a cycle and their ratio (doc/model.md).
     - pending, find_line_bias_lag
   * - N5
     - A band step with tied plates stops phi0 as well as phi9.
     - degrades margin
     - With the switch on vdd a band step moves a plate only between its
       tap's level and vdd. In the band-step runs phi0 lost no fall at any
       corner, against ten at ss in the step from band 0 to band 7 with
       floating plates (doc/model.md, section 7).
     - band-step bench, run outside the sign-off (pending, band_step_rows)
   * - N6
     - A settle check over two cycles passes a slow drift.
     - hides a miss
     - Three cycles, each period as well as period_dj_pp, and the plates'
       slow state removed in the circuit (N2), so every nominal run settles
       within 1.1 ps and every mismatch sample within 2 ps over its last
       three of 16 cycles.
     - rows period_dj and period_dj_mismatch (miss)
   * - N7
     - N4's extra gain cannot go into the model alone.
     - misses a row
     - Belongs to the lag in the model.
     - pending, find_line_bias_lag
   * - N8
     - The loop at 40 MHz is never compared with the transistors.
     - hides a miss
     - The loop deck runs at 40 MHz in band 4 from a step, and the bench
       prints both decays (doc/model.md).
     - pending, find_loop_gain_40mhz_ff
   * - N9
     - The 100-minute bound holds only if every part is budgeted in the
       slow machine's seconds.
     - degrades margin
     - Pair ratios of every changed bench and the CPU of the run that CI
       made (doc/cpu_time.md, sections 12 and 13). The edges run costs 1.4
       to 1.5 times its former CPU after three attempts to shorten it.
     - .ci/run prints each run's CPU (open, find_edges_cpu)
   * - N10
     - A band's delay may depend on the bands before it.
     - misses a row
     - After a 12-cycle hold no band's delay depends on the band before it
       by more than 0.11% at any corner, with floating or defined plates
       (doc/model.md, section 7). Whole acquisitions from reset at tt keep
       band 1 after bands 4 and 2, which reads 1.10 Tref at vmid, under
       9/8 Tref, so the search's choice follows its rule (doc/model.md,
       section 6).
     - acquire and band-step benches, run outside the sign-off (pending,
       band_step_rows, find_search_band_tt)
   * - N11
     - The fit's line grid reads first edges from a DC state, while the
       loop runs in a periodic steady state.
     - hides a miss
     - Belongs to the lag in the model; the grid's delays at vmid and the
       line's settled delays are tabled in doc/model.md.
     - pending, find_model_grid_steady_state
   * - N12
     - At ss, 1.71 V, 125 C and low passives ib_dcc is 15.4 uA and the
       corrector passes one edge in six.
     - blocks lock
     - Pump source switches at W = 1, M8 at W = 64.
     - rows corrector_crossing_duty and corrector_crossing_edges, outside
       CI (benches/crossings.toml)
