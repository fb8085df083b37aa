# The tail bias settled in 35 ns

## 1. Symptom

After a vctl step the stage delay reached its new value with a 35 ns time constant, which is a pole inside the bandwidth of the delay-locked loop.

## 2. Cause

The vbn diode carried one unit of current while the tail gates of thirteen stages (about 3.5 pF) hang on vbn.

## 3. Fix

The vbn branch now has three units (M5 and M7, M8 with mult = 3), and the current copies run at 1.25 times the summing diode. The delay now settles with a time constant of about 7 ns at tt and ff and 12 ns at ss.
