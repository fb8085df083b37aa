# Line grid: level shifters cut after their second stage

## 1. Symptom

The model_line deck loads every tap with a whole level shifter, which holds a third of the deck's transistors and switches rail to rail at every tap edge. A copy of the deck was run with each shifter cut after its second stage (a subcircuit of the cell's R1 to R4 and M1 to M6, the phi loads left out), with the grid's other settings of the new deck (one run a point, KLU), against the committed deck (design runs on the schematic, /tmp/tenon_runs/fit/cut_tt and cut_ss against the model bench runs old_model_tt and old_model_ss). The new settings alone move a delay by up to 4 ps (doc/model.md, section 5). The delays moved by up to 14.4 ps at tt (band 0 at 1.3 V) and 0.18% (band 0 at vdd), and by up to 10.3 ps (0.10%, band 0 at vdd) at ss. The dead-limit swings moved by up to 2.3 mV.

Run together at tt with the new grid's settings (runs pair2_new_tt and pair2_cut_tt), the whole deck and the cut deck took 371.5 and 283.0 s of CPU (ratio 0.76) and 106,844 and 81,292 Newton iterations. The same whole deck took 466.8 s in an earlier pair, with the same iteration count, so single CPU figures on this machine vary by about a quarter.

## 2. Cause

The cut keeps the preamplifier that loads the taps, but its second stage no longer drives the third stage's gates, so the swing of a2 and b2 and the Miller charge that reaches the taps through M4 and M5 change. The error is largest in band 0 at high vctl, where a stage is fastest and the tap load is the largest share of its delay.

## 3. Fix

Not taken. The cut needs a stripped copy of a leaf cell in the bench, which must follow every change of the cell, and it moves the fast delays by up to 0.18% for a quarter of the grid's CPU. With it the grid would still take about half of the committed grid's CPU (0.70 x 0.76), and the fit, a third of which is now the pump deck, would stay near 60% of the committed fit's.
