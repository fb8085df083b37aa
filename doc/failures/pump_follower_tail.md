# Dummy-node follower drew 400 uA at low vctl

## 1. Symptom

The pump's supply current in the DC sweep rose from 180 uA at vctl = 1.5 V to 420 uA at 0.3 V at the typical corner, where about 190 uA was expected at every vctl.

## 2. Cause

The tail of the pmos-input half of the follower was an lvt pfet whose gate was the bias vbp of the regular-Vt current-source units. With a threshold about 0.4 V lower than the units it mirrors, it conducted hundreds of microamps, and the pmos-input half is fully on at low vctl.

## 3. Fix

The tail is now two regular-Vt units of the pmos current source (W = 12 L = 0.5), so it carries 20 uA. The supply current of the pump is 200 uA at the typical corner, flat over vctl.
