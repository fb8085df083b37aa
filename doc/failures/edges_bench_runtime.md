# Edges bench took 20 minutes a run

## 1. Symptom

The first edges bench took 20 CPU minutes for one corner at 80 MHz, against a budget of about one.

## 2. Cause

Three things added up. The measurement run used 200 steps an output cycle from time zero through four and a half reference cycles, which was 9800 points. A static second combiner, loading phi0 with its other inputs tied low, cost a quarter of every step, because its floating stack nodes slowed convergence. The real samplers and detector added 290 transistors whose switching did not bear on the figures. A later try that forced the fine steps with a breakpoint grid only in the measured cycles made things worse, since ngspice cuts the step after every breakpoint and took 11000 points for 1.4 cycles.

## 3. Fix

The search runs use 50 steps an output cycle and stop after the second phi9 edge, the measurement run stops 3.2 cycles in, and the tap loads are gate copies (dummy_smp and dummy_clk) except the real clock buffer on phi0. A run now takes about 4 CPU minutes at 80 MHz, still over the budget, because every point costs about 23 ms for the 600 transistors and 60 kit resistors that must stay.
