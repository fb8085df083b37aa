# Line grid: one set of node sets for every level moves the gain at ff

## 1. Symptom

A first version of the grid's node sets took every node voltage from one operating point, the window op at 0.85 V in band 0, for all 72 points. Its operating points converged in 7 to 14 Newton iterations, and the model bench took 558.5 s of CPU against 637.5 s for the committed deck, run together at tt (ratio 0.88, design runs on the schematic, /tmp/tenon_runs/fit/ns1_new_tt and ns1_old_tt). Against the committed deck (runs final_old_C and ns1_model_C at ss and ff, not started together) the delays moved as follows.

| Corner | Delay changes | Figures that moved |
|--------|---------------|--------------------|
| tt | -3.7 to -5.3 ps at 0.4 V in every band, the rest within 1.9 ps | bandwidth_max_mhz 4.566 to 4.555, loop_gain_max 0.2987 to 0.2981 |
| ss | +4.0 to +5.1 ps at the lower window midpoint in every band, up to +4.0 ps at vref_lo and 0.4 V | bandwidth_max_mhz 3.031 to 3.023, loop_gain_max 0.2110 to 0.2105 |
| ff | up to 4.0 ps (band 2 at vref_hi, 0.04%) | bandwidth_min_mhz 2.040 to 2.103, loop_gain_min 0.1477 to 0.1520, band 2 g at vref_hi 0.157 to 0.166, rail_high case at 60 MHz in band 2 from 30 to 31 cycles |

## 2. Cause

Newton's method from a distant start stops within its tolerance of the solution, not at the point that gmin stepping reaches. At 0.85 V the two differed by up to 0.18 mV on the replica's nodes, and such a start moves a delay by a few ps. At ff the 1.3 V level lies 9 mV below vref_hi, so the gain at vref_hi comes from the delay difference over 9 mV, and 4 ps there change g by several percent.

The uniform shifts at single levels have a second cause. The cold start reaches the false operating point of some level shifters (doc/failures/level_shift_false_operating_point.md), which the start run of the final version reports: at 0.4 V at tt (xl5.b2 at 240 V), and at six levels at ss, with four stuck shifters at the lower window midpoint. The single node set avoids them, so the committed delays at those levels carry shifters stuck at the false point.

## 3. Fix

The start run now writes the operating point at each of the nine levels, from the same cold gmin stepping as the committed grid, and each level's points start from their own level's node sets. They converge to the committed operating points within nanovolts and give the committed delays (doc/model.md, section 5). The false operating points are kept with them, and the fit prints a line for each. Removing them moves the delays at those levels by up to about 5 ps and belongs to the level shifter or to a change of the grid's start.
