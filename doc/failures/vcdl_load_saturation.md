# Triode loads left the triode region at low tail current

## 1. Symptom

With triode PMOS loads alone, sized for the largest tail current, a 5 mV offset on one tail gate moved that stage's delay by 9% at vctl = 0.75 V, and fixed-seed runs gave over 1% stage-delay sigma. The delay also followed the tail current only as I^-0.5, so the reach below vmid was short.

## 2. Cause

The replica sets R = Vsw / I. At low current vbp rose until Vov was close to the swing, so at the low level the load was nearly saturated. Its small-signal resistance was then three times its large-signal value, and the low level became a balance of two current sources.

## 3. Fix

A high_po resistor of about 1.5 times the load resistance at 0.4 V was placed across each load, and the PMOS was given a smaller W/L (2.8/3, four units) so that vbp sits lower. The tail sensitivity fell from 52 to 18 ps/mV and the load sensitivity from 18 to 11 ps/mV.
