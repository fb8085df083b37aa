# Escape from two periods took one band a rail time-out

## 1. Symptom

In the model bench at ff, with the pump at 3 + 8 units, the escape from a two-period lock at 80 MHz in band 7 took 305 cycles against the limit of 300 (lock_two_period), and the 40 to 80 MHz reference step 301 cycles to lock. At ss the same case took 295 cycles.

## 2. Cause

At two periods the line is dead, and the detector's guarded up pulses bring it back before three over decodes can start an override, so the override time-out and its new search never ran. The revived band 7 locked at one period with vctl near vdd, far above vref_hi, and each rail time-out stepped one band toward the rail. Each step cost the 32-cycle time-out, the 32-cycle preset and the acquisition, about 70 cycles, and four steps were needed before band 3 locked inside the window.

## 3. Fix

After a fast-rail time-out the logic presets vctl to vmid and reads the band's delay there at the end of the preset. A band that reads under 9/8 Tref at vmid steps one band faster, as before (the case of a kept band whose window ends short of the period). A band that reads over 9/8 Tref at vmid is far too slow for the reference, and the band search runs again. The two-period escape now takes 188 cycles at ff and 186 at ss on the cocotb cases around the design-run fits, and the Icarus testbenches pass unchanged.
