# Loop bench could not choose the start band by corner

## 1. Symptom

The loop deck chose the core's model with an `.if (vdd > 1.85)` block, so that ff would start in band 1 and tt and ss in band 0, as the band search keeps them. Every run stopped before the transient, with ngspice reporting undefined parameters of the kit's models (crdlm2, rrdl, cp1f and others).

## 2. Cause

Any `.if` block in a deck that also reads the kit's model files breaks ngspice 45's parameter substitution in those files. A deck of the kit's header, `.if (1)` and one cap_mim_m3_1 fails the same way. The band cannot be passed another way, because sim_args is a list of strings and takes no parameter, inside or outside the quotes.

## 3. Fix

The deck starts in band 0 at every corner. At ff the search keeps band 1 and the deck's vctl0 is still the band-1 value, so the ff loop run starts from a different delay than intended. The ff start stays open until the start band can follow the corner.
