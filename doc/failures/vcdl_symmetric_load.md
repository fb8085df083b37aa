# Symmetric loads gave 1.3 to 1.6% stage-delay mismatch

## 1. Symptom

The first stage used symmetric loads (a diode-connected low-Vt PMOS beside a PMOS biased by vbp, with vbp taken from a replica diode). Twelve fixed-seed mismatch runs of a ten-stage chain at tt gave a stage-delay sigma of 1.3 to 1.6% at 1.9 ns, against a budget of 0.35%.

## 2. Cause

The biased device of a symmetric load has Vsd = Vt + Vov at the low level of the swing, so it is saturated there and sets the output like a current source. A threshold offset then moves the load current by 2 dVt / Vov, which is about 1% for each millivolt of pfet_01v8_lvt mismatch at these sizes.

## 3. Fix

The loads became triode PMOS devices gated by vbp, with a kit high_po resistor in parallel, and the replica holds the low level with a transistor amplifier. The same chain now shows 0.54% at 2.76 ns (see the mismatch figure in the block report).
