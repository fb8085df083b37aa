# Pump sink ratio set by one wide device came out at 16.4

## 1. Symptom

A SPICE prototype of the pump sank 164 uA for 10 uA of ibp at the typical corner, where 15 x ibp (150 uA) was intended. The source side of the same prototype gave 151 uA, so the up and dn currents differed by 8%.

## 2. Cause

The 14 switchable sink units were drawn as one device of W = 52 um next to a single W = 4 um reference unit. The kit's models bin by width, and the current per micron of the wide device is not that of the narrow one, so the mirror ratio was not the ratio of widths.

## 3. Fix

Every mirror in cp is built from identical units (nfet W = 4 L = 0.5, pfet W = 12 L = 0.5) repeated with the kit multiplier, and every cascode likewise. The DC sweep then gives 149.6 to 150.3 uA for both directions from vctl = 0.4 to 1.3 V at the typical corner.
