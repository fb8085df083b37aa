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
level shifters make the CMOS phases phi0 to phi9. The detector compares the
falling edges of phi0 and phi9, and the pump integrates its output on the MIM
filter capacitor. Nine samplers latch phi1 to phi9 on the falling edge of phi0,
and the logic decodes the word, overriding the detector when the delay is over
1.5 or under 0.75 reference periods.

```
ref_in -> DCC -> driver -> S0 -> S1 -> ... -> S9 -> S10 (dummy)     band[2:0], vctl -> replica bias
                            |      |            |
                           LS0    LS1   ...    LS9                    (equal loads)
                            |      |            |
                          phi0   phi1   ...   phi9 --> combiner -> out_buf -> clk_out
         phi0 fall --> PFD <-- phi9 fall          phi1..phi9 --> combiner
                        | up/dn (force_up, force_dn, pd_rst from the logic)
                        CP (PTAT, ovr: bounded override current) -> vctl on 5 pF MIM
                        vctl -> window monitor -> rail_lo, rail_hi
         phi0 fall --> 9 samplers <- phi1..phi9 -> smp[9:1] -> dll_ctrl (d_cosim in the loop run)
         phi0 duty --> DCC sense
```

## 2. Sign conventions

The signs below hold in every block, the logic and the benches.

| Signal | Meaning |
|---|---|
| vctl | a higher vctl gives a shorter line delay |
| up | the pump sources current into vctl; asserted when phi0 falls before phi9 |
| force_up | forces up; the logic asserts it when the delay is over 1.5 periods |
| force_dn | forces dn; the logic asserts it when the delay is under 0.75 periods |
| ovr | the pump uses its bounded override current (about Icp / 15) |
| rail_hi, rail_lo | vctl above vref_hi (fast end) or below vref_lo (slow end) |
| band[2:0] | a higher code adds capacitance, so the line is slower |

## 3. Results

The table below gives the sign-off figures of the specification's rows. Each
comes from the schematic netlists (leaf cells from xschem with junction areas,
estimated wire loads in the SPICE levels), simulated by `signoff run
signoff/dll.toml`; nothing is extracted from a layout yet. Rows that are not
met or not built stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | loop bench, whole loop on transistors from +0.1 Tref |
| static_phase_error (ps) | at most 60 | 3.4 | 9.5 | 5.8 | loop bench, mean of the last 10 comparisons |
| output_duty (%) | 45.5 to 54.5 | 51.0 | 51.3 | 51.5 | loop bench, last 10 cycles |
| power (mW) | at most 12 | 5.28 | | | loop bench, tt only |
| range_low (MHz) | at most 360 | 165 | 157 | 175 | tuning bench |
| range_high (MHz) | at least 720 | 996 | 831 | 1192 | tuning bench |
| band_overlap (%) | at least 10 | 79 | 61 | 103 | tuning bench |
| corrector_duty (%) | 49.5 to 50.5 | 49.96 to 50.08 | 49.93 to 50.13 | 49.88 to 50.07 | corrector bench, 40 to 60% in, 40 and 80 MHz |
| override_from_under (own row) | 1 | 0 (pending) | | | loop bench from 0.72 Tref: force_dn for 30 cycles, then lock to 8 ps, one comparison 24 ps off the mean in the last ten |
| override_from_over (own row) | 1 | 0 (pending) | | | loop bench from about 1.8 Tref: the decode reads under at that stage delay |
| period_dj (ps) | at most 80 | 101 (80 MHz) | | | edges bench, design run only (pending) |

All 58 corrector runs of the sign-off run (18 nominal, and ten fixed-seed
mismatch samples at tt for each of four conditions) lie between 49.77 and
50.13%. The model rows are not in this table because the model is not built
yet. The loop run starts from a preset vctl with the line about 0.1 Tref long (0.07
to 0.1 Tref at the three corners), with the corrector's controls preset near
mid-range, and runs 30 reference cycles. The loop holds lock when its last ten
detector comparisons lie within 20 ps of their mean with no override and vctl
inside the monitor's window. The logic's own lock output needs 64 such cycles,
which is longer than the run, so the bench reports it and does not judge it.
The loop run at tt takes about 680 s of ngspice analysis time on a quiet
machine and 850 to 940 s when eight runs share it, over the plan's 12 minutes
in the second case; this stands in `signoff/pending`.


## 4. Running it

Two commands set up a fresh machine and run it. The first runs the main job,
the whole loop on transistors at the typical corner, and prints lock and static
phase error. The second builds everything, runs the tests and the sign-off, and
prints the pending list.

```
make lock CORNER=tt
make test
```

`make lock` takes `CORNER=tt`, `ss` or `ff`. Both commands create a Python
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

The targets `make model`, `make logic`, `make sweep` and `make datasheet` are
not built yet and stop with an error. They stand in `signoff/pending`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (bias, corrector stage and pump, detector, pump, loop capacitor, window monitor, replica, delay stage and driver, level shifter, sampler and clock buffer, combiner, output buffer, dummy loads) |
| spice/ | hand-written levels: dcc, vcdl, dll_top and the logic's co-simulation bridge |
| rtl/ | control logic (SystemVerilog) and its d_cosim wrapper |
| benches/ | ngspice decks that `signoff` runs, and their measurement scripts |
| tenon/ | measurement code (waveform reader, edges, duty, phase error, loop figures) |
| tests/ | pytest tests of the measurement code, Icarus benches of the logic, test cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |
