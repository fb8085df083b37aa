# The pump's mirror units set the static phase error under mismatch

## 1. Symptom

static_phase_error_mismatch was met with little margin: the ten tracking samples of the clean-clone sign-off run of revision "Model notes: band steps on the line at tt, ss and ff; pending list: band_step rows" settled at 18.58, 53.60, 15.84, -45.63, 53.69, -15.10, -14.29, -2.35, -8.67 and 22.41 ps against 60 ps. With the band plates defined, whose devices draw their own fixed-seed mismatch and so move the draw of every device after them, sample 4 read 72.14 ps (failure note "The off band capacitors' bottom plates floated", section 4).

## 2. Cause

The pump's up and down currents are mirrored from single reference units (M2 and M3, W = 4 um, L = 0.5 um, and the PMOS M6, W = 12 um, L = 0.5 um), and the ratio of the two currents carries the Vt mismatch of M3, M6 and the two output groups. By the kit's mismatch coefficients (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8) one unit's Vt sigma is 2.37 mV for the NMOS and 2.39 mV for the PMOS. In lock the detector's up and down pulses overlap for its reset time, so a current ratio error of a few percent moves the settled error by a few percent of that overlap, which is the spread seen.

The three largest samples were run again with the devices of one cell free of mismatch. Copies of the kit's nfet_01v8 and pfet_01v8 subcircuits were made with their mismatch term multiplied by 0, so that each copy still draws its random number and every other device keeps its own draw, and the cell's devices were pointed at the copies. The low-Vt switches and the follower of the pump kept their mismatch. Sample 4 run unchanged in the same way reproduced the sign-off figure (-45.63 ps). The results are given in the following table (design runs spe-attribution, tracking bench at tt, schematic).

| Sample | Sign-off (ps) | Pump free of mismatch (ps) | Detector free of mismatch (ps) | Both free (ps) |
|---|---|---|---|---|
| 2 | 53.60 | -1.21 | 54.76 | not run |
| 4 | -45.63 | -3.97 | -50.13 | -7.83 |
| 5 | 53.69 | -6.12 | 56.08 | not run |

## 3. Change

Every mirror unit of the pump is four times the area at the same W/L (W = 8 um, L = 1 um for the NMOS, W = 24 um, L = 1 um for the PMOS), which halves the Vt sigma of each unit. The detector's guard unit (M143) and the override timer's two units (M5 of ovr_pulse) take the same unit, so their currents stay a fixed ratio of the pump's. The pump bench at tt, ss and ff moved by under 0.4% in its nominal current (107.3 against 107.6 uA at tt), and the guard rows stayed met (7.88 to 8.53 ns, design runs pump-units, schematic).

With the larger units and the band plates defined, the ten tracking samples at tt (design run track_mm, schematic) settled at 8.51, -19.51, 4.28, 14.98, 4.00, 0.07, 1.10, -3.75, -6.14 and 12.04 ps, every one locked. Their sample standard deviation is 9.9 ps against 31.3 ps before.

With the corrector's control capacitors at 0.7 pF as well (design run s10_tt, the tracking start chosen for that corrector), the same samples settled at 3.50, -31.36, 14.16, -44.61, -0.71, -12.23, 26.31, -22.62, 23.25 and -7.53 ps, a standard deviation of 23.3 ps. Sample 4 of that run with the pump's devices free of mismatch read -20.68 ps (-20.45 ps with its low-Vt devices free as well). Why the smaller capacitors widen the settled spread was not found, and they are not in the design (failure note "The corrector's 0.7 pF control capacitors").
