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
vlow   low    0  0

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
* 50 ohm source with 60 ps edges; the first edge rises at 1 ns.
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
* input and two combiner inputs, real or dummy, and 15 fF of wire. The
* detector's input inverter has the gate sizes of dummy_clk, which stands in
* for it on phi1 to phi8. A second combiner with phi0 on ph1 and its other
* inputs low gives phi0 the same top and bottom NAND2 inputs as the others.
xpfd   vbench 0 phi0 phi9 low low low up upb dn dnb pfd
xclk   vbench 0 phi0 smp_clk clk_buf
xdsmp0 vbench 0 phi0 dummy_smp
xdcomb vbench 0 phi0 low low low low low low low low dcomb_out combiner

xsmp1  vbench 0 phi1 smp_clk q1 sampler
xsmp2  vbench 0 phi2 smp_clk q2 sampler
xsmp3  vbench 0 phi3 smp_clk q3 sampler
xsmp4  vbench 0 phi4 smp_clk q4 sampler
xsmp5  vbench 0 phi5 smp_clk q5 sampler
xsmp6  vbench 0 phi6 smp_clk q6 sampler
xsmp7  vbench 0 phi7 smp_clk q7 sampler
xsmp8  vbench 0 phi8 smp_clk q8 sampler
xsmp9  vbench 0 phi9 smp_clk q9 sampler

xdclk1 vbench 0 phi1 dummy_clk
xdclk2 vbench 0 phi2 dummy_clk
xdclk3 vbench 0 phi3 dummy_clk
xdclk4 vbench 0 phi4 dummy_clk
xdclk5 vbench 0 phi5 dummy_clk
xdclk6 vbench 0 phi6 dummy_clk
xdclk7 vbench 0 phi7 dummy_clk
xdclk8 vbench 0 phi8 dummy_clk
xdclk9 vbench 0 phi9 dummy_clk

xddet1 vbench 0 phi1 dummy_clk
xddet2 vbench 0 phi2 dummy_clk
xddet3 vbench 0 phi3 dummy_clk
xddet4 vbench 0 phi4 dummy_clk
xddet5 vbench 0 phi5 dummy_clk
xddet6 vbench 0 phi6 dummy_clk
xddet7 vbench 0 phi7 dummy_clk
xddet8 vbench 0 phi8 dummy_clk

cw_phi0    phi0    0 15f
cw_phi1    phi1    0 15f
cw_phi2    phi2    0 15f
cw_phi3    phi3    0 15f
cw_phi4    phi4    0 15f
cw_phi5    phi5    0 15f
cw_phi6    phi6    0 15f
cw_phi7    phi7    0 15f
cw_phi8    phi8    0 15f
cw_phi9    phi9    0 15f
cw_smp_clk smp_clk 0 20f
cw_up      up      0 3f
cw_upb     upb     0 3f
cw_dn      dn      0 3f
cw_dnb     dnb     0 3f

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

* ============================================================================
* Band
* ============================================================================
* The band is the one whose delay at vmid lies nearest one period; a missed
* bracket below moves it one code toward the period.
let vmid = 0.47*vsup
let band = 0
if tref > 16n
  let band = 5
end

* ============================================================================
* Lock point
* ============================================================================
* D is the time from a falling edge of phi0 to the falling edge of phi9 that
* the same reference edge makes, read on the third edge. A higher vctl gives
* a shorter D. Secant steps inside a shrinking bracket, at 50 steps an output
* cycle, until D is within 10 ps of a period.
let step = tref/450
let stop = 1n + 3.5*tref + 2*tref
let vlo = 0.2
let vhi = vsup - 0.2
let dlo = -1
let dhi = -1
let vc = vmid
let err = 1
let runs = 0
let bandruns = 0
while runs < 12
  let bit0 = vsup*(band - 2*floor(band/2))
  let bit1 = vsup*(floor(band/2) - 2*floor(band/4))
  let bit2 = vsup*floor(band/4)
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  alter vband2 dc = $&bit2
  alter vctl dc = $&vc
  tran $&step $&stop 0 $&step
  let runs = runs + 1
  let t0 = -1
  let t9 = -1
  meas tran t0 when v(phi0)=0.5*vsup fall=3
  meas tran t9 when v(phi9)=0.5*vsup fall=3
  let d = t9 - t0
  echo search: band $&band vctl $&vc d $&d
  if abs(d - tref) < 10p
    break
  end
  if d > tref
    let vlo = vc
    let dlo = d
  else
    let vhi = vc
    let dhi = d
  end
  * no bracket at an end of the range: step the band toward the period
  if vlo > vsup - 0.25 and bandruns < 3
    let band = band - 1
    let vlo = 0.2
    let vhi = vsup - 0.2
    let dlo = -1
    let dhi = -1
    let vc = vmid
    let bandruns = bandruns + 1
  end
  if vhi < 0.25 and bandruns < 3
    let band = band + 1
    let vlo = 0.2
    let vhi = vsup - 0.2
    let dlo = -1
    let dhi = -1
    let vc = vmid
    let bandruns = bandruns + 1
  end
  if dlo > 0 and dhi > 0
    let vc = vlo + (dlo - tref)*(vhi - vlo)/(dlo - dhi)
    let span = vhi - vlo
    if vc < vlo + 0.1*span
      let vc = vlo + 0.1*span
    end
    if vc > vhi - 0.1*span
      let vc = vhi - 0.1*span
    end
  else
    let vc = 0.5*(vlo + vhi)
  end
end

* ============================================================================
* Measurement run
* ============================================================================
* Four periods at 200 steps an output cycle; the last two are written.
let step = tref/1800
let stop = 1n + 5.5*tref
let from = 1n + 3*tref
tran $&step $&stop $&from $&step
echo band = $&band
echo vctl_lock = $&vc
wrdata edges.dat v(phi0) v(phi1) v(phi2) v(phi3) v(phi4) v(phi5) v(phi6) v(phi7) v(phi8) v(phi9) v(clk_out) i(vline) i(vls) i(vcomb) i(vbuf)
quit
.endc
.end
