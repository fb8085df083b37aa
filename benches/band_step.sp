band_step: band changes on the delay line, corrector disturbance and band history
* ----------------------------------------------------------------------------
* band_step.sp           band changes on the line and the corrector
* ----------------------------------------------------------------------------
.include $ROOT/spice/dcc.spice
.include $ROOT/spice/vcdl.spice

* ============================================================================
* Run settings
* ============================================================================
* settle: cycles in the start band before each step of the corrector runs,
* after: cycles after it. hold: cycles a band is held in the history chains.
* settled, settled80: cycles a band is held from the operating point for its
* settled delay at 40 and 80 MHz, which must then move by under 0.1% over
* three cycles.
*
* In 40-cycle runs of this deck at tt, every band's first edge from the
* operating point was up to 1.7% long and the delay moved by under 0.06%
* over three cycles from the third cycle on, so 12 cycles leave room for the
* corners. A step limit of tref/200 kept band 0 at 80 MHz, after bands 4 and
* 1 and held alone, within 0.0003 Tref of tref/1200 (tref/400 within
* 0.0002); tref/100 left 0.001 Tref of noise from cycle to cycle.
.param settle    = 10
.param after     = 30
.param hold      = 12
.param settled   = 12
.param settled80 = 12
.param per_cycle = 200
.param edge      = 100p

.csparam csettle    = {settle}
.csparam cafter     = {after}
.csparam chold      = {hold}
.csparam csettled   = {settled}
.csparam csettled80 = {settled80}
.csparam cper_cycle = {per_cycle}
.csparam cedge      = {edge}

* Corrector controls where the corrector settles at 80 MHz, from the edges
* bench (vdd tells the corners apart)
.param vp0 = {vdd < 1.75 ? 0.8444 : (vdd > 1.85 ? 0.9013 : 0.8695)}
.param vn0 = {vdd < 1.75 ? 0.8332 : (vdd > 1.85 ? 0.8892 : 0.8673)}

* ============================================================================
* Supply, bias and vctl
* ============================================================================
vsupply vdd 0 {vdd}

xbias vdd 0 vdd ib_cp ib_dcc ib_rep ib_mon vbn_ls vmid vref_lo vref_hi bias
xld_cp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xld_mon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* vctl is held at the corner's vmid, read at the operating point, through
* the impedance of the preset buffer and onto the loop capacitor, so a kick
* from the line shows as it would in the loop.
vhold   vhold 0 0.85
rhold   vhold vctl 1k
xcap    vctl 0 loop_cap
cw_vctl vctl 0 10f

* ============================================================================
* References
* ============================================================================
* Each path has its own 50 ohm source, and the control block holds the one
* that a run does not use at vdd, so nothing toggles at the mux's idle input.
*
* Corrector path: CMOS buffer as in the edges bench. The reference starts
* high, and its first low phase is held longer by extra (see the edges
* bench).
vclk_a  clk_run_a 0 pulse({vdd} 0 7n {edge} {edge} {6.25n - edge} 12.5n)
vfirst  clk_src_a clk_run_a pulse(0 0 1n {edge} {edge} {edge} 1)
rclk_a  clk_src_a clk_a 50
xbp1    clk_b  clk_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xbn1    clk_b  clk_a 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbp2    ref_in clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xbn2    ref_in clk_b 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cw_ref_in ref_in 0 5f

* plain path: the 50 ohm source straight into the kit mux, which buffers it
vclk_p  clk_src_p 0 pulse({vdd} 0 7n {edge} {edge} {6.25n - edge} 12.5n)
rclk_p  clk_src_p ref_plain 50
cw_ref_plain ref_plain 0 5f

* ============================================================================
* Corrector and input mux
* ============================================================================
* The corrector always loads phi0. A kit mux gives the line the corrector's
* output for the step runs (sel low) and the plain reference for the
* history runs (sel high), so one deck holds both paths without a switch.
rpre  dcc_preset 0 1k
xdcc  vdd 0 ref_in dcc_out phi0 ib_dcc dcc_preset dcc
cw_dcc_out dcc_out 0 10f

vsel  sel_src 0 0
rsel  sel_src sel 1k
xmux  dcc_out ref_plain sel 0 0 vdd vdd line_in sky130_fd_sc_hd__mux2_1
cw_line_in line_in 0 5f

* ============================================================================
* Band code
* ============================================================================
* Each bit is a kit latch, open while phi0 is high through the logic's
* clock buffer, and a kit buffer drives the line. The control block moves d
* in the middle of phi0's low phase, so a code changes just after a rise of
* phi0, as the logic's registers change it. phi0 starts high, so the latch
* is open at the operating point and the start code is defined.
vd0 d0 0 pwl(0 0)
vd1 d1 0 pwl(0 0)
vd2 d2 0 pwl(0 0)

xclk  vdd 0 phi0 smp_clk clk_buf
xlat0 d0 smp_clk 0 0 vdd vdd q0 sky130_fd_sc_hd__dlxtp_1
xlat1 d1 smp_clk 0 0 vdd vdd q1 sky130_fd_sc_hd__dlxtp_1
xlat2 d2 smp_clk 0 0 vdd vdd q2 sky130_fd_sc_hd__dlxtp_1
xbuf0 q0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 q1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 q2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2

* nine sampler clocks and wire as one capacitor
cl_smp_clk smp_clk 0 50f
cw_band0   band0   0 10f
cw_band1   band1   0 10f
cw_band2   band2   0 10f

* ============================================================================
* Delay line and level shifters
* ============================================================================
xline vdd 0 line_in vctl ib_rep band0 band1 band2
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
* Tap loads
* ============================================================================
* phi0 drives the real clock buffer and corrector input, and phi9 their gate
* copies, so the two measured taps see the same load. The samplers,
* combiner, detector and wire are one 30 fF capacitor on every tap, as in
* the pole bench.
xdclk9 vdd 0 phi9 dummy_clk
xddcc9 vdd 0 phi9 dummy_dcc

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

.options method=trap reltol=1e-3 chgtol=1e-13 vntol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let vhi = @vsupply[dc]
set vhi = "$&vhi"

* ============================================================================
* vmid of this corner
* ============================================================================
* Read at the operating point of a one-step transient, which takes the .ic
* lines; a plain op finds no point without them and falls back on a slow
* transient of its own.
tran 1p 1p
let level = v(vmid)[0]
set midtext = "$&level"
destroy all
echo "vmid_v = $midtext"

* ============================================================================
* Runs
* ============================================================================
* One row a run: reference in MHz, path (0 corrector, 1 plain) and number of
* holds. The codes of all runs follow one another in codes. first and later
* are the cycles of the first hold and of every later one.
compose fref    values 80 80 80  40 40  40 40 40 40 40 40 40 40  80 80
compose plain   values  0  0  0   1  1   1  1  1  1  1  1  1  1   1  1
compose nholds  values  2  2  2  14 14   1  1  1  1  1  1  1  1   4  1
compose codes   values 0 4  3 4  0 7
+ 0 1 0 2 0 3 0 4 0 5 0 6 0 7
+ 7 0 7 1 7 2 7 3 7 4 7 5 7 6
+ 0 1 2 3 4 5 6 7
+ 4 0 1 0 0
compose weight  values 1 2 4
let first = vector(15)*0 + chold
let later = vector(15)*0 + chold
let k = 0
while k < 3
  let first[k] = csettle
  let later[k] = cafter
  let k = k + 1
end
let k = 5
while k < 13
  let first[k] = csettled
  let k = k + 1
end
let first[14] = csettled80

* state that outlives each transient: run index and offset into codes
let sv = vector(2)*0

save v(phi0) v(phi1) v(phi2) v(phi3) v(phi4) v(phi5) v(phi6) v(phi7)
+ v(phi8) v(phi9) v(band0) v(band1) v(band2) v(p0) v(n0) v(p9) v(n9)
+ v(xdcc.vctrlp) v(xdcc.vctrln)

foreach name step_0to4 step_3to4 step_0to7 hist40_from0 hist40_from7
+ settled40_b0 settled40_b1 settled40_b2 settled40_b3 settled40_b4
+ settled40_b5 settled40_b6 settled40_b7 hist80 settled80_b0
  let r = sv[0]
  let offset = sv[1]
  let m = nholds[r]
  let tref = 1e-6/fref[r]
  let tstep = tref/cper_cycle
  let high = tref/2 - cedge

  * reference falls at tfirst and runs at 50% from t0, the other path held
  let tfirst = tref/2 - 5e-9
  if tfirst < 0.3e-9
    let tfirst = 0.3e-9
  end
  let t0 = tfirst
  let extra = 2*cedge
  let gap = 0
  let lat0 = 5.3e-9
  if plain[r] = 0
    let extra = tfirst + 2*tref/9 + 4.7e-9 - tref/2
    let t0 = tfirst + extra
    let gap = -vhi
    let lat0 = 7.8e-9
    alter @vclk_a[pulse] = [ $vhi 0 $&t0 $&cedge $&cedge $&high $&tref ]
    alter @vclk_p[pulse] = [ $vhi $vhi 0 $&cedge $&cedge $&high $&tref ]
  else
    alter @vclk_a[pulse] = [ $vhi $vhi 0 $&cedge $&cedge $&high $&tref ]
    alter @vclk_p[pulse] = [ $vhi 0 $&t0 $&cedge $&cedge $&high $&tref ]
  end
  let wide = extra - cedge
  alter @vfirst[pulse] = [ 0 $&gap $&tfirst $&cedge $&cedge $&wide 1 ]
  let s = plain[r]*vhi
  alter vsel dc = $&s
  alter vhold dc = $midtext

  * Reference rise k (from 0) comes at t0 + tref/2 + k tref and phi0 rises
  * lat later, lat0 plus 0.4 ns a code for Sc and S0 (from runs of this
  * deck at tt). d moves a quarter period before the phi0 rise that ends a
  * hold, which leaves a quarter period for the corners.
  let dw = vector(4*m - 2)
  let b = 0
  while b < 3
    let w = weight[b]
    let code = codes[offset]
    let bit = floor(code/w) - 2*floor(code/(2*w))
    let dw[0] = 0
    let dw[1] = vhi*bit
    let j = 1
    let cycle = first[r]
    while j < m
      let tc = t0 + tref/2 + (cycle - 0.25)*tref + lat0 + 0.4e-9*code
      let code = codes[offset + j]
      let bit = floor(code/w) - 2*floor(code/(2*w))
      let dw[4*j - 2] = tc
      let dw[4*j - 1] = dw[4*j - 3]
      let dw[4*j] = tc + cedge
      let dw[4*j + 1] = vhi*bit
      let cycle = cycle + later[r]
      let j = j + 1
    end
    if b = 0
      alter @vd0[pwl] = dw
    end
    if b = 1
      alter @vd1[pwl] = dw
    end
    if b = 2
      alter @vd2[pwl] = dw
    end
    let b = b + 1
  end

  * The run ends half a period after the expected phi0 rise that ends the
  * last hold, which leaves the corners' latency room.
  let tstop = t0 + tref/2 + (cycle + 0.5)*tref + lat0 + 0.4e-9*code
  echo "run $name: $&m holds, $&cycle cycles"
  tran $&tstep $&tstop 0 $&tstep
  wrdata band_step_{$name}.dat v(phi0) v(phi1) v(phi2) v(phi3) v(phi4)
  + v(phi5) v(phi6) v(phi7) v(phi8) v(phi9) v(band0) v(band1) v(band2)
  + v(p0) v(n0) v(p9) v(n9) v(xdcc.vctrlp) v(xdcc.vctrln)
  destroy all
  let sv[0] = sv[0] + 1
  let sv[1] = sv[1] + m

  * CPU time at the end of each part
  if sv[0] = 3
    shell sh $ROOT/benches/cpu_time.sh cpu_step_s
  end
  if sv[0] = 13
    shell sh $ROOT/benches/cpu_time.sh cpu_b40_s
  end
end

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
