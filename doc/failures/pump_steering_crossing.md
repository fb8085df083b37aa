# Detector drive gave the pump a 30 to 55 ps offset

## 1. Symptom

With the detector driving the pump, the net charge at zero phase offset was +5 fC a cycle at vctl = 0.85 V and +7 fC at 0.4 V (typical corner), an offset of -32 to -55 ps. The pump alone, driven by ideal complementary pulses with 40 ps edges, gave less than 1 fC.

## 2. Cause

Each steering pair was driven by an inverter on one gate and a pass gate on the other, from one node. The two paths had different delays, so the pmos pair crossed at 0.95 V when turning on and at 0.4 V when turning off. At the high crossing both pmos switches were nearly off and the switch node rose by 0.1 V, then discharged into vctl, while at turn-off it barely moved. The charge taken at turn-on was not returned at turn-off.

## 3. Fix

The detector now splits each output early (inverter and pass gate into small loads) and drives the two gates of a pair with two equal final inverters. The pair then crosses at the same level on both edges. The final inverters are skewed so that the pmos pair crosses low (0.45 V) and the nmos pair high (1.4 V), so both switches of a pair conduct during the transfer. The zero-charge offset at vctl = 0.85 V is now within 6 ps at all three corners.
