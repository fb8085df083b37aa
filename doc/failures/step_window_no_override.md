# Step window: the detector revives the line before the dead-line check acts

## 1. Symptom

Row step_window missed in three attempts at tt (transistors, schematic netlists, band 5 with vctl at 0.845 V, the 40 MHz lock point from the tuning bench). The row asks for force_up within 10 cycles of the reference reaching 80 MHz, held to the end, and a fall of the line delay of at least 0.015 Tref a cycle while it runs. In every attempt force_up and force_dn stayed low, the line delay fell with the right sign, and vctl ran on to rail_hi because band 5 cannot reach one 80 MHz period.

The attempts are listed in the following table. The delay is estimated from the deepest tap that passed every edge, scaled by 9 / tap, in 80 MHz periods.

| Attempt | Change | Tap | Delay after the step (80 MHz periods) | force_up | CPU (s) |
|---|---|---|---|---|---|
| 1 | Reference at 80 MHz from the start, 16 cycles | phi3 | 1.91 to 1.09 in 14 cycles | never | 133 |
| 2 | Three cycles at 40 MHz, then 12 at 80 MHz | phi5 | 1.67 to 1.11 in 10 cycles | never | 213 |
| 3 | Eight cycles at 40 MHz, so the loop has settled at 1.015 Tref of 40 MHz when it steps | phi3 | 2.27 to 1.15 in 10 cycles | never | 270 |

Attempts 1 to 3 ran with the detector's first guard (8.5 ns from its own timer). Attempt 3 was repeated after the guard moved to one pump unit, with the same result (2.28 to 1.15 periods in 10 cycles, force_up never asserted, 256 s).

In attempt 3, phi9 fell 0.6, 3.8 and 6.6 cycles after the step and then every cycle. The dead-line flop held its state across both gaps, as it should, but each gap left at most three unchanged tail comparisons, one short of the four that the logic needs before it reads the line as dead.

## 2. Cause

After the step phi0 falls before phi9 in every cycle, so the detector asserts up, and where phi9's fall is missing the pulse guard ends up after 8.5 ns. A guarded pulse at the full pump current still lifts vctl by 0.1 to 0.15 V a cycle (0.75 V to 1.22 V over the first five cycles of attempt 3). The stages speed up enough to pass 80 MHz again within two or three cycles, before the logic's dead-line check and its three-decode filter can act. The wrong-way override of the earlier logic did not occur in any attempt.

## 3. Fix

None. The row is kept as written and stays a listed miss. The detector alone recovers the line in this case, so the override path after a reference step is not exercised on transistors by this window.
