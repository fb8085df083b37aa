tail: dead-line toggle flop on a clock that runs, stops and resumes
* ----------------------------------------------------------------------------
* tail.sp                dead-line toggle flop, run and stop
* ----------------------------------------------------------------------------
.param fref_mhz = 80
.param tref     = {1u / fref_mhz}
.param edge     = 80p
.param width    = {tref/2 - edge}

vsupply vdd 0 {vdd}

* ============================================================================
* phi9 stand-in
* ============================================================================
* Three sources in series give six pulses, a stop of four periods held low,
* five pulses, two periods low and a step that holds the clock high to the end.
vrun1  s1 0  pulse(0 {vdd} 2n {edge} {edge} {width} {tref} 6)
vrun2  s2 s1 pulse(0 {vdd} {2n + 10*tref} {edge} {edge} {width} {tref} 5)
vhold  s3 s2 pulse(0 {vdd} {2n + 17*tref} {edge} {edge} 1 2)
rphi9  s3 phi9 1k
cw_phi9 phi9 0 15f  $ estimated wire

* ============================================================================
* Flop as placed in dll_top
* ============================================================================
xclk  vdd 0 phi9 tail_clk clk_buf
xtff  vdd 0 tail_d tail_clk tail sampler
xinv  tail 0 0 vdd vdd tail_d sky130_fd_sc_hd__inv_1

cw_tail_clk tail_clk 0 5f  $ estimated wire
cw_tail     tail     0 5f  $ estimated wire, logic input

.options method=trap
.tran 5p {2n + 21*tref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata tail.dat v(phi9) v(tail)

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
