# Fixed-width override first stepped 0.030 to 0.036 Tref a cycle

## 1. Symptom

With a 4.6 ns override pulse of three pump units (26 mV a cycle into the loop capacitor), the override step bench gave 0.030 to 0.036 Tref a cycle at tt over 40 and 80 MHz and the fastest and slowest locking bands. With the pulse cut to 3.7 ns (21 mV), ss gave 0.021 Tref and ff 0.042 Tref, against the plan's 0.015 to 0.035.

## 2. Cause

The charge had been set from the whole-cycle override of the first loop run, which moved the delay about 0.023 Tref for 25 mV. On the line itself the relative delay slope at 1.25 Tref is 0.93 to 1.07 per volt at tt, so 26 mV moves the delay about 0.033 Tref. The pulse cell holds the charge a cycle within a few percent over the corners, but the line's slope at the release point is about 1.4 times steeper at ff than at ss, which no pump setting can take out.

## 3. Fix

The timer capacitor of the pulse cell was cut to 4.6 x 4.6 um, a 2.8 ns pulse and about 16 mV a cycle at tt. The bench now gives 0.019 to 0.022 Tref at tt and 0.016 to 0.023 Tref at ss.
