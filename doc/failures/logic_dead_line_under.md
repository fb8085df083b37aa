# A line that had just died started an under override

## 1. Symptom

In tests/rtl/tb_dll_seq.sv the case reference_step_40_to_80 locked in band 7 at 40 MHz and then stepped the reference to 80 MHz, which leaves the line at 2 Tref with stages over the dead limit. The logic held force_dn for 5 cycles before force_up, so the first override drove the delay the wrong way.

## 2. Cause

The dead line's samplers read a frozen word of all ones, which decodes as under at once. The tail check needs the two-flop synchroniser and four unchanged comparisons, so it reads dead about seven cycles after the line stops, while three identical under decodes start the under override after three cycles. Gating under with the last comparison alone did not help, because the last tail toggles still pass the synchroniser for three cycles after the line has died.

## 3. Fix

Under is decoded from the sampled word of three cycles earlier, which lines it up with the tail comparison that covers it, and is taken only when the tail changed in that comparison and the word was sampled in the current band of the acquisition. An under override that meets a dead line turns to over. The over flag and both releases still use the current word. After the fix the case gives 64 force_up cycles and no force_dn, and removing the gate makes the case and dead_line_1.8T_overridden_up fail again.
