edges: output periods of the locked delay line and combiner
* ----------------------------------------------------------------------------
* edges.sp               output periods of the locked line and combiner
* ----------------------------------------------------------------------------
.include $ROOT/spice/vcdl.spice
.option method=trap
.param fref_mhz=80
.csparam vsup={vdd}
.csparam tref={1e-6/fref_mhz}

* ============================================================================
* Supplies and controls
* ============================================================================
* Each block has its own supply so that its power is read alone.
vline  vline  0  {vdd}
vls    vls    0  {vdd}
vcomb  vcomb  0  {vdd}
vbuf   vbuf   0  {vdd}
vbench vbench 0  {vdd}
vctl   vctl   0  0.85
vband0 band0  0  0
vband1 band1  0  0
vband2 band2  0  0

* ib and vbn_ls come from PMOS mirror outputs and a 10 uA diode, as the bias
* block delivers them.
iref   ref 0 10u
xref   ref ref vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
xib    ib  ref vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
xlsb   vbn_ls ref vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
xlsd   vbn_ls vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* ============================================================================
* Reference
* ============================================================================
* 50 ohm source with 60 ps edges, first rise at 1 ns. The search trims its
* high time so that phi0 has 50% duty, as the corrector would.
vclk   clk 0 pulse(0 {vdd} 1n 60p 60p {0.5e-6/fref_mhz - 60p} {1e-6/fref_mhz})
rclk   clk in 50

* ============================================================================
* Delay line and level shifters
* ============================================================================
xline  vline 0 in vctl ib band0 band1 band2
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 vcdl

xls0   vls 0 p0 n0 phi0 vbn_ls level_shift
xls1   vls 0 p1 n1 phi1 vbn_ls level_shift
xls2   vls 0 p2 n2 phi2 vbn_ls level_shift
xls3   vls 0 p3 n3 phi3 vbn_ls level_shift
xls4   vls 0 p4 n4 phi4 vbn_ls level_shift
xls5   vls 0 p5 n5 phi5 vbn_ls level_shift
xls6   vls 0 p6 n6 phi6 vbn_ls level_shift
xls7   vls 0 p7 n7 phi7 vbn_ls level_shift
xls8   vls 0 p8 n8 phi8 vbn_ls level_shift
xls9   vls 0 p9 n9 phi9 vbn_ls level_shift

* ============================================================================
* Phase loads
* ============================================================================
* Every phase carries one detector input, one sampler input, one clock-buffer
* input and two combiner inputs, and 15 fF of wire. The sampler and detector
* inputs are gate copies (dummy_smp, and dummy_clk, whose gates match the
* detector's input inverter), which keeps the run short. phi0 drives the real
* clock buffer, whose output carries the nine sampler clocks as a capacitor.
* Two more dummy_clk stand in for phi0's combiner inputs (1.7 um of PMOS
* gate where the combiner has 1.7 um, 0.8 um of NMOS where it has 2 um);
* phi0 reaches the output only through the residual, which is taken out.
xclk   vbench 0 phi0 smp_clk clk_buf
cw_smp_clk smp_clk 0 40f
xdcmb0 vbench 0 phi0 dummy_clk
xdcmb1 vbench 0 phi0 dummy_clk

xdsmp0 vbench 0 phi0 dummy_smp
xdsmp1 vbench 0 phi1 dummy_smp
xdsmp2 vbench 0 phi2 dummy_smp
xdsmp3 vbench 0 phi3 dummy_smp
xdsmp4 vbench 0 phi4 dummy_smp
xdsmp5 vbench 0 phi5 dummy_smp
xdsmp6 vbench 0 phi6 dummy_smp
xdsmp7 vbench 0 phi7 dummy_smp
xdsmp8 vbench 0 phi8 dummy_smp
xdsmp9 vbench 0 phi9 dummy_smp

xddet0 vbench 0 phi0 dummy_clk
xddet1 vbench 0 phi1 dummy_clk
xddet2 vbench 0 phi2 dummy_clk
xddet3 vbench 0 phi3 dummy_clk
xddet4 vbench 0 phi4 dummy_clk
xddet5 vbench 0 phi5 dummy_clk
xddet6 vbench 0 phi6 dummy_clk
xddet7 vbench 0 phi7 dummy_clk
xddet8 vbench 0 phi8 dummy_clk
xddet9 vbench 0 phi9 dummy_clk

xdclk1 vbench 0 phi1 dummy_clk
xdclk2 vbench 0 phi2 dummy_clk
xdclk3 vbench 0 phi3 dummy_clk
xdclk4 vbench 0 phi4 dummy_clk
xdclk5 vbench 0 phi5 dummy_clk
xdclk6 vbench 0 phi6 dummy_clk
xdclk7 vbench 0 phi7 dummy_clk
xdclk8 vbench 0 phi8 dummy_clk
xdclk9 vbench 0 phi9 dummy_clk

cw_phi0 phi0 0 15f
cw_phi1 phi1 0 15f
cw_phi2 phi2 0 15f
cw_phi3 phi3 0 15f
cw_phi4 phi4 0 15f
cw_phi5 phi5 0 15f
cw_phi6 phi6 0 15f
cw_phi7 phi7 0 15f
cw_phi8 phi8 0 15f
cw_phi9 phi9 0 15f

* ============================================================================
* Combiner and output buffer
* ============================================================================
xcomb  vcomb 0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi8 phi9 comb_out combiner
cw_comb_out comb_out 0 5f
xout   vbuf 0 comb_out clk_out out_buf
cload  clk_out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

let half = 0.5*vsup
let vmid = 0.47*vsup
let slot = tref/1800
let coarse = tref/450

* ============================================================================
* Starting point
* ============================================================================
* Band, vctl and reference high time found by this search at each corner.
* Each band code is about 1.15 times slower than the one below it, so band 0
* holds 80 MHz and band 5 holds 40 MHz. The high time is short of half a
* period by the duty error of the driver, S0 and LS0.
let band = 0
let vc = 0.78
let trim = 250p
if vsup < 1.75
  let vc = 0.95
  let trim = 440p
end
if vsup > 1.85
  let vc = 0.64
  let trim = 220p
end
if tref > 16n
  let band = 5
end
let pw = 0.5*tref - 60p - trim

* ============================================================================
* Lock point
* ============================================================================
* D runs from the second falling edge of phi0 to the next falling edge of
* phi9 after half a period, which the same reference edge makes; the first
* pulse can die before phi9 in slow settings, so edges are not counted there.
* A higher vctl gives a shorter D.
* Steps are secant steps in log D, about 0.8 of D a volt until a bracket
* exists; a run in which phi9 stops toggling counts as too slow and is
* bisected. The search ends when D is within 25 ps of a period and the high
* time of phi0, which trims the reference as the corrector would, is within
* 5 ps of half a period. A search that leaves the control range moves the
* band one code toward the period.
let vlo = 0.2
let vhi = vsup - 0.2
let llo = 0
let lhi = 0
let lofail = 0
let runs = 0
let moves = 0
let done = 0
let stop = 1n + 3*tref
while done = 0
  let bit0 = vsup*(band - 2*floor(band/2))
  let bit1 = vsup*(floor(band/2) - 2*floor(band/4))
  let bit2 = vsup*floor(band/4)
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  alter vband2 dc = $&bit2
  alter vctl dc = $&vc
  alter @vclk[pulse] = [ 0 $&vsup 1n 60p 60p $&pw $&tref ]
  tran $&coarse $&stop 0 $&coarse
  let runs = runs + 1

  let r0 = -1
  let f0 = -1
  let f9 = -1
  meas tran r0 when v(phi0)=$&half rise=2
  meas tran f0 when v(phi0)=$&half fall=2
  let valid = 0
  if f0 > 0
    let late = f0 + 0.5*tref
    meas tran f9 when v(phi9)=$&half fall=1 td=$&late
  end
  let lnd = 0
  if f0 > r0 and r0 > 0
    let valid = 1
    let pw = pw - (f0 - r0 - 0.5*tref)
    let lnd = 0.12
    if f9 > f0
      let valid = 2
      let lnd = ln((f9 - f0)/tref)
    end
  end
  echo search $&runs: band $&band vctl $&vc log d/tref $&lnd phi0 high $&f0 - $&r0

  if valid = 2
    if abs(f9 - f0 - tref) < 25p and abs(f0 - r0 - 0.5*tref) < 5p
      let done = 1
    end
  end
  if runs > 7
    let done = 1
  end
  if done = 0 and valid = 0
    * phi0 itself missed an edge: try a nearby point
    let vc = vc + 0.01
  end
  if done = 0 and valid > 0
    if lnd > 0
      let vlo = vc
      let llo = lnd
      let lofail = 2 - valid
    else
      let vhi = vc
      let lhi = lnd
    end

    if vlo > vsup - 0.25 or vhi < 0.25
      if vlo > vsup - 0.25
        let band = band - 1
      else
        let band = band + 1
      end
      let vc = vmid
      let vlo = 0.2
      let vhi = vsup - 0.2
      let llo = 0
      let lhi = 0
      let lofail = 0
      let moves = moves + 1
      if moves > 2 or band < 0 or band > 7
        echo edges: no band reaches the period
        quit 1
      end
    else
      if llo > 0 and lhi < 0
        if lofail = 0
          let vc = vlo + llo*(vhi - vlo)/(llo - lhi)
        else
          let vc = 0.5*(vlo + vhi)
        end
        if vc < vlo or vc > vhi
          let vc = 0.5*(vlo + vhi)
        end
      else
        let vc = vc + lnd/0.8
        if vc < 0.2
          let vc = 0.2
        end
        if vc > vsup - 0.2
          let vc = vsup - 0.2
        end
      end
    end
  end
end

* ============================================================================
* Measurement run
* ============================================================================
* 200 steps an output cycle; the third reference cycle is written.
let from = 1n + 1.9*tref
let stop = 1n + 3.2*tref
tran $&slot $&stop $&from $&slot
echo band = $&band
echo vctl_lock = $&vc
echo search_runs = $&runs
wrdata edges.dat v(phi0) v(phi1) v(phi2) v(phi3) v(phi4) v(phi5) v(phi6) v(phi7) v(phi8) v(phi9) v(clk_out) i(vline) i(vls) i(vcomb) i(vbuf) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7) v(p8) v(n8) v(p9) v(n9)
quit
.endc
.end
