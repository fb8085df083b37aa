# The corrector's 0.7 pF control capacitors

## 1. Symptom

With the corrector pump's two control capacitors cut from about 1.0 pF (W = 22.6 um, L = 22 um) to 0.70 pF (W = 15.6 um), together with the band plates defined and the pump's larger mirror units, the loop bench's phase step at ss no longer followed the model. The transistors' errors ran 1373.8, 794.2, 630.5, 654.7 and 600.3 ps over the first five comparisons, a rise in the third, against 1276.1, 965.6, 775.6, 658.2 and 544.9 ps with 1 pF and floating plates, and model_agreement read 20.79% against 20% (design run loop_ss, schematic). tt and ff stayed met (6.46% and 8.42%). Starting the corrector from its settled, unequal controls with its preset held low from time 0, as the 40 MHz conditions of the loop deck do, lost the first comparison at ss and left the run unlocked at 27.95 ps (design run loopA_ss).

## 2. Cause

The line's falling-edge delay moves by about -51 ps for each percent of its input duty (failure note "The loop run's first cycles are not a clean phase step"), so the corrector's answer to the start enters the phase error directly. With the smaller capacitors that answer comes in the first few cycles, where the loop bench compares the transistors with the model, instead of being spread over more cycles.

## 3. Decision

The capacitors stay at 1 pF. The faster corrector did not shorten the edges run, whose settle check needs 14 cycles with 1 pF from the deck's start values and 14 with 0.7 pF only once the corrector starts at its own settled controls (doc/cpu_time.md, section 13), and the ten tracking samples at tt settled with a standard deviation of 23.3 ps against 9.9 ps with 1 pF (failure note "The pump's mirror units set the static phase error under mismatch"). The corrector and corrector_rails benches keep 50 and 80 cycles.
