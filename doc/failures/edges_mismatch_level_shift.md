# Mismatch moves the output periods by 100 to 300 ps

## 1. Symptom

Ten fixed-seed mismatch samples of the edges bench at tt gave a period error of 117 to 311 ps at 40 MHz and 70 to 172 ps at 80 MHz, against 7.6 and 17.2 ps without mismatch and a limit of 80 ps. At 40 MHz every single period spread with a sigma of 60 to 93 ps over the samples.

## 2. Cause

One sample at 40 MHz was run again with the taps saved, and its periods were read on the differential taps as well as on the phases. The taps alone spread by 37 ps over periods 1 to 8, which is about 12 ps of stage-delay sigma and inside the plan's 40 ps for stage mismatch. Two other terms were far larger.

- The level shifters' delays spread by 100 ps on each edge (1066 to 1169 ps rising, 991 to 1093 ps falling). At 40 MHz the taps cross at about half the slope they have at 80 MHz, so the input offset of the shifter's preamp becomes about twice as much time. The plan allows 20 ps for the shifters.
- The corrector holds phi0 at 50%, so the rise-to-fall skew of LS0 (98 ps in this sample) sets tap 0 off its balance, here at 50.4%. The line's duty drift (vcdl_duty_drift.md) then grew it to 51.3% at tap 9, and the offsets of the stages' pairs added to it, which lengthened the wrap period by 190 ps on the taps alone.

## 3. Fix

Not fixed. The shifter needs an input offset several times smaller against the tap slope at 40 MHz, and the line a drift that does not amplify a skew at tap 0. Resizing the stages for 0.35% of delay mismatch, as the plan asks, would reduce the smallest of the three terms only.

## 4. Attempts on the level shifter

Each attempt changed the level shifter alone, in a separate work tree, and was judged by the edges bench at tt and 40 MHz with its ten fixed-seed mismatch samples (design runs, schematic). None is in the design.

1. Larger preamp and second stage: input pair M1 and M2 at W = 16 (nf = 4) for a smaller input offset, tail M3 at W = 6, loads R1 and R2 at L = 36, second stage M4 and M5 at W = 2 and L = 0.5 with its tail M6 at W = 8, its loads R3 and R4 changed from res_xhigh_po (L = 9.5) to res_high_po (L = 35), which also removes the false operating point, and M10 at W = 1.1. Nominal 14.07 ps (against 7.63). The samples read 187.6 to 276.3 ps (samples 2, 4, 8, 9 and 10) and five samples gave no figure, because the measurement found no whole cycle of pulses 1 to 9 in the record.
2. A latch after the preamp: the preamp of attempt 1 drives a cross-coupled stage with gated pull-ups that decides at the crossing of the preamp's outputs, and its output buffer follows the latch. Nominal 67.21 ps, samples 126.3 to 339.9 ps (all ten gave a figure), and each run took about 900 s of CPU against about 500 s.
