# Line grid: a 400 ps step limit moves the delays by up to 20 ps

## 1. Symptom

Most timepoints of a model_line grid run are set by its 200 ps step limit, so a 400 ps limit was tried to shorten the runs. With the grid's other settings unchanged, the whole grid at tt moved by up to 19.9 ps (band 7 at vmid, 0.07%) and by 0.08% at most (band 0 at 1.3 V) against the committed deck (design runs on the schematic, /tmp/tenon_runs/fit/new400_tt against the model bench run /tmp/tenon_runs/fit/old_model_tt). The dead-limit run kept its 200 ps limit. The CPU time of that run was not compared with a run started together, so the saving was not measured.

## 2. Cause

The delay carries the integration error of the time grid. Single points at tt, band 3 at vmid, gave the following delays for three step limits (runs /tmp/tenon_runs/fit/pt/s_3_*, started without the sign-off's spice init file).

| Step limit | Timepoints | Delay (ns) |
|------------|------------|------------|
| 100 ps     | 354        | 19.7486    |
| 200 ps     | 220        | 19.7549    |
| 400 ps     | 174        | 19.7650    |

The 200 ps grid is already 6 ps from the 100 ps one, and the 400 ps grid doubles that error. At the slow end of band 7 (0 V) the limits tried there (50 to 400 ps) agree within 1.5 ps at tt, ss and ff (runs pt/s_7_*, pt/ss7_*, pt/slow_*), because the stages' own edges set the step there.

## 3. Fix

Not taken. The grid keeps its 200 ps step limit.
