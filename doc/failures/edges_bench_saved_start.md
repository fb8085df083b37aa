# Edges bench: a start from a saved state serves the nominal runs only

## 1. Symptom

An edges run takes 263 to 380 s of CPU in CI against the plan's 2 minutes, because every start kicks the corrector and it needs about nine cycles to settle (edges_bench_corrector_start.md). A shorter run was tried from every node voltage of the ten-cycle run, saved by a copy of the deck (`save all`) and written as `.ic` lines for the six corner and frequency cases by a small script, in a separate work tree (design runs, schematic, none of it in the repository).

- Started 1.2 periods ahead of the cycle that the ten-cycle run measures, a run of 3.1 cycles gave every nominal figure within 0.5 ps of the ten-cycle run (tt 17.26 and 7.18 ps at 80 and 40 MHz, ss 72.43 and 87.43 ps, ff 7.68 and 40.53 ps), passed the 0.03% settle check, and took 152 to 189 s of CPU at a load average of about 4, where the ten-cycle deck took 659 s at the same time.
- The ten mismatch samples at 40 MHz and tt, started from the nominal tt state, gave no figure: two failed the settle check (phi0's duty moved -0.059% and +0.235% in the last cycle) and eight failed the check that each phi9 cycle is a whole period, as the corrector's controls still moved by up to 11 mV a cycle.
- Started from the last state of each saved run instead, 2.6 cycles gave 64.2 ps at ss and 80 MHz against 72.1 ps and 12.1 ps at tt and 40 MHz against 7.6 ps; started 0.7 period ahead of the measured cycle, ff at 40 MHz read 43.1 ps against 41.0 ps.

## 2. Cause

A sample's mismatch moves the corrector's and the line's balance away from the nominal state, so a sample started there re-settles for several cycles, as from any other start. Two further effects showed in the saved states. The ten-cycle run has not settled within 2 ps: the floating bottom plates of the stages' band capacitors (behind an open switch) and the samplers' stack nodes still move by 2 to 6 mV a cycle after ten cycles, about 15% less in each cycle, and the line's duty drift follows them (0.525% to 0.469% over two cycles at ss and 80 MHz). A run started from saved voltages also moves the edges of its first period by up to 2 ps, since it has no step history, and by 0.02 to 0.3 ps from the second period on.

## 3. Fix

Not taken. The saved start would shorten only the six nominal runs, about 800 s of CPU of the sign-off's 27,000, and would put a generated state file of about 600 nodes in the repository that must be written again after every change to any circuit of the bench. The bench keeps its ten-cycle start. Two things stay listed in signoff/pending: the run length against the plan's budget, and the unsettled cycle that the ten-cycle run measures. A mismatch sample would need its own settle time from any common start; running the samples ten cycles from the nominal state was not tried.

## 4. Coarser time step

The edges deck limits the step to 1/1800 of a reference cycle (200 points an output cycle). The same deck was run with the limit at 1/900 (`--at tstep`) and with the committed step, with one to three runs on the machine (design runs, schematic, nominal, one ngspice thread each). The two coarse runs ran together and the two committed ones after them, so the CPU figures also carry a small difference of load. The following table gives both.

| Case | Step | CPU (s) | period_dj_pp (ps) | Largest change of a single period (ps) |
|------|------|---------|-------------------|----------------------------------------|
| tt, 40 MHz | 1/1800 | 392.7 | 7.63 | |
| tt, 40 MHz | 1/900 | 259.0 | 10.84 | 5.1 (period 9) |
| ss, 80 MHz | 1/1800 | 379.9 | 72.14 | |
| ss, 80 MHz | 1/900 | 227.0 | 71.42 | 0.7 (period 9) |

The coarser step saves 34 to 40% of the CPU but moves a period by up to 5.1 ps, against the 2 ps that a change of simulator settings may move a figure (cpu_time.md, section 4), so it was not taken. The committed step needs about 390 s a run on a lightly loaded machine and 491 to 719 s with eight runs sharing it in CI (cpu_time.md, section 6).

A coarse step in the settling cycles only, with the committed step in the three recorded cycles, moved the wrap period by 2.3 to 4.8 ps or left the corrector unsettled (edges_bench_coarse_settling.md).
