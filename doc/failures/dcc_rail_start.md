# Corrector started from a control rail settles late at ss

## 1. Symptom

The corrector_rails bench starts the corrector with both controls at 0 V or at vdd and counts the reference cycles until every later cycle of phi0 lies within 49.5 to 50.5%. At ss with a 60% reference at 80 MHz, the run from 0 V had not settled at the end of its 80 cycles. phi0 missed or merged pulses until about cycle 57 and then approached 50% by about 0.05% a cycle, reaching 51.08% in cycle 79. By that rate it would settle near cycle 90, against the sequencer's wait of 64 cycles. The other runs settled within 60 cycles, as the table below shows.

| Corner | 40% in, 40 MHz | 40% in, 80 MHz | 60% in, 40 MHz | 60% in, 80 MHz |
|---|---|---|---|---|
| tt | 29.5 | 47.7 | 32.6 | 58.8 |
| ss | 43.6 | 59.9 | 49.7 | not settled (78.9) |
| ff | 32.5 | 53.6 | 31.6 | 58.7 |

## 2. Cause

In the 60% runs at 80 MHz at tt and ss, the corrector's stages swallow the reference pulses for the first 24 to 57 cycles from either rail, so phi0 does not toggle and its duty is undefined. The corrector's pump still moves the controls during that time, but the recovery from 0 V at ss is the slowest case. The part played by the pump's current and by the stages' control range was not separated.

## 3. Fix

Three changes to the corrector's pump were tried on the failing case (ss, 60% in at 80 MHz, both rails), each in a copy of the design with the corrector_rails bench:

| Attempt | Change | Result |
|---|---|---|
| 1 | source mirror M8 and sink M2 doubled (20 uA each at balance), 2 pF kept | phi0 never gave a full cycle to measure, no figure |
| 2 | control capacitors C1 and C2 from 2 pF to 1 pF (W=22.6, L=22) | settled in 48.9 cycles, 50.13% from either rail |
| 3 | attempts 1 and 2 together | phi0 never gave a full cycle to measure, no figure |

Attempt 2 is in the design. Halving the capacitors doubles the share of the duty error corrected a cycle (about 0.4) and doubles the control ripple, so the corrector's duty rows were run again at every corner with the mismatch samples. The doubled pump current of attempts 1 and 3 gives the same loop gain, so the failure there comes from the stronger currents themselves (likely the larger steering charge and the feedback's range), which was not looked into further.
