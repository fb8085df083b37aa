# Corrector settled slowly after the preset at ss

## 1. Symptom

At ss, 80 MHz and a 60% input the duty at phi0 came within 1% of 50% about ten cycles after the preset fell, then crept on with a time constant of about 15 cycles. After the 46 cycles of the bench it still read 50.24%.

## 2. Cause

The preset tied both controls to vref. The common-mode feedback balances a little away from vref (0.08 V higher at ss, 0.04 V lower at tt), because the source and sink mirrors do not track exactly over the corners. When the preset fell the common mode moved to its balance at the slow rate of the common-mode loop, and the differential loop followed it, since the balance point of the stages moves with the common mode.

## 3. Fix

The preset now only shorts vctrlp to vctrln with one NMOS switch and leaves the common mode to the feedback, so the controls already sit at the common-mode balance when the preset falls. The same case now settles within 0.5% eleven cycles after the release and reads 50.12%.
