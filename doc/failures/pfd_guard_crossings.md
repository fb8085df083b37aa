# Detector guard outside 7.1 to 10 ns at the crossing corners

## 1. Symptom

The pump bench (schematic netlists, pump with 3 + 8 units), run at four conditions that separate process, temperature and passives, gave the guard lengths in the following table. Each run missed one of the two guard rows, while the locked corners give 7.9 to 8.6 ns.

| Condition | Devices | Supply (V) | Temperature (C) | Res and cap | Guard (ns) |
|---|---|---|---|---|---|
| slow and cold | ss | 1.71 | -40 | high | 12.42 to 12.48 |
| fast and hot | ff | 1.71 | 125 | low | 5.60 to 5.61 |
| slow with low passives | ss | 1.71 | 125 | low | 5.83 to 5.84 |
| fast with high passives | ff | 1.89 | -40 | high | 12.20 to 12.23 |

The largest vctl change through a four-period gap stayed between 0.177 and 0.183 V in all four runs, inside its 0.3 V limit, because the pump current falls where the guard grows.

## 2. Cause

The guard timer's capacitor is discharged by one pump unit and by a 200 kohm resistor. Both currents rise with temperature (the unit is PTAT and the xhigh_po resistor has a negative temperature coefficient), and the capacitor and resistor move with the passives' corner, not with the devices. The compensation was set at the locked corners, where high passives come with 125 C and low passives with -40 C, so temperature offsets the passives there. At the crossing conditions the two add: high passives when cold give about 12.4 ns, and low passives when hot about 5.7 ns. The device corner itself moves the guard little (5.60 ns with ff against 5.83 ns with ss, both hot with low passives).

## 3. Fix

None yet; the circuit is unchanged. The 7.1 to 10 ns window is narrower than the spread of the resistor and MIM corners combined with the temperature range, so the timer must hold its length against each of them separately, not only at the locked pairings.
