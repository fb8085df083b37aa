# Corrector stopped passing the reference with the bias block's largest current

## 1. Symptom

At ss devices, 1.71 V and 125 C with low resistors and capacitors (crossing (c1)), dll_top from the schematic netlists with the logic's outputs through kit buffers, vctl held at vmid and an 80 MHz reference at 50 or 40% duty, dcc_out and phi0 rose once every 74 to 79 ns after the preset's release instead of every 12.5 ns. The controls swung between about 0.2 and 0.7 V on each slow cycle and never settled, so the line had no clock. The corrector bench had passed at the same condition (49.94 to 50.13%) because it fed ib_dcc from an ideal 10 uA reference through a PMOS mirror. With the bench's ib_dcc, ib_rep and vbn_ls taken from the bias block, none of its six cases at (c1) (40, 50 and 60% input at 40 and 80 MHz) gave a duty, and 25 to 32 of the 39 reference cycles after the release reached no phi0 rise (design run base_c1, schematic).

## 2. Cause

ib_dcc rises as res_xhigh_po falls, to 15.4 uA at (c1) against 10.0 uA at tt. The pump's sink mirrors it 1:1, and its source M8 must match it through the switch M12 or M13 and the lvt cascode M14 or M15, whose gate is at vref. With the preset held, the cascode's source sat at 1.40 V (vref 0.92 V) and the W = 0.5 switch dropped 0.14 V, which left M8 0.133 V against a saturation voltage of 0.190 V. The source fell short, so the common mode of the controls fell until the sink starved as well, at 0.32 V, where the stages' lvt pull-downs barely conduct.

## 3. Fix

M8 has room for the largest current. The switches are W = 1 (about 90 mV at 15 uA), M8 is W = 64 with its diode M7 at W = 16, which keeps 1:4 and lowers M8's saturation voltage, and the gate capacitor M9 is W = 4, so that the gates on pcm stay close to those of the former pump. The margin of M8 (drain voltage less saturation voltage) with the preset held and the bias block's own current at each condition is given in the following table (operating points of the bias block and dcc_pump, schematic).

| Condition | ib_dcc (uA) | Former pump (mV) | Pump now (mV) | Controls now (V) | vref (V) |
|---|---|---|---|---|---|
| tt | 10.0 | 99 | 184 | 0.855 | 0.913 |
| ss | 11.0 | 13 | 121 | 0.835 | 0.921 |
| ff | 10.0 | 175 | 246 | 0.879 | 0.928 |
| (a) ss, 1.71 V, -40 C, high | 6.9 | 21 | 88 | 0.713 | 0.801 |
| (b) ff, 1.71 V, 125 C, low | 15.4 | 75 | 191 | 0.896 | 0.949 |
| (c1) ss, 1.71 V, 125 C, low | 15.4 | -56 | 66 | 0.729 | 0.921 |
| (c2) ff, 1.89 V, -40 C, high | 7.2 | 230 | 285 | 0.885 | 0.928 |

Four versions were run in the corrector bench. Switches at W = 2 alone gave 67 mV at (c1) and met both crossing rows, but moved the settled duty at tt to 49.86 to 49.96%, against 49.97 to 50.06% for the former pump, because a switch's channel charge passes from one control to the other in proportion to its width. The output period moves by 130 to 300 ps per percent of phi0's duty, so that offset was not kept. Switches at W = 1 alone held the duty but left 22 mV at (c1). The doubled M7 and M8 with M9 at W = 8 slowed the start from a rail at tt from 39.8 to 44.8 cycles, and M9 at W = 4 brought it to 41.8 (design runs A, A2, B and B2, schematic).

With the fix the corrector bench, with its bias from the bias block, gives 49.96 to 50.09% at (c1) with every reference edge reaching phi0, which the project's rows corrector_crossing_duty and corrector_crossing_edges in benches/crossings.toml judge. The sign-off's own corrector rows at tt, ss and ff are given in the README. The resized pump changed how phi0's duty settles in the edges bench, whose period_dj_pp at tt and 40 MHz still moved 2.03 ps over the last three of 14 cycles in the clean-clone sign-off, so that bench now runs 16 cycles (doc/cpu_time.md, section 14). There period_dj reads 15.05 ps at tt and 40 MHz and 70.03 ps at ss and 40 MHz, against 12.65 and 67.21 ps with the former pump (design run E16). At (a) the controls now sit at 0.71 V in the preset rather than 0.15 V, but the stages still swallow the 40% reference at 80 MHz there (failure note "Corrector swallows the reference at ss, -40 C and 1.71 V").
