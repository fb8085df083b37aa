# Line grid: fewer control levels a band change the loop gain

## 1. Symptom

Leaving two of the nine control levels out of each band of the model_line grid would save about a fifth of its runs. The line was fitted again without them from the nine-level grid of a design run of the model bench at tt with the committed fit (schematic, run /tmp/tenon_runs/fit/old_model_tt), and the model's bandwidths at 80 MHz were computed from both fits. No deck was run for this, so the CPU saving was not measured.

The following table gives the two pairs of levels that were tried.

| Levels left out | Interpolation error at the levels left out | Bandwidth, 9 levels (MHz) | Bandwidth, 7 levels (MHz) |
|-----------------|--------------------------------------------|---------------------------|---------------------------|
| 0.4 V and 1.3 V | -2.6 to -3.5% at 0.4 V, +0.4 to +0.5% at 1.3 V | 2.09 to 4.57 | 1.73 to 3.87 |
| the two midpoints of the window | +0.55 to +0.84% and +0.14 to +0.17% | 2.09 to 4.57 | 2.16 to 4.35 |

## 2. Cause

The loop gain is the slope of ln D at the lock point and at the window's ends. The monotone cubic takes that slope from the neighbouring levels, so the levels just outside the window (0.4 V and 1.3 V) set the gain at vref_lo and vref_hi, and the midpoints set it inside the window. Without 0.4 V the gain at vref_lo falls from 0.270 to 0.150 in band 0. Without the midpoints the largest bandwidth moves by 5%.

## 3. Fix

Not taken. The grid keeps nine levels a band, and the fit's CPU comes down through the run lengths and the solver instead (doc/model.md, section 5).
