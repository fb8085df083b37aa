.. ---------------------------------------------------------------------------
.. design_review.rst      review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=============================
tenon-clock: design review
=============================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through it,
and then fixed. A second reading of the fixed plan added cases C1 to C5. The
table below gives each case, its severity, the fix, and the test or run that
covers it. A test marked *pending* does not exist yet and stands in
``signoff/pending``.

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
     - tuning bench (exists); vctl_monitor in the loop (exists); band search
       and sweep cases (pending)
   * - R2
     - An override at full pump current jumps the release window, and a
       detector reset released just after phi0 falls pairs the wrong edges.
     - blocks lock
     - Bounded override current (``ovr`` selects about 1/15 of Icp in the
       pump); ``pd_rst`` is released on a rising edge of phi0.
     - pump bench override step (exists); RTL bench override cases (exists);
       transistor loop runs from 0.72 and about 1.8 Tref (exist); transistor
       loop from two periods (pending)
   * - R3
     - PMOS loads gated directly by vctl are off over most of the pump range.
     - blocks lock
     - vctl drives the line through ``vcdl_replica``; every band toggles from
       0 V to vdd.
     - tuning bench at 0 V and vdd, every band (exists)
   * - R4
     - Unequal tap loads move phi0 against phi9 and shorten one output period.
     - misses period_dj
     - S0 of the stage design, dummy S10, equal real or dummy loads on every
       level shifter, samplers clocked through ``clk_buf``.
     - edges bench, nine periods at 40 and 80 MHz (exists)
   * - R5
     - Duty error added after the corrector is outside its loop and is nine
       times larger at the output.
     - misses output_duty
     - The corrector senses duty at phi0, after S0 and LS0.
     - corrector bench with S0 and LS0 (exists); loop output duty (exists)
   * - R6
     - The bandwidth approximation and band-scaled current miss the bandwidth
       rows.
     - misses bandwidth rows
     - g = 0.13 to 0.40 from the sampled loop, Cf = 5 pF, Icp about 150 uA,
       no band scaling, PTAT pump current.
     - model bandwidth figures (pending)
   * - R7
     - Jitter and phase-error budgets held only at 80 MHz.
     - misses period_dj_mismatch
     - Stage matching sized for 2.78 ns, rows at 40 and 80 MHz.
     - edges bench at 40 and 80 MHz (exists); mismatch samples (exists)
   * - R8
     - CI time over the 30-minute aim.
     - degrades margin
     - Short benches, a loop run measured for CPU time.
     - ``.ci/run`` prints the loop run's CPU time and the wall time (exists)
   * - R9
     - Loss-of-reference detection aliases, and the corrector can deadlock at
       power-up.
     - blocks lock
     - Detection on a divided ref_in in its own domain; corrector controls
       preset to mid-range.
     - corrector bench from each control rail (exists); loss-of-reference
       logic (pending)
   * - R10
     - Four missing pulses held high force a needless recalibration.
     - degrades margin
     - A flag acts after three identical decodes; lock clears the failure
       count.
     - RTL bench filter case (exists); model missing-pulse case (pending)
   * - C1
     - The pump cannot tell an override from normal pumping, so an override
       runs at the full 150 uA and jumps the 9/7 to 1.5 Tref window.
     - blocks lock
     - The pump has an ``ovr`` input, driven by the logic during every
       override, that replaces Icp by the bounded override current.
     - pump bench override step (exists)
   * - C2
     - The signs of vctl, up, force_up and the rail flags were undefined, so
       the override could ship inverted with every model row passing.
     - blocks lock
     - Signs fixed in the datasheet: a higher vctl shortens the delay, up and
       force_up raise vctl, rail_hi means the line is at its fast end.
     - RTL bench with the same signs (exists); transistor loop runs from 0.72
       and about 1.8 Tref at tt, rows override_from_under and
       override_from_over (exist; the run from 1.8 Tref misses and is listed)
   * - C3
     - A band kept at start-up with its vmid delay near 1.10 Tref has 1 to 2%
       of fast reach left, so temperature drift forces a band change in
       service.
     - degrades margin
     - The fast reach inside the monitor window must exceed 1.125 times the
       line's delay drift over temperature and supply.
     - tuning case holding one band across the drift (pending)
   * - C4
     - ref_in divided by 16 is a 5 MHz square wave that a 10 MHz pclk 20 ppm
       away can read as stuck for 2.5 us, so a good lock is dropped.
     - degrades margin
     - Divide ref_in by 32 so every level spans two pclk periods, with a
       time-out of at least 1 us for every allowed pclk.
     - loss-of-reference logic and its bench (pending)
   * - C5
     - Escape from a two-period lock steps one band per 64-cycle time-out
       and takes over 300 cycles.
     - misses lock_two_period
     - After the first override time-out, preset vctl and rerun the band
       search; set cal_fail if the searched band also times out.
     - model lock figures with band stepping (pending)
