# Common-mode feedback put 0.6% of offset into the duty

## 1. Symptom

The closed loop settled at 50.55% duty at phi0 (tt, 40 MHz, 40% input), while the pump alone, with its controls held at the same voltages, balanced at 49.8%. After a first fix the loop still settled at 50.38% and 49.66% for 40% and 60% inputs at ff and 40 MHz.

## 2. Cause

The controls carry an antiphase ripple of about 30 mV peak to peak at 40 MHz. The first common-mode sense was one pair with vctrlp and vctrln on two devices in parallel, against vref. In weak inversion that pair weights the higher control, so while the controls stand apart their ripple looks like a common-mode ripple. The feedback then moved the source current in step with ck, and one control received more charge in its own phase than the other.

## 3. Fix

A 0.5 pF gate capacitor on the mirror node brought the tt case to 50.08%. The sense was then split into two pairs, each comparing one control with vref. Each pair is odd, so the antiphase ripple cancels exactly when the common mode sits at vref, and the mirror was lengthened to L=2 so that it does. The ff cases at 40 MHz now settle at 49.98% and 49.96%, and the loop returns from either rail within about 60 cycles without the undershoot that a resistor in the mirror had caused.
