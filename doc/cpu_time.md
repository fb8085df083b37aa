# Simulation CPU time

## 1. Measurement

The figures below come from design runs of `signoff sim` at tt (1.8 V, 27 C) on the schematic netlists, one bench at a time, on the shared 8-core machine with a load average of 2 to 9. They are not the sign-off run. CPU time is the user plus system time of the run, read with `/usr/bin/time` around ngspice alone and around the whole `signoff sim` call.

Under that load the same deck can take up to 40% more CPU from one run to the next. Settings were therefore compared on runs started together, and the timepoint and Newton iteration counts, which do not depend on load, are given beside the CPU time.

Note that ngspice's "Total analysis time" and the "Total elapsed time" printed by `rusage totalcputime` are wall-clock times. On a loaded machine they exceed the CPU time of the process (165 s against 140 s in one loop run). The loop and step benches therefore print that figure as `loop_analysis_s` and `step_analysis_s`, and every deck ends by running benches/cpu_time.sh, which prints the user and system time of its ngspice process from /proc as `cpu_s`. `.ci/run` lists `cpu_s` for every run of the sign-off.

## 2. Bench CPU time

The following table gives the CPU time of one run of each bench at tt, with the decks of the last commit. Each block bench was run twice, at different times and loads, and both figures of the whole call are given. ngspice's own time was read in the second run.

| Bench | Condition | ngspice (s) | Whole `signoff sim` call (s) |
|-------|-----------|-------------|------------------------------|
| bias | deck as written | 6.3 | 6.1, 7.5 |
| sampler | deck as written | 18.1 | 15.3, 19.2 |
| pump | deck as written | 39.8 | 34.3, 40.7 |
| tuning | 40 MHz, every band and control point | 92.6 | 142.7, 93.7 |
| corrector | 80 MHz, 50% input duty | 20.5 | 29.2, 21.4 |
| corrector_rails | 80 MHz, 40% input, start from both rails | 58.9 | 75.3, 60.0 |
| edges | 80 MHz, lock search of 3 runs and the measurement run | 100.8 | 102.5 (one run) |
| loop | 80 MHz, 30 cycles, deck as committed | | 377, 318 |
| loop | 80 MHz, 30 cycles, settings of section 4 | | 315, 236 |

The loop rows are two pairs of runs, each pair started together, and were timed for the whole call only. In the block benches, signoff's setup and the post script add about 1 s to ngspice's own time. A loop run at 30 cycles on a lightly loaded machine took 211 s of analysis time, so the load alone accounts for most of the difference to the figures above. Every corrector row of the specification is a separate run of its own deck, so the corrector's rows cost about six times the figure above at each corner.

## 3. Loop run by block

The loop deck was run for 12 reference cycles with one group of blocks taken out at a time, next to an unchanged run started at the same moment. Each group except the corrector was measured on two occasions. The outputs that a removed block drove were tied through 1 MOhm or to a DC source, and each block's share is the CPU time that its removal saved. The line alone keeps the bias, the delay line, the level shifters and the equal tap loads, and its share is its own CPU time against the whole loop.

The following table gives the split. The counts are those of the run without the blocks, or of the line alone in its own row, against 6135 timepoints and 25139 iterations for the whole loop.

| Blocks | Transistors | Share of transistors | Share of CPU time | Iterations | Timepoints |
|--------|-------------|----------------------|-------------------|------------|------------|
| samplers, clock buffer, logic and its kit buffers | 238 | 27% | 44%, 36% | 24962 | 6126 |
| combiner and output buffer | 98 | 11% | 20%, 26% | 21412 | 5732 |
| detector and pump | 128 | 14% | 18%, 19% | 24001 | 5967 |
| corrector | 34 | 4% | about 0 | 25445 | 6192 |
| line alone (kept) | 363 | 41% | 27%, 26% | 19179 | 5726 |

On a quiet machine, device evaluation takes about 73% of a loop run, the KLU factor and solve 10%, the operating point 3%, truncation 1.5%, and the rest goes to event handling and output. Taking out the logic alone (Icarus with its bridges and its six kit buffers, 36 transistors) saved 8% in one more pair, about twice its share of transistors, although Icarus itself took only 0.1% of the samples in a profile of a loop run. The samplers and their clock buffer account for the rest of the first row. The combiner is the one block that adds work to every other block: without it the run needs 15% fewer iterations and has no rejected timepoint. chgtol = 1e-13 removes the same rejections (section 4), which points to the small charges on the combiner's stack nodes.

## 4. Loop settings

The baseline deck uses trap integration, reltol = 1e-3, KLU, a 27 ps step limit, one thread and xtrtol = 7. The step is at its limit almost everywhere (6135 timepoints in 12 cycles against 5556 at 27 ps), so the gain can come only from fewer iterations per point, fewer rejected points or a cheaper point. A setting was accepted when every per-cycle phase error stayed within 2 ps of the baseline and the output duty within 0.1 percentage points.

The following table gives each setting tried alone on a 12-cycle run, with its counts against the baseline.

| Setting | Timepoints | Iterations | Phase error change (ps) | Duty change (points) | Result |
|---------|------------|------------|-------------------------|----------------------|--------|
| `save` of the written vectors only | 6135 | 25139 | 0 | 0 | kept, about 2% less CPU and 150 MB less memory |
| `chgtol=1e-13` | 5732 | 23838 | 1.26 | -0.045 | kept, no rejected timepoints (254 before) |
| `chgtol=1e-12` | 5732 | 23845 | 1.26 | -0.043 | no further gain |
| `vntol=1e-5` | 6121 | 24394 | 0.27 | -0.008 | superseded |
| `vntol=1e-4` | 6114 | 23576 | 0.37 | -0.012 | kept |
| `abstol=1e-10`, `abstol=1e-9` | 6108, 6133 | 25012, 25106 | 0.45, 0.43 | -0.009, -0.013 | no gain |
| `reltol=2e-3` | 5835 | 23712 | 1.54 | -0.068 | not kept, as it spends most of the accuracy margin for less gain |
| `bypass=1` | 6128 | 25061 | 344 | -0.41 | rejected, 85 to 122 ps from the reltol = 1e-4 run in comparisons 7 to 9, where the baseline is within 20 ps |
| `sparse` instead of `klu` | 6136 | 25133 | 0.04 | -0.002 | rejected, factor and solve take 2.4 times as long |
| step limit as tmax (`.tran 100p ... 0 27p`) | 6133 | 25135 | 0 | 0 | no gain |
| `noopiter` | 6135 | 25139 | 0 | 0 | saves 100 of 781 operating point iterations only |

The chosen settings are `chgtol=1e-13 vntol=1e-4` on the `.options` line and a `save` line, placed before `run`, that lists exactly the vectors of the `wrdata` line. On a 12-cycle run they give 5732 timepoints and 22392 iterations (11% fewer), with phase errors within 1.26 ps and the duty 0.058 points lower. On the 30-cycle pairs of section 2 they give 14300 timepoints against 15759, 58830 iterations against 67354 and no rejected point against 927, for 16% and 26% less CPU. The phase errors stay within 1.26 ps of the baseline over all 28 comparisons, the duty moves from 51.005% to 50.932%, vctl ends within 0.02 mV and the static phase error moves from 3.37 to 4.02 ps.

The nominal run was also repeated with reltol = 1e-4 (37390 timepoints, 665 s of CPU). Its first phase errors are about 20% larger than the baseline's (1452 ps against 1192 ps in the first comparison), the two agree within 20 ps from the sixth comparison and within 1.5 ps over the last 15, and its duty is 50.920%. The baseline is 0.085 points from that duty and the chosen settings 0.013 points. So the early comparisons of the loop run carry a numerical error of about 20% at reltol = 1e-3, which the chosen settings do not change, while the locked state agrees to about 1.5 ps.

The override starts were checked as the sign-off rows run them. From vctl0 = 1.3 V over 62 cycles, force_dn is held over the same span (cycles 5.8 to 35.9) with either deck and vctl ends within 0.01 mV, but single phase errors move by up to 8.2 ps around the hand-back from force_dn and the duty by 0.100 points. From vctl0 = 0.25 V over 46 cycles, the errors stay within 1.5 ps for 36 comparisons and move by up to 8.5 ps in the last ones, where the line is near its slow end and the errors are 4 to 5 ns. To size the baseline's own error, the first case was run again with reltol = 1e-4, which took 1111 s of CPU. The following table compares each run of that case with the baseline and with this reference.

| Deck | Against the baseline | Against reltol = 1e-4 |
|------|----------------------|-----------------------|
| baseline | | 13.0 ps, 36 over 2 ps, duty +0.122 |
| chosen settings | 8.2 ps, 11 over 2 ps, duty -0.100 | 5.7 ps, 35 over 2 ps, duty +0.022 |
| `chgtol=1e-13` alone | 8.9 ps, 11 over 2 ps, duty -0.096 | 4.9 ps, 30 over 2 ps, duty +0.026 |
| `vntol=1e-4` alone | 4.6 ps, 4 over 2 ps, duty -0.015 | 13.8 ps, 37 over 2 ps, duty +0.106 |
| `chgtol=3e-14 vntol=1e-4` | 7.7 ps, 12 over 2 ps, duty -0.085 | 12.3 ps, 42 over 2 ps, duty +0.037 |
| step limit 26.9 ps | 2.7 ps, 3 over 2 ps, duty +0.005 | 11.7 ps, 36 over 2 ps, duty +0.127 |

The baseline is up to 13 ps from the reference on this run, and a step limit of 26.9 ps instead of 27 ps alone moves it by 2.7 ps, so a 2 ps rule against the baseline cannot hold on the override runs for any change of the time grid. The chosen settings bring the run closer to the reference, mainly through chgtol.

Raising vntol further to 1e-3 with the same chgtol and save line was also run for 30 cycles. It takes 55432 iterations (6% fewer than the chosen settings) with phase errors within 1.51 ps and the duty 0.083 points lower. It meets the acceptance rule, but it was not chosen because it leaves little of the duty margin for a small gain.

The following were not tried, for the reasons given.

| Setting | Reason |
|---------|--------|
| `uic` with a complete `.ic` set | the operating point is about 780 of 68000 iterations of a 30-cycle run |
| `set ngbehavior` | signoff's own init file sets it before the deck is read |
| `savecurrents` off | already off, as neither the deck nor signoff's init sets it |
| `interp` | it changes the output only, which the `save` line already reduces to a few vectors |
| `maxord` | trap is already limited to order 2 |
| kit model binning, `sa`, `sb`, `sd` | resolved once at setup, where parsing and expansion take about 3.6 s a run, and the netlists already pass the kit's default of 0 |

## 5. CPU time in CI

A `signoff run` folder holds, for each run, the deck (run.sp), the cells (cells.spice), ngspice's output (run.log), the command line (run.log.cmd) and, with a post script, post.log. ngspice prints only wall times there. Every deck therefore ends its control block with `shell sh $ROOT/benches/cpu_time.sh`, which walks up from its shell to the ngspice process and prints that process's user and system time from /proc/PID/stat as `cpu_s = N`. The line reaches run.log, so signoff also lists it among the bench's figures (no row uses it). `.ci/run` prints `cpu_s` from every run.log of the sign-off and their sum. A deck that stops before the end of its control block prints no `cpu_s`, and `.ci/run` then lists the run as `none`.

## 6. Sign-off run

The last `.ci/run`, on a clean clone with an empty HOME of the revision "Level shifter: third recorded attempt on the period error under mismatch", ran alone on the shared 8-core machine (one thread a run). It ended green (SIGNOFF OPEN, both faults caught) after 6880 s of wall time: about 100 s for the tools' check, the virtual environment, the netlists and the tests, 5704 s for the specification's rows and 1078 s for the faults, which run after them. Its runs took 48,230 s of CPU, command benches included with their fits and children.

The following table gives the CPU time of each bench in that run against the plan's budget a run. The model and loop figures include the fit at the corner (the block benches that they run first).

| Bench | Runs | CPU, sum (s) | A run (s) | Plan a run (s) |
|-------|------|--------------|-----------|----------------|
| edges | 26 | 15,976 | 491 to 719 | 120 |
| loop | 3 | 5784 | 1795 to 2144 | 720 |
| loop, override starts | 2 | 1395 | 693, 702 | 900 |
| tracking | 10 | 6994 | 678 to 736 | 300 |
| model | 3 | 3702 | 1154 to 1355 | 180 |
| faults (model at three corners, logic) | 4 | 3710 | 812 to 1069 | |
| corrector | 58 | 2639 | 34 to 59 | 60 |
| drift | 3 | 1789 | 460 to 696 | |
| tuning | 3 | 1761 | 534 to 661 | 180 |
| corrector_rails | 12 | 1221 | up to 115 | |
| override_step | 3 | 951 | 263 to 402 | |
| logic | 1 | 764 | 764 | 180 |
| pump | 3 | 565 | up to 206 | |
| step | 1 | 436 | 436 | 900 |
| pfd_sign | 3 | 418 | up to 150 | |
| sampler, tail, bias | 9 | 126 | up to 26 | |

A run takes more CPU when eight runs share the machine. The nominal edges run at tt and 40 MHz took 632.9 s in this run and 392.7 s as a design run with one to three runs on the machine (doc/failures/edges_bench_saved_start.md, section 4). The sign-off run on record before this one, on another machine, took 7366 s of CPU for the edges bench, less than half of this run's figure. The run listing shows that the eight cores were kept busy: the CPU time over eight is 6029 s against 6880 s of wall time, and the specification's runs and the faults each end with a few long runs alone.

The wall time is therefore set by CPU, and it is close to CI's hard limit of 120 minutes and twice the plan's 60 minutes. Reaching 60 minutes on this machine needs about half the CPU. The edges, tracking, loop and model benches take 70% of it and each runs two to eight times its budget. The edges bench (doc/failures/edges_bench_saved_start.md) and the tracking bench (doc/failures/tracking_bench_cycles.md) are listed in signoff/pending with what was tried. Any bench added to the sign-off (noise, supply, flow, the drawn line) must first be paid for by cuts in these four.

## 7. Line grid of the model fit

The model and loop benches and the faulted model runs each start with the fit, and its model_line deck (delay of every band at nine control levels, and the dead limit) took about 880 s of the 1190 s of the model bench at tt in the sign-off run of section 6. Two changes to a copy of that run's deck were run next to the unchanged deck, three runs at a time, at tt (design runs, schematic, outside the repository). The following table gives them.

| Deck | Transient runs | CPU (s) | Largest change of a delay | Largest change of a dead-limit swing |
|------|----------------|---------|---------------------------|--------------------------------------|
| as committed | 106 | 552.0 | | |
| stop time from the last two bands' phi9 times | 74 | 377.0 | 0.1 ps | 0 |
| level shifters cut after their second stage | 106 | 316.5 | 13.2 ps (0.18%, band 0 at vdd) | 2.6 mV |
| both | 74 | 238.8 | 13.2 ps (0.18%) | 2.6 mV |

The committed deck sets each run's stop time from the delay of the band before it, but leaves out the time to phi0's first fall (3.7 to 9.5 ns), so 33 of its runs find no phi9 fall and are run again 1.6 times as long. Setting the stop time from the phi9 times of the two bands before leaves one run in 72 to repeat, with the same delays at tt. The same change was run at ss and ff against the decks of the sign-off run: 74 transient runs against 105 and 102, 304.4 and 392.9 s of CPU with two runs on the machine, and delays within 0.10% at ss and 0.15% at ff of the sign-off run's, the largest (63 and 66 ps) at the slow end of bands 5 to 7, with opposite signs at the two corners. The cause of those differences was not looked into. Cutting each shifter after its second stage keeps the preamp that loads the taps and drops the devices that do not, and it was run at tt only. Neither change was run in a whole sign-off run, so neither is in the deck yet. The tuning bench sets its stop times in a similar way, and at tt in that sign-off run 11 of its 56 points found no phi9 fall on the first try.

## 8. Cuts measured in pairs

Each deck change below was run together with the deck of the sign-off run of section 6 (revision "CPU notes: the line grid's stop time at ss and ff"), one ngspice thread each, on the shared 8-core machine at a load of 5 to 8 (design runs, schematic). A pair gives the ratio of the two CPU times, which carries the load of the moment for both. The figures of each pair are compared in the note named in the last column.

| Bench | Change | Pair | Old (s) | New (s) | Ratio | Figures |
|-------|--------|------|---------|---------|-------|---------|
| model_line (fit) | each point one run that a `stop when` ends at phi9's fall, KLU, gmin stepping from the start | tt | 668.7 | 466.8 | 0.70 | lock rows equal at tt, ss and ff, bandwidths within 0.4% (doc/model.md, section 5) |
| pump (fit only) | the fit runs the 7 charge runs that it reads | tt | 263.5 | 233.7 | 0.89 | the pump bench's own run prints the same log |
| edges | KLU | tt, 40 MHz | 492.9 | 427.1 | 0.87 | every period equal to 0.01 ps, five mismatch samples equal (doc/failures/edges_bench_coarse_settling.md) |
| edges | KLU | ss, 80 MHz | 467.2 | 383.0 | 0.82 | as above |
| corrector | KLU | tt, 40% in, 80 MHz | 52.2 | 44.0 | 0.84 | duty 49.963 against 49.964% |
| corrector_rails | KLU | tt, 40% in, 80 MHz | 189.0 | 161.9 | 0.86 | settling 34.729 cycles, duty equal |
| tuning | stop times from the phi9 edges of the bands before | tt, ss, ff | 1308.0 | 1196.2 | 0.91 | every row figure equal (doc/failures/tuning_drift_stop_time.md) |
| drift | as tuning | tt, ss, ff | 2647.9 | 2264.6 | 0.86 | every row figure equal |

The override step bench now takes its stop times from measured phi9 edges (finding M8, doc/failures/override_step_stop_time.md). Its new deck gave the same 33 figures at tt as the old one in 14,773 timepoints against 15,302, but the two were not run together, so no ratio is claimed and the estimate below keeps its CPU.

KLU was also run in pairs against the decks above in four more benches at tt and not taken, as it saved little: tuning 355.4 against 366.2 s (0.97), override_step 336.6 against 365.4 s (0.92, steps within 0.19%), pump 268.5 against 299.2 s (0.90, guard within 5 ps) and pfd_sign 231.2 against 227.5 s (1.02).

The following table applies the ratios to the CPU of each bench in the sign-off run of section 6. A bench that holds the fit takes the fit's ratio for the fit's share, which is estimated from the tt model run of that sign-off (model_line about 880 s and pump about 200 s). This is an estimate from pairs, not a measured sign-off.

| Bench | Sign-off run (s) | Ratio | Estimate (s) |
|-------|------------------|-------|--------------|
| edges | 15,976 | 0.84 | 13,420 |
| tracking | 6,994 | 1 | 6,994 |
| loop | 5,784 | 0.85 | 4,916 |
| faults | 3,710 | 0.78 | 2,894 |
| model | 3,702 | 0.76 | 2,814 |
| corrector | 2,639 | 0.84 | 2,217 |
| tuning | 1,761 | 0.91 | 1,611 |
| drift | 1,789 | 0.86 | 1,530 |
| loop, override starts | 1,395 | 1 | 1,395 |
| corrector_rails | 1,221 | 0.86 | 1,046 |
| override_step | 951 | 1 | 951 |
| logic | 764 | 0.79 | 604 |
| pump, step, pfd_sign, sampler, tail, bias | 1,545 | 1 | 1,545 |
| Total | 48,230 | 0.87 | 41,937 |

The cuts bring the sign-off to about 0.87 of the run on record, not to half. What is left is named by the runs of this section. The edges run needs nine fine cycles because the corrector's control error shrinks by only about 38% a cycle and the wrap period moves by about 35 ps a mV of it, so a coarse step while it settles moved a period by 2.3 to 4.8 ps. Halving that run needs a change to the circuit, a corrector that settles faster or a defined DC level on the band capacitors' bottom plates. The tracking run cannot start from a second transient, because Icarus does not run again after a reset, and a start at a sample's own lock values still needs more than 15 cycles (doc/failures/tracking_bench_cycles.md). The loop gain that sets both is fixed by the bandwidth rows. In the fit, the 73 operating points of the line grid take about a quarter of its work.

## 9. Sign-off run with the cuts

`.ci/run` on a clean clone with an empty HOME of the revision "Pending: fit and tracking finds with this round's runs", alone on the shared 8-core machine, ended green (SIGNOFF OPEN, 35 of 50 items of the specification as before, both faults caught) after 5761 s of wall time against 6880 s in the run of section 6. Its runs took 41,786 s of CPU against 48,230 s (0.87), which the ratios of section 8 also give. The specification's rows took 5059 s and the faults 625 s.

The following table gives the CPU of each bench in this run beside the run of section 6. Benches whose decks did not change took 0.94 (tracking) to 1.69 (pump, pfd_sign) times their earlier CPU, because a run's CPU depends on what shares the machine with it, so only the pairs of section 8 measure a cut.

| Bench | Runs | Section 6 (s) | This run (s) | Deck changed |
|-------|------|---------------|--------------|--------------|
| edges | 26 | 15,976 | 11,089 | KLU |
| tracking | 10 | 6994 | 6552 | no |
| loop | 3 | 5784 | 4162 | fit |
| corrector | 58 | 2639 | 3853 | KLU |
| drift | 3 | 1789 | 2198 | stop times |
| model | 3 | 3702 | 2164 | fit |
| corrector_rails | 12 | 1221 | 1979 | KLU |
| loop, override starts | 2 | 1395 | 1723 | no |
| faults | 4 | 3710 | 2208 | fit |
| override_step | 3 | 951 | 1432 | stop times (M8) |
| tuning | 3 | 1761 | 1276 | stop times |
| pump | 3 | 565 | 955 | no (the fit's own copy only) |
| logic | 1 | 764 | 745 | fit |
| pfd_sign | 3 | 418 | 707 | no |
| step | 1 | 436 | 552 | no |
| sampler, tail, bias | 9 | 126 | 190 | no |

The loop runs, budgeted by cycles (finding M13), are given in the following table from the same run. The CPU is ngspice's own for the transistor deck, without the fit.

| Run | Cycles | CPU (s) | CPU a cycle (s) | Plan budget a run (s) |
|-----|--------|---------|-----------------|-----------------------|
| loop, tt | 30 | 625.2 | 20.8 | 1200 with the fit |
| loop, ss | 30 | 553.5 | 18.5 | 1200 with the fit |
| loop, ff | 30 | 810.8 | 27.0 | 1200 with the fit |
| override start from 0.25 V | 40 | 854.7 | 21.4 | 1000 |
| override start from 1.3 V | 40 | 860.9 | 21.5 | 1000 |
| tracking, ten samples | 30 | 556.3 to 710.6 | 18.5 to 23.7 | 300 |
| step window | 12 | 551.7 | 46.0 | 900 |

The loop bench's whole runs took 1246 to 1597 s with the fit, over the plan's 1200 s at ss and ff. The tracking runs are about twice their budget, since they need 30 cycles where the plan allows 15 (doc/failures/tracking_bench_cycles.md).

## 10. Second round of cuts

The decks below were changed after the run of section 9. Each pair was started together at one corner against the deck of revision "CPU notes, README, review table and pending list: the sign-off run with the cheaper fit, edges and corrector benches", one ngspice thread each on the shared machine (design runs, schematic, no mismatch samples).

| Bench | Change | Pair | Old (s) | New (s) | Ratio | Figures |
|-------|--------|------|---------|---------|-------|---------|
| drift | each point ends at phi9's fall (`stop when`), gmin stepping from the start | tt | 810.1 | 677.5 | 0.84 | equal at tt, ss and ff (doc/failures/tuning_drift_stop_time.md, section 5) |
| tuning | points without a swing window end at phi9's fall, gmin stepping from the start | tt | 412.1 | 365.4 | 0.89 | equal at tt and ff, 0.4 V points at ss within 0.4 ps a stage (same note) |
| model (whole fit) | the line grid's operating points start from node sets of a first run, the fit's pump deck runs its missing-pulse runs at an 80 ps step | tt | 661.8 | 534.4 | 0.81 | lock rows equal at tt, ss and ff, bandwidth and g within 0.1% (doc/model.md, section 5) |

The following table applies these ratios to the estimate of section 8. A bench that holds the fit takes the fit's ratio for about half of its CPU in the loop bench, about two thirds in the fault runs and all of it in the model and logic benches. This is an estimate from pairs, not a measured sign-off.

| Bench | Estimate of section 8 (s) | Ratio | Estimate (s) |
|-------|---------------------------|-------|--------------|
| edges | 13,420 | 1 | 13,420 |
| tracking | 6,994 | 1 | 6,994 |
| loop | 4,916 | 0.90 | 4,449 |
| faults | 2,894 | 0.87 | 2,527 |
| model | 2,814 | 0.81 | 2,279 |
| corrector | 2,217 | 1 | 2,217 |
| tuning | 1,611 | 0.89 | 1,429 |
| drift | 1,530 | 0.84 | 1,279 |
| loop, override starts | 1,395 | 1 | 1,395 |
| corrector_rails | 1,046 | 1 | 1,046 |
| override_step | 951 | 1 | 951 |
| logic | 604 | 0.81 | 489 |
| pump, step, pfd_sign, sampler, tail, bias | 1,545 | 1 | 1,545 |
| Total | 41,937 | 0.95 | 40,020 |

These cuts bring the sign-off to about 0.83 of the run on record. The bench-side levers are nearly spent. The edges and tracking benches, 0.51 of what is left, are long because states of the circuit settle slowly, so the next cuts are changes to the circuit (section 10.1).

### 10.1 Circuit levers measured outside the sign-off

Two changes to the circuit were run on their own benches and on a 14-cycle copy of the edges deck, outside the sign-off and on the schematic. Neither is in the design yet, because the whole sign-off has not run with either. Every bench that holds the line or the corrector starts from presets that were read with today's circuit.

The corrector's control capacitors were cut from 1 pF to 0.7 pF, so that the loop removes about 0.65 to 0.8 of phi0's duty error a cycle at ss and 80 MHz, 0.45 to 0.55 at tt and 0.3 to 0.45 at ff, where 1 pF removes about 0.4 (smaller capacitors overshoot at ss and 80 MHz, where phi0 reaches the pump most of a cycle late). Every corrector and corrector_rails row stayed met at tt, ss and ff and with the mismatch samples at tt, and the corrector benches could then run 34 and 64 cycles instead of 50 and 80, with ratios of 0.80 and 0.89 in pairs at tt. It does not shorten the edges run. With either corrector, period_dj_pp at ss and 80 MHz still moves about 2 ps a cycle at cycle 14 (72.1 ps in the measured cycle, 63.6 ps at cycle 14 with 1 pF), and the faster corrector answers the start harder there.

The floating bottom plates of the switched-off band capacitors were given a minimum PMOS tie to their own top plate, gated by the band bit, so that an off capacitor sits at its tap's level and has nothing to settle. In the 14-cycle edges copy, period_dj_pp came within 2 ps of its cycle-14 value from cycle 8 at ss and 80 MHz (20.95 ps in the measured cycle against 72.14 ps today) and at tt and 40 MHz (7.30 against 7.63 ps), but only from cycle 11 at ff and 80 MHz (15.23 against 7.67 ps). The ten-cycle deck gave 53.82 ps at ss and 40 MHz, where today's 87.75 ps misses period_dj. The ties also brought three faults that keep them out of the design: a band step from 0 to 7 dumps the plates' charge onto the taps, whose common mode fell to 0.40 V, and phi9 stopped for two reference cycles; the tuning bench at the crossing of slow devices with low passives reached a false operating point of the replica bias at vctl = 0 V and gave no figure; and the edges run took 1.13 times the CPU of today's deck in a pair at tt and 80 MHz.

So neither change halves the edges run yet. The measured cycle is not settled within 2 ps today (find_edges_unsettled), which also means that today's period_dj figures at ss and 80 MHz and at tt and 40 MHz are read while they still move.

### 10.2 Sign-off run with the second round

`.ci/run` on a clean clone with an empty HOME of the revision "Model notes: the fit runs nine times in a sign-off" ended green (SIGNOFF OPEN, 35 of 50 items of the specification as before, both faults caught) after 6201 s of wall time and 44,094 s of CPU. For its first 40 minutes the machine also carried two to four design runs of section 10.1, so decks that did not change took more CPU than in the run of section 9 (edges 12,700 against 11,089 s, tracking 7,685 against 6,552 s), and this run measures no cut. The changed benches took the following CPU: model 2,117 s, drift 1,869 s, tuning 1,398 s and logic 493 s, with the fit's share in loop 4,330 s and the fault runs 2,838 s. The ratios of section 10 remain the measure of the cuts.

### 10.3 Sign-off run alone on the machine

`.ci/run` on a clean clone with an empty HOME of the revision "CPU notes, README, review table and pending list: the second round of cuts, the circuit levers measured outside the sign-off and this sign-off run" ran alone on the shared 8-core machine and ended green (SIGNOFF OPEN, 35 of 50 items of the specification as before, both faults caught). It took 5315 s of wall time and 38,810 s of CPU, which is 0.80 of the CPU of the run on record and 0.77 of its wall time, near the 0.83 that the pairs of section 10 estimate. The specification's rows took 4711 s and the faults 529 s. The listing of that run's CPU by bench was not kept, so the tables above stay on the runs of sections 6 and 9.

## 11. Step limits of the longest decks

The edges, tracking, loop and step decks hold their time step at its limit almost everywhere, so their CPU goes nearly as the inverse of the limit. Coarser limits were run in pairs, each started together with the deck of revision "CPU notes, README, review table and pending list: the second round of cuts, the circuit levers measured outside the sign-off and this sign-off run" at one corner, one ngspice thread each on the shared machine (design runs, schematic). Most pairs ran from copies of the run folders that `signoff sim` writes, changed only in the `.tran` line and with `rusage all` added. Such copies must run with signoff's start-up file (through `SPICE_USERINIT_DIR`), because without it ngspice leaves out the kit's compatibility mode and a nominal tracking run read a settled error of -1.82 ps instead of -3.33 ps.

### 11.1 Edges deck

The edges deck's limit was raised from 1/1800 to 1/1200 of a reference period over the whole run. The following table gives the pairs, 1/1800 first. The samples are the first mismatch samples at tt with the seeds of the sign-off, and the periods are those that the bench prints after the static offset is taken out. The runs of every sample at 80 MHz, of samples 4 to 10 at 40 MHz and of the nominal case at tt and 80 MHz were `signoff sim` calls with three or four runs at a time for each deck, started together, and print no counts. Sample 5 at 80 MHz gave no figure in either deck, as phi0's duty still moved by 0.044% in the last cycle, which the bench's settle check refuses.

| Case | 1/1800 (s) | 1/1200 (s) | Ratio | Timepoints | Largest period change (ps) | period_dj_pp (ps) | Output duty change (points) |
|------|------------|------------|-------|------------|----------------------------|-------------------|-----------------------------|
| tt, 40 MHz | 499.6 | 329.9 | 0.66 | 18,127 and 12,128 | +1.01 | 7.63 to 9.24 | +0.05 |
| ss, 80 MHz | 421.3 | 290.3 | 0.69 | 18,133 and 12,135 | +0.08 | 72.14 to 72.14 | -0.02 |
| ff, 80 MHz | 401.9 | 292.1 | 0.73 | 18,133 and 12,135 | -0.17 | 7.67 to 7.38 | -0.01 |
| ss, 40 MHz | 411.5 | 299.6 | 0.73 | 18,127 and 12,128 | -1.04 | 87.75 to 86.45 | -0.07 |
| ff, 40 MHz | 397.3 | 292.2 | 0.74 | 18,127 and 12,131 | +1.51 | 41.03 to 40.05 | +0.08 |
| tt, 40 MHz, sample 1 | 422.5 | 306.3 | 0.72 | 18,127 and 12,128 | +1.06 | 222.88 to 221.07 | +0.06 |
| tt, 40 MHz, sample 2 | 459.8 | 335.7 | 0.73 | 18,127 and 12,128 | -1.09 | 211.60 to 212.79 | -0.03 |
| tt, 40 MHz, sample 3 | 438.2 | 313.8 | 0.72 | 18,127 and 12,128 | +0.94 | 177.25 to 178.40 | +0.07 |
| tt, 40 MHz, samples 4 to 10 | 334.3 to 479.4 | 296.0 to 329.2 | 0.67 to 0.96 | | +1.77 (sample 10) | 117.03 to 311.11 and 119.32 to 311.05, +2.29 (sample 4) and +2.14 (sample 10) | +0.10 (sample 8) |
| tt, 80 MHz | 353.6 | 247.0 | 0.70 | | -0.64 | 17.19 to 16.63 | -0.10 |
| tt, 80 MHz, samples 1 to 10 | 291.6 to 382.5 | 241.8 to 302.2 | 0.68 to 0.86 | | -0.40 (sample 2) | 69.88 to 172.14 and 70.06 to 172.03, each within 0.20 | -0.08 |

The new deck takes 0.67 of the timepoints and 0.66 to 0.96 of the CPU (0.76 over the 26 pairs). Every single period and the static offset stay within 2 ps, the largest change of a period being 1.77 ps (sample 10 at 40 MHz). period_dj_pp stays within 2 ps except in samples 4 and 10 at 40 MHz, where it moved by 2.29 and 2.14 ps, over the 2 ps that a cut may move a figure. In both, the largest and the smallest period moved in opposite directions by under 1.8 ps each. These two samples miss period_dj_mismatch by about 40 and 80 ps with either deck, and at tt and 40 MHz without mismatch the former deck is itself 1.85 ps from the converged period_dj_pp (below). The output duty moves by 0.10 points at tt and 80 MHz (51.45% to 51.35%, to the two decimals that the bench prints), at the edge of the 0.1 points that a cut may move it, and by 0.08 points or less elsewhere. The output duty is not a row of this bench, and at tt and 40 MHz the finer limits below put it at 50.61%, nearer to the 1/1200 run (50.58%) than to the 1/1800 run (50.53%).

At tt and 40 MHz the deck was also run at 1/900, 1/1500, 1/2400 and 1/3600 of a period (only 1/900 in a pair). The runs at 1/2400 and 1/3600 agree within 0.08 ps on every figure, so they stand for the deck's converged answer. Against them, 1/1800 is off by 1.82 ps in period 9 and 1.85 ps in period_dj_pp, 1/1200 by 0.88 and 0.24 ps, and 1/1500 by 0.69 and 0.73 ps. The error follows the corrector's controls rather than the step (vctrln at the last phi0 rise was 838.212 mV at 1/1800 and 838.261 to 838.282 mV at every limit from 1/1200 down). The limit of 1/900 saved 0.47 of the CPU in its pair, but moved periods 3 to 7 by 1.8 to 2.4 ps and period_dj_pp by 3.21 ps, so it was not taken. 

### 11.2 Tracking deck

The following table gives the tracking deck's pairs without mismatch. The settled error is the signed mean of the last five comparisons (spe_ps is its magnitude), and the largest change is that of any single comparison against the 27 ps run of the same corner.

| Corner | Limit (ps) | CPU (s) | Ratio | Timepoints | Settled error (ps) | Largest change of a comparison (ps) | phi0 duty (%) |
|--------|------------|---------|-------|------------|--------------------|-------------------------------------|---------------|
| tt | 27 | 701.2 | | 14,411 | -3.33 | | 50.020 |
| tt | 32 | 644.4 | 0.92 | 12,218 | -5.24 | 3.47 | 49.998 |
| tt | 40 | 520.8 | 0.74 | 10,112 | +2.00 | 6.51 | 50.065 |
| tt | 54 | 456.9 | | 8,543 | -12.35 | 16.85 | 50.024 |
| ss | 27 | 476.9 | | 14,411 | -1.46 | | 50.033 |
| ss | 32 | 441.5 | 0.93 | 12,223 | -3.10 | 2.56 | 50.030 |

The 54 ps run started 13 minutes after its base and gives no ratio. No limit above 27 ps keeps every comparison within 2 ps. The loop settles to another point at a coarser limit (vctl ends 0.42 mV lower at 40 ps and 1.39 mV higher at 54 ps, which at the line's gain of about 10 ps a mV is the size of the moved errors), so denser output points alone would not restore the figures. Runs at 20 ps and 13.5 ps at tt put the 27 ps deck within 0.31 ps of the 13.5 ps run on the settled error and within 2.34 ps on every comparison. The tracking deck keeps 27 ps. Its ff corner and its mismatch samples were not run with a coarser limit.

### 11.3 Loop and step decks

The following table gives the pairs of the loop deck (composed as the loop bench composes it) and of the step deck at tt.

| Deck | Limit (ps) | CPU, 27 ps (s) | CPU, new (s) | Ratio | Timepoints | Result |
|------|------------|----------------|--------------|-------|------------|--------|
| loop, 30 cycles | 54 | 605.5 | 418.4 | 0.69 | 14,415 and 8,533 | settled errors moved by up to 13.8 ps, duty -0.54 points |
| loop, 30 cycles | 40 | 650.7 | 504.5 | 0.78 | 14,415 and 10,150 | spe_ps moved by 2.1 ps, a settled comparison by 5.1 ps, duty +0.03 points |
| loop, 40 cycles from 0.25 V | 54 | 839.1 | 605.0 | 0.72 | 19,202 and 10,458 | locked on the detector alone as at 27 ps, settled errors moved by up to 11.9 ps, duty -0.69 points |
| step | 54 | 520.7 | 312.9 | 0.60 | 13,573 and 7,112 | force_up never asserted, as at 27 ps; delays at phi1 moved by up to 5.8 ps |
| step | 40 | 518.4 | 384.2 | 0.74 | 13,573 and 9,299 | as above, up to 3.6 ps |

A nominal loop run at 13.5 ps (1062.7 s of CPU, not in a pair) is within 2.8 ps of the 27 ps run on every comparison, while the 40 ps run is up to 7.8 ps from it and the 54 ps run 15.3 ps, so the coarser limits move away from the finer grid. The early comparisons moved by under 10 ps at either limit and the model agreement by 1.1 points at most. Both decks keep 27 ps. The override start from 1.3 V was not run with a coarser limit. A third run of the same series shared the machine with the 40 ps step pair for about nine minutes.

### 11.4 Corrector control capacitors, measured again

The change of section 10.1 was run again: the corrector pump's control capacitors cut from W = 22.6, L = 22 (about 1.0 pF) to W = 15.6, L = 22 (0.70 pF at the kit's nominal MIM capacitance), the corrector bench shortened from 50 to 34 cycles and corrector_rails from 80 to 68. The rails bench needs 68 and not 64 cycles, because a phi0 that stops reads a settling of the whole run, which at 64 cycles would just meet the 64-cycle limit of corrector_from_rails. The following table gives the worst run of each row (design runs, schematic).

| Row | Limit | Corner | 1 pF | 0.7 pF |
|-----|-------|--------|------|--------|
| corrector_duty | 49.5 to 50.5% | tt | 50.068 | 50.058 |
| corrector_duty | 49.5 to 50.5% | ss | 50.116 | 50.116 |
| corrector_duty | 49.5 to 50.5% | ff | 49.941 | 49.904 |
| corrector_duty_mismatch | 49.5 to 50.5% | tt, every sample | 49.792 | 49.780 |
| corrector_from_rails | at most 64 cycles | tt | 39.8 | 33.8 |
| corrector_from_rails | at most 64 cycles | ss | 47.9 | 39.9 |
| corrector_from_rails | at most 64 cycles | ff | 38.7 | 31.7 |

In pairs at tt (40% input, 80 MHz) the corrector bench took 27.3 against 44.8 s (0.61) and corrector_rails 138.2 against 150.4 s (0.92), about 2% of the sign-off. A nominal tracking run at tt, in a pair against the deck with 1 pF, took 612.7 against 584.6 s (1.05) and read a static phase error of 1.86 ps against 7.27 ps, with a first comparison of -141 ps against -596 ps. That pair ran without signoff's start-up file, so its figures differ from those of section 11.2, but it shows that the faster corrector moves the start of the tracking run, whose state (reset time, vctl0 and the corrector's presets) was chosen with 1 pF. The change is therefore not in the design, and it needs the tracking start chosen again. The loop, edges, model and drift benches were not run with it.

### 11.5 Estimate

Only the edges deck changed. Its ratio of 0.76 brings the edges bench from 13,420 s to about 10,200 s in the estimate of section 10, and the sign-off to about 36,800 s, 0.76 of the run on record. This is an estimate from pairs, not a measured sign-off. The step limits of the whole-loop decks are spent, since 27 ps is within about 2 ps of a grid of half its size.

### 11.6 Sign-off run with the edges deck's new limit

`.ci/run` on a clean clone with an empty HOME of the revision "CPU notes: the ten mismatch samples at 80 MHz in pairs", alone on the shared 8-core machine, ended green (SIGNOFF OPEN, 35 of 50 items of the specification as before, both faults caught). It took 4479 s of wall time and 32,808 s of CPU, 0.68 of the CPU of the run on record and 0.65 of its wall time. The specification's rows took 3962 s and the faults 442 s. The following table gives its CPU by bench.

| Bench | Runs | CPU (s) |
|-------|------|---------|
| edges | 26 | 7052 |
| tracking | 10 | 5868 |
| loop, with its fits and the override starts | 5 | 4919 |
| corrector | 58 | 3475 |
| corrector_rails | 12 | 1784 |
| drift | 3 | 1665 |
| model | 3 | 1654 |
| faults (model at three corners, logic) | 4 | 1626 |
| override_step | 3 | 1164 |
| tuning | 3 | 1070 |
| pump | 3 | 798 |
| pfd_sign | 3 | 559 |
| logic | 1 | 537 |
| step | 1 | 478 |
| sampler, tail, bias | 9 | 161 |

Decks that did not change took less CPU than in the runs of sections 9 and 10.3 (tracking 5868 s against 6552 s in section 9), because this run was made on another machine, so the pairs above measure the cut and this run only shows where the sign-off stands. It is still over the plan's 60 minutes and over half the CPU of the run on record.


## 12. The band capacitors' plates and the edges bench's settle check

The edges bench now gives a figure only when period_dj_pp and each of the nine periods stay within 2 ps over the last three whole cycles. It keeps six periods of record for that check, and its cycle count and step limit are unchanged, so its CPU a run is that of section 11. The tuning bench prints the extremes of its bias and plate nodes at every point, which adds a few lines of control script and no simulation.

A change that defines the off band capacitors' plates (failure note "The off band capacitors' bottom plates floated") was measured and is not in the design yet. Its pairs were each started together with the deck of revision "README and pending list: the last sign-off run's figures and the edges ratios brought in line" at one corner, one ngspice thread each on the shared machine (design runs, schematic, no mismatch samples). The edges deck with the change ran 14 cycles, which its settle check needs, against today's ten. The following table gives the pairs.

| Bench | Change | Pair | Old (s) | New (s) | Ratio |
|-------|--------|------|---------|---------|-------|
| edges, 80 MHz | plate ties, 14 cycles | tt | 137.2 | 200.5 | 1.46 |
| edges, 80 MHz | plate ties, 14 cycles | ss | 126.1 | 194.1 | 1.54 |
| edges, 80 MHz | plate ties, 14 cycles | ff | 141.1 | 191.9 | 1.36 |
| tuning | plate ties | tt | 143.0 | 176.3 | 1.23 |
| tuning | plate ties | ff | 168.0 | 192.6 | 1.15 |
| corrector, 40% in, 80 MHz | plate ties in S0 and S1 | tt | 21.4 | 23.6 | 1.10 |

In the edges pairs the plate ties cost about 4% a cycle, and the rest is the longer run. A `.ci/run` of the change on a clean clone with an empty HOME (revision "Pending list and failure note: plates defined, edges settled in 14 cycles, the replica's false point at one crossing"), with two to five design runs beside it on this machine, took 3050 s of wall time and 17,240 s of CPU: edges 4351 s (26 runs), tracking 3708 s, loop 2669 s, corrector 1408 s, corrector_rails 806 s, model 786 s, faults 948 s, drift 613 s, override_step 452 s, tuning 436 s, and the short benches 1061 s. This machine ran the same decks about twice as fast as the machine of section 11.6. It ended SIGNOFF FAIL on static_phase_error_mismatch alone (section 4 of the failure note), so the change stays out of the design.

The acquire bench (a whole acquisition from reset, 240 cycles at 80 MHz) and the band_step bench are run outside the sign-off, since no row uses them. The acquisition took 2472.8 s of CPU at tt with today's line and 2360.2 s with the plate ties, and the band_step bench about 920 to 1130 s a corner.

The design without the plate ties, with the settle check and the two benches outside the sign-off, passed `.ci/run` on a clean clone with an empty HOME twice on the same machine (the first with two design runs beside it in its first minutes, the second alone): revision "Merge branch 'h-bandstep'" in 1851 s of wall time and 13,018 s of CPU, and revision "Model notes: band steps on the line at tt, ss and ff; pending list: band_step rows", which adds the loop bench's decay figures and its 40 MHz conditions, in 2243 s and 16,190 s. Both ended SIGNOFF OPEN with 35 of 50 items of the specification and both faults caught.

The benches that changed in the design were run in pairs against the same earlier revision at tt, started together, one ngspice thread each, on the same machine with nothing else on it (design runs, schematic). The following table gives the pairs.

| Bench | Change | Old (s) | New (s) | Ratio | Figures |
|-------|--------|---------|---------|-------|---------|
| edges, 80 MHz | settle check over three cycles, six periods kept | 113.7 | 121.2 | 1.07 | the same deck run; the new post gives no figure, since period 9 moves 11.3 ps over the last three cycles |
| tuning | node extremes printed | 117.7 | 112.3 | 0.95 | every row equal |
| loop, phase step | decay figures, 40 MHz conditions beside the 80 MHz ones | 460.5 | 493.3 | 1.07 | lock, spe_ps, duty, power and agreement_pct equal |
| loop, from vctl = 0.25 V | as above | 412.1 | 402.5 | 0.98 | equal |
| loop, from vctl = 1.3 V | as above | 361.0 | 365.0 | 1.01 | equal |

The decks of these benches are unchanged at 80 MHz, so the ratios show the spread of a pair on this machine more than a cost.

## 13. The plates in the design

The band capacitors' plates are now defined in the design, with the pump's mirror units at four times the area and the driver's bias filter on res_high_po (failure notes "The off band capacitors' bottom plates floated", "The pump's mirror units set the static phase error under mismatch" and "The line's bias settled on a false point at ss with low passives"). The edges deck runs 14 cycles, which its settle check needs with the plates defined, and the tracking deck starts from values chosen again for the new pump. Three attempts were made to bring the edges deck's CPU a run back to that of the former ten-cycle deck. Each pair was started together with that deck (revision "Model notes and review table: the two lock points by value") at 80 MHz, one ngspice thread each, on the shared machine (design runs, schematic). The following table gives them.

| Attempt | Cycles | tt | ss | ff |
|---|---|---|---|---|
| Plates defined, 1 pF corrector, the deck's start (section 12) | 14 | 1.46 | 1.54 | 1.36 |
| Corrector capacitors at 0.7 pF | 16 | 1.76 (125.1 against 220.4 s) | 1.79 (122.7 against 219.2 s) | 1.71 (190.7 against 326.9 s) |
| 0.7 pF, corrector started at its settled controls | 14 | 1.42 (142.2 against 201.5 s) | 1.46 (83.5 against 122.2 s) | 1.72 (99.9 against 171.7 s) |

The first counts that pass the settle check by condition, read from whole-wave copies of the deck cut at each count, were 11, 12, 14, 11, 11 and 15 (tt, ss and ff at 80 and 40 MHz) with 0.7 pF and the deck's start, and 11, 9, 14, 10, 9 and 13 with the corrector started at its settled controls. In every case the last periods to settle are those of period 9, through the line's offset, which still moves for some cycles after the corrector's controls have settled. The design keeps the 1 pF corrector (failure note "The corrector's 0.7 pF control capacitors"), whose deck is that of the first row, so the edges run costs about 1.4 to 1.5 times its former CPU, and the half of the sign-off's CPU stays open (find_ci_wall_time, find_edges_cpu). The design deck's six nominal runs took 128.4 to 164.6 s at 14 cycles with three runs on the machine (design run edges_oldstart), and every period stayed within 1.2 ps over its last three cycles.

The corrector and corrector_rails benches keep 50 and 80 cycles. With 0.7 pF they held every row at 34 and 68 cycles, and in pairs at tt the two benches took 0.81 to 1.03 and 0.97 times their CPU, which did not pay for the edges run. The tuning bench with the driver's filter changed took 165.7, 119.9 and 181.9 s at tt, ss and ff against 228.2, 138.7 and 169.4 s without the change, in runs of the same hour that were not started as pairs. The band_step bench, run outside the sign-off, took 1096 to 1389 s a corner with the plates defined, with the sign-off run on the machine beside it.

The design of this section passed `.ci/run` on a clean clone with an empty HOME (revision "Band steps of the design with 1 pF corrector capacitors: notes, review row, pending list and the logic case's comment") in 2983 s of wall time and 17,558 s of CPU on 8 cores, with one acquire run beside it and three band_step runs in its first half hour. It ended SIGNOFF OPEN with 36 of 50 items of the specification and both faults caught. The revision after it, which changed only the README, the pending list and these notes, passed `.ci/run` the same way alone on the machine in 2466 s of wall time and 17,833 s of CPU. The CPU by bench of the first run was: edges 4671 s (26 runs), tracking 3524 s, loop 2606 s, corrector 1430 s, faults 923 s, corrector_rails 781 s, model 724 s, drift 646 s, override_step 533 s, tuning 472 s, and the short benches 1248 s. The tracking deck with its new start, in a pair at tt against the deck and design of revision "Model notes and review table: the two lock points by value" started together, took 232.2 against 202.7 s (1.15), with the settled error at 6.61 against 3.33 ps (design runs pair_track_new and pair_track_main).

## 14. Corrector benches biased from the bias block, and sixteen edges cycles

The corrector and corrector_rails benches now take ib_dcc, ib_rep and vbn_ls from the bias block, and the corrector bench writes ref_in and phi0 for its count of lost edges, with the corrector's pump of the failure note "Corrector stopped passing the reference with the bias block's largest current". Each pair below was started together with the decks and design of revision "Pending list and CPU notes: the second clean-clone run's time, the third edges attempt's corrector, the filter bias named as an inference", one ngspice thread each, on the shared machine (design runs P_cor, P_rails, P2_cor, P2_rails and PE, schematic). The edges deck runs 16 cycles with the resized pump, because at 14 the clean-clone sign-off of revision "Corrector pump: source headroom for the bias block's largest current; corrector benches biased from the bias block" found period_dj_pp at tt and 40 MHz still moving 2.03 ps over its last three cycles, and start values of the corrector's controls read at a phi0 rise of that run moved it 2.19 ps (design run E1). The following table gives the pairs.

| Bench | Condition | Former deck (s) | Deck now (s) | Ratio |
|---|---|---|---|---|
| corrector | tt, 80 MHz, 40% input | 20.7 | 25.5 | 1.23 |
| corrector | ss, 40 MHz, 60% input | 24.2 | 29.6 | 1.22 |
| corrector_rails | tt, 80 MHz, 40% input | 68.3 | 81.7 | 1.20 |
| corrector_rails | ss, 40 MHz, 60% input | 67.2 | 84.4 | 1.26 |
| edges | tt, 80 MHz, 14 against 16 cycles | 173.8 | 195.3 | 1.12 |

The rise was not split between the bias block, the record of the two waves and the changed pump. Weighted by the clean-clone run of section 13 (corrector 1430 s, corrector_rails 781 s, edges 4671 s), the three benches add about 1050 s to a sign-off run of about 17,600 s, so the half of the CPU stays open (find_ci_wall_time). The six nominal edges runs at 16 cycles took 200 to 268 s with eight runs on the machine (design run E16).
