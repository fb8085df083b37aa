# Override step bench printed 0 for a lost case

## 1. Symptom

At the four crossing conditions of doc/crossings.md, the override step bench printed a step of 0 Tref for band 0 at 80 MHz with measure_failures = 1, and step_min_tref read 0. That 0 was no measured step. It failed the low row only because the row's limit is above 0, and the high row was judged on the other cases alone.

## 2. Cause

The control voltage for 1.25 Tref is found by four runs a case, and each ended at a fixed 1.5 ns plus 1.35 times 1.25 Tref (22.6 ns at 80 MHz) in the crossing runs. The time to phi0's first fall, through the driver and the conditioning stage ahead of S0, is not in that estimate. In band 0 at 80 MHz it is 5.7 to 6.6 ns at (a), so phi9's edge 40 mV below the found control came after the end of the run (23.0 ns at ss, 1.71 V and -40 C in run o_a_new below). The deck at commit a2759fa uses a factor of 1.6 (26.5 ns), which covers those edges by about 15%, but it is still an estimate. The lost case kept a slope of 0, the step figures were computed from it, and nothing voided them.

The window-end scan set its stop times from the delay of the band before in the same way (1.5 ns plus 1.89 times that delay), with a margin wide enough that it found every edge at tt.

## 3. Fix

Every run of the search now ends 20% after phi9's edge in the last run that found it, moved by the delay change that the secant expects at the new control, and runs again 1.6 times as long if phi9 has not fallen (three tries). The window-end scan runs to phi9's edge in the band before, times the last band step and 10%. A case without a slope prints failed, and step_min_tref and step_max_tref then print failed, so that both rows fail.

The stop time does not change a found edge. The deck at a2759fa and the new deck gave the same 33 figures at tt (runs o_tt_old and o_tt_new2), with 14773 timepoints against 15302 in 36 runs each. Every case was measured at every condition, with no repeated run. The following table gives the step figures. They come from design runs of benches/override_step.sp on the schematic netlists without mismatch samples, one `signoff sim` call each, with the commands of doc/crossings.md for the crossings.

| Condition | Run | Least step (Tref) | Largest step (Tref) |
|---|---|---|---|
| tt | o_tt_new2 | 0.0188 | 0.0222 |
| ss | o_ss_new | 0.0160 | 0.0228 |
| ff | o_ff_new | 0.0201 | 0.0321 |
| (a) ss, 1.71 V, -40 C | o_a_new | 0.0198 | 0.0305 |
| (b) ff, 1.71 V, 125 C | o_b_new | 0.0177 | 0.0247 |
| (c1) ss_rc_low | o_c1_new | 0.0186 | 0.0280 |
| (c2) ff_rc_high | o_c2_new | 0.0189 | 0.0277 |
