# A band search after an override time-out kept a band that died during its step

## 1. Symptom

In the cocotb logic bench (benches/cocotb/logic_cases.py) around the loop model fitted at tt, the case search_fast_end_x1.40 ran the reference at 186.4 MHz, 1.4 times above the fastest band's highest frequency with vctl at vdd. The first search started at vmid (0.849 V) and kept band 0, as it must. After the override time-out the second search started at 1.135 V and kept band 2, and the loop parked in band 2. cal_fail was still set and lock was never asserted, so the unreachable reference itself was flagged correctly.

## 2. Cause

The preset before the new search lasts 32 reference cycles, which is 172 ns at 186 MHz, while the model's preset time constant is 147 ns. The search therefore began while vctl was still falling from the override. Band 2 was alive at 2.74 Tref when its trial began and crossed the model's dead limit of 2.84 Tref three cycles before the end of its 12-cycle step. The tail of the last live cycles still passed the synchroniser, so the dead-line check did not fire. The frozen word of all ones decoded as under, and the search kept the trial bit. The 12-cycle step covers a line that dies at a band change, but not a line that dies during the step because vctl is still moving.

## 3. Fix

Not fixed yet, because the RTL is not changed by the bench. Either the preset must last long enough for vctl to settle at every reference the loop can see (a count in pclk cycles or a longer count in reference cycles), or the search must take under only from a word whose tail changed since it was sampled, as the acquisition decode already does. The case stays in the bench as a failure until one of these is made.
