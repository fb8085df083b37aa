# The line takes a pump step one cycle late

## 1. Symptom

The first loop on transistors did not follow the first-order sampled model e[k+1] = (1 - g) e[k] (design review, finding L5). The pole bench isolates the line with its replica bias, the detector, the pump and the loop capacitor, and sends one detector pulse of 300 ps through the pump at a band's lock point. vctl takes its whole step at once (within 0.5%), but the edge in flight while the pump acts sees only part of the delay change that the step sets, and the rest arrives later.

The share seen at once and the relaxation of the rest are given in the following table, from the pole bench with the 11-unit pump at each corner's lock points.

| Reference | tt | ss | ff |
|---|---|---|---|
| 80 MHz, share at once | 0.22 | 0.16 | 0.22 to 0.29 |
| 80 MHz, relaxation a cycle | 0.23 to 0.27 | 0.44 | 0.09 to 0.15 |
| 40 MHz, share at once | 0.37 to 0.51 | 0.35 to 0.39 | 0.44 to 0.62 |
| 40 MHz, relaxation a cycle | 0 | 0.07 to 0.24 | 0 |

With the same g, the first-order model's phase-step response differs from the lagged one by 13 to 22% of the step at 80 MHz and by 16 to 43% at 40 MHz. The closed loop's -3 dB bandwidth at 80 MHz is 1.2 to 1.5 times the first-order figure, and at 40 MHz the bands with the largest g ring: at ff, band 3 (g = 0.78) undershoots by 29% of the step, where the first-order loop would not undershoot at all.

## 2. Cause

vctl reaches the stages only through the replica bias. Its control current follows within the cycle (pg reaches 77 to 84% of its step at once), and vbn reaches 20 to 29% of its step in the cycle of the step and 80 to 87% one cycle later. vbp, which the replica amplifier drives into about 8 pF of load gates, follows only after vbn has moved: under 4% in the cycle of the step, then 81% (tt), 85% (ff) and only 43% (ss) one cycle later, which makes ss the slowest corner. The conditioning stage and the second dummy stage added to the line put two more stages on these rails and slowed the relaxation at tt from 0.19 to 0.23 a cycle. A 1.2 ns pulse (tt, with the earlier 15-unit pump) gives the same share and relaxation within 3% and an even part of 3.5% of its step, so the lag is linear over the loop's working errors.

## 3. Fix

The lag stays in the circuit and goes into the model. Removing it would need, by estimate and not simulated, about four times the bias current in the vbn branch and in the replica amplifier's output mirrors to bring the time constant near 2 ns, and the replica loop's stability would have to be shown again at every corner. The model takes the share a and the relaxation r from the pole bench at each corner, band and frequency. With v[k+1] the control voltage after comparison k,

    w[k+1] = r w[k] + v[k+1] - v[k]
    D[k+1] = D_b(v[k+1] - (1 - a) w[k+1])

and the closed loop is g (a z + 1 - a - r) / ((z - 1)(z - r) + g (a z + 1 - a - r)), which is g / (z - 1 + g) for a = 1 and r = 0. The bandwidth rows must be computed from this form. With the measured lags, 1.5 to 8 MHz at 80 MHz needs g from about 0.10 to 0.33, not 0.111 to 0.456.
