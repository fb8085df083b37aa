# Pump offset followed the edge rate of phi0

## 1. Symptom

With its vctrlp switches driven by ck itself and its vctrln switches by ckb from one inverter, dcc_pump balanced at 49.83% duty for 100 ps input edges and 49.69% for 200 ps edges (80 MHz, tt, controls equal).

## 2. Cause

The two switch pairs sensed ck at different levels: the vctrlp pair at the thresholds of its own switches, the vctrln pair at the threshold of the inverter. Each threshold away from vdd/2 moves the sensed duty in proportion to the edge time, and the two pairs were not moved alike.

## 3. Fix

A second inverter makes ckd from ckb, and the vctrlp pair now switches on ckd. Both pairs see ck through the one threshold of the first inverter, sized near vdd/2, and then through sharp edges. The offset is now within 0.03% for 30 to 200 ps edges at tt and within 0.15% at ss and ff.
