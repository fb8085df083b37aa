# Device bypass changed the loop's response

## 1. Symptom

With `.options bypass=1` the 12-cycle loop run used about 30% less CPU, but its first phase error was 1437 ps against 1192 ps, and the errors stayed 100 to 340 ps away from the baseline deck's for the whole run.

## 2. Cause

Bypass skips the evaluation of a transistor whose terminal voltages changed by less than reltol since its last evaluation, and reuses its old currents and charges. A reference run with reltol = 1e-4 showed that the early comparisons are themselves sensitive to the simulator's tolerances (its first error is 1452 ps), but the bypass run also moves away from that reference by 85 to 122 ps in comparisons 7 to 9, where the baseline is within 20 ps of it.

## 3. Fix

Bypass stays off. The loop deck takes its gain from chgtol and vntol instead.
