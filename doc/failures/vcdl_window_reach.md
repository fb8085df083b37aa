# Band reach inside the monitor's window is short of the drift budget

## 1. Symptom

The tuning bench, with the window levels taken from the bias block's ladder (vref_lo, vmid and vref_hi at 0.250, 0.472 and 0.693 of vdd), gives the least fast reach D(vmid)/D(vref_hi) over the bands as 1.308, 1.268 and 1.345 at tt, ss and ff (band 0), against 1.396, which is 1.125 (1 + 1.125 d) with the largest drift of any band (d = 0.214, the row reach_fast_window). Judged band by band against each band's own drift, the least margin (fast reach over its limit) and the least slow reach over the bands were as shown below.

| Corner | Fast margin (band) | Slow reach (band) |
|---|---|---|
| tt | 1.000 (7) | 1.482 (0) |
| ss | 0.937 (7) | 1.368 (0) |
| ff | 1.036 (7) | 1.613 (0) |

At ss the fast reach missed in bands 4 to 7 and the slow reach missed in bands 0 and 1.

## 2. Cause

The drift d at a held vctl of 0.849 V over -40 to 125 C and 1.71 to 1.89 V at tt ran from 3.9% in band 0 to 21.4% in band 7. The replica's floor current comes from ib, which is PTAT, and the control current through the res_xhigh_po source resistor R1 also rises with temperature, because that resistor has a TC of -1.47e-3 /K. In the slow bands the delay follows the tail current because the band capacitors dominate the load, so these bands were much slower when cold. Band 0 is dominated by device capacitance and slows when hot.

At ss the fast reach was 1.27 to 1.31 in every band, whatever the drift. Near vref_hi the replica's OTA drives vbp down to its floor (0.15 V at ss in attempt K below), so the loads stop following the tail current and the delay flattens. The slow end is held by the floor current, since the replica's follower is off below about 0.45 V, and it cannot move far because band 7 at ss already stops passing a 40 MHz clock at vref_lo.

## 3. Fix

A change that meets both limits was found on the tuning bench and is not yet in the design, because the whole loop on it failed at ss (section 6). In it, the source resistor R1 of the replica is res_high_po (TC +0.51e-3 /K, 40 kohm), which flattens the control current over temperature. The loads of the stage and of the replica are widened from W = 2.8 to 3.5 um, so vbp stays off its floor up to vref_hi at ss. The ladder places vref_lo, vmid and vref_hi at 0.245, 0.472 and 0.719 of vdd. In the bias bench at ss, rail_lo then asserts at 0.412 V and rail_hi at 1.235 V, both inside the pump's working range of 0.4 to 1.3 V.

The table below gives the tuning bench figures for the changed line (runs N_tt, N_ss2 and N_ff) on the schematic netlists. The drift runs of section 5 give the d used for the margin.

| Corner | Fast margin (band) | Slow reach (band) | Band 7 p9 swing at vref_lo (V) | vbp at vref_hi (V) | Range (MHz) | Overlap (%) | Step |
|---|---|---|---|---|---|---|---|
| tt | 1.092 (0) | 1.578 (0) | 0.477 | 0.362 | 168 to 1084 | 97 | 1.188 |
| ss | 1.047 (0) | 1.435 (0) | 0.161 | 0.202 | 171 to 889 | 70 | 1.189 |
| ff | 1.118 (0) | 1.734 (0) | 0.597 | 0.503 | 176 to 1297 | 125 | 1.176 |

Both reach limits are met at every corner, but the slow reach at ss has 1.8% of margin, short of the 3% aimed at. Band 7 still stops passing a 40 MHz clock at vref_lo at ss (0.161 V of swing against 0.044 V before the change). The gain of the line at vmid rises by about 10% (band 0 at tt from 0.83 to 0.92 per V of ln delay), and the line's supply power at vmid in band 0 at tt rises from 1.94 to 2.21 mW.

## 4. Attempts

Each attempt below was run on the tuning bench with the schematic netlists. Fast margin is judged with the attempt's own d where its drift runs were made, and otherwise with the d of attempt G, as marked. The p9 swing is the differential swing of band 7 at vref_lo in the last of six periods of a 50% clock at 40 MHz, and a band under 0.2 V counts as dead.

| Attempt | Change from the first line | Corner | Fast margin | Slow reach | Band 7 p9 swing (V) |
|---|---|---|---|---|---|
| first line | none | tt | 1.000 | 1.482 | 0.453 |
| first line | none | ss | 0.937 | 1.368 | 0.044 |
| first line | none | ff | 1.036 | 1.613 | not read |
| A | floor 2.5 uA (M2 W=1) | tt | not judged | 1.765 | 0.002 (bands 4 to 7 dead) |
| B | as A, R1 L=5.2 | tt | not judged | 1.860 | 0.002 (bands 5 to 7 dead) |
| E1 | R1 on res_high_po, 37 kohm | tt | 1.110 | 1.608 | 0.499 |
| E1 | R1 on res_high_po, 37 kohm | ss | 0.974 | 1.468 | 0.221 |
| G | R1 on res_high_po, 45 kohm | tt | 1.069 | 1.533 | 0.475 |
| G | R1 on res_high_po, 45 kohm | ss | 0.981 | 1.405 | 0.101 |
| G | R1 on res_high_po, 45 kohm | ff | 1.106 | 1.673 | 0.605 |
| GL | G, vref_hi at 0.719 of vdd | ss | 0.998 (d of G) | 1.405 | 0.102 |
| J1 | G, floor from a 312 kohm resistor on pg and M2 W=0.42 | tt | not judged | 1.594 | 0.048 |
| J1 | as above | ss | not judged | 1.498 | 0.003 (bands 5 to 7 dead) |
| K | G, cascode bias diode M9 W=1.5 | ss | 0.974 (d of G) | 1.398 | 0.116 |
| L1 | G, loads W=3.5 | ss | 1.009 (d of G) | 1.384 | 0.122 |
| L2 | G, loads W=4.2 | ss | 1.009 (d of G) | 1.374 | 0.169 |
| M | R1 40 kohm as 2.6 kohm res_xhigh_po and res_high_po in series, loads W=3.5, new ladder | tt | 1.114 (d of G) | 1.576 | 0.479 |
| M | as above | ss | 1.036 (d of G) | 1.434 | 0.165 |

The drift of each band for the first line, for E1, for G and for the change is given below.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| first line | 0.039 | 0.034 | 0.079 | 0.116 | 0.147 | 0.172 | 0.195 | 0.214 |
| E1 | 0.076 | 0.026 | 0.029 | 0.060 | 0.085 | 0.106 | 0.124 | 0.139 |
| G | 0.074 | 0.021 | 0.038 | 0.072 | 0.099 | 0.122 | 0.142 | 0.159 |
| change | 0.103 | 0.047 | 0.018 | 0.045 | 0.073 | 0.097 | 0.117 | 0.135 |

A smaller floor raises both reaches but the slow bands then stop passing the clock at vref_lo. A faster line gains slow reach at ss but loses fast reach there, because the loads saturate. A wider cascode bias diode (M9) lowers vbcas and costs fast reach, and loads wider than 3.5 um gain nothing more.

## 5. Drift runs

The drift of the changed line comes from the tuning bench at the tt process with vctl_hold = 0.849 at (-40 C, 1.71 V), (-40 C, 1.89 V), (125 C, 1.71 V), (125 C, 1.89 V) and at nominal. For each band, d is the largest over the smallest delay at vmid less one. The bench keeps these values in its own table, and they must be measured again after any change to the line or its bias.

## 6. Loop on the changed line

The change was put into a copy of the design with the loop's start points moved to match (vctl0 of 0.66, 0.81 and 0.74 V at tt, ss and ff) and run through the loop bench. At tt the loop locked (8.0 ps of static phase error, 50.9% output duty, 5.43 mW). At ss the level shifter of tap 7 stayed low for the whole run while its inputs p7 and n7 swung 0.45 V, as those of taps 6 and 8 did, and the lock figure could not follow the edges. The cause is not found yet. The tuning bench at ss had shown a similar stuck level shifter on phi9, which is why its clock check reads the differential swing at p9. Until this is understood the design keeps the first line, and the rows reach_fast_window and reach_slow_window stand in the pending list with the first line's figures.
