tuning: stage delay of every band over the control range
* ----------------------------------------------------------------------------
* tuning.sp              delay line range, bands, overlap and window reach
* ----------------------------------------------------------------------------

.include $ROOT/spice/vcdl.spice
.option method=trap noopiter
.param fref_mhz=40
.param vctl_hold=0
.csparam vsup={vdd}
.csparam tref={1e-6/fref_mhz}
.csparam hold={vctl_hold}

* ============================================================================
* Supplies and controls
* ============================================================================
* The line has its own supply so that its power is read alone.
vline  vline  0  {vdd}
vbench vbench 0  {vdd}
vctl   vctl   0  0.85
vband0 band0  0  0
vband1 band1  0  0
vband2 band2  0  0

* The bias block itself feeds the replica and the level shifters, so ib
* carries its PTAT slope and process spread, and the window levels come from
* its own ladder.
xbias  vbench 0 vbench ib_cp ib_dcc ib ib_mon lsb vmid vref_lo vref_hi bias

* other current outputs into their consumers' diode inputs
xld_cp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xld_dcc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xld_mon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
vsense_ib ib ib_line 0

* ============================================================================
* Clock in
* ============================================================================
* The first falling edge is measured, so the source starts high. The low
* phase is 80% of the period: from a settled line, a 50% first pulse shrinks
* stage by stage and is lost in the slowest bands at 0 V.
vclk   clk 0 pulse({vdd} 0 1n 60p 60p {0.8e-6/fref_mhz-60p} {1e-6/fref_mhz})
rclk   clk in 50

* ============================================================================
* Line and tap loads
* ============================================================================
xline  vline 0 in vctl ib_line band0 band1 band2
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 vcdl

* every tap drives its level shifter, which drives a phase's fan-out
xl0 vbench 0 p0 n0 phi0 lsb level_shift
xl1 vbench 0 p1 n1 phi1 lsb level_shift
xl2 vbench 0 p2 n2 phi2 lsb level_shift
xl3 vbench 0 p3 n3 phi3 lsb level_shift
xl4 vbench 0 p4 n4 phi4 lsb level_shift
xl5 vbench 0 p5 n5 phi5 lsb level_shift
xl6 vbench 0 p6 n6 phi6 lsb level_shift
xl7 vbench 0 p7 n7 phi7 lsb level_shift
xl8 vbench 0 p8 n8 phi8 lsb level_shift
xl9 vbench 0 p9 n9 phi9 lsb level_shift
cl0 phi0 0 15f
cl1 phi1 0 15f
cl2 phi2 0 15f
cl3 phi3 0 15f
cl4 phi4 0 15f
cl5 phi5 0 15f
cl6 phi6 0 15f
cl7 phi7 0 15f
cl8 phi8 0 15f
cl9 phi9 0 15f

.control
set num_threads=1
option noinit

* ============================================================================
* Window levels
* ============================================================================
* The ladder is read at the operating point of this corner and supply. The
* monitor's own offset (under 2 mV) and half its hysteresis (6 to 11 mV) are
* left out, so rail_hi asserts a few mV above the level used here.
op
let ladder = v(vref_lo)
set lotext = "$&ladder"
let ladder = v(vmid)
set midtext = "$&ladder"
let ladder = v(vref_hi)
set hitext = "$&ladder"
let ladder = 1e6*i(vsense_ib)
set ibtext = "$&ladder"
destroy all

let vref_lo = $lotext
let vref_hi = $hitext
let vmid = $midtext
let ib_rep_ua = $ibtext
echo "vref_lo_v = $&vref_lo"
echo "vmid_v = $&vmid"
echo "vref_hi_v = $&vref_hi"
echo "ib_rep_ua = $&ib_rep_ua"

* vctl_hold pins the middle point to one level at every supply, for the
* drift runs
if hold > 0
  let vmid = hold
end
echo "vctl_mid_v = $&vmid"

* ============================================================================
* Sweep
* ============================================================================
* Points are stored at index 7*band+k, k over 0 V, 0.4 V, vmid, 1.3 V, vdd,
* vref_lo and vref_hi. A delay of -1 marks a point whose edge was not found.
let level = vector(7)
let level[1] = 0.4
let level[2] = vmid
let level[3] = 1.3
let level[4] = vsup
let level[5] = vref_lo
let level[6] = vref_hi
let first = vector(7)
let first[0] = 3.5e-9
let first[1] = 3e-9
let first[2] = 2e-9
let first[3] = 1.6e-9
let first[4] = 1.4e-9
let first[5] = 2.9e-9
let first[6] = 1.6e-9
let delay = vector(56)
let swing = vector(56)
let power = vector(56)
let edge = vector(56)*0
let node = vector(2)
let node[0] = -1e3
let node[1] = 1e3

* state of a point's runs, which must outlive each transient: stop, tries
* and done
let run = vector(3)*0

foreach band 0 1 2 3 4 5 6 7
  let b = $band
  let bit0 = vsup*(b - 2*floor(b/2))
  let bit1 = vsup*(floor(b/2) - 2*floor(b/4))
  let bit2 = vsup*floor(b/4)
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  alter vband2 dc = $&bit2
  foreach k 0 1 2 3 4 5 6
    let i = 7*b + $k
    let v = level[$k]
    alter vctl dc = $&v

    * Run just past phi9's edge, or on through its low phase where the swing
    * is read. Band 0 runs from an estimate. A later band runs to phi9's
    * edge in the band before, times the last band step and 10%, because an
    * estimate from the delay alone leaves out the time to phi0's edge.
    let run[0] = 1.5e-9 + 10.6*first[$k]
    if b > 0
      if edge[i - 7] > 0
        let grow = 1.25
        if b > 1
          if edge[i - 14] > 0
            let grow = edge[i - 7]/edge[i - 14]
          end
        end
        let run[0] = 1.1*grow*edge[i - 7]
      end
    end
    let tail = 0
    if $k = 0 or $k = 4
      let tail = 0.7*tref
    end
    let run[0] = run[0] + tail

    * A point without a swing ends at phi9's first fall, so its bound only
    * catches a line without an edge. A swing point whose edge came too
    * late for its whole low phase runs again to the end of that phase.
    if tail = 0
      let run[0] = 2*run[0]
    end
    let run[1] = 0
    let run[2] = 0
    while run[2] = 0
      let stop = run[0]
      if tail = 0
        stop when v(p9) < v(n9)
      end
      tran 20p $&stop 0 200p
      delete all
      let d0 = v(p0) - v(n0)
      let d9 = v(p9) - v(n9)
      let t0 = -1
      let t9 = -1
      meas tran t0 when d0=0 fall=1
      meas tran t9 when d9=0 fall=1
      let run[1] = run[1] + 1
      if t0 > 0 and t9 > t0
        let run[2] = 1
        if t9 + tail > run[0]
          let run[2] = 0
          let run[0] = t9 + tail + 0.5e-9
        end
      else
        let run[0] = 1.6*run[0]
      end
      if run[2] = 0 and run[1] > 2
        let run[2] = 1
      end
      if run[2] = 0
        destroy all
      end
    end
    let edge[i] = t9
    let delay[i] = -1
    let swing[i] = -1
    if t0 > 0 and t9 > t0
      let delay[i] = (t9 - t0)/9
    end
    if delay[i] > 0 and ($k = 0 or $k = 4)
      let high = -1
      let low = -1
      let lowend = t9 + 0.7*tref
      meas tran high max v(p9) from=0 to=$&t9
      meas tran low min v(p9) from=$&t9 to=$&lowend
      if high > 0 and low > 0
        let swing[i] = high - low
      end
    end
    let idd = 0
    meas tran idd avg i(vline) from=0.2n to=0.9n
    let power[i] = -idd*vsup

    * bias nodes, operating point included, inside the rails
    foreach node xrep.pg xrep.vs xrep.rep xrep.rr xrep.rt xrep.rc xrep.at xrep.x xrep.ad1 xrep.ad2 xrep.nd xrep.d1 xrep.ref xrep.d6 vbn vbcas vbp xdrv.vbn_f xdrv.vbcas_f xdrv.vbp_f xs5.t xs5.c xs5.bp0 xs5.bp1 xs5.bp2 xs5.bn0 xs5.bn1 xs5.bn2
      let top = vecmax(v(xline.$node))
      let bottom = vecmin(v(xline.$node))
      if top > node[0]
        let node[0] = top
      end
      if bottom < node[1]
        let node[1] = bottom
      end
    end
    destroy all
  end
end

* ============================================================================
* Report
* ============================================================================
* A point that failed prints as failed. The range and overlap figures rest on
* the points at 0.4 V and 1.3 V only, the window figures on vref_lo, vmid
* and vref_hi.
let failed = 0
let core = 0
let window = 0
let fmin = 1e30
let fmax = 0
let swmin = 10
let wfast = 1e30
let wslow = 1e30
foreach band 0 1 2 3 4 5 6 7
  let i = 7*$band
  let k = 0
  foreach point v0p00 v0p40 vmid v1p30 vdd vref_lo vref_hi
    set text = failed
    if delay[i + k] > 0
      let td = delay[i + k]*1e9
      set text = "$&td"
    else
      let failed = failed + 1
      if k = 1 or k = 3
        let core = core + 1
      end
      if k = 2 or k = 5 or k = 6
        let window = window + 1
      end
    end
    echo "band{$band}_{$point}_td_ns = $text"
    let k = k + 1
  end

  * phi9 swing at 0 V and at vdd
  let k = 0
  foreach point v0p00 vdd
    let sw = swing[i + 4*k]
    set text = failed
    if sw > 0
      set text = "$&sw"
      if sw < swmin
        let swmin = sw
      end
    end
    echo "band{$band}_{$point}_swing_v = $text"
    let k = k + 1
  end

  * reach from vmid, ratio over the pump's range, and the slope of ln(delay)
  * at vmid from a parabola through the three points
  if delay[i + 1] > 0 and delay[i + 2] > 0 and delay[i + 3] > 0
    let slow = delay[i + 1]/delay[i + 2]
    let fast = delay[i + 2]/delay[i + 3]
    let ratio = delay[i + 1]/delay[i + 3]
    let below = vmid - 0.4
    let above = 1.3 - vmid
    let sens = (ln(slow)*above/below + ln(fast)*below/above)/(below + above)
    echo "band{$band}_reach_slow = $&slow"
    echo "band{$band}_reach_fast = $&fast"
    echo "band{$band}_ratio = $&ratio"
    echo "band{$band}_sens_per_v = $&sens"
    let f = 1e-6/delay[i + 1]
    if f < fmin
      let fmin = f
    end
    let f = 1e-6/delay[i + 3]
    if f > fmax
      let fmax = f
    end
  end

  * reach from vmid inside the monitor's window
  if delay[i + 2] > 0 and delay[i + 5] > 0 and delay[i + 6] > 0
    let slow = delay[i + 5]/delay[i + 2]
    let fast = delay[i + 2]/delay[i + 6]
    echo "band{$band}_reach_slow_window = $&slow"
    echo "band{$band}_reach_fast_window = $&fast"
    if slow < wslow
      let wslow = slow
    end
    if fast < wfast
      let wfast = fast
    end
  end
end

* overlap of band k with band k+1, and the band step at vmid
let omin = 1e30
let stepmax = 0
foreach band 0 1 2 3 4 5 6
  let i = 7*$band
  if delay[i + 1] > 0 and delay[i + 10] > 0 and delay[i + 2] > 0 and delay[i + 9] > 0
    let overlap = 100*(delay[i + 1]/delay[i + 10] - 1)
    let step = delay[i + 9]/delay[i + 2]
    echo "overlap{$band}_pct = $&overlap"
    echo "step{$band}_vmid = $&step"
    if overlap < omin
      let omin = overlap
    end
    if step > stepmax
      let stepmax = step
    end
  end
end

let pw = power[1]*1e3
echo "power_v0p40_mw = $&pw"
let pw = power[2]*1e3
echo "power_vmid_mw = $&pw"
let pw = power[3]*1e3
echo "power_v1p30_mw = $&pw"
echo "swing_min_v = $&swmin"
echo "step_max = $&stepmax"
echo "failed_points = $&failed"
let top = node[0]
let bottom = node[1]
echo "node_max_v = $&top"
echo "node_min_v = $&bottom"

set flow = failed
set fhigh = failed
set omintext = failed
if core = 0
  set flow = "$&fmin"
  set fhigh = "$&fmax"
  set omintext = "$&omin"
end
echo "f_low_mhz = $flow"
echo "f_high_mhz = $fhigh"
echo "overlap_min_pct = $omintext"

set wfasttext = failed
set wslowtext = failed
if window = 0
  set wfasttext = "$&wfast"
  set wslowtext = "$&wslow"
end
echo "reach_fast_window_min = $wfasttext"
echo "reach_slow_window_min = $wslowtext"

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
