# Mismatch moves the output periods by 100 to 300 ps

## 1. Symptom

Ten fixed-seed mismatch samples of the edges bench at tt gave a period error of 117 to 311 ps at 40 MHz and 70 to 172 ps at 80 MHz, against 7.6 and 17.2 ps without mismatch and a limit of 80 ps. At 40 MHz every single period spread with a sigma of 60 to 93 ps over the samples.

## 2. Cause

One sample at 40 MHz was run again with the taps saved, and its periods were read on the differential taps as well as on the phases. The taps alone spread by 37 ps over periods 1 to 8, which is about 12 ps of stage-delay sigma and inside the plan's 40 ps for stage mismatch. Two other terms were far larger.

- The level shifters' delays spread by 100 ps on each edge (1066 to 1169 ps rising, 991 to 1093 ps falling). At 40 MHz the taps cross at about half the slope they have at 80 MHz, so the input offset of the shifter's preamp becomes about twice as much time. The plan allows 20 ps for the shifters.
- The corrector holds phi0 at 50%, so the rise-to-fall skew of LS0 (98 ps in this sample) sets tap 0 off its balance, here at 50.4%. The line's duty drift (vcdl_duty_drift.md) then grew it to 51.3% at tap 9, and the offsets of the stages' pairs added to it, which lengthened the wrap period by 190 ps on the taps alone.

## 3. Fix

Not fixed. The shifter needs an input offset several times smaller against the tap slope at 40 MHz, and the line a drift that does not amplify a skew at tap 0. Resizing the stages for 0.35% of delay mismatch, as the plan asks, would reduce the smallest of the three terms only.
