# Sampled loop model

## 1. Equations

The model advances the loop once a reference cycle, at the fall of phi0 where the samplers latch and the detector compares. Its state is the control voltage v[k] and the band code b[k], which the real control logic sets. The line's phi0-to-phi9 delay is

    D[k] = D_b(v[k])

where D_b is a monotone cubic through ln D at nine control levels of band b (0 V, 0.4 V, vref_lo, vmid, vref_hi, 1.3 V, vdd and the two midpoints of the window), measured by the model_line deck at the corner. Above a delay of N_dead periods the line stops passing the clock: its tail flop stands still and the samplers read all ones. N_dead is the delay at the last control level at which band 1, clocked at 80 MHz, shows no phi9 swing.

The detector pairs phi0 with the phi9 fall that follows the release, n = round(D / Tref) at that moment, and the phase error is

    e[k] = D[k] - n Tref

The pump puts one charge a comparison on the loop capacitor:

    v[k+1] = v[k] + Icp(v[k]) (clip(e[k], -t_guard, t_guard) - t_offset) / Cf

Icp(v) is interpolated between the pump bench's gains at 0.4 V, vmid and 1.3 V, scaled from the bench's 10 uA stand-in to the bias block's ib_cp. Cf is the pump bench's override charge over its vctl step. t_guard is the detector's pulse guard and t_offset the pump's offset at vmid. A dead line leaves phi0's falls unpaired, so each comparison is a guarded up pulse (e = t_guard). Each such pulse starts at a fall of phi0, so a line that comes back is paired one period behind (n = 1), as the transistor step window showed.

The logic's outputs replace the detector's step:

| Output held              | Step a cycle                                        |
|--------------------------|-----------------------------------------------------|
| vctl_preset              | v[k+1] = vmid + (v[k] - vmid) exp(-Tref / tau_preset) |
| ovr with force_up        | v[k+1] = v[k] + dv_up                               |
| ovr with force_dn        | v[k+1] = v[k] - dv_dn                               |
| pd_rst, no override      | v[k+1] = v[k]                                       |

dv_up and dv_dn are the pump bench's fixed-width override steps. tau_preset comes from the bias bench's preset from 0 V to 5 mV short of vmid. Four missing reference pulses add the pump bench's net vctl change through such a gap once, held high or held low, interpolated in Tref between 40 and 80 MHz. The monitor asserts rail_lo below vref_lo and rail_hi above vref_hi, from the bias block's ladder, without its hysteresis.

Near lock the error falls by the loop gain each cycle,

    g = Icp Kdl / Cf,    Kdl = Tref d(ln D_b)/dv

and the closed loop is e[k+1] = (1 - g) e[k], whose -3 dB bandwidth is 1.5 MHz at g = 0.111 and 8 MHz at g = 0.456 for an 80 MHz reference.

## 2. Fit and logic

The model bench (`benches/model.py model`) runs the bias, pump and model_line decks at the corner through the sign-off header and netlist, fits the quantities above and writes them to fit.json in its run folder. The control logic is never modelled in Python. The lock cases run the RTL of rtl/ in Icarus through cocotb, with tenon/harness.py in the place of the line, the samplers, the tail flop, the monitor and the pump, one update at each fall of phi0.

## 3. Figures

| Figure                       | Cases                                                                                   |
|------------------------------|-----------------------------------------------------------------------------------------|
| lock_cycles_rail_low         | every band whose window spans the period, at 40, 60 and 80 MHz, started acquiring at 0 V |
| lock_cycles_rail_high        | the same, started at vdd                                                                |
| lock_cycles_two_period       | every band that holds two periods at each frequency, detector paired at two periods     |
| lock_cycles_missing_pulses   | from lock, four pulses held high and held low, each locking band and frequency          |
| relocked_after_step          | lock from reset, then 80 to 72, 80 to 64, 60 to 80, 40 to 80 and 80 to 40 MHz, 1200 cycles |
| bandwidth_min_mhz, _max_mhz  | every band locking at 80 MHz, lock point at vref_lo, at its lock point and at vref_hi   |

Lock time is counted from the disturbance to the first cycle after which every cycle has |e| within 60 ps of one period, no over or under decode, no override and vctl inside the window. The cycle at which the logic asserts lock is reported beside it.

The loop bench fits the same model, runs the whole loop deck on transistors and steps the model from the transistors' second phase error with the detector released, because the first still carries the bench's start at ff (the edge out of the operating point reads about 0.85 ns short there). agreement_pct is the largest difference of the two responses over the next 20 cycles as a share of that error. The model holds no second pole. The undershoot and creep that the first loop showed came from the loop bench's start, which let the corrector move phi0 for several cycles (failure note "The loop's second pole was the start of the loop bench"). From the present start the transistor loop undershoots by 0.6% of the step.

The loop bench also prints the ratio e[k+1]/e[k] of each response over its first five compared cycles and the geometric mean of their magnitudes (decay_transistors, decay_model), and decay_ratio, the first over the second. A ratio keeps its sign, so a response that crosses zero shows a negative ratio. With `--at fref_mhz=40` the loop deck starts in band 4 at every corner from its own 40 MHz settings. The logic's outputs then hold band 4 and the corrector's preset low from time 0, and the corrector's controls start at their settled 40 MHz values, about 66 mV apart.

## 4. Results of the design runs

The following table gives the model bench's figures from design runs of `signoff sim signoff/dll.toml model` on the schematic netlists, with the pump at 3 + 8 units. The tt run had the logic of the final design. The ss and ff rows give the fit of a run made before the fast-rail check of the logic, with the lock cases run again in cocotb on the same fit and the final logic, which changed only lock_two_period and the reference steps.

| Corner | Bandwidth (MHz) | g | Rail low | Rail high | Two periods | Missing pulses | Relocked after steps | Under release (Tref) |
|--------|-----------------|---|----------|-----------|-------------|----------------|----------------------|----------------------|
| tt | 2.09 to 4.57 | 0.151 to 0.299 | 30 | 63 | 147 | 16 | 1 | 1.289 to 1.348 |
| ss | 1.64 to 3.04 | 0.121 to 0.212 | 31 | 60 | 186 | 18 | 1 | 1.309 to 1.327 |
| ff | 2.04 to 7.38 | 0.148 to 0.431 | 21 | 51 | 188 | 12 | 1 | 1.299 to 1.347 |

Lock figures are in reference cycles, worst over 40, 60 and 80 MHz and every band whose window spans the period. Every release of an under override lies between 9/8 and 1.5 Tref, at both 40 and 80 MHz. Design runs of the loop bench (30 cycles, schematic) gave agreement_pct = 8.65% at tt, 6.75% at ss and 17.11% at ff, computed from the second comparison on. The transistors' loop gain is up to about 60% above the model's at ff over the first cycles (0.48 to 0.54 a cycle against 0.29), because the model's delay curve comes from single edges out of a settled line, while the running line's taps never settle within half a period. doc/model_step_tt.png shows the tt comparison. It was drawn by benches/model.py's plot_step from the design run's recorded errors and fit, as the loop bench draws it in every run folder.

### 4.1 Decay a cycle at 80 and 40 MHz

The following table gives the decay figures of design runs of `signoff sim signoff/dll.toml loop --samples 0` on the schematic netlists (30 cycles, runs decay-C-80 and decay-C-40c under /work/runs). The model is stepped from the transistors' first compared error at the run's own period and band. The 80 MHz deck is the sign-off's. A rerun at ff with the final deck and wrapper printed the same log in every line but the CPU and wall times.

| Corner | fref (MHz) | Band | Transistor ratios, cycles 1 to 5 | Transistors | Model | decay_ratio | agreement_pct |
|--------|------------|------|----------------------------------|-------------|-------|-------------|---------------|
| tt | 80 | 0 | 0.694, 0.714, 0.724, 0.722 | 0.713 | 0.765 | 0.932 | 8.69 |
| ss | 80 | 0 | 0.803, 0.849, 0.828, 0.805 | 0.821 | 0.815 | 1.008 | 6.74 |
| ff | 80 | 1 | 0.485, 0.544, 0.578, 0.539 | 0.535 | 0.672 | 0.796 | 17.11 |
| tt | 40 | 4 | -1.578, 0.966, 0.517, 0.290 | 0.692 | 0.382 | 1.812 | 199.70 |
| ss | 40 | 4 | 0.710, 0.610, 0.508, 0.354 | 0.528 | 0.562 | 0.939 | 16.57 |
| ff | 40 | 4 | 0.795, 0.213, -1.367, 1.049 | 0.702 | 0.220 | 3.185 | 58.41 |

At 80 MHz the model's decay lies within 1% of the transistors' at ss and is 7% and 26% slower at tt and ff. At 40 MHz only the ss run is a clean step (1130 ps falling to an undershoot of 47 ps). Its transistor ratios fall from 0.71 to 0.35 a cycle while the model's stay near 0.56, the shape of the line's lag. At tt and ff the first phi0 periods read 1.05 and 1.47 ns short, because Sc and S0 start from their settled levels, and the pump acts on that error. The compared response then starts near zero at tt (153 ps) and rings at ff, so neither geometric mean measures the loop's decay. The runs locked at vctl = 0.667 V (tt), 0.803 V (ss) and 0.565 V (ff), against the model's 0.739, 0.873 and 0.631 V.

## 5. Fit run time

### 5.1 Grid runs and solver

Every model, loop and logic run fits the model again, so the fit runs nine times in a sign-off (the model and loop benches at three corners, the logic bench and the two fault runs). Each point of the model_line grid is one transient from the operating point at its band and control level. A `stop when v(p9) < v(n9)` ends the run at the first timepoint after phi9's fall, so no point is run twice and no run goes on past its edge. The run's bound is 2.56 (1.5 ns + 1.43 D), with D the delay of the band before at the same level (25 ns for band 0). That is the longest of the three tries of the former search, so a point without an edge is still marked dead (-1) where it was before. The grid uses KLU, and its operating points start from node sets (section 5.3).

The point's delay does not depend on where its run ends. At ss, band 7 at 0 V, runs ended at 88, 95 and 150 ns and by the stop command gave the same phi9 time (86.80016 ns), and a run ended 20 ps after the crossing moved it by 0.3 ps (single-point runs /tmp/tenon_runs/fit/pt/ss7_*, started without the sign-off's spice init file). Delays do move by a few ps with the linear solver. KLU and Sparse order the matrix differently, and at some points the roundoff turns one step decision the other way. The time grid then changes, and with it the integration error of the 200 ps step limit (doc/failures/model_line_step_limit.md). A single point at tt, band 3 at the lower window midpoint, gave 24.3980 ns in 226 timepoints with Sparse and 24.3943 ns in 231 timepoints with KLU, with or without noopiter, which are the former and the stop-time grid's values (runs /tmp/tenon_runs/fit/pt/op3_*).

Run together at tt through the fit's composition (runs pair_old_tt and pair_new_tt of that change), the former and the stop-time model_line decks took 668.7 and 466.8 s of CPU (ratio 0.70) and 165,604 and 106,844 Newton iterations (0.65). About 30,000 of the new deck's iterations are its 73 operating points, at about 410 each in single-point runs, so the operating points take about a quarter of the deck's work. Run together in the same way, the pump deck took 263.5 s in full and 233.7 s with the fit's seven charge runs (runs pumpfit_full_tt and pumpfit_fit_tt), because its guard and gap runs, which the fit reads, take most of its time.

The following table compares the model bench with the former fit and with the stop-time fit at each corner (design runs of `signoff sim signoff/dll.toml model --samples 0` on the schematic, runs old_model_C and new_model_C under /tmp/tenon_runs/fit). The runs were not started together, on a machine loaded with five to eight runs, so their CPU times are a guide only.

| Corner | Grid runs, former / stop time | Largest delay change | model_line CPU (s) | pump CPU (s) | Model bench CPU (s) |
|--------|----------------------------|----------------------|--------------------|--------------|---------------------|
| tt | 104 / 72 | -3.9 ps (band 5, lower midpoint, 0.013%) | 692.2 / 431.9 | 241.8 / 199.7 | 964.5 / 674.4 |
| ss | 103 / 72 | +4.1 ps (band 1 at vdd, 0.035%) | 616.6 / 383.7 | 245.4 / 216.0 | 905.8 / 636.6 |
| ff | 100 / 72 | +1.2 ps (band 3 at 1.3 V, 0.011%) | 847.3 / 481.0 | 306.9 / 250.5 | 1200.6 / 795.2 |

Every lock row, the lock output cycles and the fit lines are the same at all three corners, except band 0 at vref_hi at ss (11.37 against 11.36 ns, a change of 1.6 ps). The dead-limit swings move by up to 4.3 mV (ff, step 4, 240 mV against a dead threshold of 383 mV) and every step keeps its side of the threshold. The following table gives the other figures that changed.

| Corner | Figure | Former fit | Stop-time fit |
|--------|--------|---------------|----------|
| tt | bandwidth_max_mhz | 4.565 | 4.566 |
| tt | release_under_max_tref | 1.3484 | 1.3486 |
| ss | bandwidth_min_mhz, bandwidth_max_mhz | 1.644, 3.042 | 1.641, 3.031 |
| ss | loop_gain_min, loop_gain_max | 0.1209, 0.2116 | 0.1207, 0.2110 |
| ss | release_under_min_tref, release_under_max_tref | 1.3085, 1.3273 | 1.3082, 1.3274 |
| ff | band 3 bandwidth at 1.173 V and 1.309 V (MHz) | 3.18, 2.36 | 3.16, 2.38 |
| ff | largest under release at 60 MHz (Tref) | 1.3389 | 1.3392 |

The bandwidths move by more than the delays because the gain at a window end comes from the slope to the next level, and at ss the 0.4 V level lies 29 mV below vref_lo (0.429 V) and at ff the 1.3 V level 9 mV below vref_hi (1.309 V). A 3 ps change over such a step changes the slope by a few tenths of a percent.

### 5.2 Where the time goes

A copy of the model_line deck of revision 52c83d9 with CPU marks between its analyses was run at tt through the fit's composition (design run on the schematic, /tmp/tenon_runs/fit/prof_tt). The following table gives its parts. The CPU of the grid's operating points is estimated from single operating points, which took about 1.03 s each (runs /tmp/tenon_runs/fit/optest/op_A), and the transients take the rest of the grid's 343.2 s.

| Part | Analyses | Timepoints | Newton iterations | CPU (s) |
|------|----------|------------|-------------------|---------|
| Deck load and window levels | 1 | | 394 | 9.5 |
| Grid operating points | 72 | | 25,696 | about 74 |
| Grid transients | 72 | 16,801 | 61,794 | about 269 |
| Dead-limit run | 1 | 4,343 | 18,960 | 58.5 |
| Whole deck | | 21,144 | 106,844 | 411.2 |

The transients grow with the delay. A band's points took 5,774 Newton iterations in band 0 and 9,616 in band 7, and band 7 at 0 V took 499 timepoints against 127 for band 0 at vdd. Most of them are set by the 200 ps step limit.

The fit's pump deck of the same revision, run alone at tt with the same marks (run /tmp/tenon_runs/fit/pumpprof/pump_prof), took 187.8 s. The following table splits it.

| Part | Runs | CPU (s) |
|------|------|---------|
| Deck load and charge runs | 7 | 71.9 |
| Override runs | 2 | 15.5 |
| Missing-pulse runs at 80 MHz | 2 | 40.8 |
| Missing-pulse runs at 40 MHz | 2 | 59.6 |

The bias deck took 10.6 s in the same run as the grid.

### 5.3 Operating points from node sets

A cold operating point of the grid deck fails the direct Newton start, even with 1,000 iterations (run optest/op_E), and takes 375 to 444 iterations of gmin stepping. Source stepping and a gmin factor of 100 took as many (runs op_C and op_D). Node sets on every node inside the subcircuits, taken from a solved operating point, let the direct start converge in 7 to 13 iterations (run op_Z). Node sets on one part of the circuit alone (the bias block, the deck's own nets, the replica and its rails, the stages' tails, the driver or the band capacitors' plates) did not help (runs op_M, op_P, op_T, op_U, op_V, op_X and op_Y1 to op_Y4).

The fit therefore runs the model_line deck twice. The first run (`.param start_only = 1`) solves the window levels and then the operating point at each of the nine control levels in band 0, each by gmin stepping from a cold start as the grid did before, writes the node voltages to model_line_op0.txt to model_line_op8.txt and stops. benches/model.py turns the nodes inside subcircuits into `.nodeset` lines whose value is chosen by the parameter start_level, and adds them to the second run's header. The grid then runs level by level, and at each level `alterparam start_level` and `reset` apply that level's node sets and restore every source. The band does not change the operating point, so a point converges to within nanovolts of the gmin-stepping solution of the former grid, and its transient repeats the former one. In a copy of this deck with the same marks, run at tt (run /tmp/tenon_runs/fit/prof_final_tt), the grid's operating points took 7 to 9 Newton iterations each, 520 in all against 25,696 in the run of section 5.2, and the deck took 296.1 s. The dead-limit run starts with the clock low, far from every node set, so it keeps gmin stepping (noopiter).

Node sets taken from a single operating point for every level converged within Newton's tolerance of the solution but not to the former point, and moved the gain at ff by up to 6% (doc/failures/model_line_single_nodeset.md).

The cold start reaches the false operating point of some level shifters (doc/failures/level_shift_false_operating_point.md), in the former grid as in this one. The start runs found it at 0.4 V at tt (xl5.b2 at 240 V) and at six of the nine levels at ss (b2 of one to four shifters near 797 V, four at the lower window midpoint), and at no level at ff. The fit keeps these points, so that the grid's delays stay those of the former grid, and prints a line for each start point with a node outside the supplies, for example `fit: model_line start point 1 has 2 nodes outside the supplies, xl5.b2 at 240 V`. The single node set, which avoids them, moved the delays at 0.4 V at tt by -3.7 to -5.3 ps and those at the lower window midpoint at ss by +4.0 to +5.1 ps. A grid without the false points therefore changes the fit by a few ps at those levels, and is a change of the level shifter or of the grid's start, not made here.

### 5.4 Pump deck in the fit

The pump deck runs 7 of its 15 charge runs in the fit (`.param charge_points = 7` in the fit's header), the ones whose figures the fit reads. The pump bench's own run was unchanged by that cut, whose design run at tt printed a log equal to the former deck's in every line but cpu_s (runs pump_old_tt and pump_new_tt of that change). The fit also runs the four missing-pulse runs with an 80 ps step limit instead of 40 ps (`.param gap_step = 80p` in the fit's header). Their guard times moved by up to 3.8 ps and the net vctl changes by up to 0.14 mV at tt, ss and ff (pump logs of the runs in section 5.5). The pump bench's own run keeps 40 ps, and a design run of it at tt printed a log equal to that of revision 52c83d9 in every line but cpu_s (runs /tmp/tenon_runs/fit/pump_own_old_tt and pump_own_new_tt). A coarser step on the charge runs moved the pump gain by up to 1.3% and was not taken (doc/failures/pump_fit_charge_step.md).

### 5.5 Comparison with revision 52c83d9

The model bench was run with the fit of revision 52c83d9 and with this fit at each corner (design runs of `signoff sim signoff/dll.toml model --samples 0` on the schematic). At tt the two runs were started together (runs /tmp/tenon_runs/fit/final_old_tt and final_new_tt). At ss and ff the runs of revision 52c83d9 (final_old_ss and final_old_ff) ran earlier than those of this fit (final_model_ss and final_model_ff), on a machine loaded with six to eight runs, so their CPU times are a guide only. The model_line column leaves out the start run, which prints no CPU time and took about 11 s at tt by difference from the bench's total. The following table gives the CPU times.

| Corner | Model bench (s) | Ratio | model_line (s) | pump (s) |
|--------|-----------------|-------|----------------|----------|
| tt, together | 661.8 / 534.4 | 0.81 | 395.3 / 312.1 | 224.3 / 174.1 |
| ss | 581.7 / 497.6 | 0.86 | 400.0 / 289.3 | 136.0 / 163.3 |
| ff | 790.0 / 590.2 | 0.75 | 549.3 / 353.1 | 194.4 / 187.3 |

Every lock row, every lock case, the lock output cycles and the dead limit are the same at all three corners. Every grid delay and window level is equal to the printed digits at tt and ff. At ss five points moved by up to 0.6 ps (band 2 at vref_lo, +0.6 ps), most likely where the former grid's cold start in that band reached a different set of stuck shifters than band 0's (not checked). The dead-limit swings moved by up to 0.86 mV (ff, step 6), and every step kept its side of the threshold. The model bench's output differs from that of revision 52c83d9 only in the lines of the following table and in the new lines on false start points.

| Corner | Line | 52c83d9 | This fit |
|--------|------|---------|----------|
| tt | under override releases at 40 MHz | 1.3257 to 1.3486 Tref | 1.3258 to 1.3486 Tref |
| ss | fit line of band 2, delay at vref_lo | 28.97 ns | 28.98 ns |
| ss | bandwidth_max_mhz | 3.031 | 3.033 |
| ss | loop_gain_max | 0.2110 | 0.2111 |
| ff | fit line, pump guard | 8.36 ns | 8.37 ns |

The pump's missing-pulse figures moved as follows (fit pump logs of the same runs).

| Corner | Largest guard change | Largest net vctl change |
|--------|----------------------|-------------------------|
| tt | +3.8 ps (40 MHz, held low) | -74 uV (80 MHz, held low) |
| ss | +3.2 ps (40 MHz, held high) | +135 uV (40 MHz, held low) |
| ff | +1.6 ps (40 MHz, held low) | +45 uV (80 MHz, held low) |

### 5.6 Levers not taken

The following notes record the levers that were tried and not taken.

| Note | Lever | Why not |
|------|-------|---------|
| doc/failures/model_line_fewer_levels.md | seven control levels a band | the gain at the window's ends moves |
| doc/failures/model_line_shifter_cut.md | level shifters cut after their second stage | delays move by up to 0.18% |
| doc/failures/model_line_step_limit.md | 400 ps step limit | delays move by up to 20 ps |
| doc/failures/model_line_three_stages.md | delay from three stages, scaled to nine | delays move by -0.19 to +0.04% with the level |
| doc/failures/model_line_bypass.md | device bypass | delays move by up to 56 ps |
| doc/failures/model_line_dead_limit_cycles.md | fewer cycles a dead-limit step | the line wakes at 0.5 V only in the fourth cycle at tt |
| doc/failures/model_line_single_nodeset.md | one node set for every level | the gain at ff moves by up to 6% |
| doc/failures/pump_fit_charge_step.md | 40 ps step on the pump's charge runs | the pump gain moves by up to 1.3% |

What is left of the fit's CPU is the grid's transients, which the 200 ps step limit sets, the dead-limit run, and the pump's charge and missing-pulse runs.

## 6. Whole acquisitions from reset

The acquire bench runs the loop deck from reset at tt and 80 MHz for 240 reference cycles, with vctl and the corrector's controls at 0 V and the logic running its whole sequence in Icarus (`make acquire CORNER=tt`). It was run with the line with floating plates, with the band capacitors' plates defined alone, and with the design (plates defined and the pump's larger mirror units, design run acquire_tt under v1), on the schematic. The results are given in the following table. Each search step's error is that of the last comparison decided before the band changed.

| Figure | Floating plates | Plates defined alone | Design |
|---|---|---|---|
| Search step 1, band 4 (cycles 83 to 94) | 5421.8 ps (1.434 Tref), over | 5121.4 ps, over | 5121.5 ps (1.410 Tref), over |
| Search step 2, band 2 (cycles 95 to 106) | 2903.5 ps (1.232 Tref), over | 2699.0 ps, over | 2699.1 ps (1.216 Tref), over |
| Search step 3, band 1 (cycles 107 to 118) | 1273.0 ps (1.102 Tref), kept | 1176.5 ps, kept | 1176.5 ps (1.094 Tref), kept |
| One-period lock within 60 ps held from cycle | 134 | 134 | 134 |
| Logic's lock output asserts in cycle | 183 | 183 | 183 |
| vctl at lock, last 20 cycles (V) | 1.0012 | 0.9899 | 0.9899 |
| Static phase error, last 10 comparisons (ps) | 4.75 | 1.82 | 1.66 |
| Supply power, last 10 cycles (mW) | 6.081 | 6.054 | 6.055 |
| CPU (s) | 2472.8 | 2360.2 | 2309.3 |

In every run the search kept band 1 (code 001), which reads 1.09 to 1.10 Tref at vmid, under the 9/8 limit, and the loop locked in band 1 near 1.0 V. The loop bench and the tracking bench start tt in band 0 as the band that the search keeps, which these runs do not bear out (find_search_band_tt in signoff/pending). With vctl at 0 V the line is dead, so phi0 runs steadily only from about cycle 22, and the logic's 64-cycle wait, clocked by phi0, ends at cycle 83. vctl reached vmid at about cycle 80. A comparison still in the line when the band changes comes out distorted or lost. A run with the corrector's control capacitors at 0.7 pF, which are not in the design, kept the same bands four cycles earlier and locked at 0.990 V.

## 7. Band steps on the line

The band_step bench holds vctl at vmid and changes the band code through kit latches opened by phi0, so each change follows a rise of phi0 by 0.8 to 1.2 ns as a change of the logic's registers would. Part A steps the band at 80 MHz with the corrector in front of the line, and Part B holds each band 12 cycles after 12 cycles in band 0 and in band 7, at 40 MHz where every band passes the clock, and band 0 at 80 MHz after bands 4 and 1. It ran at tt, ss and ff on the line with floating plates (design runs bandstep-before-tt, -ss and -ff) and on the design with the plates defined (design runs bandstep_tt, _ss and _ff under v1), schematic, step limit tref/200, which moved band 0's delay by under 0.03% against tref/1200. The results are given in the following table, with the floating plates' figure first.

| Figure | tt | ss | ff |
|---|---|---|---|
| Longest phi9 gap after a step (reference periods) | 6.43, 6.70 | 19.38, 23.38 | 4.57, 3.75 |
| phi9 falls lost after a step, most | 19, 16 | 27, 27 | 6, 4 |
| phi0 falls lost in the step from band 0 to band 7 | 0, 0 | 10, 0 | 0, 0 |
| Largest corrector control excursion (mV) | 47.6, 13.4 | 80.8, 19.6 | 43.3, 18.8 |
| Cycles until both controls are back within 2 mV, most | 9, 5 | not at rest in 30, 16 | 6, 5 |
| Lowest tap common mode after a step (V) | 1.540, 1.544 | 1.452, 1.459 | 1.614, 1.632 |
| Largest change of a band's delay by the band before it, after 12 cycles (%) | 0.070, 0.030 | 0.105, 0.071 | 0.086, 0.082 |
| Largest change on the first whole edge after a change (%) | 5.55, 6.87 | 6.16, 6.82 | 3.51, 4.75 |
| Band 0 delay at vmid, 80 MHz, settled (Tref) | 0.953, 0.958 | 1.110, 1.112 | 0.796, 0.802 |

phi9 falls are lost because bands 4 and 7 do not pass an 80 MHz clock at vmid, which is the dead line that the logic detects, and at ss the line in those bands never passes the clock again within the run. With the plates defined phi0 lost no fall at any corner, against ten at ss in the step from band 0 to band 7, and the corrector's controls moved by at most 19.6 mV and were back within 2 mV in at most 16 cycles. In the steps into a band that still passes the clock, phi9 lost at most four falls in a gap of at most 4.15 periods (tt, band 3 to 4, and ff, band 0 to 7). After 12 cycles no band's delay depends on the band before it by more than 0.11% at any corner with either line, so the history that whole acquisitions seemed to show is not in the line alone (section 6). The bench took 791 to 1126 s of CPU a corner with floating plates and 1096 to 1389 s with defined plates, with other runs on the machine, and has no row yet. A run of the plates with the corrector's control capacitors at 0.7 pF, which are not in the design, lost one phi0 fall at ss and left the controls moving after 30 cycles there (90.3 mV at most).

Band 0's settled delay at vmid at 80 MHz lies under the fit's grid, which reads first edges out of a DC state (the loop bench's fit at each corner prints the grid's delay at vmid for every band, design runs decay-tt-80, decay-ss-80 and decay-ff-80): 0.9533 against 0.9738 Tref at tt (2.1% shorter), 1.1098 against 1.1531 Tref at ss (3.8%) and 0.7962 against 0.8068 Tref at ff (1.3%). The other bands were read settled at 40 MHz only, where the grid's periods at 80 MHz do not apply, so they are not compared here (find_model_grid_steady_state).
