# Slow settings do not pass an 80 MHz clock

## 1. Symptom

With a periodic 50% input at 80 MHz, phi9 stops toggling where the stage delay exceeds about 2.5 ns, for example band 0 at vctl = 0 V at ss, band 3 at 0.4 V at tt and band 7 at vmid at tt. At 40 MHz the limit is about 5 ns (band 7 at 0 V at ss). In the band that the search keeps, the clock passes down to 0.4 V with a phi9 swing of 0.27 to 0.31 V single-ended, and at lock the swing is 0.40 to 0.44 V.

## 2. Cause

Each stage has a DC gain of about five but, in these settings, a gain of one or less at the clock frequency. A small duty error at phi0 is a DC offset that grows by the DC gain in every stage, while the clock itself does not, so by phi9 the differential signal no longer crosses zero.

## 3. Fix

Not fixed. The slowest settings are needed for the reach below vmid in band 0 at ss and for 360 MHz at ff. The control logic must not rely on phase samples taken at 80 MHz below 0.4 V or in bands slower than the kept one, or the stage needs more gain-bandwidth (a larger swing or less load capacitance at the same current).
