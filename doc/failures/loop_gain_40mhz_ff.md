# Loop gain over its 40 MHz budget in the slow end of the fast corner

## 1. Symptom

The plan budgets the loop gain g below 0.8 at 40 MHz. With the 11-unit pump, the pole bench gives Icp Kdl / Cf = 0.849 for band 3 and 0.822 for band 4 at ff and 40 MHz (Kdl from the delay 10 mV either side of the lock point, Icp / Cf from the vctl step of a 300 ps pulse). The same runs give 0.777 and 0.732 from the delay change that one pulse leaves after the line has settled. With the line's lag (share 0.44 at once, the rest one cycle later), band 3 undershoots by 29% of a phase step and band 4 by 20%. Every band that locks at 80 MHz lies inside 0.13 to 0.40 at every corner (0.157 to 0.298).

## 2. Cause

These bands lock near the slow end of their window (vctl = 0.50 and 0.58 V, vref_lo = 0.47 V), where the line's delay is steepest (Kdl = 39 and 37 ns/V). The pump is not scaled with the band, so g rises with Kdl. The delay slope read from two fresh starts is 8 to 13% steeper at ff and 40 MHz than the slope that the running line shows after a pump pulse, and 2 to 5% at 80 MHz.

## 3. Fix

Not made. One unit fewer in the pump's switched part (3 + 7 units, about 100 uA) scales every g by 10/11: the 80 MHz bands then lie at 0.143 to 0.271 from Kdl and Icp / Cf (0.139 at ss band 0 from the pulse), the largest 40 MHz gain falls to 0.772 (0.706 from the pulse), and the closed loop with the lag stays inside 2.5 to 5.7 MHz at 80 MHz. The override keeps its three units, so the override step is unchanged. A larger loop capacitor would do the same for the loop gain but would also cut the override step, whose smallest value (0.0161 Tref at ss) has under 10% of margin. Band 3 would still undershoot by 22% at ff and 40 MHz, so the 40 MHz budget should be restated with the lag.
