corrector_rails: duty-cycle corrector started from each rail of its controls
* ----------------------------------------------------------------------------
* corrector_rails.sp     corrector started from its control rails
* ----------------------------------------------------------------------------
.include $ROOT/spice/dcc.spice

* ============================================================================
* Run settings
* ============================================================================
.param fref_mhz = 80
.param duty_in  = 0.4
.param tref     = {1u / fref_mhz}
.param edge     = 100p
.param cycles   = 80
.param band     = {fref_mhz > 60 ? 1 : 7}
.param vctl     = 0.85

.csparam tref     = {tref}
.param   tstop    = {cycles * tref}
.csparam tstop    = {tstop}
.csparam vhalf    = {vdd / 2}
.csparam vsupply  = {vdd}
.csparam cycles   = {cycles}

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
* Reference
* ============================================================================
* 50 ohm source into a kit CMOS buffer, about 100 ps edges at ref_in
vclk  clk_src 0 pulse(0 {vdd} {tref/4} {edge} {edge} {duty_in*tref - edge} {tref})
rclk  clk_src clk_r 50
xbp1  clk_b  clk_r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xbn1  clk_b  clk_r 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbp2  ref_in clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xbn2  ref_in clk_b 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* preset never asserted
vpre  pre_src 0 0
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

.param vrail = 0
.ic v(xdcc.vctrlp)={vrail} v(xdcc.vctrln)={vrail}

.options method=trap reltol=1e-4 klu
.tran {tref/200} {tstop}

* ============================================================================
* Measurements
* ============================================================================
* Duty at phi0 over the last ten cycles, high time over whole cycles at vdd/2,
* and the control voltage that each run started from. Settling is the time,
* in reference cycles from the start, after which every cycle of phi0 lies
* within 0.5% of 50%. A phi0 that stops toggling fails its measures and
* voids the run.
.control
set num_threads=1
let from = tstop - 11.95 * tref
let duties = vector(2)
let starts = vector(2)
let settles = vector(2)
let index = 0
foreach rail 0 $&vsupply
  alterparam vrail = $rail
  reset
  run
  let starts[index] = v(xdcc.vctrlp)[0]
  meas tran first when v(phi0)=$&vhalf rise=1 td=$&from
  let high = 0
  let k = 1
  while k <= 10
    meas tran up when v(phi0)=$&vhalf rise=$&k td=$&from
    meas tran down when v(phi0)=$&vhalf fall=1 td=$&up
    let high = high + down - up
    let k = k + 1
  end
  meas tran last when v(phi0)=$&vhalf rise=11 td=$&from
  let duties[index] = 100 * high / (last - first)

  * cycle by cycle from the start, rise to rise, since pulses are swallowed
  * while the controls leave the rail
  let settle = 0
  let t = 0
  let lastrise = tstop - 2.5 * tref
  while t < lastrise
    let up = -1
    let down = -1
    let next = -1
    meas tran up when v(phi0)=$&vhalf rise=1 td=$&t
    meas tran down when v(phi0)=$&vhalf fall=1 td=$&up
    meas tran next when v(phi0)=$&vhalf rise=1 td=$&down
    if up < 0 or down < 0 or next < 0
      let settle = cycles
      break
    end
    let cycle_duty = 100 * (down - up) / (next - up)
    if abs(cycle_duty - 50) > 0.5
      let settle = next / tref
    end
    let t = down
  end
  let settles[index] = settle
  let index = index + 1
end
let duty_from_low_pct  = duties[0]
let duty_from_high_pct = duties[1]
let start_low_v  = starts[0]
let start_high_v = starts[1]
let settle_from_low_cycles  = settles[0]
let settle_from_high_cycles = settles[1]
let settle_cycles = settle_from_low_cycles
if settle_from_high_cycles > settle_cycles
  let settle_cycles = settle_from_high_cycles
end
print duty_from_low_pct duty_from_high_pct start_low_v start_high_v
print settle_from_low_cycles settle_from_high_cycles settle_cycles

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
