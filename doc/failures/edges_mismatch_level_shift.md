# Mismatch moves the output periods by 100 to 300 ps

## 1. Symptom

Ten fixed-seed mismatch samples of the edges bench at tt gave a period error of 117 to 311 ps at 40 MHz and 70 to 172 ps at 80 MHz, against 7.6 and 17.2 ps without mismatch and a limit of 80 ps. At 40 MHz every single period spread with a sigma of 60 to 93 ps over the samples.

## 2. Cause

One sample at 40 MHz was run again with the taps saved, and its periods were read on the differential taps as well as on the phases. The taps alone spread by 37 ps over periods 1 to 8, which is about 12 ps of stage-delay sigma and inside the plan's 40 ps for stage mismatch. Two other terms were far larger.

- The level shifters' delays spread by 100 ps on each edge (1066 to 1169 ps rising, 991 to 1093 ps falling). At 40 MHz the taps cross at about half the slope they have at 80 MHz, so the input offset of the shifter's preamp becomes about twice as much time. The plan allows 20 ps for the shifters.
- The corrector holds phi0 at 50%, so the rise-to-fall skew of LS0 (98 ps in this sample) sets tap 0 off its balance, here at 50.4%. The line's duty drift (vcdl_duty_drift.md) then grew it to 51.3% at tap 9, and the offsets of the stages' pairs added to it, which lengthened the wrap period by 190 ps on the taps alone.

A sensitivity deck put a copy of the shifter on tap 5 at 40 MHz with a +1 sigma offset source on each of its devices in turn. The differential tap slope at the crossing is 0.112 V/ns and the shifter's delay about 1030 ps. The following table gives the change of the shifter's delay at +1 sigma of the largest terms (design runs, schematic, tt).

| Device | Rise (ps) | Fall (ps) |
|--------|-----------|-----------|
| M1, M2 (input pair) | 15.5 each | 15.5 each |
| M7, M8 (output pfets) | 13.1, 3.1 | 0.2, 14.8 |
| M4, M5 (second stage pair) | 8.4, 8.6 | 8.5, 8.4 |
| R3, R4 (second stage loads) | 8.5, 4.2 | 1.4, 8.2 |
| All devices, root sum of squares | 31.5 | 32.9 |

## 3. Fix

Not fixed. The input pair alone gives 22 ps sigma on each edge, and nine periods formed from shifter delays of that spread have a median peak-to-peak of about 94 ps (an estimate from independent normal delays, not a run), so no change of the later stages can meet the limit at this tap slope. A larger pair loads the taps, and in attempt 1 below it did not reduce the spread. Meeting the row needs a steeper tap crossing at 40 MHz, from the line, and a drift that does not amplify a skew at tap 0. Resizing the stages for 0.35% of delay mismatch, as the plan asks, would reduce the smallest of the three terms only.

## 4. Attempts on the level shifter

Each attempt changed the level shifter alone, in a separate work tree, and was judged by the edges bench at tt and 40 MHz with its ten fixed-seed mismatch samples (design runs, schematic). None is in the design.

1. Larger preamp and second stage: input pair M1 and M2 at W = 16 (nf = 4) for a smaller input offset, tail M3 at W = 6, loads R1 and R2 at L = 36, second stage M4 and M5 at W = 2 and L = 0.5 with its tail M6 at W = 8, its loads R3 and R4 changed from res_xhigh_po (L = 9.5) to res_high_po (L = 35), which also removes the false operating point, and M10 at W = 1.1. Nominal 14.07 ps (against 7.63). The samples read 187.6 to 276.3 ps (samples 2, 4, 8, 9 and 10) and five samples gave no figure, because the measurement found no whole cycle of pulses 1 to 9 in the record.
2. A latch after the preamp: the preamp of attempt 1 drives a cross-coupled stage with gated pull-ups that decides at the crossing of the preamp's outputs, and its output buffer follows the latch. Nominal 67.21 ps, samples 126.3 to 339.9 ps (all ten gave a figure), and each run took about 900 s of CPU against about 500 s.
3. A faster second stage with the preamp and the tap load unchanged: M4 and M5 at W = 2, the tail M6 at W = 8 (43 uA), and R3 and R4 as res_high_po at L = 24 (24.8 kOhm, the same swing), which also removes the false operating point. The sensitivity deck gave 28.8 and 30.6 ps on the rise and fall against 31.5 and 32.9 ps, since the output pfets M7 and M8 did not move. Nominal 8.29 ps at 40 MHz and 13.03 ps at 80 MHz, samples 120.2 to 311.8 ps (all ten gave a figure), with periods 1 to 8 alone spreading by 86 to 154 ps in every sample, and each run took 460 to 570 s of CPU. The shifter's static current rose by about 29 uA (operating point at tt). Three larger variants of the later stages, screened with the sensitivity deck only, slowed the preamp and gave 29.4 to 33.9 ps on the rise.
