# The tuning bench took half a minute a point

## 1. Symptom

The first tuning run at tt was stopped after 20 minutes with 38 of 40 points done.

## 2. Cause

The transient step was capped at 20 ps, so a 40 ns point took about 6000 iterations of a line of about 300 devices.

## 3. Fix

The step is capped at 200 ps (125 steps a period at 40 MHz), and each run stops just past phi9's edge, or 0.7 of a period later where the swing is read. The stage delay moves by under 1 ps, and a corner takes 75 to 120 s.
