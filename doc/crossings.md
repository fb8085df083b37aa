# Crossing corners

The locked corners move the devices, the supply, the temperature and the passives together, pairing slow devices with 1.71 V, 125 C and high resistors and capacitors, and fast devices with 1.89 V, -40 C and low ones. The crossing runs break those pairings. Each block's shortest bench was run once at four crossing conditions, on the schematic netlists and without mismatch samples, outside the sign-off. Three blocks miss rows there. The corrector still loses the reference at 80 MHz when slow and cold, the detector's pulse guard leaves its 7.1 to 10 ns window at every crossing, and the line's window reach misses as it does at the locked corners. With its bias taken from the bias block, the corrector also stopped passing the reference with slow devices and low passives, and its pump was mended for that case (section 3.5). The override step bench once lost one of its measurements at every condition; it now sets each stop time from a measured phi9 edge and measures every case (section 3.3).

## 1. Conditions

The four conditions are given in the following table.

| Name | Devices | Supply (V) | Temperature (C) | Res and cap | Command |
|---|---|---|---|---|---|
| (a) slow and cold | ss | 1.71 | -40 | high | `signoff sim signoff/dll.toml BENCH --corner ss --at vdd=1.71 --at temp=-40 --samples 0 -j 1` |
| (b) fast and hot | ff | 1.71 | 125 | low | `signoff sim signoff/dll.toml BENCH --corner ff --at vdd=1.71 --at temp=125 --samples 0 -j 1` |
| (c1) slow with low passives | ss | 1.71 | 125 | low | `signoff sim benches/crossings.toml BENCH --corner ss_rc_low --samples 0 -j 1` |
| (c2) fast with high passives | ff | 1.89 | -40 | high | `signoff sim benches/crossings.toml BENCH --corner ff_rc_high --samples 0 -j 1` |

`--at` changes only the deck's supply parameter and temperature, so (a) and (b) keep the passives of their locked corner. The resistor and capacitor corners cannot be set by `--at`, so (c1) and (c2) are corners of their own in benches/crossings.toml, which includes the sign-off configuration and adds the two corners. It sits outside signoff/, so `make test` never runs it. The first lines of every run's deck were read to confirm the device, resistor and capacitor model files, the `.temp` line and the supply.

Each bench ran as its own `signoff sim` call with one ngspice process. The corrector bench runs its row's six cases (40, 50 and 60% input at 40 and 80 MHz) and corrector_rails its four (40 and 60% input at 40 and 80 MHz). Both take ib_dcc, ib_rep and vbn_ls from the bias block, as dll_top does. At (c1) two rows of the project's own in benches/crossings.toml judge the corrector bench, corrector_crossing_duty (49.5 to 50.5%) and corrector_crossing_edges (no reference cycle after the preset's release without exactly one phi0 rise). The loop, step and override rows of the loop bench were not run.

The netlists changed twice while these runs were made. The delay line gained a conditioning stage ahead of S0, a second dummy stage and a filtered load gate in its driver, and the pump's normal current went from 12 to 8 units. Each bench that holds one of these cells was run again on the changed netlists, so every figure below comes from one set: the line with the conditioning stage and the pump with 3 + 8 units. The corrector and corrector_rails figures come from a later set, with the corrector's pump of section 3.5, the band plates of section 4 and both benches biased from the bias block (design runs F_cor_a, F_cor_b, F_cor_c1, F_cor_c2 and F_rails_a, F_rails_b, F_rails_c1, F_rails_c2, schematic).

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
| corrector | corrector_duty (%) | 49.5 to 50.5 | **no figure** at 40% and 80 MHz, 49.86 to 50.20 in five cases | 49.92 to 50.15 | 49.96 to 50.09 | 49.93 to 50.12 |
| corrector | reference cycles lost after the release | 0 | **22** at 40% and 80 MHz, 0 in five cases | 0 | 0 | 0 |
| corrector_rails | corrector_from_rails (cycles) | at most 64 | **no figure** at 80 MHz, 41.9 to 43.8 at 40 MHz | 14.5 to 28.7 | 22.5 to 47.8 | 31.5 to 58.8 |
| tail | dead_line_flop (misses) | 0 | 0 | 0 | 0 | 0 |

## 3. Misses

### 3.1 Corrector at slow and cold

At (a) the pump now has headroom, and in the preset its controls sit at 0.71 V, but the corrector still loses the reference at 80 MHz. With a 40% input 22 of the 39 reference cycles after the release reach no phi0 rise, and corrector_rails gives no figure at 80 MHz from either input duty. The stages' lvt devices are near their cold thresholds, so the two stages pass a 40% pulse at 80 MHz only near vctrlp = 0.8 V with vctrln at 0.7 to 0.8 V, and the loop falls into a limit cycle. The failure note "Corrector swallows the reference at ss, -40 C and 1.71 V" gives the operating points and the stages' range. The case stands in signoff/pending (crossing_corrector_slow_cold).

### 3.2 Detector pulse guard

The guard is 12.2 to 12.5 ns with high passives when cold, and 5.6 to 5.8 ns with low passives when hot, against 7.9 to 8.6 ns at the locked corners. Its two discharge currents both rise with temperature, and its resistor and capacitor follow the passives, so the compensation that holds at the locked pairings adds up at the crossings. The device corner moves it little. The four-period gap still moves vctl by at most 0.183 V. The failure note "Detector guard outside 7.1 to 10 ns at the crossing corners" has the details.

### 3.3 Override step in band 0 at 80 MHz

An earlier deck of the override step bench printed 0 for band 0 at 80 MHz at every condition, with measure_failures = 1. Its search runs ended at 1.5 ns plus 1.35 times 1.25 Tref, and with the conditioning stage ahead of S0 phi9's edge near that point fell after the end of the run. The bench now ends each search run 20% after the phi9 edge of the last run that found one, runs a run with no edge again up to three times, and leaves both step figures out when a case has no slope, so both rows fail instead of reading 0. Run again at the four conditions on the current netlists (design runs o_a_new, o_b_new, o_c1_new and o_c2_new, schematic), it measured every case with measure_failures = 0, and the least step is 0.0177 Tref at (b), inside both rows (section 2).

### 3.4 Window reach

reach_fast_window misses at all four conditions and reach_slow_window at both hot ones. The cause is that of the locked corners, given in the failure note "Band reach inside the monitor's window is short of the drift budget", and the drift bench shows the same at 125 C and 1.71 V at every process. The range and overlap rows are met everywhere, and at (a) the line reaches down to 95 MHz.

### 3.5 Corrector with slow devices and low passives

The bias block's current rises as res_xhigh_po falls, and at (c1) it gives ib_dcc = 15.4 uA at 1.71 V. The corrector bench first fed ib_dcc from an ideal 10 uA reference and passed there (49.94 to 50.13%). With its bias from the bias block and the former pump, none of its six cases gave a duty, and 25 to 32 of the 39 reference cycles after the release reached no phi0 rise (design run base_c1, schematic), because the pump's source mirror ran out of headroom. With the mended pump both rows of the project's own at (c1) are met, at 49.96 to 50.09% with no cycle lost (failure note "Corrector stopped passing the reference with the bias block's largest current").

## 4. The line with defined band plates

The band capacitors' switches sit on vdd and every off plate is tied to its own tap (failure note "The off band capacitors' bottom plates floated"). The tuning bench, which holds the line alone, was run with it at the four conditions, first with the driver's bias filter on res_xhigh_po (design runs xa-tuning, xb-tuning, tune-new-c1 and xc2-tuning) and then with that filter on res_high_po (design runs fix-a, fix-b, fix-c1 and fix-c2 under c1-runs, schematic, with the pump's larger mirror units). The results are given in the following table, the second set of runs first and the figures of section 2 in parentheses.

| Row | Limit | (a) | (b) | (c1) | (c2) |
|---|---|---|---|---|---|
| range_low (MHz) | at most 360 | 95.2 (95.0) | 274.5 (273.8) | 254.6 (no figure with res_xhigh_po) | 107.2 (107.0) |
| range_high (MHz) | at least 720 | 924.9 (928.6) | 1034.8 (1036.0) | 948.8 | 960.2 (966.2) |
| band_overlap (%) | at least 10 | 115.9 (112.7) | 58.1 (56.7) | 51.5 | 101.4 (98.8) |
| reach_fast_window | at least 1.396 | **1.384** (1.382) | **1.224** (1.223) | **1.190** | **1.355** (1.354) |
| reach_slow_window | at least 1.41 | 1.720 (1.720) | **1.375** (1.375) | **1.366** | 1.660 (1.657) |

With res_xhigh_po in the filter, six of the eight points at vctl = 0 V at (c1) gave no delay (seven with the larger pump units), because the solver settled on a false point of the filter (failure note "The line's bias settled on a false point at ss with low passives"). With res_high_po every point gave a delay, and no figure at the other conditions moved by more than 0.2%. The bench also prints the highest and lowest voltage of the replica's nodes, the line's bias rails and filters, and one stage's tail and plates over every point. At (c1) they lie within -0.040 and 1.780 V against a 1.71 V supply. The highest is the on plate of S5 in band 1 at vctl = vdd, 70 mV over the supply on the edge that couples into it, and it is the same without the filter change. The lowest is the filtered vbp, which drives gates, a MIM capacitor and a poly resistor only. The corrector and corrector_rails figures of section 2 were run with the plates defined.

## 5. Run time

The nine benches took 1019 to 1451 s of CPU a condition, 4978 s for all four, measured around each `signoff sim` call on a shared machine with a load average of 6 to 11. The corrector_rails bench was the longest at 282 to 391 s a condition.
