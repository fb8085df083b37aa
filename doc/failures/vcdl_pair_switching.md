# A long-channel input pair weakened delay control

## 1. Symptom

With an input pair of W/L 4/2 per unit, doubling the tail current shortened the stage delay by only 1.43 times, and the reach below vmid was 1.2 instead of 1.45.

## 2. Cause

At the low W/L the pair needs most of the input swing to steer its current, so a large share of the delay comes from the input ramp, and that share grows with current as the overdrive rises.

## 3. Fix

The pair unit became W/L 6/1 with the same area, and the control current was reshaped (a wide low-Vt follower and 5 uA x 44 kohm) so that the current ratio between 0.4 V and vmid is about two.
