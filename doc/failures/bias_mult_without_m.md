# Beta multiplier prototype ran with a device ratio of one

## 1. Symptom

A hand-written SPICE prototype of the bias core settled at 0.14 uA instead of about 5 uA. A DC sweep of the open loop showed a current ratio of 1.05 between the resistor-side NMOS and the diode NMOS at low current, where 4 was intended.

## 2. Cause

The four-unit NMOS was written with `mult=4` alone. The kit's MOS subcircuits ignore `mult`, so the device was a single unit. xschem writes both `mult=@mult` and `m=@mult`, so schematic netlists are not affected.

## 3. Fix

Hand decks that scale a kit device now give `m` as well as `mult`. With the ratio restored the open-loop sweep crosses unity at about 4 uA with a 15 kohm resistor, and the core was then sized from that sweep.
