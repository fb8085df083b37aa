# Tracking bench needs 30 cycles, not 15

## 1. Symptom

The plan gives the tracking bench at most 15 reference cycles a run. Run for 15 cycles at tt under the ten fixed-seed mismatch samples, with the start of tracking_bench_start_state.md, sample 4 read 62.2 ps (mean of the last five comparisons), over the 60 ps limit of static_phase_error_mismatch, against 45.6 ps after 30 cycles (design runs of the tracking bench, schematic). Over 30 cycles the ten samples read 18.6, 53.6, 15.8, 45.6, 53.7, 15.1, 14.3, 2.4, 8.7 and 22.4 ps.

## 2. Cause

The run starts from the nominal lock point (vctl and the corrector's controls read off a nominal run at tt), and mismatch moves each sample's own lock point by up to about 40 mV of vctl. Each cycle the loop leaves 1 - g of that distance, where the model bench at tt gives g = 0.15 to 0.27 in band 0 at 80 MHz over the window (sign-off run of a clean clone, model), so 0.73 to 0.85 of it is left each cycle, and after 10 to 15 cycles up to about 27 ps of the start's distance is still in the comparisons that the figure averages (the 27 ps is the estimate written in the tracking deck). The start cannot be set per sample without using the sample's own result, which the bench must measure and not assume; a settled start of the whole circuit helps the nominal run only, as the distance is set by the mismatch. Section 4 gives what a start found inside each run would need.

## 3. Fix

The bench runs 30 cycles, where every sample has settled within 2 ps of its drift test, and the figure stays a measured settled error, not an extrapolation of a decaying one. A run takes about 500 to 570 s of CPU in CI against the plan's shorter run. The loop's gain is set by the bandwidth rows, so a faster settling is not a free change. The 15-cycle run stays listed in signoff/pending.

## 4. Start from each sample's own lock point

A start found inside each run, from the sample's own circuit, was examined as a way to halve the run: a short first transient, an estimate of the sample's lock point from it, and the measured transient started there. It was examined at tt on sample 4 (seed 4, as signoff numbers the samples from 1) and on the nominal run, with the deck of revision a2759fa and with copies of its run deck for seed 4 with changed parameters (design runs, schematic, outside the repository). It was not taken, for the reasons below.

The following table gives the runs that were made. CPU times are of ngspice alone, with other runs on the machine (load average about 7 on 8 cores).

| Run | Deck | Start | Cycles | Figure (ps) | Drift (ps) | CPU (s) |
|-----|------|-------|--------|-------------|------------|---------|
| nominal | as committed | as committed | 30 | 3.33 | 0.08 | 603.2 |
| s4 | as committed | as committed | 30 | 45.63 | 0.72 | 617.5 |
| s4_own_lock | copy | vctl0 21.0 mV and vp0, vn0 18.6 mV lower | 15 | 48.40 | 19.10 | 290.1 |
| s4_reset | copy | as committed, then reset and run again | 3 + 3 + 3 | none | | 169.9 |
| s4_kick | copy | as committed, 50 fF kick at 3.9 cycles | 7 | none | | 148.2 |

1. The deck cannot run a second transient from a reset start. After `reset`, Icarus refuses to start again ("This VVP simulation has already run and can not be reused"), the co-simulator reports 0 of its 32 inputs and 0 of its 20 outputs, and the second transient runs without the control logic (run s4_reset). `alterparam` itself works (the third transient started from the altered vctl0), and so does the first transient. A start found inside the run can therefore only act on the running transient, for example through `stop`, `alter` and `resume`.
2. A reset start needs 15 cycles on its own. The nominal run starts at the nominal lock point, and its comparisons put the figure 2.22 ps from the 30-cycle value after 14 cycles and 1.46 ps after 15 (run nominal, cut at those lengths). The drift test needs ten comparisons after the three of the start transient, so no measured run from a reset start can be shorter than 15 cycles, half of today's run, before any search is added.
3. A start at the sample's own lock values does not settle in 15 cycles. Sample 4 started with vctl0 lowered by the 21.0 mV between its 30-cycle lock point and the nominal one, and the corrector's preset by the 18.6 mV between their common modes, read 48.40 ps after 15 cycles against 45.63 ps, with a drift of 19.10 ps (run s4_own_lock). The start transient then carries vctl 3.7 mV past the lock point, from where it decays by about 0.8 a cycle. Only 0.87 of a change of vctl0 reaches the first comparison, and the corrector's common mode moves the early cycles as well, so the start needs two values whose effects interact.
4. The first comparisons do not give the lock point closely enough. A fit of the pump's steps against the errors of the first three to six comparisons gives the settled error within 1 to 9 ps, but the lock value of vctl taken from it with a line gain of 10 ps/mV misses by 1.1 to 3.6 mV in runs nominal and s4 (11 to 36 ps of error), and a line gain fitted from the same comparisons does worse at sample 4. A geometric extrapolation of vctl over comparisons 5 to 9 of run s4 gives 753.4 mV against 755.8 mV, and of the corrector's common mode over the first four comparisons 848.9 mV against 852.8 mV. The steps do not follow one ratio, because vctl and the corrector's common mode settle together (866.6 mV at the first comparison of run s4, 852.8 mV settled).

A charge kicked onto the loop capacitor in the running transient does work with the logic in Icarus. In run s4_kick the transient was stopped at 3.9 cycles, a bench source behind 10 kOhm and 50 fF on vctl was stepped by -1 V, and the run resumed, which moved vctl by 9.6 mV and left the comparisons running. This keeps a single start transient, but the windows of the drift test still need about 11 cycles after a kick made after the third comparison, so the run stays near 15 cycles, and the kick must place vctl and the corrector within about 0.5 mV of a lock point that the first comparisons give only to 1 to 4 mV. It was not pursued. The bench keeps its 30 cycles.

## 5. Shorter run from the committed start

The committed start was also run for 24 cycles over the ten samples at tt (`signoff sim` with `--samples 10`, design run s10_24, schematic). The following table compares each figure with the 30-cycle figure of section 1.

| Sample | 30 cycles (ps) | 24 cycles (ps) | Change (ps) | Drift at 24 cycles (ps) |
|--------|----------------|----------------|-------------|-------------------------|
| 1      | 18.6           | 17.57          | -1.03       | 0.61                    |
| 2      | 53.6           | 53.33          | -0.27       | 1.64                    |
| 3      | 15.8           | 14.99          | -0.81       | 1.74                    |
| 4      | 45.6           | 46.40          | +0.77       | 1.81                    |
| 5      | 53.7           | 52.73          | -0.97       | 5.66                    |
| 6      | 15.1           | 15.41          | +0.31       | 3.69                    |
| 7      | 14.3           | 12.11          | -2.19       | 0.14                    |
| 8      | 2.4            | 2.31           | -0.09       | 0.22                    |
| 9      | 8.7            | 8.56           | -0.14       | 0.59                    |
| 10     | 22.4           | 23.13          | +0.73       | 3.09                    |

Sample 7 moves by 2.19 ps, over the 2 ps that a cut may move the figure, so the shorter run was not taken. A 24-cycle run took 492 to 553 s of CPU, two at a time with other runs on the machine. Sample 4 read 46.40 ps, as the first 22 comparisons of its 30-cycle run give, so a shorter run is the start of the longer one.

Sample 7 run for 30 cycles (design run s7, schematic) read 14.29 ps with a drift of 1.90 ps. Its error moves by about 0.5 ps a cycle from cycle 20 to 28 (-12.0 to -15.3 ps) while vctl and the corrector's controls stay within 0.2 mV, and at 24 cycles the drift test reads only 0.14 ps because the error turns back inside its two windows. A slower state than the loop's therefore still moves this sample's figure after 30 cycles. Which node carries it was not looked into.
