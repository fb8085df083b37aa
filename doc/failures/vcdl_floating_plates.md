# The off band capacitors' bottom plates floated

## 1. Symptom

Each band capacitor was switched at its bottom plate by an NMOS to ground, so the plate of a capacitor whose bit is 0 floated. The line's tap swing pumped the plates of the tap that starts high down to about -0.43 V, where the switch's drain junction clamped them every cycle, while the plates of the tap that starts low swung between 0 and 0.52 V. This was seen in a line run at tt, 80 MHz and vmid, band 0 from a settled start and after steps from band 7 (design runs, schematic). The two sides of every stage therefore carried different loads, so the line's duty drifted, and the plates leaked back by 1 to 2 mV a cycle for tens of cycles. The edges bench read period_dj while it still moved: over a 16-cycle run its period_dj_pp went on changing by several picoseconds a cycle at tt and 80 MHz, and at ss and 40 MHz the ten-cycle figure (86.45 ps) missed the specification's 80 ps.

## 2. Cause

A floating node between a MIM capacitor and a reverse-biased junction has no DC level. Its level is set by the junction's clamping and leakage, which depend on the tap's history, the band that was on before and the temperature.

## 3. Fix

Every plate has a defined level in both states. An on capacitor's plate is held at vdd by a PMOS (W = 1 um per unit, 3.7 kohm at tt, gate from the band's complement), and an off capacitor's plate is tied to its own tap by a minimum PMOS gated by the band bit. An off capacitor then has no voltage across it in DC, the edge still couples through it to the small parasitic of its plate, and its plate follows the tap. In the tuning runs the highest of the bias, tail and plate nodes that the bench prints was 37 mV over the supply at tt and 42 mV over it at the crossing of fast devices with high passives, so a switch's or tie's drain junction sees at most about 40 mV forward, where it carries no measurable current. Which node reached that level was not read. A band step moves a plate by at most the tap swing (from the tap's level to vdd, or back), and the taps' common mode did not move in the line runs (1.54 V at its lowest, before and after). The switches sit on vdd because the tap's load returns there. The three complements come from one inverter a bit in a cell of their own (vcdl_band), shared by the fourteen stages.

The results are given in the following table (design runs, schematic, edges bench at 16 cycles with no mismatch, each new figure settled within 2 ps over its last three cycles). The figures before are those of the ten-cycle deck in the last sign-off and its 14-cycle copies.

| Corner | period_dj_pp 80 MHz (ps) | before | period_dj_pp 40 MHz (ps) | before |
|---|---|---|---|---|
| tt | 5.43 | 16.63, moved 10.95 ps over its last three cycles | 12.65 | 9.24, rose from 7.6 to 12.6 ps by cycle 14 |
| ss | 21.63 | 72.14, 63.6 ps by cycle 14 | 67.21 | 86.45 |
| ff | 18.92 | 7.38 | 39.22 | 40.05 |

At ff and 80 MHz the figure still rises by 0.3 to 0.6 ps a cycle at the end of the run, within the 2 ps check. The tuning bench moved by under 0.6% (range_high 830.7 against 832.2 MHz at ss, 1186.6 against 1193.7 MHz at ff, overlap and both window reaches slightly larger at every corner).

A wider switch (W = 2 um) cut range_high at ss to 819.6 MHz, because in the off state its drain junction is the load that the capacitor couples the tap to.

## 4. First sign-off run and what it needed

A whole sign-off run of the change alone on a clean clone (schematic) met period_dj at every corner and both frequencies on a settled cycle in a 14-cycle deck (5.43 and 12.67 ps at tt, 21.48 and 67.23 ps at ss, 17.95 and 39.05 ps at ff, at 80 and 40 MHz) and every row met before but one. static_phase_error_mismatch read 72.14 ps in sample 4 against 60 ps (10.1 to 72.14 ps over the ten samples, 2.35 to 53.69 ps before). The added devices draw their own fixed-seed mismatch, which moves the draw of every device after them, so the miss was a new draw of the loop's own phase-error spread, which the pump's mirror units set (failure note "The pump's mirror units set the static phase error under mismatch"). The change went in with those units at four times the area.

At the crossing of slow devices with low passives (ss, 1.71 V, 125 C, low resistors and capacitors) six of the tuning bench's eight points at vctl = 0 V gave no figure (seven with the larger pump units), because the ties led the solver to a false point of the driver's bias filter (failure note "The line's bias settled on a false point at ss with low passives"). The driver's filter resistors were changed for it.

The edges deck needs 14 cycles for its settle check, against the ten of the deck with floating plates. A corrector with 0.7 pF control capacitors did not shorten it (failure note "The corrector's 0.7 pF control capacitors", doc/cpu_time.md, section 13).
