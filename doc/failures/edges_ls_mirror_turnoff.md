# Level shifter mirror nodes turned off slowly

## 1. Symptom

The first level shifter was a symmetric OTA: an NMOS pair with lvt PMOS diode loads, PMOS mirrors onto the output node and an NMOS mirror for the pull-down. With a tap slope of 0.2 V/ns its delay was 0.8 to 1.4 ns, and the spread of its rise delay over 20 mismatch samples was 30 to 35 ps, twice what the pair offset alone gives (about 15 ps).

## 2. Cause

The pair steers its whole tail current, so the diode on the off side loses all its current. Its gate then drifts towards vdd - |Vt| and its current decays slowly, while the mirror of that node keeps fighting the output. Every edge therefore waits on a slewing node whose speed is set by mirror currents, and the mismatch of those currents (lvt PMOS at about 9 mV um) moved the edges by as much as the input offset did. Sized-up mirrors matched better but were slower, which made the spread worse.

## 3. Fix

The shifter now amplifies before it converts. A resistor-loaded preamp (high_po, gain about 8) and a second resistor-loaded pair give a 0.8 V swing hanging from vdd, and only then an lvt push-pull with an NMOS mirror makes the rail-to-rail node. The mismatch of the later stages is divided by the preamp gain and their edges are fast, so the spread of the rise delay fell to about 23 ps at 0.2 V/ns, of which the input pair gives about 16 ps. A ratio of 1.3 on the NMOS mirror sets the rise and fall delays within 15 ps at every corner.
