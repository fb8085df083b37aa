# Pump up current fell 7% at vctl = 1.3 V

## 1. Symptom

In the DC sweep of the prototype the up current dropped from 150 uA at vctl = 0.85 V to 139 uA at 1.3 V (typical corner) and to 134 uA against 199 uA of dn current at ss, 1.71 V, 125 C. The dn side held within 1%.

## 2. Cause

Two effects added up. The pmos current source was a regular-Vt device and its cascode an lvt device, but the cascode gate was taken a resistor drop below the source gate, as for a matched pair. The lower threshold of the cascode left 0.53 V across the source and 0.03 V across the cascode at vctl = 1.3 V, so the cascode sat in triode. The lvt steering switch of W = 8 um also dropped 0.18 V at 200 uA.

## 3. Fix

Source and cascode are now both regular-Vt pfets (W = 12 L = 0.5 and W = 6 L = 0.2 units), with a 0.2 V resistor drop between their gates, and the steering switch is an lvt pfet of W = 12 um. At ss, 1.71 V the up current is 2.6% below dn at vctl = 1.3 V and within 0.4% at 0.85 V.
