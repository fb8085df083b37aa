corrector: duty-cycle corrector closed through the line's input stage
* ----------------------------------------------------------------------------
* corrector.sp           corrector loop through S0 and LS0
* ----------------------------------------------------------------------------
.include $ROOT/spice/dcc.spice

* ============================================================================
* Run settings
* ============================================================================
.param fref_mhz = 80
.param duty_in  = 0.5
.param tref     = {1u / fref_mhz}
.param edge     = 100p
.param cycles   = 50
.param released = 10
.param band     = {fref_mhz > 60 ? 1 : 7}
.param vctl     = 0.85

.csparam tref     = {tref}
.param   tstop    = {cycles * tref}
.csparam tstop    = {tstop}
.csparam trelease = {released * tref}
.csparam vhalf    = {vdd / 2}
.csparam vsupply  = {vdd}
.csparam cycles   = {cycles}
.csparam released = {released}

* ============================================================================
* Supplies and bias
* ============================================================================
vsupply vdd 0 {vdd}
vmeter  vdd vdd_dcc 0

* bias block as in dll_top, so the corrector sees the spread of its currents;
* the pump and monitor references are stood in for by their input diodes
xbias  vdd 0 vdd ib_cp ib_dcc ib_rep ib_mon vbn_ls vmid vref_lo vref_hi bias
xncp   ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=3 l=1
xnmon  ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
cw_vmid vmid 0 5f

* line control near vmid, and the band that the search keeps at tt
vvctl  vctl  0 {vctl}
vband0 band0 0 {vdd * (band - 2*floor(band/2))}
vband1 band1 0 {vdd * (floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd * floor(band/4)}

* ============================================================================
* Reference and preset
* ============================================================================
* 50 ohm source into a kit CMOS buffer, about 100 ps edges at ref_in
vclk  clk_src 0 pulse(0 {vdd} {tref/4} {edge} {edge} {duty_in*tref - edge} {tref})
rclk  clk_src clk_r 50
xbp1  clk_b  clk_r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xbn1  clk_b  clk_r 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbp2  ref_in clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xbn2  ref_in clk_b 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* preset held for the first cycles, as the sequencer does in reset
vpre  pre_src 0 pwl(0 {vdd} {released*tref} {vdd} {released*tref + edge} 0)
rpre  pre_src preset 1k

* ============================================================================
* Corrector, line input stage and level shifter
* ============================================================================
xdcc  vdd_dcc 0 ref_in dcc_out phi0 ib_dcc preset dcc

xrep  vdd 0 vctl ib_rep vbn vbcas vbp vcdl_replica
xdrv  vdd 0 dcc_out d_p d_n vbn vbcas vbp vcdl_driver
xband vdd 0 band0 band1 band2 band0b band1b band2b vcdl_band
xs0   vdd 0 d_p d_n p0 n0 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs1   vdd 0 p0 n0 p1 n1 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xls0  vdd 0 p0 n0 phi0 vbn_ls level_shift

* Bias rails carry the gates of the nine stages left out (two loads, one
* cascode and one tail, four units each) and the line's wire estimates.
* Without them the replica outputs ring and phi0 wanders by 2% over about
* seven cycles.
xgvbp vdd vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3   m=72 mult=72
xgvbc 0   vbcas 0   0   sky130_fd_pr__nfet_01v8     w=4   l=0.5 m=36 mult=36
xgvbn 0   vbn   0   0   sky130_fd_pr__nfet_01v8     w=4   l=2   m=36 mult=36
cw_vbn   vbn   0 40f
cw_vbcas vbcas 0 40f
cw_vbp   vbp   0 40f

* tap loads: detector and clock-buffer inputs, sampler and combiner gates,
* route
xld1  vdd 0 phi0 dummy_clk
xld2  vdd 0 phi0 dummy_clk
xld3  vdd 0 phi0 dummy_smp
xld4  vdd 0 phi0 dummy_smp
cw_phi0 phi0 0 15f

* S1 stands for the rest of the line; its own tap load is left out
cw_p0 p0 0 8f
cw_n0 n0 0 8f
cw_p1 p1 0 8f
cw_n1 n1 0 8f

.options method=trap reltol=1e-4 klu
.tran {tref/200} {tstop}

* ============================================================================
* Measurements
* ============================================================================
* Every duty is high time over whole cycles, rise to rise, at vdd/2, from
* the crossings that ngspice interpolates on its own time points.
.control
set num_threads=1
run

* reference and phi0 for the count of edges passed (corrector_post.py)
set wr_singlescale
set wr_vecnames
wrdata corrector.dat v(ref_in) v(phi0)

* duty over the last ten cycles
let from = tstop - 11.95 * tref
let duties = vector(3)
let index = 0
foreach node phi0 dcc_out ref_in
  meas tran first when v($node)=$&vhalf rise=1 td=$&from
  let high = 0
  let k = 1
  while k <= 10
    meas tran up when v($node)=$&vhalf rise=$&k td=$&from
    meas tran down when v($node)=$&vhalf fall=1 td=$&up
    let high = high + down - up
    let k = k + 1
  end
  meas tran last when v($node)=$&vhalf rise=11 td=$&from
  let duties[index] = 100 * high / (last - first)
  let index = index + 1
end
let duty_pct     = duties[0]
let duty_out_pct = duties[1]
let duty_in_pct  = duties[2]
print duty_pct duty_out_pct duty_in_pct

* control voltages and corrector power over the same cycles
meas tran vctrlp_v avg v(xdcc.vctrlp) from=$&first to=$&last
meas tran vctrln_v avg v(xdcc.vctrln) from=$&first to=$&last
meas tran idcc avg i(vmeter) from=$&first to=$&last
let power_mw = idcc * vsupply * 1e3
print power_mw

* settling: cycles after the preset release until every later cycle of phi0
* lies within 0.5% of 50%
let settle_cycles = 0
let k = 1
while k <= cycles - released - 3
  meas tran up when v(phi0)=$&vhalf rise=$&k td=$&trelease
  meas tran down when v(phi0)=$&vhalf fall=1 td=$&up
  meas tran next when v(phi0)=$&vhalf rise=1 td=$&down
  let cycle_duty = 100 * (down - up) / (next - up)
  if abs(cycle_duty - 50) > 0.5
    let settle_cycles = k
  end
  let k = k + 1
end
print settle_cycles

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
