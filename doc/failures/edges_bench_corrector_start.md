# Edges bench: the corrector needs ten cycles after any start

## 1. Symptom

The edges bench without a lock search was first written as two runs in one deck: a coarse run of eight cycles to settle the corrector, then a fine run of four cycles started from the controls that the first run ended with. The fine run measured phi0 at 48.9% and a period error of 176 ps at tt and 80 MHz, although the first run had settled.

## 2. Cause

The corrector integrates the high and low time of phi0. At the start of any run phi0 stays still until the first edge has crossed the corrector, the driver, Sc, S0 and LS0, which takes 8.8 ns at tt, longer than half a period at 80 MHz. The controls ramp for that whole time, and the edges that cross the corrector meanwhile see controls that no steady cycle has. Started exactly from its settled controls, the corrector still left phi0 at 46.4% in the first cycle and needed nine cycles to come within 0.02% of its settled duty. Holding the first low phase of the reference longer, so that phi0's first high and low phases match, reduces the kick but does not remove it, because the edges that cross the corrector before phi0 first moves see controls that ramp the wrong way. Presetting the controls off their settled values by the kick moved the error into the following cycles instead. Since the period error moves by up to 300 ps per percent of phi0's duty (vcdl_duty_drift.md), the corrector must settle within the run that is measured.

## 3. Fix

One run of ten cycles from the corrector's settled controls at the corner and frequency, with the reference's first low phase held longer and the line's vctl preset near lock, and the last whole cycle measured. The post script fails a run in which phi0's duty still moves by more than 0.03% in its last cycle. A step of 1/200 output period costs no more a cycle than 1/50, whose larger steps need more Newton iterations, so the whole run uses the fine step. A run takes about 180 s of CPU at 80 MHz and 250 s at 40 MHz on the shared machine, over the plan's 2 minutes.
