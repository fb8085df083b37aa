pfd, cp and loop_cap: charge per cycle against phase offset, pulse guard
* ----------------------------------------------------------------------------
* pump.sp                detector and pump gain, offset and pulse guard
* ----------------------------------------------------------------------------

* Phase offset is the delay of the fb falling edge after the ref falling edge,
* so a positive offset asserts up. Charge is integrated into loop_cap over
* whole cycles, which keeps the result exact whatever the MIM corner.
.options method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13

* ============================================================================
* Stimulus
* ============================================================================
.param tref   = 12.5n
.param tedge  = 2n
.param trf    = 60p
.param vstart = 0.85

* The model fit sets charge_points = 7 and reads the charge at -200, 0 and
* 200 ps at vmid and at -200 and 200 ps at 0.4 and 1.3 V only. The other
* charge runs and the figures made from them are then left out.
.param charge_points = 15
.csparam charge_points = {charge_points}

* The model fit runs the missing-pulse runs with an 80 ps step limit
* (gap_step = 80p), which moved the guard times by up to 4 ps and the net
* vctl changes by up to 0.14 mV at tt, ss and ff.
.param gap_step = 40p
.csparam gap_step = {gap_step}

vsup_pfd vdd_pfd 0 {vdd}
vsup_ovp vdd_ovp 0 {vdd}
vsup_cp  vdd_cp  0 {vdd}
vsup_drv vdd_drv 0 {vdd}

* ref falls at tedge and every tref after; the control block moves fb
vref_src ref_wave 0 pulse({vdd} 0 {tedge} {trf} {trf} {tref/2-trf} {tref})
vfb_src  fb_wave  0 pulse({vdd} 0 {tedge} {trf} {trf} {tref/2-trf} {tref})

* Missing pulses: vgap_ref and vgap_fb add ramps that cancel the wave's
* edges exactly, so ref holds its level through a gap with no new edge.
vgap_ref ref_src ref_wave pwl(0 0 1n 0)
vgap_fb  fb_src  fb_wave  pwl(0 0 1n 0)

* level-shifter-like CMOS drivers for phi0 and phi9
.subckt tap_drv in out vdd
xn1 mid in  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 mult=1 m=1
xn2 out mid 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 mult=1 m=1
.ends
xdrv_ref ref_src ref vdd_drv tap_drv
xdrv_fb  fb_src  fb  vdd_drv tap_drv

* control inputs through buffer-like resistance; pd_rst ramps so that a
* release can be placed on a rising edge of ref
vfu_src  fu_src  0 0
vfd_src  fd_src  0 0
vrst_src rst_src 0 pwl(0 0 1n 0 2n 0)
vovr_src ovr_src 0 0
vpre_src pre_src 0 0
rfu  fu_src  force_up 1k
rfd  fd_src  force_dn 1k
rrst rst_src pd_rst   1k
rovr ovr_src ovr      1k
rpre pre_src preset   1k

* PTAT stand-in for ib_cp: 10 uA at 27 C from a large resistor whose
* temperature coefficients give 7.8 uA at -40 C and 13.3 uA at 125 C
vib ib_src 0 10
rib ib_src ibp 903k tc1=-3.564e-3 tc2=1.075e-5

* vmid from the bias ladder, about 75 kohm Thevenin
vmid_src mid_src 0 {0.47*vdd}
rmid     mid_src vmid 75k

* ============================================================================
* Devices under test
* ============================================================================
xclk vdd_drv 0 ref smp_clk clk_buf
xovp vdd_ovp 0 smp_clk force_up force_dn vbn ibp pulse_up pulse_dn ovr_pulse
xpfd vdd_pfd 0 ref fb pulse_up pulse_dn pd_rst up upb dn dnb vbn ibp pfd
xcp  vdd_cp  0 up upb dn dnb ovr vctl ibp preset vmid vbn cp
vq   vctl vcap 0
xlc  vcap 0 loop_cap

* ============================================================================
* Loads
* ============================================================================
* fb carries the dummy of the clock buffer that ref drives
xdfb vdd_drv 0 fb dummy_clk

* nine samplers on smp_clk, monitor comparator and replica gates on vctl
csmp_clk   smp_clk  0 30f
cload_vctl vctl     0 20f
cw_smp_clk smp_clk  0 20f $ estimated wire
cw_vctl    vctl     0 30f $ estimated wire, pump to capacitor, monitor and replica
cw_up      up       0 5f  $ estimated wire
cw_upb     upb      0 5f  $ estimated wire
cw_dn      dn       0 5f  $ estimated wire
cw_dnb     dnb      0 5f  $ estimated wire
cw_vbn     vbn      0 20f $ estimated wire, pump to pulse cell and detector
cw_pu      pulse_up 0 10f $ estimated wire
cw_pd      pulse_dn 0 10f $ estimated wire

.ic v(vctl)={vstart} v(vcap)={vstart} v(xcp.x)={vstart}

.control
set num_threads=1
set failed = 0

* shortest and longest guard, largest gap excursion
let acc = vector(4)*0
let acc[1] = 1e30

* ============================================================================
* Charge per cycle against offset, at three control voltages
* ============================================================================
* window: cycles 2 and 3, from mid-cycle to mid-cycle
let t1 = 2n + 0.5*12.5n
let t2 = 2n + 2.5*12.5n
let tstop = t2 + 0.1n
set t1 = "$&t1"
set t2 = "$&t2"
set tstop = "$&tstop"
let vhi = @vsup_cp[dc]
set vhi = "$&vhi"

* levels 1 to 3 are vctl = 0.4, 0.85 and 1.3 V, offsets 1 to 5 are
* -1000, -200, 0, 200 and 1000 ps
foreach lvl 1 2 3
  if $lvl = 1
    alterparam vstart = 0.4
  end
  if $lvl = 2
    alterparam vstart = 0.85
  end
  if $lvl = 3
    alterparam vstart = 1.3
  end
  reset
  foreach off 1 2 3 4 5
    let wanted = 1
    if charge_points < 15 and ($off = 1 or $off = 5 or ($off = 3 and $lvl <> 2))
      let wanted = 0
    end
    if $off = 1
      let td = 1e-9
    end
    if $off = 2
      let td = 1.8e-9
    end
    if $off = 3
      let td = 2e-9
    end
    if $off = 4
      let td = 2.2e-9
    end
    if $off = 5
      let td = 3e-9
    end
    if wanted = 1
      alter @vfb_src[pulse] = [ $vhi 0 $&td 60p 60p 6.19n 12.5n ]
      tran 5p $tstop 0 20p
      let qm = 1e30
      let ipm = 1e30
      let icm = 1e30
      let ibm = 1e30
      meas tran qm integ i(vq) from=$t1 to=$t2
      meas tran ipm avg i(vsup_pfd) from=$t1 to=$t2
      meas tran icm avg i(vsup_cp) from=$t1 to=$t2
      meas tran ibm avg i(vib) from=$t1 to=$t2
      if qm > 1e29
        set failed = 1
      end
      if ipm > 1e29
        set failed = 1
      end
      if icm > 1e29
        set failed = 1
      end
      if ibm > 1e29
        set failed = 1
      end
      let qc = qm/2*1e15
      let ppfd = -ipm*@vsup_pfd[dc]*1e3
      let pcp = -icm*@vsup_cp[dc]*1e3
      let ibu = -ibm*1e6
      set q_{$lvl}_{$off} = "$&qc"
      set ppfd_{$lvl}_{$off} = "$&ppfd"
      set pcp_{$lvl}_{$off} = "$&pcp"
      set ibu_{$lvl}_{$off} = "$&ibu"
      echo "q_{$lvl}_{$off}_fc = $&qc"
    end
  end
end

* ============================================================================
* Override step at 80 MHz, force_up and then force_dn
* ============================================================================
* The logic holds pd_rst and ovr through an override, and the pulse cell
* gates one fixed-width pulse a cycle.
alterparam vstart = 0.85
reset
alter @vfb_src[pulse] = [ $vhi 0 2n 60p 60p 6.19n 12.5n ]
alter vovr_src dc = $vhi
alter @vrst_src[pwl] = [ 0 $vhi 1n $vhi 2n $vhi ]
foreach dir up dn
  if $dir = up
    alter vfu_src dc = $vhi
    alter vfd_src dc = 0
  else
    alter vfu_src dc = 0
    alter vfd_src dc = $vhi
  end
  tran 5p $tstop 0 20p
  let va = 1e30
  let vb = 1e30
  let qm = 1e30
  meas tran va find v(vctl) at=$t1
  meas tran vb find v(vctl) at=$t2
  meas tran qm integ i(vq) from=$t1 to=$t2
  if vb > 1e29
    set failed = 1
  end
  if qm > 1e29
    set failed = 1
  end
  let dv = (vb - va)/2*1e3
  let qc = qm/2*1e15
  set dv_{$dir} = "$&dv"
  set qo_{$dir} = "$&qc"
end
alter vfd_src dc = 0
alter vovr_src dc = 0
destroy all
let tstart = 14n

* ============================================================================
* Four missing pulses, held high and held low, 80 and 40 MHz
* ============================================================================
* Held high, ref loses its falls 3 to 6; held low, its rises 3.5 to 6.5. fb
* loses the same edges one period later, as phi9 does at lock. The guard
* time is the width of the first unpaired dn pulse. The vctl change is the
* largest excursion from the value before the gap, through the gap and two
* cycles after it.
foreach freq 80 40
  let per = 1e-6/$freq
  alterparam tref = $&per
  alterparam tedge = $&tstart
  reset
  let high = per/2 - 60p
  alter @vfb_src[pulse] = [ $vhi 0 $&tstart 60p 60p $&high $&per ]
  let trel = tstart + 0.5*per + 0.4n
  let tr2 = trel + 50p
  alter @vrst_src[pwl] = [ 0 $vhi $&trel $vhi $&tr2 0 ]
  foreach level 1 0
    let sgn = 2*$level - 1
    let shift = 0.5*per*(1 - $level)
    let corr = vector(34)*0
    let corf = vector(34)*0
    let k = 0
    while k < 4
      let ta = tstart + (3 + k)*per + shift
      let i = 2 + 8*k
      let corr[i] = ta
      let corr[i + 2] = ta + 60p
      let corr[i + 3] = sgn*vhi
      let corr[i + 4] = ta + 0.5*per
      let corr[i + 5] = sgn*vhi
      let corr[i + 6] = ta + 0.5*per + 60p
      let corf[i] = ta + per
      let corf[i + 2] = ta + per + 60p
      let corf[i + 3] = sgn*vhi
      let corf[i + 4] = ta + 1.5*per
      let corf[i + 5] = sgn*vhi
      let corf[i + 6] = ta + 1.5*per + 60p
      let k = k + 1
    end
    alter @vgap_ref[pwl] = corr
    alter @vgap_fb[pwl] = corf
    let tfirst = tstart + (4 - $level)*per
    let wa = tfirst - 0.5*per
    let wb = tstart + 10*per
    let ws = wb + 0.1n
    tran 10p $&ws 0 $&gap_step

    * first unpaired pulse: dn from the lone fb fall
    let tg1 = tfirst - 0.3n
    let wg = 1e30
    meas tran wg trig v(dn) val=0.9 rise=1 td=$&tg1 targ v(dn) val=0.9 fall=1 td=$&tg1
    if wg > 1e29
      set failed = 1
    end
    let wgn = wg*1e9
    echo "guard_{$freq}_{$level}_ns = $&wgn"
    if wgn < acc[1]
      let acc[1] = wgn
    end
    if wgn > acc[2]
      let acc[2] = wgn
    end

    * vctl excursion and net change
    let v0 = 1e30
    let vlo = 1e30
    let vhx = 1e30
    let vend = 1e30
    meas tran v0 find v(vctl) at=$&wa
    meas tran vlo min v(vctl) from=$&wa to=$&wb
    meas tran vhx max v(vctl) from=$&wa to=$&wb
    meas tran vend find v(vctl) at=$&wb
    if vend > 1e29
      set failed = 1
    end
    let dvx = max(abs(vlo - v0), abs(vhx - v0))
    let dvn = vend - v0
    echo "gap_{$freq}_{$level}_peak_v = $&dvx"
    echo "gap_{$freq}_{$level}_net_v = $&dvn"
    if dvx > acc[3]
      let acc[3] = dvx
    end
    destroy all
  end
end

* ============================================================================
* Figures
* ============================================================================
* gain from +-0.2 ns, wide gain from +-1 ns, offset where the charge is zero
let icp_lo   = ($q_1_4  - $q_1_2 ) / 400e-12 * 1e-15 * 1e6
let icp_mid  = ($q_2_4 - $q_2_2) / 400e-12 * 1e-15 * 1e6
let icp_hi   = ($q_3_4  - $q_3_2 ) / 400e-12 * 1e-15 * 1e6
let off_mid  = -$q_2_3 / icp_mid * 1e3
echo "icp_ua = $&icp_mid"
echo "icp_lo_ua = $&icp_lo"
echo "icp_hi_ua = $&icp_hi"
if charge_points = 15
  let icp_wide = ($q_2_5 - $q_2_1) / 2e-9 * 1e-15 * 1e6
  let off_lo   = -$q_1_3  / icp_lo  * 1e3
  let off_hi   = -$q_3_3  / icp_hi  * 1e3
  let off_max  = max(abs(off_lo), abs(off_mid))
  let off_max  = max(off_max, abs(off_hi))
  echo "icp_wide_ua = $&icp_wide"
end
echo "offset_ps = $&off_mid"
if charge_points = 15
  echo "offset_lo_ps = $&off_lo"
  echo "offset_hi_ps = $&off_hi"
  echo "offset_max_ps = $&off_max"
end
echo "override_up_mv = $dv_up"
echo "override_dn_mv = $dv_dn"
echo "override_up_fc = $qo_up"
echo "override_dn_fc = $qo_dn"
echo "ibp_ua = $ibu_2_3"
echo "cp_power_mw = $pcp_2_3"
echo "pfd_power_mw = $ppfd_2_3"
let gmin = acc[1]
let gmax = acc[2]
let dvmax = acc[3]
echo "guard_min_ns = $&gmin"
echo "guard_max_ns = $&gmax"
echo "gap_peak_max_v = $&dvmax"
echo "measure_failures = $failed"

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
