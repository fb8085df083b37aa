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

Not fixed. In normal operation the controls are preset to mid-range in reset, so this case arises only if the preset is lost. The corrector needs a faster recovery from its low rail at ss, or the sequencer a longer wait before it uses phi0.
