edges: output periods of the line and combiner started near lock
* ----------------------------------------------------------------------------
* edges.sp               output periods of the line near lock
* ----------------------------------------------------------------------------
.include $ROOT/spice/dcc.spice
.include $ROOT/spice/vcdl.spice

* ============================================================================
* Run settings
* ============================================================================
.param fref_mhz = 80
.param tref     = {1u / fref_mhz}
* Sixteen cycles: with the corrector's pump sized for the bias block's
* largest current, period_dj_pp and every period stay within 1.1 ps over
* the last three cycles at every corner and frequency, where fourteen left
* tt at 40 MHz moving 2.0 to 2.2 ps. Period 9 settles last. At tt and
* 40 MHz phi0's duty still crept by a few thousandths of a percent a cycle
* while the corrector's controls moved by under 0.1 mV.
.param cycles   = 16
.param keep     = 6
.param edge     = 100p

* Band that the search keeps and vctl for a delay near one period in it,
* read off the tuning bench at each corner (vdd tells the corners apart) and
* trimmed by the offset that this bench measured. The offset that is left is
* measured again and taken out of the wrap period.
.param band  = {fref_mhz > 60 ? (vdd > 1.85 ? 1 : 0) : (vdd < 1.75 ? 4 : (vdd > 1.85 ? 7 : 6))}
.param vctl0 = {fref_mhz > 60 ? (vdd < 1.75 ? 0.96 : (vdd > 1.85 ? 0.818 : 0.785)) : (vdd < 1.75 ? 0.80 : (vdd > 1.85 ? 0.762 : 0.87))}

* Corrector controls where the corrector settles at each corner and
* frequency, read at a rise of phi0 in a run of this bench
.param vp0 = {fref_mhz > 60 ? (vdd < 1.75 ? 0.8444 : (vdd > 1.85 ? 0.9013 : 0.8695)) : (vdd < 1.75 ? 0.8712 : (vdd > 1.85 ? 0.9286 : 0.9042))}
.param vn0 = {fref_mhz > 60 ? (vdd < 1.75 ? 0.8332 : (vdd > 1.85 ? 0.8892 : 0.8673)) : (vdd < 1.75 ? 0.8009 : (vdd > 1.85 ? 0.8601 : 0.8384))}

* The reference starts high, so phi0 starts high as it does at a rise. It
* falls at tfirst and then runs at 50% from t0 on: its first low phase is
* held longer by an estimate of the extra high time that phi0 starts with,
* the latency of two stages and 4.7 ns (see the note at the options).
.param tfirst = {max(0.3n, tref/2 - 5n)}
.param extra  = {tfirst + 2*tref/9 + 4.7n - tref/2}
.param t0     = {tfirst + extra}

* The post script compares the last three whole output cycles, each with
* the offset read on the phi0 fall inside it. The record's first phi0 fall
* is never followed, and a fall needs one period and the offset after it to
* cross the line, so three such falls need six periods of record wherever
* the phase of phi0 lies.
.param   tstop = {cycles * tref}
.param   tfrom = {(cycles - keep) * tref}
.param   tstep = {tref / 1200}

* ============================================================================
* Supply, bias and controls
* ============================================================================
vsupply vdd 0 {vdd}

xbias vdd 0 vdd ib_cp ib_dcc ib_rep ib_mon vbn_ls vmid vref_lo vref_hi bias
xld_cp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xld_mon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

vvctl  vctl  0 {vctl0}
vband0 band0 0 {vdd * (band - 2*floor(band/2))}
vband1 band1 0 {vdd * (floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd * floor(band/4)}
rpre   dcc_preset 0 1k

* ============================================================================
* Reference
* ============================================================================
* 50 ohm source into a kit CMOS buffer, about 100 ps edges at ref_in
vclk  clk_run 0       pulse({vdd} 0 {t0} {edge} {edge} {tref/2 - edge} {tref})
vhold clk_src clk_run pulse(0 {-vdd} {tfirst} {edge} {edge} {extra - edge} 1)
rclk  clk_src clk_r 50
xbp1  clk_b  clk_r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xbn1  clk_b  clk_r 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbp2  ref_in clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xbn2  ref_in clk_b 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xrefbuf ref_in 0 0 vdd vdd ref_buf sky130_fd_sc_hd__buf_1
cw_ref_buf ref_buf 0 5f

* ============================================================================
* Corrector, delay line and level shifters
* ============================================================================
xdcc  vdd 0 ref_in dcc_out phi0 ib_dcc dcc_preset dcc
cw_dcc_out dcc_out 0 10f

xline vdd 0 dcc_out vctl ib_rep band0 band1 band2
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 vcdl

xls0 vdd 0 p0 n0 phi0 vbn_ls level_shift
xls1 vdd 0 p1 n1 phi1 vbn_ls level_shift
xls2 vdd 0 p2 n2 phi2 vbn_ls level_shift
xls3 vdd 0 p3 n3 phi3 vbn_ls level_shift
xls4 vdd 0 p4 n4 phi4 vbn_ls level_shift
xls5 vdd 0 p5 n5 phi5 vbn_ls level_shift
xls6 vdd 0 p6 n6 phi6 vbn_ls level_shift
xls7 vdd 0 p7 n7 phi7 vbn_ls level_shift
xls8 vdd 0 p8 n8 phi8 vbn_ls level_shift
xls9 vdd 0 p9 n9 phi9 vbn_ls level_shift

* ============================================================================
* Samplers, dead-line flop and detector inputs
* ============================================================================
xclk  vdd 0 phi0 smp_clk clk_buf
xsmp1 vdd 0 phi1 smp_clk smp1 sampler
xsmp2 vdd 0 phi2 smp_clk smp2 sampler
xsmp3 vdd 0 phi3 smp_clk smp3 sampler
xsmp4 vdd 0 phi4 smp_clk smp4 sampler
xsmp5 vdd 0 phi5 smp_clk smp5 sampler
xsmp6 vdd 0 phi6 smp_clk smp6 sampler
xsmp7 vdd 0 phi7 smp_clk smp7 sampler
xsmp8 vdd 0 phi8 smp_clk smp8 sampler
xsmp9 vdd 0 phi9 smp_clk smp9 sampler

xclk9    vdd 0 phi9 tail_clk clk_buf
xtail    vdd 0 tail_d tail_clk tail sampler
xtailinv tail 0 0 vdd vdd tail_d sky130_fd_sc_hd__inv_1

* The detector's input inverters have the clock buffer's input sizes, so
* dummy_clk stands for them on phi0 and phi9 as it does on the other taps.
xdet0 vdd 0 phi0 dummy_clk
xdet9 vdd 0 phi9 dummy_clk

* ============================================================================
* Combiner and output buffer
* ============================================================================
xcomb vdd 0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi8 phi9 comb_out combiner
xout  vdd 0 comb_out clk_out out_buf
cload clk_out 0 0.5p

* ============================================================================
* Equal tap loads, as in dll_top
* ============================================================================
xdsmp0  vdd 0 phi0 dummy_smp
xdcmb0a vdd 0 phi0 dummy_comb
xdcmb0b vdd 0 phi0 dummy_comb
xddet1  vdd 0 phi1 dummy_clk
xddet2  vdd 0 phi2 dummy_clk
xddet3  vdd 0 phi3 dummy_clk
xddet4  vdd 0 phi4 dummy_clk
xddet5  vdd 0 phi5 dummy_clk
xddet6  vdd 0 phi6 dummy_clk
xddet7  vdd 0 phi7 dummy_clk
xddet8  vdd 0 phi8 dummy_clk
xdclk1  vdd 0 phi1 dummy_clk
xdclk2  vdd 0 phi2 dummy_clk
xdclk3  vdd 0 phi3 dummy_clk
xdclk4  vdd 0 phi4 dummy_clk
xdclk5  vdd 0 phi5 dummy_clk
xdclk6  vdd 0 phi6 dummy_clk
xdclk7  vdd 0 phi7 dummy_clk
xdclk8  vdd 0 phi8 dummy_clk
xddcc1  vdd 0 phi1 dummy_dcc
xddcc2  vdd 0 phi2 dummy_dcc
xddcc3  vdd 0 phi3 dummy_dcc
xddcc4  vdd 0 phi4 dummy_dcc
xddcc5  vdd 0 phi5 dummy_dcc
xddcc6  vdd 0 phi6 dummy_dcc
xddcc7  vdd 0 phi7 dummy_dcc
xddcc8  vdd 0 phi8 dummy_dcc
xddcc9  vdd 0 phi9 dummy_dcc

cw_phi0     phi0     0 15f
cw_phi1     phi1     0 15f
cw_phi2     phi2     0 15f
cw_phi3     phi3     0 15f
cw_phi4     phi4     0 15f
cw_phi5     phi5     0 15f
cw_phi6     phi6     0 15f
cw_phi7     phi7     0 15f
cw_phi8     phi8     0 15f
cw_phi9     phi9     0 15f
cw_sense1   phi1     0 10f
cw_sense2   phi2     0 10f
cw_sense3   phi3     0 10f
cw_sense4   phi4     0 10f
cw_sense5   phi5     0 10f
cw_sense6   phi6     0 10f
cw_sense7   phi7     0 10f
cw_sense8   phi8     0 10f
cw_sense9   phi9     0 10f
cw_smp_clk  smp_clk  0 20f
cw_tail_clk tail_clk 0 5f
cw_tail_d   tail_d   0 2f
cw_tail     tail     0 5f
cw_comb_out comb_out 0 5f

.ic v(xdcc.vctrlp) = {vp0} v(xdcc.vctrln) = {vn0}

* The shifters' res_xhigh_po loads admit a false operating point far above
* vdd, from which a shifter never switches; a2 and b2 start where every
* tap sits at the operating point, p above n.
.ic v(xls0.a2) = {0.41*vdd} v(xls0.b2) = {vdd}
.ic v(xls1.a2) = {0.41*vdd} v(xls1.b2) = {vdd}
.ic v(xls2.a2) = {0.41*vdd} v(xls2.b2) = {vdd}
.ic v(xls3.a2) = {0.41*vdd} v(xls3.b2) = {vdd}
.ic v(xls4.a2) = {0.41*vdd} v(xls4.b2) = {vdd}
.ic v(xls5.a2) = {0.41*vdd} v(xls5.b2) = {vdd}
.ic v(xls6.a2) = {0.41*vdd} v(xls6.b2) = {vdd}
.ic v(xls7.a2) = {0.41*vdd} v(xls7.b2) = {vdd}
.ic v(xls8.a2) = {0.41*vdd} v(xls8.b2) = {vdd}
.ic v(xls9.a2) = {0.41*vdd} v(xls9.b2) = {vdd}

* The corrector integrates the high and low time of phi0, and phi0 stays
* still from the start until the first edge has crossed the corrector, the
* driver, Sc, S0 and LS0, longer than half a period at 80 MHz. The longer
* first low phase of the reference balances the high time, but the edges
* that cross the corrector meanwhile still see controls that no steady
* cycle has. From its settled controls the corrector leaves phi0 at 39 to
* 48.5% in the first cycle and needs up to eight cycles to come within
* 0.02% of its settled duty, and the periods settle later than the duty
* (see the count at the run settings). The last whole cycle is measured.
* A step limit of 1/1200 reference period keeps every period at tt and
* 40 MHz within 0.9 ps of the limits of 1/2400 and 1/3600, which agree
* within 0.1 ps, where 1/900 moves a period by up to 2.4 ps. At 1/1800 the
* periods at reltol = 1e-3 with these tolerances agree with reltol = 1e-4
* within 0.1 ps. The limit holds from the start, because a coarser step in
* the settling cycles leaves the corrector's controls a tenth of a mV or
* more off at the measured cycle, and the wrap period moves by about 35 ps
* a mV (doc/failures/edges_bench_coarse_settling.md).
.options method=trap reltol=1e-3 chgtol=1e-13 vntol=1e-4 klu
.tran {tstep} {tstop} {tfrom} {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi0) v(phi1) v(phi2) v(phi3) v(phi4) v(phi5) v(phi6) v(phi7) v(phi8)
+ v(phi9) v(clk_out) v(xdcc.vctrlp) v(xdcc.vctrln)
run
wrdata edges.dat v(phi0) v(phi1) v(phi2) v(phi3) v(phi4) v(phi5) v(phi6)
+ v(phi7) v(phi8) v(phi9) v(clk_out) v(xdcc.vctrlp) v(xdcc.vctrln)

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
