# Line grid: device bypass moves the delays by up to 56 ps

## 1. Symptom

With ngspice's device bypass (`option bypass=1`) a device whose terminal voltages have not moved keeps its last evaluation, and most of the line is idle through a grid point. Six grid points at tt (bands 0 and 7 at 0 V, 0.85 V and vdd) were run with and without it, one after the other and not started together (design runs on the schematic, /tmp/tenon_runs/fit/optest/g_byp and g_base). They took 19.1 and 21.5 s of CPU, and the delays moved as the following table shows.

| Point | Without bypass (ns) | With bypass (ns) | Difference |
|-------|---------------------|------------------|------------|
| band 0, 0 V | 21.5523 | 21.5134 | -38.9 ps |
| band 0, 0.85 V | 12.1729 | 12.1541 | -18.8 ps |
| band 0, vdd | 7.5050 | 7.4961 | -9.0 ps |
| band 7, 0 V | 64.5488 | 64.4929 | -55.9 ps |
| band 7, 0.85 V | 30.0672 | 30.0307 | -36.5 ps |
| band 7, vdd | 16.8096 | 16.7991 | -10.5 ps |

## 2. Cause

A bypassed device carries its last currents and charges while its voltages creep, which the slow edges of the starved stages do for many steps. The error is largest at low vctl, where the edges are slowest, and amounts to 0.06 to 0.18% of the delay.

## 3. Fix

Not taken. The saving of about 11% does not justify a delay error above that of the shifter cut (doc/failures/model_line_shifter_cut.md).
