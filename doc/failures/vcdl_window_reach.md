# Band reach inside the monitor's window is short of the drift budget

## 1. Symptom

The tuning bench, with the window levels taken from the bias block's ladder (vref_lo, vmid and vref_hi at 0.250, 0.472 and 0.693 of vdd), gives the least reach from vmid over the bands shown below. The fast limit is 1.125 (1 + 1.125 d) with d = 0.214, and the slow limit is 1.41.

| Corner | Fast reach (band) | Slow reach (band) |
|---|---|---|
| tt | 1.308 (0) | 1.482 (0) |
| ss | 1.268 (0) | 1.368 (0) |
| ff | 1.345 (0) | 1.613 (0) |

The fast reach misses at every corner, by 6.3% at tt, 9.1% at ss and 3.6% at ff. The slow reach misses at ss in band 0 (1.368) and band 1 (1.398). At ss the slow reach of band 0 is only 1.404 even at the pump's floor of 0.4 V.

## 2. Cause

The drift d at vmid (0.849 V held) over -40 to 125 C and 1.71 to 1.89 V at tt is far larger than the few percent the band ratio budget assumed. It runs from 3.9% in band 0 to 21.4% in band 7, and the slow bands are slower when cold. The replica's floor current comes from ib, which is PTAT, and in the slow bands the delay follows the tail current because the band capacitors dominate the load. Band 0 is dominated by device capacitance, which slows when hot. Two runs at 1.8 V with a temperature-independent 10 uA in place of ib showed the opposite spread: band 0 drifted 15.3% and band 7 3.1% from -40 to 125 C, against 3.1% and 18.4% with the PTAT current.

At ss the line flattens below about 0.45 V, where the replica's follower is off and only the floor current remains, so the slow end of the window adds little delay.

## 3. Fix

Not fixed, because no move of the ladder alone meets both limits. Raising vref_hi far enough for band 0 at tt (to about 0.755 of vdd) puts rail_hi at the pump's 1.3 V limit at 1.71 V, and at ss band 0 already misses the slow reach at the pump's floor. The line needs one of the following changes:

- feed the replica's floor from a current with about half of the PTAT slope, which by interpolation of the runs above brings the temperature drift of bands 0 and 7 to about 9% each, and d to about 0.11 (limit about 1.26)
- extend the line's range inside the window, for example with a smaller floor current or a steeper control current (the 44 kohm source resistor of the replica), provided the slowest settings still pass the clock
