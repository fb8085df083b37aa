# The loop run's first cycles are not a clean phase step

## 1. Symptom

In the loop runs of the revision with the corrector's halved control capacitors and the 15-unit pump (30 cycles from vctl preset for about 1.1 Tref), the phase error did not decay from its first value. At tt it fell from 110 to 41 ps, rose again to 184 ps over three cycles and then decayed by about 0.75 a cycle. At ss it went from -1446 ps to +697 ps in four cycles before decaying, and at ff it fell from 1388 to 58 ps in two cycles, undershot to -36 ps and came back to +31 ps. No loop gain and lag that the pole bench measures reproduces these sequences, so the model could not meet model_agreement against them.

## 2. Cause

Three events that the model does not contain happen in the first cycles of the loop run.

- The line's falling-edge delay depends on the high time of its input. At tt, band 0 at its 80 MHz lock point (vctl = 0.785 V), the delay is 12.496 ns with a 50% input and 12.188 ns with a 44% input, about 51 ps for each percent of duty (pole bench, second edge after the start). The corrector starts from its preset controls (0.9 V each), so phi0's high share before each fall was 43.2, 45.3, 47.1, 48.2 and 48.8% in the first five cycles at tt and 37.5, 43.3, 46.9 and 48.6% at ss. The line is therefore about 350 ps short at the start at tt and lengthens, at constant vctl, as the corrector settles with a relaxation of about 0.65 a cycle. This is the slow creep of the error.
- The first comparison after the detector's release pairs phi0's second fall with the phi9 fall of the first edge that left the operating point. That edge is long (13.55 ns at ff and 14.05 ns at ss, where the next edge took 11.35 ns), so the pump gets an up pulse that no printed error shows: 0.98 ns at ff, 2.0 ns at ss and, from the vctl step, about 1.7 ns at tt. vctl jumped by 30 mV at ff, 52 mV at ss and 48 mV at tt about 23 ns into the run, where the first printed error (110 ps at tt) would give 3 mV.
- vctl_preset is held for the first 16 to 17 ns, and the preset switch pulls vctl toward vmid by about 1 mV/ns meanwhile (675 to 693 mV at tt).

The corrector also moves phi0's falls while it settles (the phi0 period was 300, 142, 71 and 20 ps longer than Tref in the first four cycles at ss), which enters the error directly.

## 3. Fix

The loop bench now starts the corrector from the controls that 30-cycle tracking runs settle at (0.872 V at tt), releases reset just after the first phi0 rise so that the first comparison is of the second edge, and sets each level shifter's second stage at its operating point. In a 20-cycle run of that bench at tt from vctl = 0.675 V, the error fell from 1153 ps without the creep (743, 515, 368, 266, 192 ps and on to -7 ps). The pole bench's lag then accounts for the line: from the third comparison on, the share a = 0.22, the relaxation r = 0.23 and Kdl = 9.5 ns/V give each cycle's delay change from the run's own vctl steps within 5 ps (-140, -103 and -73 ps against -141, -98 and -70 ps). Two start effects remain in that run and must stay outside the model comparison or be modelled: the first two compared edges change by 304 and 221 ps where the lag gives about 90 and 170 ps, and the corrector still shortens phi0's period by 150, 44, 37 and 31 ps in the first four cycles and by 8 ps in the tenth, which adds to each error.

Repeating that run with the controls at the corrector bench's settled values for a 50% input (vctrlp = 0.854 V, vctrln = 0.889 V) changed the errors by at most 14 ps (1139 against 1153 ps in the first comparison) and by under 2.1 ps from the second on.
