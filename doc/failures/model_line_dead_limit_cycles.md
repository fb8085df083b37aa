# Dead-limit run: fewer cycles a control step move the dead limit

## 1. Symptom

The dead-limit run of the model_line deck took 58.5 of the deck's 411.2 s of CPU at tt in a run of the committed deck with CPU marks between its analyses (design run on the schematic, /tmp/tenon_runs/fit/prof_tt), with four cycles of 80 MHz on each of its eight control steps. Fewer cycles a step were considered. The run was repeated at tt with the swing of phi9 measured in every cycle (design run on the schematic, /tmp/tenon_runs/fit/dead/dead_tt), which gave the following swings.

| Step (vctl) | Cycle 1 (V) | Cycle 2 (V) | Cycle 3 (V) | Cycle 4, read by the fit (V) |
|-------------|-------------|-------------|-------------|------------------------------|
| 0.4 V | 0.024 | 0.013 | 0.009 | 0.009 |
| 0.5 V | 0.038 | 0.027 | 0.050 | 0.360 |
| 0.6 V | 0.427 | 0.466 | 0.590 | 0.607 |
| 0.7 V | 0.607 | 0.621 | 0.660 | 0.675 |

## 2. Cause

The line wakes at 0.5 V only in the fourth cycle of the step, and the alive steps still grow by 2 to 3% in their last cycle. The fit takes the line as dead above the last step whose swing is under half of the largest, so with three cycles the 0.5 V step would count as dead and the dead limit would move from the delay at 0.4 V to the delay at 0.5 V. At ss the 0.6 V step swings 0.224 V against a threshold of 0.280 V (model bench run /tmp/tenon_runs/fit/final_old_ss), so that corner has no margin either.

## 3. Fix

Not taken. The dead-limit run keeps its four cycles a step and its eight steps.
