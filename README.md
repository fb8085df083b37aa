# tenon-clock

tenon-clock is a x9 edge-combining, self-correcting DLL clock synthesizer for a
SKY130 1.8 V transceiver. It takes an 80 MHz reference and delivers 720 MHz,
and it holds lock for references from 40 to 80 MHz. A closed-loop duty-cycle
corrector sits in front of the delay line, because the combiner takes the
output's falling edges from the phases' falling edges and so multiplies any
reference duty error by nine.

Every analog block is designed at transistor level on the kit under
`$PDK_ROOT/sky130A`. Leaf cells are xschem schematics under `xschem/`, the
levels above them are hand-written SPICE under `spice/`, the control logic is
SystemVerilog under `rtl/`, and the benches are plain ngspice decks under
`benches/`.

## 1. Block diagram

The reference passes the corrector (DCC) and a CMOS-to-differential driver into
the input stage S0 and nine delay stages S1 to S9 (S10 is a dummy load). Ten
level shifters make the CMOS phases phi0 to phi9. Each stage carries three
binary-weighted MIM band capacitors on each output, and band[2:0] switches
their bottom plates to vdd or ties them to the stage's own output, so no
plate floats. The detector compares the
falling edges of phi0 and phi9, and the pump integrates its output on the MIM
filter capacitor. Nine samplers latch phi1 to phi9 on the falling edge of phi0,
and a toggle flop clocked by phi9 (tail) tells the logic whether the line still
passes the clock. The logic decodes the word, overrides the detector when the
delay is over 1.5 or under 0.75 reference periods or the line is dead, and
runs the start-up sequence, the band search and loss-of-reference detection.

```
ref_in -> DCC -> driver -> S0 -> S1 -> ... -> S9 -> S10 (dummy)     band[2:0], vctl -> replica bias
                            |      |            |
                           LS0    LS1   ...    LS9                    (equal loads)
                            |      |            |
                          phi0   phi1   ...   phi9 --> combiner -> out_buf -> clk_out
         phi0 fall --> PFD <-- phi9 fall   (pulse guard about 8 ns)
                        | up/dn <- ovr_pulse <- force_up, force_dn (fixed width a cycle)
                        CP (PTAT, ovr: 3 of 11 units) -> vctl on 5 pF MIM
                        vctl -> window monitor -> rail_lo, rail_hi
         phi0 fall --> 9 samplers <- phi1..phi9 -> smp[9:1] --+
         phi9 fall --> toggle flop -> tail ---------------------+--> dll_ctrl -> band, presets,
         ref_in, pclk, APB ------------------------------------+     force, lock, cal_fail, prdata
         phi0 duty --> DCC sense
```

## 2. Results

Every figure below is from the schematic netlists (leaf cells from xschem with
junction areas, estimated wire loads in the SPICE levels); nothing is
extracted from a layout yet. The figures come from the sign-off run of
`.ci/run` on a clean clone with an empty HOME of the revision "Corrector
pump: source headroom for the bias block's largest current; corrector
benches biased from the bias block" (`signoff run signoff/dll.toml`, every
bench at every corner where its row applies), read from its table and its
run folders. That run held the edges bench at 14 cycles, where tt at 40 MHz
had not settled, so the two period_dj rows come from design runs of the
edges bench at its 16 cycles on the same design (E16 and E16_mm). The design
has the band capacitors' plates defined, the pump's mirror units at four
times the area, the driver's bias filter on res_high_po and the corrector's
pump sized for the bias block's largest current. Rows that are not met or
not built stand in `signoff/pending` with their reasons.

The specification's rows that have a bench are given in the following table.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | loop bench, whole loop on transistors from about +0.1 Tref, 30 cycles |
| static_phase_error (ps) | at most 60 | 2.47 | 0.35 | 3.06 | loop bench, mean of the last 10 comparisons |
| output_duty (%) | 45.5 to 54.5 | 50.60 | 52.06 | 49.00 | loop bench, last 10 cycles |
| power (mW) | at most 12 | 5.567 | | | loop bench, tt only (the same runs print 5.754 at ss and 6.061 at ff) |
| range_low (MHz) | at most 360 | 165 | 165 | 176 | tuning bench |
| range_high (MHz) | at least 720 | 992 | 831 | 1186 | tuning bench |
| band_overlap (%) | at least 10 | 81 | 58 | 105 | tuning bench |
| corrector_duty (%) | 49.5 to 50.5 | 49.95 to 50.09 | 49.97 to 50.10 | 49.90 to 50.08 | corrector bench, bias from the bias block, 40 to 60% in, 40 and 80 MHz |
| corrector_duty_mismatch (%) | 49.5 to 50.5 | 49.84 to 50.18 | | | corrector bench, ten fixed-seed samples at tt, 40 and 60% in, 40 and 80 MHz |
| logic_reset | 0 | 0 | | | Icarus reset test, every output including prdata and cal_fail |
| period_dj (ps) | at most 80 | 5.54 at 80 MHz, 15.05 at 40 MHz | 22.34, 70.03 | 18.05, 36.34 | edges bench started near lock, corrector in its loop, 16 cycles; a figure only when period_dj_pp and every period stay within 2 ps over the last three cycles, which every run did within 1.1 ps |
| period_dj_mismatch (ps) | at most 80 | 47.5 to 166.7 at 80 MHz, 59.7 to 276.5 at 40 MHz (miss) | | | edges bench, ten fixed-seed samples at tt at 40 and 80 MHz, 16 cycles; every run settled |
| static_phase_error_mismatch (ps) | at most 60 | 0.46 to 20.69 | | | tracking bench, whole loop started near lock, 30 cycles, ten samples at tt |
| lock_rail_low (cycles) | at most 300 | 24 | 30 | 22 | model bench, worst over 40, 60 and 80 MHz and every locking band |
| lock_rail_high (cycles) | at most 300 | 63 | 59 | 51 | model bench |
| lock_two_period (cycles) | at most 300 | 180 | 186 | 188 | model bench, every band that holds two periods |
| lock_missing_pulses (cycles) | at most 300 | 16 | 19 | 12 | model bench, four pulses held high and held low |
| relock_reference_step | 1 | 1 | 1 | 1 | model bench, 80 to 72, 80 to 64, 60 to 80, 40 to 80 and 80 to 40 MHz |
| bandwidth_low, bandwidth_high (MHz) | 1.5 to 8 | 2.10 to 4.45 | 1.64 to 3.16 | 2.10 to 7.31 | model bench, every band locking at 80 MHz, lock point at vref_lo, at lock and at vref_hi (first-order model) |
| model_agreement (%) | at most 20 | 7.50 | 5.56 | 8.20 | loop bench, model stepped from the transistors' second comparison |
| logic_unreachable_reference | 1 | 1 | | | cocotb logic bench around the model, references 1.05 and 1.4 times beyond each end band |
| logic_bench (failures) | 0 | 2 (miss) | | | cocotb logic bench; the listed misses stand in signoff/pending |

The project's own rows are given in the following table.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| override_from_over | 1 | 1 | | | loop bench from vctl = 0.25 V in band 0 (about 1.8 Tref, dead line), 40 cycles; no override ran, the detector settled the delay within 0.001 Tref in about 15 cycles |
| override_from_under | 1 | 1 | | | loop bench from vctl = 1.3 V in band 0 (0.72 Tref), 40 cycles; no override ran, the detector brought the delay from 0.729 Tref to within 0.001 Tref of one period in about 21 cycles |
| step_window | 1 | 0 (pending) | | | step bench, line at its 40 MHz lock point clocked at 80 MHz: the delay read 1.63 to 2.12 Tref over the first eight cycles and 1.17 Tref by the 18th, but force_up never asserted |
| dead_line_flop (misses) | 0 | 0 | 0 | 0 | tail bench, phi9 running, stopped low and stopped high |
| pfd_guard_low, pfd_guard_high (ns) | 7.1 to 10 | 8.49 to 8.53 | 7.88 to 7.93 | 8.32 to 8.35 | pump bench, first unpaired pulse of a four-period gap |
| gap_vctl_change (V) | at most 0.3 | 0.181 | 0.196 | 0.157 | pump bench, four periods missing, held high and low, 40 and 80 MHz |
| pfd_charge_sign (misses) | 0 | 0 | 0 | 0 | pfd_sign bench, errors inside the detector's range at 40 and 80 MHz |
| override_step_low, override_step_high (Tref) | 0.015 to 0.035 | 0.0188 to 0.0225 | 0.0158 to 0.0229 | 0.0202 to 0.0330 | override_step bench at 1.25 Tref, fastest and slowest locking bands, 40 and 80 MHz |
| reach_fast_window | at least 1.396 | 1.308 | 1.269 | 1.346 | tuning bench (pending) |
| reach_slow_window | at least 1.41 | 1.483 | 1.369 | 1.615 | tuning bench (pending at ss) |
| band_drift_reach | at least 1 | 0.917 | 0.878 | 0.934 | drift bench, one band code over -40 and 125 C and 1.71 and 1.89 V (miss, band 7 at 125 C and 1.71 V) |
| window_low_trip (V) | at least 0.4 | 0.442 | 0.419 | 0.465 | bias bench |
| window_high_headroom (V) | at least 0.41 | 0.548 | 0.519 | 0.576 | bias bench |
| bias_ptat (ppm/K) | at least 2460 | 2866 | 2932 | 2798 | bias bench |
| sampler_resolution (ns) | at most 6.0 | 0.648 | 0.882 | 0.519 | sampler bench |
| corrector_from_rails (cycles) | at most 64 | 41.8 | 43.9 | 39.7 | corrector_rails bench, bias from the bias block, worst of 40 and 60% in at 40 and 80 MHz from either rail |

The loop run starts in sequencer step 3 with the band that
the search keeps at each corner (band 0 at tt and ss, band 1 at ff), vctl about
0.1 V below its lock point and the corrector's controls at their settled
values, releases reset just after the first phi0 rise, and runs 30 reference
cycles. The loop holds lock when the line delay, followed edge by edge from
phi0 through phi1 to phi9, lies within 60 ps of one period over the last ten
comparisons, those comparisons lie within 20 ps of their mean, and no flag is
raised and vctl stays inside the monitor's window. The logic's own lock output
needs 64 such cycles, longer than the run, so the bench reports it and does
not judge it.

The detector is released on a rising edge of phi0, so from any delay between
0.5 and 1.5 Tref, and from a dead line, whose phi9 no longer falls, it pulls
the right way by itself. Its guarded pulses then bring the delay inside 0.75
to 1.5 Tref before three identical decodes can start an override, which is
why neither override run above, nor the step window, saw force_up or force_dn.
The override itself was seen on transistors in a run from vctl = 1.8 V (0.59
Tref): force_dn was held 50 cycles at 0.008 to 0.015 Tref a cycle, released at
about 1.34 Tref, and the delay peaked at 1.38 Tref before the detector locked.
That run ended two or three cycles short of the settling test and is not a
row.

A loop run of 30 cycles at tt took 359 s of CPU with the simulator settings of
`doc/cpu_time.md` and 426 s without them, measured as a pair on a shared
machine. `.ci/run` prints the CPU time of every run of the sign-off. The
`.ci/run` of the revision above, on a clean clone with an empty HOME, took
2717 s of wall time and 19,345 s of CPU on 8 cores and ended with SIGNOFF
FAIL, because period_dj at tt and 40 MHz had not settled within the edges
bench's 14 cycles; both faults were caught. That machine runs the same decks
about twice as fast as the one of the run on record (6880 s and 48,230 s),
so the times measure no cut. The edges bench, at 16 cycles since the
corrector's pump was resized, costs about 1.1 times its former CPU in a pair,
and the corrector benches, biased from the bias block, about 1.2 times. The
plan's 60 minutes and half the CPU stay open (doc/cpu_time.md, sections 8
to 14).

## 3. Sign conventions

The signs below hold in every block, the logic and the benches.

| Signal | Meaning |
|---|---|
| vctl | a higher vctl gives a shorter line delay |
| up | the pump sources current into vctl; asserted when phi0 falls before phi9 |
| force_up | forces up; the logic asserts it when the delay is over 1.5 periods or the line is dead |
| force_dn | forces dn; the logic asserts it when the delay is under 0.75 periods |
| ovr | the pump uses its bounded override current (3 of its 11 units), gated by ovr_pulse to a fixed time each cycle |
| rail_hi, rail_lo | vctl above vref_hi (fast end) or below vref_lo (slow end) |
| band[2:0] | a higher code adds capacitance, so the line is slower |

## 4. Control sequence and registers

From reset the logic presets vctl to vmid and the corrector's controls to
mid-range, holds the detector in reset and waits 64 reference cycles. It then
searches the band code MSB first, 12 cycles a step, and keeps a band whose
decode reads under 9/8 Tref at vmid (a dead line reads too slow). The preset is
released, the detector is released on a rising edge of phi0, and lock is
asserted after 64 cycles with no flag, the decode inside 9/10 to 9/8 Tref and
vctl inside the monitor's window. A rail held for 32 cycles steps the band one
code toward the period. After a fast-rail time-out the band is first read at
vmid, and a band that reads over 9/8 Tref there (a line that came back from
two periods) starts a new search instead. An override that runs 64 cycles starts a new search,
and a second override time-out, or a rail step beyond an end band, sets
cal_fail and parks the loop. A search step lasts 12 cycles rather than the
plan's 4 because a band that has just died reaches the dead-line check only
after about ten cycles. The design of the logic is described in
doc/logic.md.

The registers sit on an APB port on pclk (10 to 100 MHz), with 8-bit data,
paddr[3:0] and no wait states. A part that is never written runs the whole
automatic sequence. The fields are listed in the following table.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | RW | 1 | enable; when 0 the loop is held in step 1 with vctl preset and the detector in reset |
| 0x0 | CONTROL | 1 | RW | 0 | manual band; when 1 the band search is skipped and the manual code is used |
| 0x0 | CONTROL | 4:2 | RW | 000 | manual band code, taken when the wait of step 1 ends |
| 0x0 | CONTROL | 7 | W, self-clear | 0 | restart; writing 1 restarts the sequence from step 1 and clears cal_fail (reads 0) |
| 0x1 | BAND | 2:0 | RO | 000 | band code in use |
| 0x1 | BAND | 6:4 | RO | 000 | sequencer step (0 wait, 1 band search, 2 preset, 3 acquire, 4 parked) |
| 0x2 | STATUS | 0 | RO | 0 | lock |
| 0x2 | STATUS | 1 | RO | 0 | cal_fail |
| 0x2 | STATUS | 2 | RO | 0 | ref_lost: ref_in divided by 32 has held one level for 128 pclk cycles |
| 0x2 | STATUS | 3 | RO | 0 | rail_lo |
| 0x2 | STATUS | 4 | RO | 0 | rail_hi |
| 0x2 | STATUS | 5 | RO | 0 | over: the decode reads over 1.5 Tref or the line is dead |
| 0x2 | STATUS | 6 | RO | 0 | under: the decode reads under 0.75 Tref |
| 0x2 | STATUS | 7 | RO | 0 | override active (ovr) |
| 0x3 | WORD_LOW | 7:0 | RO | 0x00 | smp[8:1] of the last sampled word |
| 0x4 | WORD_HIGH | 0 | RO | 0 | smp[9] of the last sampled word |

Bits and addresses not listed read 0 and ignore writes. Status crosses from the
phi0 domain to pclk through a handshake, so a read returns a coherent snapshot
a few pclk cycles old. ref_lost is made in the pclk domain and clears lock at
once. With manual band set, a rail time-out sets cal_fail instead of stepping
the band.

## 5. Running it

Two commands set up a fresh machine and run it. The first runs the main job,
the whole loop on transistors at the typical corner, and prints lock and static
phase error. The second builds everything, runs the tests and the sign-off, and
prints the pending list.

```
make lock CORNER=tt
make test
```

`make lock` takes `CORNER=tt`, `ss` or `ff`. It runs every condition of the
loop bench at that corner in parallel, so the two override starts (40 cycles
each) run beside the lock run (30 cycles). Both commands create a Python
virtual environment in `.venv` from PyPI (`requirements.txt`) on first use.
`.ci/run` checks the tools of the image, installs the environment and calls
`make test`.

The project needs these tools on the machine: ngspice 45 with its `ivlng`
library, xschem, Icarus Verilog, GNU make, Python 3.11 and `signoff`, the
project's sign-off command. `signoff run signoff/dll.toml` runs every bench at
the locked corners (tt, ss and ff) and holds each figure to the
specification's limits. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`,
which `make test` prints.

`make model CORNER=ff` fits the sampled loop model at that corner, runs its
lock and bandwidth cases with the real logic in Icarus, runs the whole loop on
transistors and writes the phase-step comparison to
build/model/step_response.ff.png (doc/model.md). `make logic` runs the Icarus
testbenches and the cocotb bench around the model fitted at tt; the OpenROAD
flow script of the logic is not built yet. The targets `make sweep` and `make
datasheet` are not built yet and stop with an error. They stand in
`signoff/pending`.

`make acquire CORNER=tt` runs the whole synthesizer on transistors from reset
for 240 reference cycles, with vctl and the corrector's controls starting at
0 V, so that the logic runs its whole sequence of wait, band search,
acquisition and lock count. It prints the band and the phase error of each
search step, the cycle from which the loop holds one-period lock, the cycle in
which the lock output asserts, vctl, the static phase error and the power at
the end. No row of the sign-off uses it.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (bias, corrector stage and pump, detector with pulse guard, pump, override pulse, loop capacitor, window monitor, replica, delay stage and driver, level shifter, sampler and clock buffer, combiner, output buffer, dummy loads) |
| spice/ | hand-written levels: dcc, vcdl, dll_top (with the dead-line toggle flop) and the logic's co-simulation bridge |
| rtl/ | control logic (SystemVerilog: decode, override, sequencer, band search, loss of reference, registers) and its d_cosim wrapper |
| benches/ | ngspice decks that `signoff` runs, their measurement scripts, the model and logic benches (benches/model.py) and the cocotb cases (benches/cocotb/) |
| tenon/ | measurement code (waveform reader, edges, duty, phase error, loop figures), the sampled loop model and its fit, and the cocotb harness around the logic |
| tests/ | pytest tests of the measurement code, Icarus benches of the logic, test cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, the logic's design, the loop model, the crossing corners, CPU time of the benches, and notes on design failures |
