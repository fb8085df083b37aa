# Falling data sampled earlier than rising data

## 1. Symptom

With minimum input devices in the master (PMOS W=0.84), the bench placed the metastable point of a falling d about 100 ps ahead of that of a rising d (tt). Setup, taken at 10% clock-to-q push-out, was 117 ps and came from the falling edge, against 41 ps of hold.

## 2. Cause

A falling d pulls m up through two PMOS in series, and that path is cut when ckb rises, one inverter delay before ck falls and cuts the NMOS path. The slow pull-up and the early cut both move the falling edge's sampling point earlier.

## 3. Fix

The master's input PMOS (M5, M6) were widened to 1.26 um and the second clock inverter (M3, M4) to 1.68/0.84 um, so ck follows ckb sooner. With the final loads the two metastable points lie about 65 ps apart at tt, and setup plus hold is 111 ps at tt, 142 ps at ss and 101 ps at ff. The input capacitance of d rose to 2.0 fF, which every tap carries through tap_dummy. Closing the gap further needs still wider PMOS, which raises the tap load. A trial with W=1.68 um brought the two points within 15 ps at ss but lengthened the push-out, so setup rose from 114 to 142 ps there.
