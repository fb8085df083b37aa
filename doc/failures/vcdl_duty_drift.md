# The line's duty drifts from tap to tap

## 1. Symptom

The output periods follow the duty of phi0 closely. At tt with the loads equalised, the period error was 103 ps while the corrector still held phi0 at 49.3% early in a run, and 19 ps once it had settled at 50.01%. Near 50% the period error moves by about 130 ps per percent of phi0's duty at 80 MHz and about 300 ps per percent at 40 MHz. At ss the duty grew by 0.53% from phi0 to phi9 at 80 MHz and 0.31% at 40 MHz with phi0 at 50.01 to 50.03%, which put the wrap period 70 and 85 ps over the others (72.1 and 87.8 ps peak to peak).

## 2. Cause

The taps never settle within half a period. At 80 MHz in band 0 the differential tap voltage reaches its peak about 4 ns after its crossing, just as the next edge begins, so each edge starts from a level set by the length of the half period before it. A longer high phase therefore ends later, and a duty error grows by about 7% a stage at 80 MHz and 12% a stage at 40 MHz. The rises of phi1 to phi9 start the output pulses, while the detector locks the falls, so the whole drift from phi0 to phi9 lands in the wrap period.

The drift stops only at one duty, which the floating bottom plates of the band capacitors move away from 50%. With a 49% reference at the line's input, band 0 at 80 MHz balanced at 50.4% at tap 0, the same line without band capacitors at 50.0%, and band 6 at 40 MHz, with one unit floating, at about 50.0%. A stage without capacitors drifted as fast, so the capacitors move the balance point but do not cause the drift.

## 3. Fix

Not fixed in the line. The corrector holds phi0 at its settled duty within about 0.02%, and the edges bench runs the corrector in its loop so that the figure includes its residual. The corrector's own spread under mismatch (49.78 to 50.09% in the corrector bench at tt) is worth about 30 ps at 80 MHz and 65 ps at 40 MHz on this figure. A stage whose outputs settle within half a period, for example one with a clamped swing, would remove the dependence.
