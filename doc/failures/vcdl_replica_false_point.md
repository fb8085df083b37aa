# The line's bias settled on a false point at ss with low passives

## 1. Symptom

With the band plates defined, the tuning bench at ss, 1.71 V, 125 C with low resistors and capacitors gave no delay at seven of its eight points at vctl = 0 V (every band but band 4). The operating point had vbn at -0.743 V and node x of the replica at -0.637 V, with 1.22 mA and 0.21 mA in the forward-biased drain junctions of the replica's M7 and M8, and the transient stopped with a time step too small at its first point (design run c1-repro, schematic).

## 2. Cause

An operating point run of the same deck (design run c1-debug, schematic) showed the driver's filtered bias vbn_f at 9.7e14 V. Its resistor R3 was a res_xhigh_po, whose kit model scales the body resistance by 1.12 - 0.12 sqrt(1 + (0.044 V)^2) at this length, so the resistance is negative above about 206 V across it. Far above that the body passes an almost constant 1.7 mA from the lower terminal to the higher one, whatever the voltage. vbn_f has no other DC path (a gate and C1), so that current was drawn out of vbn, which fell until the junctions supplied it. The point is not a solution of the circuit's equations, because 1.69 mA enters vbn_f and nothing leaves it, but ngspice reported the operating point converged and only the first transient step failed. The plate ties were the trigger. With the ties taken out of the stage the same run found the right point (vbn 0.751 V) in all eight bands, and with the switches to vdd taken out instead it found the false point in all eight. A `.nodeset` of vbn_f at 0.75 V left the same seven bands on the false point, so the remedy is in the circuit rather than in the deck.

## 3. Fix

R3, R4 and R5 of the driver are res_high_po_0p35 with L = 128 um, whose model has no voltage coefficient. They measure 128 kohm at tt and 27 C against 129 kohm for the old resistors, and 110 to 150 kohm over the locked and crossing corners against 110 to 148 kohm. The tuning bench now also reads vbn_f, vbcas_f and vbp_f in its node extremes.

The results with the change at the locked corners and at the crossing conditions of "Crossing corners", section 1, are given in the following table (design runs, schematic, fix-* with the change and base-* without it, in the same folders under c1-runs). The crossing (c1) without the change is design run c1-repro.

| Condition | range_low (MHz) | range_high (MHz) | band_overlap (%) | reach_fast_window | reach_slow_window |
|---|---|---|---|---|---|
| tt | 165.19 (165.19) | 992.01 (991.92) | 80.67 (80.63) | 1.3083 (1.3083) | 1.4834 (1.4837) |
| ss | 165.95 (165.93) | 830.71 (830.70) | 58.49 (58.49) | 1.2691 (1.2690) | 1.3690 (1.3690) |
| ff | 175.85 (175.85) | 1186.47 (1186.57) | 104.59 (104.62) | 1.3459 (1.3454) | 1.6153 (1.6152) |
| (a) | 95.20 (95.21) | 924.94 (924.75) | 115.89 (116.05) | 1.3844 (1.3849) | 1.7196 (1.7204) |
| (b) | 274.55 (274.54) | 1034.77 (1034.79) | 58.08 (58.08) | 1.2239 (1.2239) | 1.3754 (1.3754) |
| (c1) | 254.64 (no figure) | 948.84 (no figure) | 51.47 (no figure) | 1.1903 (no figure) | 1.3661 (no figure) |
| (c2) | 107.17 (107.17) | 960.21 (960.12) | 101.36 (101.35) | 1.3548 (1.3543) | 1.6601 (1.6602) |

The figures without the change are in parentheses. At (c1) every point gave a delay. The node extremes there are 1.780 V and -0.040 V. The highest is the on plate bp0 of S5 in band 1 at vctl = vdd, which reached the same 1.780 V without the change. The lowest is vbp_f at vctl = vdd, whose operating point there is 9 mV and which moves by about 40 mV either way in the transient, most likely through the gate capacitance of the driver's loads. vbp_f drives gates, a MIM capacitor and a poly resistor only, so no junction sees it.

The filters of the override pulse (R1 and R2) and of the detector's guard (R4 and R5) are res_xhigh_po on nodes of the same kind and were not changed.
