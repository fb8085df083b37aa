# Override from the slow end runs the wrong way

## 1. Symptom

The loop run from vctl = 0.25 V in band 0 at tt (row override_from_over) ended unlocked. The line started near 1.8 Tref, where the decode should read over and the logic should assert force_up. Instead force_dn was held from cycle 7 to cycle 40, the delay grew to about 2.4 Tref, and vctl ended at 0.52 V with rail_lo set.

## 2. Cause

The stage delay at that start is about 2.5 ns, where the line no longer passes a full-swing 50% clock (see the note on slow settings of the delay line). The level shifters then give weak or stuck phases, the samplers read a word of ones, and the decode takes it as under. The cause is inferred from the run's phase errors and force signals, not from probing the sampler inputs.

## 3. Fix

A toggle flop clocked by phi9 through its own clock buffer now tells the logic whether the last tap still toggles, and the logic reads a line that stops toggling as over in the decode, the override and the band search. The detector also ends any up or dn pulse after about 8 ns.

With these changes the row is met at tt (loop bench, vctl = 0.25 V in band 0, 80 MHz, 64 cycles, schematic netlists). The override never ran in that run. The first edge of the run reached phi9 at about 1.56 Tref, the detector saw phi0 fall first and pumped up, and its guarded pulses lifted vctl from about 0.36 V to 0.54 V within one cycle, so the line was back at 1.02 Tref before three identical decodes could start force_up. The row therefore shows recovery from the slow end by the detector, not by the override.
