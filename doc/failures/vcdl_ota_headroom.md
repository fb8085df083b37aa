# The replica amplifier did not regulate the swing

## 1. Symptom

The replica low level sat 0.2 V above its reference at every vctl, so the swing was 0.25 V instead of 0.45 V.

## 2. Cause

The amplifier's mirror was a regular-Vt pfet_01v8, whose diode sat 1.2 V below vdd. That put the drain of the input device below its source, so the input pair had no gain.

## 3. Fix

The mirror devices are pfet_01v8_lvt, whose diode sits about 0.75 V below vdd. The replica now holds its level within 8 mV of the reference from vctl = 0 V to 1.3 V at tt.
