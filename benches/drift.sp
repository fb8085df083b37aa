drift: line delay at one band code over temperature and supply
* ----------------------------------------------------------------------------
* drift.sp               band drift and fast reach inside the window
* ----------------------------------------------------------------------------

.include $ROOT/spice/vcdl.spice
.option method=trap klu noopiter
.param fref_mhz=40
.csparam vsup={vdd}
.csparam tref={1e-6/fref_mhz}

* ============================================================================
* Supplies and controls
* ============================================================================
vline  vline  0  {vdd}
vbench vbench 0  {vdd}
vctl   vctl   0  0.85
vband0 band0  0  0
vband1 band1  0  0
vband2 band2  0  0

* The window levels come from the bias block's own ladder at each condition.
xbias  vbench 0 vbench ib_cp ib_dcc ib ib_mon lsb vmid vref_lo vref_hi bias

* other current outputs into their consumers' diode inputs
xld_cp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xld_dcc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xld_mon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* ============================================================================
* Clock in
* ============================================================================
* Starts high with an 80% low phase, as in the tuning bench, so that the
* first falling edge passes every band at the slow end of the window.
vclk   clk 0 pulse({vdd} 0 1n 60p 60p {0.8e-6/fref_mhz-60p} {1e-6/fref_mhz})
rclk   clk in 50

* ============================================================================
* Line and tap loads
* ============================================================================
xline  vline 0 in vctl ib band0 band1 band2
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
option noinit

* ============================================================================
* Conditions
* ============================================================================
* Condition 0 is the corner's own temperature and supply. Its vmid is the
* fixed vctl at which the drift is read. A box corner equal to it is not run
* twice.
op
let reading = @rclk[temp]
set owntemp = "$&reading"
let reading = v(vmid)
set ownmid = "$&reading"
destroy all

let temps = vector(5)
let supplies = vector(5)
let temps[0] = $owntemp
let supplies[0] = vsup
let temps[1] = -40
let supplies[1] = 1.71
let temps[2] = -40
let supplies[2] = 1.89
let temps[3] = 125
let supplies[3] = 1.71
let temps[4] = 125
let supplies[4] = 1.89
let vfixed = $ownmid
echo "vctl_fixed_v = $&vfixed"

* ============================================================================
* Sweep
* ============================================================================
* Delays are stored at index 32*condition + 4*band + k, k over vref_lo,
* vmid, vref_hi and the fixed vctl. A delay of -1 marks an edge not found.
let ran = vector(5)*0
let wrong = 0
let delay = vector(160)*0 - 1
let edge = vector(160)*0

* state of a point's runs, which must outlive each transient: stop, tries
* and done
let run = vector(3)*0
let first = vector(4)
let first[0] = 2.9e-9
let first[1] = 2e-9
let first[2] = 1.6e-9
let first[3] = 2e-9
let lowtime = 0.8*tref - 60e-12

foreach cond 0 1 2 3 4
  let c = $cond
  let tc = temps[c]
  let vc = supplies[c]
  let ran[c] = 1
  if c > 0
    if abs(tc - temps[0]) < 0.5 and abs(vc - supplies[0]) < 1e-3
      let ran[c] = 0
    end
  end

  if ran[c] > 0
    option temp=$&tc
    alter vline dc = $&vc
    alter vbench dc = $&vc
    alter @vclk[pulse] = [ $&vc 0 1n 60p 60p $&lowtime $&tref ]

    * ladder at this condition; each op opens a new plot, so the values are
    * carried in strings
    op
    let reading = @rclk[temp]
    set tread = "$&reading"
    let reading = v(vline)
    set vread = "$&reading"
    let reading = v(vref_lo)
    set lotext = "$&reading"
    let reading = v(vmid)
    set midtext = "$&reading"
    let reading = v(vref_hi)
    set hitext = "$&reading"
    destroy all

    let level = vector(4)
    let level[0] = $lotext
    let level[1] = $midtext
    let level[2] = $hitext
    let level[3] = vfixed
    echo "cond{$cond}_temp_c = $tread"
    echo "cond{$cond}_vdd_v = $vread"

    * a condition that did not take its temperature or supply voids the run
    let reading = $tread
    if abs(reading - tc) > 0.01
      let wrong = wrong + 1
    end
    let reading = $vread
    if abs(reading - vc) > 1e-4
      let wrong = wrong + 1
    end
    echo "cond{$cond}_vref_lo_v = $lotext"
    echo "cond{$cond}_vmid_v = $midtext"
    echo "cond{$cond}_vref_hi_v = $hitext"

    foreach band 0 1 2 3 4 5 6 7
      let b = $band
      let bit0 = vc*(b - 2*floor(b/2))
      let bit1 = vc*(floor(b/2) - 2*floor(b/4))
      let bit2 = vc*floor(b/4)
      alter vband0 dc = $&bit0
      alter vband1 dc = $&bit1
      alter vband2 dc = $&bit2
      foreach k 0 1 2 3
        let i = 32*c + 4*b + $k
        let delay[i] = -1

        * at condition 0 the fixed vctl is vmid itself
        if c = 0 and $k = 3
          let delay[i] = delay[i - 2]
          let edge[i] = edge[i - 2]
        else
          let v = level[$k]
          alter vctl dc = $&v

          * Band 0 at the corner's own condition runs from an estimate, and
          * at the other conditions to its phi9 edge there, plus 40%. A
          * later band runs to phi9's edge in the band before, times the
          * last band step and 10%, because an estimate from the delay alone
          * leaves out the time to phi0's edge.
          let run[0] = 1.5e-9 + 10.6*first[$k]
          if b > 0
            if edge[i - 4] > 0
              let grow = 1.25
              if b > 1
                if edge[i - 8] > 0
                  let grow = edge[i - 4]/edge[i - 8]
                end
              end
              let run[0] = 1.1*grow*edge[i - 4]
            end
          end
          if b = 0 and c > 0
            if edge[i - 32*c] > 0
              let run[0] = 1.4*edge[i - 32*c]
            end
          end

          * The stop command ends the run at phi9's first fall, so the
          * bound only catches a line without an edge.
          let run[0] = 2*run[0]
          let run[1] = 0
          let run[2] = 0
          while run[2] = 0
            let stop = run[0]
            stop when v(p9) < v(n9)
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
            else
              let run[0] = 1.6*run[0]
              if run[1] > 2
                let run[2] = 1
              end
            end
            if run[2] = 0
              destroy all
            end
          end
          let edge[i] = t9
          if t0 > 0 and t9 > t0
            let delay[i] = (t9 - t0)/9
          end
          destroy all
        end
      end
    end
  end
end

* ============================================================================
* Report
* ============================================================================
* For each band: d from the delays at the fixed vctl, and the least fast and
* slow reach from vmid inside the window over the conditions. The fast reach
* is judged against 1.125 (1 + 1.125 d).
let failed = wrong
let margin = 1e30
let worst = -1
let dmax = 0
let wfast = 1e30
let wslow = 1e30
foreach band 0 1 2 3 4 5 6 7
  let b = $band
  let lo = 1e30
  let hi = 0
  let fast = 1e30
  let slow = 1e30
  let bad = 0
  foreach cond 0 1 2 3 4
    let c = $cond
    if ran[c] > 0
      let i = 32*c + 4*b
      foreach k 0 1 2 3
        let td = delay[i + $k]*1e9
        set text = failed
        if td > 0
          set text = "$&td"
        else
          let bad = bad + 1
        end
        echo "band{$band}_cond{$cond}_td{$k}_ns = $text"
      end
      if delay[i] > 0 and delay[i + 1] > 0 and delay[i + 2] > 0 and delay[i + 3] > 0
        let ratio = delay[i + 1]/delay[i + 2]
        echo "band{$band}_cond{$cond}_reach_fast = $&ratio"
        if ratio < fast
          let fast = ratio
        end
        let ratio = delay[i]/delay[i + 1]
        echo "band{$band}_cond{$cond}_reach_slow = $&ratio"
        if ratio < slow
          let slow = ratio
        end
        if delay[i + 3] < lo
          let lo = delay[i + 3]
        end
        if delay[i + 3] > hi
          let hi = delay[i + 3]
        end
      end
    end
  end

  if bad = 0
    let drift = hi/lo - 1
    let limit = 1.125*(1 + 1.125*drift)
    let share = fast/limit
    echo "band{$band}_drift = $&drift"
    echo "band{$band}_reach_fast_min = $&fast"
    echo "band{$band}_reach_fast_limit = $&limit"
    echo "band{$band}_reach_margin = $&share"
    echo "band{$band}_reach_slow_min = $&slow"
    if share < margin
      let margin = share
      let worst = b
    end
    if drift > dmax
      let dmax = drift
    end
    if fast < wfast
      let wfast = fast
    end
    if slow < wslow
      let wslow = slow
    end
  else
    let failed = failed + bad
  end
end

echo "wrong_conditions = $&wrong"
echo "failed_points = $&failed"
set margintext = failed
set worsttext = failed
set drifttext = failed
set fasttext = failed
set slowtext = failed
if failed = 0
  set margintext = "$&margin"
  set worsttext = "$&worst"
  set drifttext = "$&dmax"
  set fasttext = "$&wfast"
  set slowtext = "$&wslow"
end
echo "reach_margin_min = $margintext"
echo "reach_margin_band = $worsttext"
echo "drift_max = $drifttext"
echo "reach_fast_min = $fasttext"
echo "reach_slow_min = $slowtext"

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
