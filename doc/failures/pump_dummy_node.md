# Dummy-node error sets the pump offset at the ends of the vctl range

## 1. Symptom

With the detector and pump balanced at vctl = 0.85 V, the zero-charge offset still moved to -14 to -22 ps at vctl = 0.4 V and to -12 to +25 ps at 1.3 V over the three corners, and the gain measured at +-0.2 ns fell 13 to 16% at 0.4 V. With the dummy node x forced ideally to vctl, the offset at 0.4 V and 1.3 V stayed within 4 ps and the gain was 150 uA.

## 2. Cause

The follower that holds x at vctl has a loop gain of about 30, set by its transconductance against the output conductance of the source and sink that are steered into x. x sits 10 to 15 mV above vctl at 0.4 V and below it at 1.3 V, and each switching then shares about 90 fF times that error with vctl. During a single-sided pulse x also moves by the full pump charge over its own capacitance, and the follower takes several nanoseconds to restore it.

## 3. Fix

The follower tails were doubled to 20 uA, the cascodes shortened (nfet L = 0.25, pfet L = 0.2) to cut the switch-node capacitance, and x given 1 pF of MIM. At the typical corner and vctl = 0.4 V the 1 pF raised the gain from 114 to 129 uA. The remaining offset and gain loss at the range ends are open items of the pump, and the loop model takes them from the pump bench.
