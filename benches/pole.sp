pole: line delay after one detector pulse through the real pump
* ----------------------------------------------------------------------------
* pole.sp                line delay response to one pump pulse
* ----------------------------------------------------------------------------
.include $ROOT/spice/vcdl.spice

* ============================================================================
* Run settings
* ============================================================================
.param fref_mhz  = 80
.param band      = 0
.param pulse_ps  = 300
.param cycles    = 12
.param before    = 4
.param with_base = 0
.param vguess    = 0
.param duty      = 0.5
.param vstart    = 0.85
.param trf       = 60p
.param period    = {1u/fref_mhz}
.csparam tref     = {1e-6/fref_mhz}
.csparam width    = {pulse_ps*1e-12}
.csparam ncycles  = {cycles}
.csparam nbefore  = {before}
.csparam base_run = {with_base}
.csparam guess    = {vguess}

* ============================================================================
* Supplies, bias and band
* ============================================================================
vsupply vdd  0 {vdd}
vbench  vdrv 0 {vdd}

xbias vdd 0 vdd ib_cp ib_dcc ib_rep ib_mon vbn_ls vmid vref_lo vref_hi bias
xld_dcc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* ============================================================================
* Line clock and detector inputs
* ============================================================================
* The line runs from a 50 ohm source whose high share is duty. The
* detector's two inputs come from CMOS drivers like the level shifters. The
* control block moves them so that the detector's reference input falls with
* phi0, and vgap_fb moves one fall of fb by the pulse width, late for up and
* early for dn.
vclk clk 0 pulse({vdd} 0 1n {trf} {trf} {(1 - duty)*period - trf} {period})
rclk clk in 50

vref_src ref_src 0 pulse({vdd} 0 1n {trf} {trf} {period/2 - trf} {period})
vfb_src  fb_wave 0 pulse({vdd} 0 1n {trf} {trf} {period/2 - trf} {period})
vgap_fb  fb_src  fb_wave pwl(0 0 1n 0)

.subckt tap_drv in out vdd
xn1 mid in  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 mult=1 m=1
xn2 out mid 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 mult=1 m=1
.ends
xdrv_ref ref_src ref vdrv tap_drv
xdrv_fb  fb_src  fb  vdrv tap_drv

* detector released, no override, no preset
vidle idle 0 0
rfu  idle force_up 1k
rfd  idle force_dn 1k
rrst idle pd_rst   1k
rovr idle ovr      1k
rpre idle preset   1k

* ============================================================================
* Detector, pump, filter and monitor
* ============================================================================
xpfd vdd 0 ref fb force_up force_dn pd_rst up upb dn dnb vbn_cp ib_cp pfd
xcp  vdd 0 up upb dn dnb ovr vctl_cp ib_cp preset vmid vbn_cp cp
vq   vctl_cp vctl 0
xcap vctl 0 loop_cap
xmon vdd 0 vctl vref_lo vref_hi ib_mon rail_lo rail_hi vctl_monitor
xdref vdrv 0 ref dummy_clk
xdfb  vdrv 0 fb  dummy_clk

cw_up     up     0 3f  $ estimated wire
cw_upb    upb    0 3f  $ estimated wire
cw_dn     dn     0 3f  $ estimated wire
cw_dnb    dnb    0 3f  $ estimated wire
cw_vctl   vctl   0 10f $ estimated wire
cw_vbn_cp vbn_cp 0 20f $ estimated wire
cw_vmid   vmid   0 5f  $ estimated wire

* ============================================================================
* Line, level shifters and tap loads
* ============================================================================
xline vdd 0 in vctl ib_rep band0 band1 band2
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

* Every tap carries the gates of the top level's tap loads (about 15 fF) and
* 15 fF of wire as one capacitor. The level shifters' output load does not
* bear on the bias, and the dummy gates would add a third to the run time.
cl_phi0 phi0 0 30f
cl_phi1 phi1 0 30f
cl_phi2 phi2 0 30f
cl_phi3 phi3 0 30f
cl_phi4 phi4 0 30f
cl_phi5 phi5 0 30f
cl_phi6 phi6 0 30f
cl_phi7 phi7 0 30f
cl_phi8 phi8 0 30f
cl_phi9 phi9 0 30f

.ic v(vctl)={vstart} v(vctl_cp)={vstart} v(xcp.x)={vstart}

* Each point is reset and solved again. The kit's resistor model can
* overflow during the first Newton attempt at an operating point, which
* voids the run, so noopiter goes straight to gmin stepping.
.options method=trap reltol=1e-4 klu noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
set failed = 0
let vhi = @vsupply[dc]
set vhi = "$&vhi"

* state that outlives a transient: sv[0 to 3] are v, ln d of the last two
* search points; sv[4] the lock vctl; sv[5] the shift of the detector
* inputs; sv[6] is 1 once a measure has failed; sv[7] counts retries
let sv = vector(8)*0
let kdl = vector(2)*0

* ============================================================================
* Lock point of the band
* ============================================================================
* The delay of the second edge from tap 0 to tap 9 is brought to one period
* by a secant on ln(delay). Delays are read on the differential taps, so a
* level shifter that starts from a false operating point cannot void them
* (seen at ss: one shifter's internal node solved at 770 V and its phase
* stayed low). Tap 9 is read from half a period after tap 0, which pairs
* the right edge for any delay from 0.5 to 1.5 Tref. The secant starts
* from vmid and vmid + 0.1 V, or from vguess and 50 mV above it, and takes
* seven passes at most.
op
let vm = v(vmid)
set vmtext = "$&vm"
destroy all
let sv[0] = $vmtext
let sv[2] = $vmtext + 0.1
if guess > 0
  let sv[0] = guess
  let sv[2] = guess + 0.05
end
let pass = 0
let done = 0
let stop = 6n + 2.6*tref
let half = vhi/2
while done = 0
  let v = sv[2]
  if pass = 0
    let v = sv[0]
  end
  alterparam vstart = $&v
  reset
  tran 20p $&stop 0 100p
  let t0 = -1
  let t9 = -1
  let d0 = v(p0) - v(n0)
  let d9 = v(p9) - v(n9)
  meas tran t0 when d0=0 fall=2
  let tw = t0 + tref/2
  meas tran t9 when d9=0 fall=1 td=$&tw
  let dl = -1
  if t0 > 0 and t9 > t0
    let dl = t9 - t0
  end
  if dl < 0
    let sv[7] = sv[7] + 1
    echo "search_retry_at_v = $&v"
    if sv[7] > 2
      set failed = 1
      let sv[6] = 1
      let done = 1
    else
      if pass = 0
        let sv[0] = sv[0] + 0.003
      else
        let sv[2] = sv[2] + 0.003
      end
      let pass = pass - 1
    end
  else
    if pass = 0
      let sv[1] = ln(dl)
    else
      let sv[3] = ln(dl)
      let slope = (sv[3] - sv[1])/(sv[2] - sv[0])
      let sv[0] = sv[2]
      let sv[1] = sv[3]
      let sv[2] = sv[2] + (ln(tref) - sv[3])/slope
      if abs(dl/tref - 1) < 2e-3
        let done = 1
        let sv[4] = sv[0]
      end
      let vnext = sv[2]
      if vnext < 0.05 or vnext > vhi - 0.05
        echo "lock_point_outside_v = $&vnext"
        set failed = 1
        let sv[6] = 1
        let done = 1
      end
    end
  end
  destroy all
  let pass = pass + 1
  if pass > 6 and done = 0
    echo "search_unfinished_passes = $&pass"
    set failed = 1
    let sv[6] = 1
    let done = 1
  end
end
let vlock = sv[4]
echo "vctl_lock_v = $&vlock"
echo "search_passes = $&pass"

* ============================================================================
* Static slope at the lock point
* ============================================================================
let k = 0
let kv = vector(2)
let kv[0] = sv[4] - 0.01
let kv[1] = sv[4] + 0.01
while k < 2
  let v = kv[k]
  alterparam vstart = $&v
  reset
  tran 20p $&stop 0 100p
  let t0 = -1
  let t9 = -1
  let d0 = v(p0) - v(n0)
  let d9 = v(p9) - v(n9)
  meas tran t0 when d0=0 fall=2
  let tw = t0 + tref/2
  meas tran t9 when d9=0 fall=1 td=$&tw
  let kdl[k] = -1
  if t0 > 0 and t9 > t0
    let kdl[k] = t9 - t0
    let k = k + 1
  else
    echo "slope_retry_at_v = $&v"
    let kv[k] = kv[k] + 0.002
    let sv[7] = sv[7] + 1
    if sv[7] > 4
      set failed = 1
      let sv[6] = 1
      let k = 2
    end
  end
  destroy all
end
let kdl_ns = (kdl[0] - kdl[1])/(kv[1] - kv[0])*1e9
let dlock = (kdl[0] + kdl[1])/2/tref
echo "kdl_ns_per_v = $&kdl_ns"
echo "static_delay_tref = $&dlock"

* ============================================================================
* Detector inputs aligned with phi0
* ============================================================================
* A false operating point of the phi0 shifter is retried 0.5 mV away.
let k = 0
while k < 3
  let v = vlock + 0.0005*k
  alterparam vstart = $&v
  reset
  tran 20p $&stop 0 100p
  let t0 = -1
  let tr = -1
  meas tran t0 when v(phi0)=$&half fall=2
  meas tran tr when v(ref)=$&half fall=2
  if t0 > 0 and tr > 0
    let sv[5] = t0 - tr
    let k = 4
  else
    echo "align_retry_at_v = $&v"
    let k = k + 1
    if k = 3
      set failed = 1
      let sv[6] = 1
    end
  end
  destroy all
end
let shift = sv[5]
let shift_ns = shift*1e9
echo "detector_shift_ns = $&shift_ns"
let tfall = 1n + shift
let high = tref/2 - 60p

* ============================================================================
* Pulse responses
* ============================================================================
* One fall of fb, at cycle nbefore, is moved by the pulse width: late for up,
* early for dn and not at all for the base run, which only the even part of
* the response needs. Each run is written whole.
let tstop = ncycles*tref + 1n + shift
let tp = 1n + shift + nbefore*tref
foreach sign 1 -1 0
  let go = 1
  set kind = base
  if $sign = 1
    set kind = up
  end
  if $sign = -1
    set kind = dn
  end
  if $sign = 0
    let go = base_run
  end
  if sv[6] > 0
    let go = 0
  end
  if go > 0
    let corr = vector(10)*0
    let corr[2] = tp - width - 1n
    let corr[4] = tp - width - 1n + 60p
    let corr[6] = tp - width - 1n + 120p
    let corr[8] = tp - width - 1n + 180p
    if $sign = 1
      let corr[2] = tp
      let corr[4] = tp + 60p
      let corr[5] = vhi
      let corr[6] = tp + width
      let corr[7] = vhi
      let corr[8] = tp + width + 60p
    end
    if $sign = -1
      let corr[2] = tp - width
      let corr[4] = tp - width + 60p
      let corr[5] = -vhi
      let corr[6] = tp
      let corr[7] = -vhi
      let corr[8] = tp + 60p
    end
    alterparam vstart = $&vlock
    reset
    alter @vref_src[pulse] = [ $vhi 0 $&tfall 60p 60p $&high $&tref ]
    alter @vfb_src[pulse] = [ $vhi 0 $&tfall 60p 60p $&high $&tref ]
    alter @vgap_fb[pwl] = corr
    tran 10p $&tstop 0 20p
    wrdata pole_{$kind}.dat v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)
    + v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7) v(p8) v(n8) v(p9) v(n9)
    + v(vctl) v(xline.vbn) v(xline.vbcas) v(xline.vbp) v(xline.xrep.pg)
    + v(xline.xrep.rep) v(xcp.x) i(vq) v(up) v(dn)
    destroy all
  end
end

echo "measure_failures = $failed"

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
