# Tracking bench needs 30 cycles, not 15

## 1. Symptom

The plan gives the tracking bench at most 15 reference cycles a run. Run for 15 cycles at tt under the ten fixed-seed mismatch samples, with the start of tracking_bench_start_state.md, sample 4 read 62.2 ps (mean of the last five comparisons), over the 60 ps limit of static_phase_error_mismatch, against 45.6 ps after 30 cycles (design runs of the tracking bench, schematic). Over 30 cycles the ten samples read 18.6, 53.6, 15.8, 45.6, 53.7, 15.1, 14.3, 2.4, 8.7 and 22.4 ps.

## 2. Cause

The run starts from the nominal lock point (vctl and the corrector's controls read off a nominal run at tt), and mismatch moves each sample's own lock point by up to about 40 mV of vctl. Each cycle the loop leaves 1 - g of that distance, where the model bench at tt gives g = 0.15 to 0.27 in band 0 at 80 MHz over the window (sign-off run of a clean clone, model), so 0.73 to 0.85 of it is left each cycle, and after 10 to 15 cycles up to about 27 ps of the start's distance is still in the comparisons that the figure averages (the 27 ps is the estimate written in the tracking deck). The start cannot be set per sample without using the sample's own result, which the bench must measure and not assume; a settled start of the whole circuit helps the nominal run only, as the distance is set by the mismatch.

## 3. Fix

The bench runs 30 cycles, where every sample has settled within 2 ps of its drift test, and the figure stays a measured settled error, not an extrapolation of a decaying one. A run takes about 500 to 570 s of CPU in CI against the plan's shorter run. The loop's gain is set by the bandwidth rows, so a faster settling is not a free change. The 15-cycle run stays listed in signoff/pending.
