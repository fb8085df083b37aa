# Tuning and drift benches ran a fifth of their points twice

## 1. Symptom

In the sign-off run at tt, 11 of the tuning bench's 56 points found no phi9 fall on the first try and ran again 1.6 times as long. Design runs of the deck at commit a2759fa repeated 11 points at tt and 10 at ss and at ff in the tuning bench, and the drift bench had 40 runs without a phi9 fall in its 152 points at tt, 43 in 120 at ss and 17 in 120 at ff. The tuning bench also read the phi9 swing at 0 V in bands 1 to 3 over a low phase that the end of the run cut short, by 0.4 to 3.8 ns over the three corners, and at vdd in bands 1 and 2 by up to 0.7 ns.

## 2. Cause

Each point ran to 1.5 ns plus 10.6 times an estimate of the stage delay (1.25 times that of the band before), and a swing point 0.7 Tref longer. That leaves out the time to phi0's first fall, 3.7 to 18 ns by band and control, which grows with the delay itself. A point whose edge came after the estimate ran again, and a swing point whose edge came in the added 0.7 Tref kept a shortened window.

## 3. Fix

Band 0 keeps its estimate. A later band runs to phi9's edge in the band before, times the step between the two bands before that (1.25 for band 1) and 10%. The band step falls from about 1.22 between bands 0 and 1 to 1.10 between bands 6 and 7, so the last step covers the next. In the drift bench, band 0 at each condition other than the corner's own runs to its phi9 edge at the corner's own condition plus 40%. A swing point whose edge comes too late for the whole 0.7 Tref window runs again to the end of it, and a point without an edge still runs again 1.6 times as long, three tries in all.

The following table gives the pairs of runs, each pair started together at one corner on the shared machine (design runs on the schematic netlists, no mismatch samples). The timepoints are the sum of the data rows of every transient.

| Bench | Corner | Runs | Transients, old / new | Timepoints, old / new | CPU, old / new (s) | Ratio |
|---|---|---|---|---|---|---|
| tuning | tt | p_tuning_tt | 67 / 56 | 18102 / 15970 | 380.4 / 328.8 | 0.864 |
| tuning | ss | p_tuning_ss | 66 / 56 | 18620 / 16907 | 402.3 / 373.7 | 0.929 |
| tuning | ff | p_tuning_ff | 66 / 56 | 17498 / 15590 | 525.3 / 493.7 | 0.940 |
| drift | tt | p_drift_tt | 192 / 152 | 44299 / 36470 | 1121.4 / 926.9 | 0.827 |
| drift | ss | p_drift_ss | 163 / 120 | 45370 / 34539 | 927.7 / 772.1 | 0.832 |
| drift | ff | p_drift_ff | 137 / 120 | 26848 / 24262 | 598.8 / 565.6 | 0.945 |

Every delay is within 0.05 ps a stage of the old deck's, and every range, overlap, reach, ratio, step, power and failed-point figure is within 0.004% of it. The delays that moved at all belong to the points whose phi9 edge fell within 0.1 ns of the end of the old deck's run (band 2 at 1.3 V at tt, band 3 at 0.4 V and at vref_lo at ss). The swing at 0 V rose by 0.6 to 10.2 mV (up to 2.1%) in bands 1 to 3, where the old window was cut, and swing_min_v, set by band 7, did not move. In the drift bench one delay moved at tt and one at ss, by 0.01 ps a stage, one reach moved by 0.0007% at ff, and every other figure is the same.

## 4. Stop time and delay

A point's delay does not depend on its stop time while phi9's edge lies well inside the run. Band 7 at 0.4 V and 0 V at ss, run to 72, 90 and 150 ns and to 90, 110 and 180 ns (run probe_ss, a copy of the tuning deck outside the repository), gave the same t0 and t9 to seven digits, and the same as the tuning run. A step limit of 199 ps instead of 200 ps moved those edges by 0.2 to 0.5 ps. Near the end of a run, ngspice shortens the last steps to land on the stop time, which moves an edge in those steps by up to 0.5 ps (0.05 ps a stage). So in these benches the stop time moves a found edge by under a picosecond, and only where the edge is in the last steps of its run.

## 5. Stop at phi9's fall

The model's line grid ends each point with `stop when` at phi9's first fall (model.md, section 5), and both benches now do the same for every point without a swing window. The bound of such a point is twice the estimate above, so it only ends a run whose line has no edge, and the three tries stay. The swing points at 0 V and vdd keep their 0.7 Tref window. Both decks also start each operating point with gmin stepping (`noopiter`).

The following table gives the pairs and the runs that compare the figures, one ngspice thread each on the shared machine (design runs, schematic, no mismatch samples). The old deck is the one of section 3.

| Bench | Corner | Old CPU (s) | New CPU (s) | Ratio | Figures |
|---|---|---|---|---|---|
| drift | tt | 810.1 | 677.5 | 0.836 | all 280 printed figures equal |
| tuning | tt | 412.1 | 365.4 | 0.887 | all 207 printed figures equal |

At ss and ff the new decks were run alone and compared with the clean-clone sign-off run of revision "Pending: fit and tracking finds with this round's runs". Every drift figure is equal at both corners, and every tuning figure at ff. At ss the tuning bench's points at 0.4 V came out 0.3 to 0.4 ps a stage slower (band 0 2.2479 against 2.2475 ns), which moves the figures built on them by up to 0.05% (overlap_min_pct 56.65 against 56.62, f_low_mhz 165.33 against 165.34). The same deck without `noopiter` gave every figure of the sign-off run, so the difference is the operating point that gmin stepping reaches, inside the solver's tolerance, and not the stop. Run together at ss, the deck with `noopiter` took 269.5 s and the one without it 292.2 s (0.92), and `noopiter` is kept.
