# Control logic

## 1. Design

The logic is synthesisable SystemVerilog under rtl/ with three clock domains. The loop control (decode, override, band search, sequencer and lock) runs on the rising edge of clk, the buffered phi0. The register block and the loss-of-reference watch run on pclk, which keeps running when the reference stops. A divide-by-32 counter runs on ref_in with its own reset synchroniser. Every crossing goes through a two-flop synchroniser, and multi-bit status crosses to pclk through a toggle handshake.

The files are listed in the following table.

| File           | Contents |
|----------------|----------|
| dll_pkg.sv     | sequencer steps, override modes and decode flags |
| dll_sync.sv    | two-flop synchroniser |
| dll_loop.sv    | decode, dead-line check, override, band search, sequencer, time-outs and lock |
| dll_refmon.sv  | reference divider and loss-of-reference watch |
| dll_regs.sv    | APB registers |
| dll_ctrl.sv    | top level, reset synchroniser, crossings |
| dll_ctrl_cosim.sv | vector wrapper for d_cosim with the bench start state (not product logic) |

## 2. Sequence

The sequencer steps from reset are given in the following table. vctl_preset and pd_rst are asserted in every step except acquisition.

| Step | Name    | Length | Action |
|------|---------|--------|--------|
| 1    | wait    | 64 cycles | vctl preset to vmid, detector in reset |
| 2    | search  | 3 steps of 12 cycles | binary band search, MSB first, a trial bit kept while the band reads under 9/8 Tref |
| 3    | acquire | until lock | presets released, detector released on a rising edge |
| 4    | lock    | 64 cycles | no flag, decode inside 9/10 to 9/8 Tref, rail_lo and rail_hi clear |

A search step lasts 12 cycles rather than 4, because a band change reaches the dead-line check only through the tail synchroniser and four comparisons. With four-cycle steps a band that has just died would still read as a frozen word, which is often all ones and reads as under.

The time-outs are given in the following table. A preset lasts 32 cycles before acquisition or a new search resumes.

| Event | Condition | Action |
|-------|-----------|--------|
| rail time-out, rail_lo | rail_lo for 32 cycles with no flag | one band slower, preset, acquire |
| rail time-out, rail_hi | rail_hi for 32 cycles with no flag | preset, then at vmid: one band faster and acquire if the band reads under 9/8 Tref, else a new search |
| override time-out | one override for 64 cycles without passing | preset, new search, acquire |
| second override time-out | no lock since the first | cal_fail, loop parked |
| rail time-out beyond an end band | band 0 with rail_hi, band 7 with rail_lo, or manual band | cal_fail, loop parked |

A band that reads over 9/8 Tref at vmid after a fast-rail time-out is far too slow for the reference, which happens when a line that was locked at two periods comes back at one period in the band kept for half the frequency. One band a time-out would then take about 70 cycles a band. Lock clears the failure count. Restart, enable low, a returning reference or reset clears cal_fail and starts again from step 1.

## 3. Decode and override

smp is decoded without a register, because the samplers latch on the falling edge of phi0, half a period before the rising edge. An over flag (two or more falls along the taps, or a dead line) and an under flag are acted on after three identical decodes. The release acts on the first decode past the passing point (9/7 Tref rising, 9/8 Tref falling) with no filter on its path, so force_up and force_dn drop half a cycle after the sampling edge.

The tail input toggles once per phi9 fall. A line whose synchronised tail has not changed over four comparisons in a row is dead. A live line can show one or two unchanged comparisons in a row when phi9 falls at a rising edge of clk (delays near 0.5 or 1.5 Tref), because each switch between early and late resolution of the sampling flop gives one. A dead line reads as over in the decode, in the override and in the band search. The frozen word of a line that has just died often reads all ones, so the under flag is decoded from the word of three cycles earlier and taken only when the tail changed since. An under override that meets a dead line turns to an over override.

## 4. Loss of reference

ref_in divided by 32 holds each level for 16 reference periods (200 ns at 80 MHz, 400 ns at 40 MHz). The pclk domain counts cycles since the last change of the synchronised level and flags a loss after 128 cycles, which is 1.28 us at 100 MHz and 12.8 us at 10 MHz. Loss deasserts lock in the pclk domain at once and raises a request that holds the sequencer at the start of step 1 until clk has seen it and the reference runs again.

## 5. Bench start state

The wrapper takes `+start_acquire +band=N` through the d_cosim model's sim_args after the .vvp file, or `+start_acquire +band_from_file`, which reads the band code from start_band.txt in the run folder, for a deck whose band follows the corner (ngspice reads an = inside a sim_args string as a parameter expression, so no file name can be passed). It then writes the core's state registers on the first rising clk edge after reset, so the core acquires in band N with vctl_preset and pd_rst released. The rail synchronisers leave reset reading vctl outside the window, so a locked word gives lock 66 cycles after that edge. Without the plusargs the core starts from reset as the product does.

## 6. Verification

tests/rtl/run.sh compiles every testbench, runs them, loads the bridge in ngspice 45 through ivlng and prints `N passed, N failed`. Cases named in its list of known misses print as MISS and do not fail the run. The testbenches are listed in the following table.

| Testbench | Coverage |
|-----------|----------|
| tb_dll_ctrl | decode table, three-decode filter, overrides from 0.6, 1.8 and 2.0 Tref, override time-out and cal_fail, lock detect |
| tb_dll_ctrl_reset | every output known after an asynchronous reset with unknown inputs, on a running and a stopped clock |
| tb_dll_seq | sequences around a delay-line stand-in (section 7) |
| tb_dll_cosim | wrapper with and without the start state |
| cosim_check.sp | bridge in ngspice, 32-bit input vector, start state and APB access through the buffers |
| benches/cocotb/logic_cases.py | the RTL in Icarus through cocotb around the fitted loop model (doc/model.md): power-up from each vctl rail, a band short of the period, two-period locks, missing pulses, reference steps, unreachable references, loss of reference against pclk at 10 to 100 MHz with a 20 ppm offset, and the registers over APB |

The cocotb bench runs as the logic bench of the sign-off (`benches/model.py logic`), after tests/rtl/run.sh, and prints one PASS or FAIL line a case, `failures` (the Icarus failures and the cocotb failures together) and `unreachable_flagged`.

## 7. Delay-line stand-in

tb_dll_seq closes the loop around a behavioural line. The delay rises by 1.2 a band code and falls exponentially with vctl, reaching x1.13 faster at vref_hi (1.25 V) and x1.45 slower at vref_lo (0.45 V) from vmid (0.9 V). Above 1.75 Tref (stages of 2.43 ns at 80 MHz) the line is dead, so tail stops and the word reads all ones. The pump moves vctl by 40 mV a cycle under force, by 0.6 V a period of error from the detector, and by the guard's 20 mV dn pulse on a dead line. The preset pulls vctl a fifth of the way to vmid each cycle.

After a band change the stand-in can also stop the line for a set number of cycles, with the samplers holding their word and tail standing still. The band-step runs on transistors lost at most four phi9 falls, in a gap of up to 4.15 periods, after a step into a band that still passes the clock (doc/model.md, section 7), and the search and a rail step are run with five stopped cycles after every change (cases search_with_stopped_line and rail_step_with_stopped_line). With the count changed by hand and not committed, both cases kept their bands up to seven stopped cycles and failed from eight, where a search step's last comparisons read a dead line.
