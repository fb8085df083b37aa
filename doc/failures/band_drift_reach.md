# Fast reach inside the window short of the band drift budget

## 1. Symptom

The drift bench holds each band code and reads the line's delay at vref_lo, vmid and vref_hi of the bias block's ladder, and at the corner's own vmid, at -40 and 125 C, 1.71 and 1.89 V and the corner's own condition. Against 1.125 (1 + 1.125 d), with d each band's own drift, the least margin of the fast reach was short of 1 at every process, as the following table shows (schematic netlists, line with the conditioning stage).

| Process | Least margin (band) | Largest d (band) | Least fast reach (band) | Least slow reach (band) |
|---|---|---|---|---|
| tt | 0.915 (7) | 0.215 (7) | 1.255 (0) | 1.370 (0) |
| ss | 0.876 (7) | 0.291 (7) | 1.268 (0) | 1.368 (0) |
| ff | 0.933 (7) | 0.154 (7) | 1.223 (0) | 1.375 (0) |

The budget is missed in bands 3 to 7 at tt, 2 to 7 at ss and 4 to 7 at ff. In every band the least fast and slow reach fall at 125 C and 1.71 V. The slow reach there is under 1.41 in bands 0 to 2 at tt and ff and in bands 0 and 1 at ss, although the locked tt and ff corners meet the reach_slow_window row.

## 2. Cause

The drift has the cause given in "Band reach inside the monitor's window is short of the drift budget". The replica's currents rise with temperature, and the slow bands' delay follows the tail current, so those bands are slower when cold and d grows with the band code. At ss it reaches 0.291, above the 0.214 measured at tt that sets the limit of reach_fast_window. Why both reaches are least when hot at the low supply was not looked into.

## 3. Fix

None in the design yet. The change recorded in the note above was judged with d from tt only, and must be judged again with this bench at ss, where d is largest.
