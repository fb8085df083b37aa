# The loop's second pole was the start of the loop bench

## 1. Symptom

The first comparison of the sampled model with the transistor loop gave agreement_pct = 91% at tt. The loop bench started from vctl = 0.675 V, and its phase error went from -578 ps in the first comparison to +370 ps in the fifth and then fell by about 0.75 a cycle, with a small undershoot of 13 ps. The model, stepped from -578 ps, fell monotonically to zero. The review's finding of an undershoot of about 100 ps and a slow creep back came from the same bench start.

## 2. Cause

The deck released reset at 0.5 ns and the reference fell a quarter period in. phi0 stays still until the first reference fall has crossed the corrector, the driver and the first stages, so the corrector's pump integrated one long high phase and moved its controls by about 50 mV, and the first edge through the line left every stage from its settled levels. For the next four to ten cycles the corrector moved phi0's falling edge by up to 125 ps a cycle, and the line's delay with it (the tracking bench's start note gives the cycle-by-cycle account). The line, the replica bias and the pump showed no second pole of their own at that size.

## 3. Fix

The loop bench now starts as the tracking bench does. The reference falls at once, reset is released just after the first phi0 rise, the corrector's controls start at their settled values at the corner, and the first comparison is of the second edge. In the design run at tt (30 cycles, schematic), the error falls from 1153 ps by 0.64 to 0.72 a cycle to an undershoot of 6.6 ps (0.6% of the step), and agreement_pct is 11.75% from the first comparison and 8.65% from the second, which the bench now uses at every corner. The model has no second pole. Its loop gain is about 20% lower than the transistors' over the first cycles, because the model's delay curve comes from single edges out of a settled line while the running line's taps never settle within half a period.
