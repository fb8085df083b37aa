# The wrap period of the combined output was 98 ps long

## 1. Symptom

At tt and 80 MHz the period from pulse 9 to pulse 1 of the combined output was 1474 ps, against about 1376 ps for the other eight, so the period error was 101 ps peak to peak against a limit of 80 ps.

## 2. Cause

Each stage and level shifter was timed on both edges near lock at tt, at 80 MHz in band 0 and at 40 MHz in band 6. Four unequal loads and edges showed up, each in a different period.

- The corrector senses phi0 through an inverter and a 10 fF route, which no other tap carried. LS0 was 23 ps slower than the other level shifters on both edges, and the wrap period carried that.
- S10 drove only 4 fF. Its output then moved together with its input, so the Miller charge of its wide pair loaded S9 more than any stage loads the one before it. S9 was 12 ps slow on both edges, which lengthened the period from pulse 8 to pulse 9.
- The driver switches its pair gates rail to rail through two inverters, so its tail node jumps at every edge. The jump reached the shared bias rails and moved whichever stage was switching at that moment: the fall of S3 was 8 ps slow and that of S4 3 ps fast.
- S1 took the driver's sharp edges through S0 and was 3 ps slower than the later stages at 80 MHz, and 10 to 13 ps slower at 40 MHz.

The rest of the error is the duty drift of the line (vcdl_duty_drift.md), which the bench of the earlier revision did not hold at the corrector's duty.

## 3. Fix

Every tap other than phi0 now carries a dummy_dcc, a gate copy of the corrector's sense inverter, and 10 fF. A dummy S11 loads S10, whose outputs carry a tap's 8 fF. The driver takes its three bias pins through 100 kOhm and 0.2 pF filters, and a conditioning stage Sc of the stage design sits between the driver and S0. With the corrector settled, the edges bench at tt gives 20.7 ps at 80 MHz and 10.6 ps at 40 MHz, most of it the duty drift. The drift is larger at ss, where the bench gives 72.1 ps at 80 MHz and 87.8 ps at 40 MHz (vcdl_duty_drift.md).
