# Pulse guard moved the detector's zero-charge offset by 3 ps

## 1. Symptom

With the first pulse guard in place, the pump bench's zero-charge offset at vctl = 0.85 V went from -1.3 to -4.6 ps at tt, and from -13.5 and -12.4 ps to -18.6 and -16.1 ps at 0.4 and 1.3 V. Runs of the same bench with the old detector and the new pulse cell gave -0.5 ps, so the change was in the detector.

## 2. Cause

Three additions each added a share. A complementary nor2 on q_u and q_d put 2.1 um of gate on each flop output, the guard's hold entered the reset nor as a third series pmos, and arm_u drove both an inverter and a nand input while arm_d drove only an inverter. In a reset the arm latch must fall before rstb rises again, and the flop outputs set the reset timing, so loads there change the up and dn pulse widths differently. The pump's up switches are pmos and its dn switches nmos, so equal loads on the two flops are not neutral either.

## 3. Fix

The guard now senses the flops through a pseudo-nmos nor (one 0.42 um gate on each of q_u and q_d), the hold is ored into pd_rst ahead of the original reset nor2, and the clear gate takes ref from arm_u through two inverters, so arm_u and arm_d each carry one minimum inverter. The offset is back to -1.3 ps at 0.85 V and -15.0 and -13.7 ps at 0.4 and 1.3 V.
