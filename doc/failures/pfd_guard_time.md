# Detector guard first ended pulses after 11.2 ns

## 1. Symptom

With a 9.2 um xhigh_po resistor and a 10 x 10 um MIM capacitor on the guard timer, the first unpaired dn pulse of a four-period gap lasted 11.2 ns at tt, and a gap moved vctl by 0.32 V against the 0.24 V of the plan.

## 2. Cause

The hand estimate counted only the area capacitance of the MIM and took the first inverter's trip point as 0.8 V, where a ramp from 0 V reaches it after 0.59 RC. Nearer half the supply the trip takes 0.69 RC, and the capacitor's perimeter and the resistor's heads add a few percent more, so the timer ran about 30% longer than estimated.

## 3. Fix

The resistor was shortened to 6.6 um (about 49 kohm), which gave 8.5 ns at tt and 0.24 V for the four-period gap. That timer later failed at the corners and was rebuilt (see "Resistor-capacitor guard timer spread from 6.0 to 12.4 ns over the corners").
