# Pump deck in the fit: a 40 ps step limit on the charge runs moves the gain

## 1. Symptom

The fit's seven charge runs of the pump deck and its two override runs take about 45% of the deck's CPU in the fit at tt, because their 20 ps step limit sets most of their timepoints. A copy of the fit's pump deck with a 40 ps limit on these runs was compared with the same deck at 20 ps (design runs on the schematic at tt, /tmp/tenon_runs/fit/pumpprof/c40 and pump_prof, run one after the other and not started together). The runs took 55.6 s against 87.4 s of CPU, and the fit's figures moved as the following table shows.

| Figure | 20 ps | 40 ps | Change |
|--------|-------|-------|--------|
| icp at 0.4 V (uA) | 97.42 | 97.50 | +0.1% |
| icp at vmid (uA) | 107.64 | 108.27 | +0.6% |
| icp at 1.3 V (uA) | 103.84 | 105.24 | +1.3% |
| offset (ps) | -1.98 | -0.92 | +1.06 ps |

## 2. Cause

Each charge is integrated over two cycles in which the pump's pulses last a few hundred ps, so a 40 ps limit leaves few timepoints on the edges of the pump current, which is the likely cause. The error does not cancel between the -200 and +200 ps runs, so the gain moves. The loop gain is proportional to icp, so g near 1.3 V would move by about 1.3%.

## 3. Fix

Not taken. The charge and override runs keep their 20 ps limit. Only the missing-pulse runs, whose guard and net figures moved by under 4 ps and 0.1 mV, run at 80 ps in the fit (doc/model.md, section 5).
