# Narrow replica devices did not match the stage

## 1. Symptom

The half-cell replica was first drawn with every width divided by four. The replica held its low level at 1.21 V while the stages sat at 0.89 V, so the swing was 0.9 V instead of 0.6 V.

## 2. Cause

The kit selects a different model bin for the narrow devices, so a quarter-width low-Vt PMOS does not carry a quarter of the current at the same bias.

## 3. Fix

The stage devices are now four units and the replica uses two units of exactly the same W and L (mult = 2), with the tail bias built from the same units. The replica and stage low levels now agree within 3 mV.
