# Resistor-capacitor guard timer spread from 6.0 to 12.4 ns over the corners

## 1. Symptom

The detector's guard, timed by a 49 kohm xhigh_po resistor charging 0.2 pF of MIM to an inverter's trip point, ended the first unpaired pulse of a four-period gap after 8.55 ns at tt, 12.4 ns at ss and 6.0 ns at ff. At ss the gap moved vctl by 0.41 V, and at ff the guard was shorter than the 7.1 ns error it must leave untruncated.

## 2. Cause

In the kit's models the resistor's body temperature coefficient did not offset its high corner at 125 C (a check of the same resistor gave 48.4 kohm at tt and 55.7 kohm at ss), and the MIM high and low corners move the same way as the resistor's, so the RC product spread by about +30% and -25%. The pump current is PTAT and 31% higher at ss, so the charge of a fixed-time guard grows further there.

## 3. Fix

The timer node is now discharged by one pump unit (the PTAT current from the pump's own mirror, through an RC filter) in parallel with a 200 kohm resistor. The unit's current rises where the resistor and capacitor are high, and the resistor's current rises where the unit's falls. The guard is now 8.5 ns at tt, 7.9 ns at ss and 8.4 ns at ff, and a four-period gap moves vctl by at most 0.24, 0.27 and 0.21 V.
