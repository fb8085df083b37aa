# Crossing corners

The locked corners move the devices, the supply, the temperature and the passives together, pairing slow devices with 1.71 V, 125 C and high resistors and capacitors, and fast devices with 1.89 V, -40 C and low ones. The crossing runs break those pairings. Each block's shortest bench was run once at four crossing conditions, on the schematic netlists and without mismatch samples, outside the sign-off. Three blocks miss rows there. The corrector stops passing the reference when slow and cold, the detector's pulse guard leaves its 7.1 to 10 ns window at every crossing, and the line's window reach misses as it does at the locked corners. The override step bench once lost one of its measurements at every condition; it now sets each stop time from a measured phi9 edge and measures every case (section 3.3).

## 1. Conditions

The four conditions are given in the following table.

| Name | Devices | Supply (V) | Temperature (C) | Res and cap | Command |
|---|---|---|---|---|---|
| (a) slow and cold | ss | 1.71 | -40 | high | `signoff sim signoff/dll.toml BENCH --corner ss --at vdd=1.71 --at temp=-40 --samples 0 -j 1` |
| (b) fast and hot | ff | 1.71 | 125 | low | `signoff sim signoff/dll.toml BENCH --corner ff --at vdd=1.71 --at temp=125 --samples 0 -j 1` |
| (c1) slow with low passives | ss | 1.71 | 125 | low | `signoff sim benches/crossings.toml BENCH --corner ss_rc_low --samples 0 -j 1` |
| (c2) fast with high passives | ff | 1.89 | -40 | high | `signoff sim benches/crossings.toml BENCH --corner ff_rc_high --samples 0 -j 1` |

`--at` changes only the deck's supply parameter and temperature, so (a) and (b) keep the passives of their locked corner. The resistor and capacitor corners cannot be set by `--at`, so (c1) and (c2) are corners of their own in benches/crossings.toml, which includes the sign-off configuration and adds the two corners. It sits outside signoff/, so `make test` never runs it. The first lines of every run's deck were read to confirm the device, resistor and capacitor model files, the `.temp` line and the supply.

Each bench ran as its own `signoff sim` call with one ngspice process. The corrector bench runs its row's six cases (40, 50 and 60% input at 40 and 80 MHz) and corrector_rails its four (40 and 60% input at 40 and 80 MHz). The loop, step and override rows of the loop bench were not run.

The netlists changed twice while these runs were made. The delay line gained a conditioning stage ahead of S0, a second dummy stage and a filtered load gate in its driver, and the pump's normal current went from 12 to 8 units. Each bench that holds one of these cells was run again on the changed netlists, so every figure below comes from one set: the line with the conditioning stage and the pump with 3 + 8 units.

## 2. Results

The figures of every row at the four conditions are given in the following table, against the row's limit. A range is the least and largest value over a bench's cases, and a miss is marked in bold.

| Bench | Row | Limit | (a) | (b) | (c1) | (c2) |
|---|---|---|---|---|---|---|
| bias | window_low_trip (V) | at least 0.4 | 0.420 | 0.419 | 0.421 | 0.463 |
| bias | window_high_headroom (V) | at least 0.41 | 0.523 | 0.520 | 0.520 | 0.576 |
| bias | bias_ptat (ppm/K) | at least 2460 | 2932 | 2864 | 2910 | 2814 |
| sampler | sampler_resolution (ns) | at most 6.0 | 1.669 | 0.614 | 0.882 | 0.519 |
| pump | pfd_guard_low (ns) | at least 7.1 | 12.42 | **5.60** | **5.83** | 12.20 |
| pump | pfd_guard_high (ns) | at most 10 | **12.48** | 5.61 | 5.84 | **12.23** |
| pump | gap_vctl_change (V) | at most 0.3 | 0.182 | 0.177 | 0.183 | 0.180 |
| pfd_sign | pfd_charge_sign (misses) | 0 | 0 | 0 | 0 | 0 |
| override_step | override_step_low (Tref) | at least 0.015 | 0.0198 | 0.0177 | 0.0186 | 0.0189 |
| override_step | override_step_high (Tref) | at most 0.035 | 0.0305 | 0.0247 | 0.0280 | 0.0277 |
| tuning | range_low (MHz) | at most 360 | 95.0 | 273.8 | 253.8 | 107.0 |
| tuning | range_high (MHz) | at least 720 | 928.6 | 1036.0 | 948.5 | 966.2 |
| tuning | band_overlap (%) | at least 10 | 112.7 | 56.7 | 49.8 | 98.8 |
| tuning | reach_fast_window | at least 1.396 | **1.382** | **1.223** | **1.188** | **1.354** |
| tuning | reach_slow_window | at least 1.41 | 1.720 | **1.375** | **1.365** | 1.657 |
| corrector | corrector_duty (%) | 49.5 to 50.5 | **no figure** | 49.90 to 50.16 | 49.94 to 50.13 | 49.94 to 50.02 |
| corrector_rails | corrector_from_rails (cycles) | at most 64 | **no figure** | 18.5 to 36.8 | 21.5 to 42.9 | 22.5 to 42.8 |
| tail | dead_line_flop (misses) | 0 | 0 | 0 | 0 | 0 |

## 3. Misses

### 3.1 Corrector at slow and cold

At (a) none of the corrector's ten runs gave a figure. With ss devices at 1.71 V and -40 C, the source side of the corrector's pump has too little headroom, so during the preset its controls sit at 0.15 V, far below the stages' balance point, and the first stage swallows every reference pulse. After the release phi0 rises about once in 18 reference cycles and the controls swing slowly between about 0 and 0.75 V without settling. The failure note "Corrector swallows the reference at ss, -40 C and 1.71 V" gives the operating point. The corrector works at the other three conditions, whose duty and settling lie within the rows.

### 3.2 Detector pulse guard

The guard is 12.2 to 12.5 ns with high passives when cold, and 5.6 to 5.8 ns with low passives when hot, against 7.9 to 8.6 ns at the locked corners. Its two discharge currents both rise with temperature, and its resistor and capacitor follow the passives, so the compensation that holds at the locked pairings adds up at the crossings. The device corner moves it little. The four-period gap still moves vctl by at most 0.183 V. The failure note "Detector guard outside 7.1 to 10 ns at the crossing corners" has the details.

### 3.3 Override step in band 0 at 80 MHz

An earlier deck of the override step bench printed 0 for band 0 at 80 MHz at every condition, with measure_failures = 1. Its search runs ended at 1.5 ns plus 1.35 times 1.25 Tref, and with the conditioning stage ahead of S0 phi9's edge near that point fell after the end of the run. The bench now ends each search run 20% after the phi9 edge of the last run that found one, runs a run with no edge again up to three times, and leaves both step figures out when a case has no slope, so both rows fail instead of reading 0. Run again at the four conditions on the current netlists (design runs o_a_new, o_b_new, o_c1_new and o_c2_new, schematic), it measured every case with measure_failures = 0, and the least step is 0.0177 Tref at (b), inside both rows (section 2).

### 3.4 Window reach

reach_fast_window misses at all four conditions and reach_slow_window at both hot ones. The cause is that of the locked corners, given in the failure note "Band reach inside the monitor's window is short of the drift budget", and the drift bench shows the same at 125 C and 1.71 V at every process. The range and overlap rows are met everywhere, and at (a) the line reaches down to 95 MHz.

## 4. The line with defined band plates

The band capacitors' switches sit on vdd and every off plate is tied to its own tap (failure note "The off band capacitors' bottom plates floated"). The tuning bench, which holds the line alone, was run with it at the four conditions, first with the driver's bias filter on res_xhigh_po (design runs xa-tuning, xb-tuning, tune-new-c1 and xc2-tuning) and then with that filter on res_high_po (design runs fix-a, fix-b, fix-c1 and fix-c2 under c1-runs, schematic, with the pump's larger mirror units). The results are given in the following table, the second set of runs first and the figures of section 2 in parentheses.

| Row | Limit | (a) | (b) | (c1) | (c2) |
|---|---|---|---|---|---|
| range_low (MHz) | at most 360 | 95.2 (95.0) | 274.5 (273.8) | 254.6 (no figure with res_xhigh_po) | 107.2 (107.0) |
| range_high (MHz) | at least 720 | 924.9 (928.6) | 1034.8 (1036.0) | 948.8 | 960.2 (966.2) |
| band_overlap (%) | at least 10 | 115.9 (112.7) | 58.1 (56.7) | 51.5 | 101.4 (98.8) |
| reach_fast_window | at least 1.396 | **1.384** (1.382) | **1.224** (1.223) | **1.190** | **1.355** (1.354) |
| reach_slow_window | at least 1.41 | 1.720 (1.720) | **1.375** (1.375) | **1.366** | 1.660 (1.657) |

With res_xhigh_po in the filter, six of the eight points at vctl = 0 V at (c1) gave no delay (seven with the larger pump units), because the solver settled on a false point of the filter (failure note "The line's bias settled on a false point at ss with low passives"). With res_high_po every point gave a delay, and no figure at the other conditions moved by more than 0.2%. The bench also prints the highest and lowest voltage of the replica's nodes, the line's bias rails and filters, and one stage's tail and plates over every point. At (c1) they lie within -0.040 and 1.780 V against a 1.71 V supply. The highest is the on plate of S5 in band 1 at vctl = vdd, 70 mV over the supply on the edge that couples into it, and it is the same without the filter change. The lowest is the filtered vbp, which drives gates, a MIM capacitor and a poly resistor only. The corrector and corrector_rails benches, which hold the changed stage as S0 and S1, were not run again at the crossings.

## 5. Run time

The nine benches took 1019 to 1451 s of CPU a condition, 4978 s for all four, measured around each `signoff sim` call on a shared machine with a load average of 6 to 11. The corrector_rails bench was the longest at 282 to 391 s a condition.
