# Loop bandwidth at the window's low end at ff

## 1. Symptom

The model bench computes each locking band's bandwidth at 80 MHz with its lock point at either end of the monitor's window, where drift can move it. At ff, with the pump at 3 + 12 units (about 145 uA), g reached 0.58 at vref_lo in band 3, 11.8 MHz against the limit of 8 MHz. The least g at ss was 0.163 (2.3 MHz).

## 2. Cause

The line's relative sensitivity d(ln D)/dvctl is about twice as high at vref_lo as at vref_hi, and the fast corner has the smaller loop capacitor. Over the three corners and both window ends g spans 0.163 to 0.579, a ratio of 3.6 against 4.1 between the bandwidth limits, so a pump current exists that places every case inside, with little margin.

## 3. Fix

The pump's switched sink and source went from 12 to 8 units (normal current 3 + 8 units, about 110 uA), with the cascodes scaled to 11 units so each keeps the unit current density. The override current of three units is unchanged. In the model bench design runs, bandwidth is 2.09 to 4.57 MHz at tt, 1.64 to 3.04 MHz at ss and 2.04 to 7.38 MHz at ff. A line with a flatter sensitivity across the window would give more margin at both ends.
