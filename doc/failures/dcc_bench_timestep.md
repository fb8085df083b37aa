# Corrector bench read a duty error that the circuit did not have

## 1. Symptom

A closed-loop run with the maximum step at one fiftieth of a cycle showed the duty at phi0 alternating between 49.3% and 51.3% from cycle to cycle, while the corrector output was steady. At one two-hundredth of a cycle and reltol=1e-3 the settled duty still read 0.3% off a finer run.

## 2. Cause

ngspice took one or two time points across each 100 ps edge of the level shifter, so the interpolated crossings were off by tens of picoseconds. The pump inverters switched between those points as well, so the simulated pump charge was wrong too.

## 3. Fix

The corrector benches run with reltol=1e-4 and a maximum step of one two-hundredth of a cycle, which puts enough points on every edge. The duty is measured in the deck from the crossings that ngspice interpolates, averaged over ten whole cycles, rather than from written waveforms, which may repeat a time point.
