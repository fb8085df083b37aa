override step: pulse cell, detector and pump against the line's delay slope
* ----------------------------------------------------------------------------
* override_step.sp       override step in volts and in reference periods
* ----------------------------------------------------------------------------

* The step in Tref is the vctl step a cycle times the line's delay slope at
* 1.25 Tref, the middle of the release region, divided by Tref.
.include $ROOT/spice/vcdl.spice
.options method=trap
.param tref   = 12.5n
.param tedge  = 2n
.param trf    = 60p
.param vstart = 0.85

* ============================================================================
* Pump part
* ============================================================================
vsup_pfd vdd_pfd 0 {vdd}
vsup_ovp vdd_ovp 0 {vdd}
vsup_cp  vdd_cp  0 {vdd}
vsup_drv vdd_drv 0 {vdd}

vref_src ref_src 0 pulse({vdd} 0 {tedge} {trf} {trf} {tref/2-trf} {tref})
vfb_src  fb_src  0 pulse({vdd} 0 {tedge} {trf} {trf} {tref/2-trf} {tref})

* level-shifter-like CMOS drivers for phi0 and phi9
.subckt tap_drv in out vdd
xn1 mid in  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 mult=1 m=1
xn2 out mid 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 mult=1 m=1
.ends
xdrv_ref ref_src ref vdd_drv tap_drv
xdrv_fb  fb_src  fb  vdd_drv tap_drv

* the logic holds ovr and pd_rst through an override
vfu_src  fu_src  0 0
vfd_src  fd_src  0 0
vrst_src rst_src 0 {vdd}
vovr_src ovr_src 0 {vdd}
vpre_src pre_src 0 0
rfu  fu_src  force_up 1k
rfd  fd_src  force_dn 1k
rrst rst_src pd_rst   1k
rovr ovr_src ovr      1k
rpre pre_src preset   1k

* PTAT stand-in for ib_cp, as in the pump bench
vib ib_src 0 10
rib ib_src ibp 903k tc1=-3.564e-3 tc2=1.075e-5

vmid_src mid_src 0 {0.47*vdd}
rmid     mid_src vmid 75k

xclk vdd_drv 0 ref smp_clk clk_buf
xovp vdd_ovp 0 smp_clk force_up force_dn vbn ibp pulse_up pulse_dn ovr_pulse
xpfd vdd_pfd 0 ref fb pulse_up pulse_dn pd_rst up upb dn dnb vbn ibp pfd
xcp  vdd_cp  0 up upb dn dnb ovr vctl ibp preset vmid vbn cp
xlc  vctl 0 loop_cap
xdfb vdd_drv 0 fb dummy_clk

csmp_clk   smp_clk  0 30f
cload_vctl vctl     0 20f
cw_smp_clk smp_clk  0 20f $ estimated wire
cw_vctl    vctl     0 30f $ estimated wire
cw_up      up       0 5f  $ estimated wire
cw_upb     upb      0 5f  $ estimated wire
cw_dn      dn       0 5f  $ estimated wire
cw_dnb     dnb      0 5f  $ estimated wire
cw_vbn     vbn      0 20f $ estimated wire
cw_pu      pulse_up 0 10f $ estimated wire
cw_pd      pulse_dn 0 10f $ estimated wire

.ic v(vctl)={vstart} v(xcp.x)={vstart}

* ============================================================================
* Line part, loaded as in the tuning bench
* ============================================================================
vline  vline  0  {vdd}
vbench vbench 0  {vdd}
vlctl  lctl   0  0.85
vband0 band0  0  0
vband1 band1  0  0
vband2 band2  0  0

iref   iref 0 10u
xref   iref iref vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
xib    ib   iref vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
xls    lsb  iref vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
xlsd   lsb  lsb  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* held high while the pump part runs; the control block starts it
vclk   clk 0 pulse({vdd} {vdd} 1n 60p 60p 30n 40n)
rclk   clk in 50

xline  vline 0 in lctl ib band0 band1 band2
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 vcdl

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
set failed = 0
let vhi = @vsup_cp[dc]
set vhi = "$&vhi"

* step[2*f + d]: vctl step a cycle in volts, f over 80 and 40 MHz, d over
* up and dn; width[f]: pulse width
let step = vector(4)*0
let width = vector(2)*0

* loop state that must outlive a transient: sv[0 to 7] are vr, sl, vprev,
* lprev, dminus, dplus, vminus, vplus; sv[8 to 10] are stop, tries, done;
* sv[11 to 13] are the control, phi9 edge and delay of the last run that
* found its edge
let sv = vector(14)*0

* ============================================================================
* Override step of the pump part
* ============================================================================
let fi = 0
foreach freq 80 40
  let per = 1e-6/$freq
  alterparam tref = $&per
  reset
  let wa = 2n + 1.5*per
  let wb = 2n + 3.5*per
  let ws = wb + 0.1n
  let di = 0
  foreach dir up dn
    if di = 0
      alter vfu_src dc = $vhi
      alter vfd_src dc = 0
    else
      alter vfu_src dc = 0
      alter vfd_src dc = $vhi
    end
    tran 10p $&ws 0 40p
    let va = 1e30
    let vb = 1e30
    meas tran va find v(vctl) at=$&wa
    meas tran vb find v(vctl) at=$&wb
    if vb > 1e29
      set failed = 1
    end
    let step[2*fi + di] = (vb - va)/2
    let dvm = (vb - va)/2*1e3
    echo "step_{$freq}_{$dir}_mv = $&dvm"
    if di = 0
      let wp = 1e30
      meas tran wp trig v(pulse_up) val=0.9 rise=2 targ v(pulse_up) val=0.9 fall=2
      if wp > 1e29
        set failed = 1
      end
      let width[fi] = wp
      let wpn = wp*1e9
      echo "pulse_{$freq}_ns = $&wpn"
    end
    destroy all
    let di = di + 1
  end
  let fi = fi + 1
end
alter vfu_src dc = 0
alter vfd_src dc = 0
alter @vref_src[pulse] = [ $vhi $vhi 1n 60p 60p 30n 40n ]
alter @vfb_src[pulse] = [ $vhi $vhi 1n 60p 60p 30n 40n ]

* ============================================================================
* Line delay at the window ends, every band
* ============================================================================
* dscan[2*band + k] is the delay at 0.45 V (k = 0) and 1.25 V (k = 1), and
* edge[2*band + k] the time of phi9's first fall. The clock starts high with
* an 80% low phase, as in the tuning bench.
let vwin = vector(2)
let vwin[0] = 0.45
let vwin[1] = 1.25
let dscan = vector(16)*0
let edge = vector(16)*0
foreach band 0 1 2 3 4 5 6 7
  let b = $band
  let bit0 = vhi*(b - 2*floor(b/2))
  let bit1 = vhi*(floor(b/2) - 2*floor(b/4))
  let bit2 = vhi*floor(b/4)
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  alter vband2 dc = $&bit2
  foreach k 0 1
    let v = vwin[$k]
    alter vlctl dc = $&v
    let guess = 2.6n - 1.2n*$k
    if b > 0
      if dscan[2*b - 2 + $k] > 0
        let guess = 1.35*dscan[2*b - 2 + $k]/9
      end
    end
    let low = 0.8*9*guess*4
    alter @vclk[pulse] = [ $vhi 0 1n 60p 60p $&low 100n ]

    * Band 0 runs from an estimate. A later band runs to phi9's edge in the
    * band before, times the last band step and 10%, because an estimate
    * from the delay alone leaves out the time to phi0's edge.
    let slot = 2*b + $k
    let sv[8] = 1.5n + 12.6*guess
    if b > 0
      if edge[slot - 2] > 0
        let grow = 1.25
        if b > 1
          if edge[slot - 4] > 0
            let grow = edge[slot - 2]/edge[slot - 4]
          end
        end
        let sv[8] = 1.1*grow*edge[slot - 2]
      end
    end
    let sv[9] = 0
    let sv[10] = 0
    let dscan[2*b + $k] = -1
    while sv[10] = 0
      let stop = sv[8]
      tran 20p $&stop 0 200p
      let d0 = v(p0) - v(n0)
      let d9 = v(p9) - v(n9)
      let t0 = -1
      let t9 = -1
      meas tran t0 when d0=0 fall=1
      meas tran t9 when d9=0 fall=1
      let sv[9] = sv[9] + 1
      if t0 > 0 and t9 > t0
        let sv[10] = 1
        let dscan[2*b + $k] = t9 - t0
        let edge[2*b + $k] = t9
      else
        let sv[8] = 1.6*sv[8]
        if sv[9] > 2
          let sv[10] = 1
        end
      end
      destroy all
    end
    if dscan[2*b + $k] < 0
      set failed = 1
    end
  end
end

* ============================================================================
* Delay slope where the override releases, two bands a frequency
* ============================================================================
* A band locks at a frequency when Tref lies between its delays at the two
* window ends. Passes 0 and 1 move vctl towards a delay of 1.25 Tref by a
* secant on ln(delay); passes 2 and 3 read the delay 40 mV either side. A
* band whose delay flattens below 1.2 Tref at the slow end (vctl = 0.06 V)
* never passes 9/7 Tref, so no override releases in it; it is reported, and
* the next band towards the other end is taken instead.
let slope = vector(4)*0
let fi = 0
foreach freq 80 40
  let per = 1e-6/$freq
  let target = 1.25*per
  let bfast = -1
  let bslow = -1
  let b = 0
  while b < 8
    if dscan[2*b + 1] <= per and dscan[2*b] >= per
      if bfast < 0
        let bfast = b
      end
      let bslow = b
    end
    let b = b + 1
  end
  if bfast < 0
    set failed = 1
    let bfast = 0
    let bslow = 0
  end
  let si = 0
  foreach which fast slow
    if si = 0
      let b = bfast
    else
      let b = bslow
    end
    let found = 0
    while found = 0
      let bit0 = vhi*(b - 2*floor(b/2))
      let bit1 = vhi*(floor(b/2) - 2*floor(b/4))
      let bit2 = vhi*floor(b/4)
      alter vband0 dc = $&bit0
      alter vband1 dc = $&bit1
      alter vband2 dc = $&bit2

      * start from the window-end points
      let sv[1] = (ln(dscan[2*b]) - ln(dscan[2*b + 1]))/0.8
      let sv[0] = 0.45 + (ln(dscan[2*b]) - ln(target))/sv[1]
      let sv[2] = 0.45
      let sv[3] = ln(dscan[2*b])
      let sv[4] = -1
      let sv[5] = -1
      let sv[11] = 0.45
      let sv[12] = edge[2*b]
      let sv[13] = dscan[2*b]
      let pass = 0
      while pass < 4
        let vr = sv[0]
        if pass = 2 and vr < 0.06
          let sv[0] = 0.06
          let vr = 0.06
        end
        let v = vr
        if pass = 2
          let v = vr - 0.04
        end
        if pass = 3
          let v = vr + 0.04
        end
        if v < 0.02
          let v = 0.02
        end
        if v > vhi - 0.02
          let v = vhi - 0.02
        end
        alter vlctl dc = $&v
        let low = 0.8*4*target
        alter @vclk[pulse] = [ $vhi 0 1n 60p 60p $&low 100n ]

        * The run ends 20% after phi9's edge of the last run that found it,
        * moved by the delay that the secant expects here, and runs again
        * 1.6 times as long if phi9 has not fallen. An estimate from the
        * target delay alone leaves out the time to phi0's edge, which is
        * about one stage at the slow end. A longer delay scales the whole
        * edge time, and a shorter one is taken off it.
        let dnew = sv[13]*exp(sv[1]*(sv[11] - v))
        let sv[8] = 1.2*(sv[12] - sv[13] + dnew)
        if dnew > sv[13]
          let sv[8] = 1.2*sv[12]*dnew/sv[13]
        end
        if sv[12] <= 0
          let sv[8] = 1.5n + 1.6*target
        end
        let sv[9] = 0
        let sv[10] = 0
        while sv[10] = 0
          let stop = sv[8]
          tran 20p $&stop 0 200p
          let d0 = v(p0) - v(n0)
          let d9 = v(p9) - v(n9)
          let t0 = -1
          let t9 = -1
          meas tran t0 when d0=0 fall=1
          meas tran t9 when d9=0 fall=1
          let sv[9] = sv[9] + 1
          let dl = -1
          if t0 > 0 and t9 > t0
            let sv[10] = 1
            let dl = t9 - t0
            let sv[11] = v
            let sv[12] = t9
            let sv[13] = dl
          else
            let sv[8] = 1.6*sv[8]
            if sv[9] > 2
              let sv[10] = 1
            end
          end
          if sv[10] = 0
            destroy all
          end
        end
        if pass < 2
          if dl > 0
            if abs(v - sv[2]) > 1e-3
              let sv[1] = (sv[3] - ln(dl))/(v - sv[2])
            end
            let sv[2] = v
            let sv[3] = ln(dl)
            let sv[0] = v + (ln(dl) - ln(target))/sv[1]
          else
            let sv[0] = sv[0] + 0.1
          end
        end
        if pass = 2
          let sv[4] = dl
          let sv[6] = v
        end
        if pass = 3
          let sv[5] = dl
          let sv[7] = v
        end
        destroy all
        let pass = pass + 1
      end

      * a band that stays short of the release region
      let found = 1
      let dmid = (sv[4] + sv[5])/2/per
      if sv[0] <= 0.06 and dmid < 1.2
        echo "short_{$freq}_band{$&b}_tref = $&dmid"
        if si = 0 and b < bslow
          let b = b + 1
          let found = 0
        end
        if si = 1 and b > bfast
          let b = b - 1
          let found = 0
        end
      end
    end
    echo "bands_{$freq}_{$which} = $&b"
    if sv[5] > 0 and sv[4] > 0 and sv[7] > sv[6]
      let slope[2*fi + si] = (sv[4] - sv[5])/(sv[7] - sv[6])
      let sn = slope[2*fi + si]*1e9
      let vmid_r = sv[0]
      echo "slope_{$freq}_{$which}_ns_per_v = $&sn"
      echo "delay_{$freq}_{$which}_tref = $&dmid"
      echo "vctl_{$freq}_{$which}_v = $&vmid_r"
    else
      set failed = 1
    end
    let si = si + 1
  end
  let fi = fi + 1
end

* ============================================================================
* Figures
* ============================================================================
let smin = 1e30
let smax = 0
let fi = 0
foreach freq 80 40
  let per = 1e-6/$freq
  let wn = width[fi]*1e9
  let si = 0
  foreach which fast slow
    let di = 0
    foreach dir up dn
      set text = failed
      if slope[2*fi + si] > 0
        let st = abs(step[2*fi + di])*slope[2*fi + si]/per
        set text = "$&st"
        if st < smin
          let smin = st
        end
        if st > smax
          let smax = st
        end
      end
      echo "step_{$freq}_{$which}_{$dir}_tref = $text"
      let di = di + 1
    end
    let si = si + 1
  end
  let fi = fi + 1
end

* a case without its figure voids both, so that neither row can pass on the
* cases left
set mintext = failed
set maxtext = failed
if $failed = 0
  set mintext = "$&smin"
  set maxtext = "$&smax"
end
echo "step_min_tref = $mintext"
echo "step_max_tref = $maxtext"
echo "measure_failures = $failed"

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
