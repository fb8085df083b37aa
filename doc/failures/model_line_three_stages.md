# Line grid: delay from three stages scaled to nine

## 1. Symptom

Ending each grid point at phi3's fall and taking three times the phi0 to phi3 delay as the line's delay would cut each point's transient to about half. Every tap's fall was measured in a run of the grid at tt (design run on the schematic, /tmp/tenon_runs/fit/taps/taps_tt, stopped after the first ten points). The following table compares the scaled delay with the measured phi0 to phi9 delay in band 0.

| Level | phi0 to phi9 (ns) | 3 x phi0 to phi3 (ns) | Difference |
|-------|-------------------|-----------------------|------------|
| 0 V | 21.5523 | 21.5223 | -30.0 ps (-0.14%) |
| 0.4 V | 19.0810 | 19.0440 | -37.0 ps (-0.19%) |
| vref_lo | 18.0329 | 17.9994 | -33.5 ps (-0.19%) |
| vmid | 12.1729 | 12.1591 | -13.8 ps (-0.11%) |
| vref_hi | 9.3113 | 9.3057 | -5.6 ps (-0.06%) |
| vdd | 7.5050 | 7.5076 | +2.6 ps (+0.04%) |

## 2. Cause

The stage delays are not equal along the line. At 0 V in band 0 they grow from 2.392 ns (S1) to 2.398 ns (S9), because the edge keeps sharpening for several stages after Sc. The error depends on the control level, so it changes the slope of ln D, which sets the loop gain, by up to 0.2% a level.

## 3. Fix

Not taken. Every grid point still runs to phi9's fall.
