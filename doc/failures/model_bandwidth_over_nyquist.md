# Model bench stopped on a loop gain over 0.83

## 1. Symptom

In the sign-off run, the circuit fault pump_reference_half (the pump's reference diode at half width) was not caught. Its model run at ff stopped with a root-finder error (f(a) and f(b) must have different signs) instead of printing a bandwidth, so bandwidth_high had no value at that corner and signoff counted no row that went from pass to fail.

## 2. Cause

The fault doubles the pump current, which put the loop gain at the slow end of the window to 0.87 in band 2 and 0.91 in band 3 at ff (model fit of that run). The sampled loop's response at the Nyquist frequency is g / (2 - g) of its DC value, so from g = 2 / (1 + sqrt 2), about 0.83, it never falls 3 dB below DC before fref / 2. The bandwidth function searched for the -3 dB point only up to fref / 2 and had no answer there.

## 3. Fix

The bandwidth is now given as fref / 2 (40 MHz at 80 MHz) whenever the response at Nyquist is not 3 dB down, and the bench marks such a line in its log. The faulted fit gives 40 MHz at ff, over the 8 MHz limit. A test checks the edge on both sides (0.80 rolls off below Nyquist, 0.85 and 1.6 give fref / 2). Gains of 2 and more are still rejected as unstable.
