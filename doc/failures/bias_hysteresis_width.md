# Window comparator hysteresis three times its sizing

## 1. Symptom

The first low comparator of vctl_monitor had a W=4 L=1 PMOS input device on vctl, a W=3.5 device on vref_lo and a switched W=1 device beside it. The widths were chosen for about 8 mV of threshold shift each way. At tt the trip with vctl rising was 7 mV above vref_lo, as sized, but the trip with vctl falling was 27 mV below it, so the hysteresis was 34 mV and centred 10 mV low. An earlier version with a W=0.65 switched device showed the same error.

## 2. Cause

The pfet_01v8 model has a strong narrow-width effect. At the same gate and source voltages a W=1 L=1 device carried 0.29 uA against 0.48 uA for W=4, so 2.4 times the current per micron. The switched device therefore raised the current of the reference side by about two thirds instead of the intended 29%. The NMOS high comparator showed the effect only weakly.

## 3. Fix

Each input device of both comparators is now built from identical W=1 L=1 units: eight on vctl, seven on the reference and two more on the reference through the switch. The reference side is then 7/8 or 9/8 of the vctl side whatever the per-unit current is. At tt the low comparator now trips 0.7 mV from vref_lo with 17.6 mV of hysteresis, and the high comparator 1.5 mV from vref_hi with 12.9 mV.
