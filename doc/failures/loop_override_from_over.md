# Override from the slow end runs the wrong way

## 1. Symptom

The loop run from vctl = 0.25 V in band 0 at tt (row override_from_over) ended unlocked. The line started near 1.8 Tref, where the decode should read over and the logic should assert force_up. Instead force_dn was held from cycle 7 to cycle 40, the delay grew to about 2.4 Tref, and vctl ended at 0.52 V with rail_lo set.

## 2. Cause

The stage delay at that start is about 2.5 ns, where the line no longer passes a full-swing 50% clock (see the note on slow settings of the delay line). The level shifters then give weak or stuck phases, the samplers read a word of ones, and the decode takes it as under. The cause is inferred from the run's phase errors and force signals, not from probing the sampler inputs.

## 3. Fix

Not fixed yet. The line must pass a full-swing clock over the whole pump range in every band, or the logic must not act on a word taken in a setting where the line does not toggle (for example by gating the decode on the monitor's rail_lo and stepping the band first). The row stays in as a listed miss.
