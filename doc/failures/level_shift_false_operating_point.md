# A level shifter held its output from a false operating point

## 1. Symptom

Two tracking runs on the netlists with the added stage Sc and the dummy S11 lost a phase for the whole run, phi9 at tt (held high, while phi8 toggled 28 times) and phi0 at ss (held low from the start). At ss the corrector then ran its controls to the rails (vctrlp 1.68 V, vctrln 6 mV) and the line stopped. Runs of the same deck on the same netlists with other presets of vctl and the corrector's controls ran normally.

## 2. Cause

A three-cycle run at tt with the shifter's nodes saved showed b2 of the tap 9 shifter at 240 V at the operating point, and between 228 and 253 V through the transient, with a2 at vdd and tail2 up to 2.3 V. The shifter's inputs p9 and n9 swung 0.4 V, but its output stage never moved. The loads R3 and R4 are res_xhigh_po, whose kit model scales the body resistance by 1.12 - 0.12 sqrt(1 + (0.072 V)^2) at this length. Above about 125 V the resistance is negative, so a node held far above vdd is a consistent solution of the model. Gmin stepping reaches it from some presets and not from others. With a `.nodeset` of a2 and b2 on every shifter the same two phases stuck again. This is the likely cause of the stuck tap 7 shifter at ss recorded in the note on the line's window reach, which was not found then.

## 3. Fix

The tracking bench sets a2 and b2 of every shifter with `.ic` (a2 at 0.41 vdd, b2 at vdd, the shifter's state with p above n, as every tap sits at the operating point). A circuit fix (a load model without this voltage coefficient, or a shorter resistor of another type) belongs to the level shifter and is not made here. Other decks of the whole loop carry the same hazard.
