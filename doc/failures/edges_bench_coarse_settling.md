# Edges bench: a coarse step while the corrector settles moves the periods

## 1. Symptom

The edges deck was run with a coarse step over its first seven cycles and the committed step of 1/1800 reference period over the three cycles that it records. The `.tran` line gave no step limit, the control block set `nostepsizelimit` for a first `run` that a `stop when time > tfrom` ended, and unset it before `resume`. The coarse part then ran at the truncation error's own step, with a limit of 3/50 of a reference period, and with trtol lowered in some runs. The following table gives the runs at tt and 40 MHz (design runs, schematic, one ngspice thread each). Only the first two ran as a pair, started together; the others ran beside other runs at a load of 5 to 7, so their CPU figures are rough.

| Run | Settling cycles | Timepoints | CPU (s) | Period 9 (ps) | period_dj_pp (ps) | vctrln at the last phi0 rise (mV) |
|-----|-----------------|------------|---------|---------------|-------------------|-----------------------------------|
| p1_old_tt40 (committed deck) | 1/1800 | 18127 | 480.2 | 2769.9 | 7.63 | 838.21 |
| p1_v1_tt40 | trtol 7 | 6653 | 223.1 | none | none | 839.33 |
| r_v2_tt40 | trtol 1 | 9218 | 297.9 | 2765.1 | 7.34 | 838.33 |
| r_v3_tt40 | trtol 0.3 | 11802 | 326.2 | 2767.6 | 7.04 | 838.28 |

The committed deck's timepoints were counted in r_v4_tt40, the same deck with KLU, which takes the same steps. p1_v1_tt40 gave no figure, as phi0's duty moved +0.115% in the last cycle. In r_v2_tt40 and r_v3_tt40 periods 1 to 8 stayed within 0.5 ps of the committed deck and period 9 moved by -4.8 and -2.3 ps. A lower trtol makes the coarse part dearer faster than it makes it closer, because the truncation error rejects 1149 and 1919 timepoints there.

## 2. Cause

The coarse cycles leave the corrector's controls off at the switch, and the error shrinks by only about 38% a cycle once the fine step takes over. At the first phi0 rise of the record, vctrlp was 3.0 mV low in p1_v1_tt40 and fell to 1.9 and 1.2 mV at the next two rises. The wrap period moves by about 35 ps for each mV left on vctrln at the measured cycle (+0.12 mV and -4.8 ps in r_v2_tt40, +0.07 mV and -2.3 ps in r_v3_tt40), through phi0's duty (49.982% and 49.987% against 49.993%) and the line's duty drift. A coarse part that ends three cycles before the measured one must therefore leave the controls within about 0.05 mV, which the truncation error does not reach at any trtol that saves CPU. Ending it earlier saves too little, since about nine fine cycles are needed to bring a 3 mV error under 0.05 mV.

The committed deck itself has not settled at that level. Its vctrlp still rises by 0.17 and 0.10 mV over the last two cycles, and the floating bottom plates of band 0 (the band that is off at tt and 40 MHz) rise by 1.3 to 2.1 mV a cycle in cycles 6 to 9, about 7% less in each cycle (r_dold_tt40, the committed deck with these nodes saved from time zero). The bn0 plates move by less than 0.15 mV a cycle. Whether the plates or the corrector set the error of the coarse runs was not measured, as the plates were not saved in them.

Note that ngspice applies the restored step limit only from tstart on. A stop at 3 reference periods with the record from 7 (r_v5_tt40) took 6590 timepoints, as many as a stop at 7, and a small RC deck showed the same.

## 3. Fix

Not taken. The deck keeps the committed step over all ten cycles and takes KLU in place of the default sparse solver, which gave the same figures to 0.01 ps (r_v4_tt40). A cut to half of the CPU needs a measured cycle that has settled within 2 ps from a cheaper start, either a corrector that settles faster than 38% a cycle or a defined DC level on the band capacitors' bottom plates. Both are changes to the circuit.
