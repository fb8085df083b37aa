# The tuning bench lost the first pulse in slow bands

## 1. Symptom

The first tuning runs printed a delay in bands 4 to 7 at 0.4 V that was larger than the neighbouring bands' by about Tref / 9.

## 2. Cause

The bench measured the first falling edge after a settled start with a 50% input. The first low pulse starts from a fully settled high level, so its falling edge is slower than the rising edge that follows, and the pulse shrinks stage by stage until it vanishes before phi9. The measured edge then belonged to the next period.

## 3. Fix

The input's low phase is now 80% of the reference period, so the measured edge reaches phi9 at every point. Periodic operation at 50% duty is a separate limit of the line (see vcdl_slow_settings.md).
