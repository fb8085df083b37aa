# Loop bench released the detector on an empty line

## 1. Symptom

The first run of the loop bench on the new top level (tt, 80 MHz, vctl preset to 0.675 V, three cycles) moved vctl from 0.686 V to 0.981 V at the first detector comparison, about 0.3 V against the 37 mV that the preset error of 0.1 Tref calls for.

## 2. Cause

The reference source started low. The logic takes its start state on the first rising edge of phi0 and releases the detector reset there, but no falling edge had entered the line yet. The first phi0 fall therefore had no phi9 fall to pair with for 1.1 Tref, and the detector held up for the whole of that time.

## 3. Fix

The reference source starts high, as in the tuning bench. Its first fall leaves a settled line and is in flight when the detector is released, so the first comparison is between that edge and the next phi0 fall. The next run moved vctl by about 50 mV at the first comparison.
