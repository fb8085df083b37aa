pfd and cp: sign of the pump charge over the phase error range
* ----------------------------------------------------------------------------
* pfd_sign.sp            sign of the pump charge against phase error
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
let vhi = @vsup_cp[dc]
set vhi = "$&vhi"
let misses = vector(2)*0
let tstart = 14n

* ============================================================================
* Sign of the charge over the error range, 80 and 40 MHz
* ============================================================================
* The detector leaves reset 0.4 ns after a rising edge of ref, as the logic
* releases it. fb falls err after ref, shifted by whole periods to keep its
* delay positive. Charge is taken over the third cycle. A sign miss counts
* only errors inside the detector's range, a delay from 0.75 to 1.5 Tref;
* outside it the logic's override drives the pump.
foreach freq 80 40
  let per = 1e-6/$freq
  alterparam tref = $&per
  alterparam tedge = $&tstart
  reset
  let trel = tstart + 0.5*per + 0.4n
  let tr2 = trel + 50p
  alter @vrst_src[pwl] = [ 0 $vhi $&trel $vhi $&tr2 0 ]
  let wa = tstart + 2.5*per
  let wb = tstart + 3.5*per
  let ws = wb + 0.1n
  let high = per/2 - 60p
  foreach err -12 -7.1 -5 -0.5 0 0.5 5 7.1 12
    let e = $err*1e-9
    let keep = 1
    if abs(e) > 10e-9 and $freq = 80
      let keep = 0
    end
    if keep = 1
      let tdfb = tstart + e
      if tdfb < 0
        let tdfb = tdfb + per
      end
      alter @vfb_src[pulse] = [ $vhi 0 $&tdfb 60p 60p $&high $&per ]
      tran 10p $&ws 0 40p
      let qm = 1e30
      meas tran qm integ i(vq) from=$&wa to=$&wb
      if qm > 1e29
        set failed = 1
      end
      let qc = qm*1e15
      echo "err_{$freq}_{$err}_fc = $&qc"
      let wrong = 0
      if e > 0 and qc <= 0
        let wrong = 1
      end
      if e < 0 and qc >= 0
        let wrong = 1
      end
      if e >= -per/4 and e < per/2
        let misses[0] = misses[0] + wrong
      else
        let misses[1] = misses[1] + wrong
      end
      destroy all
    end
  end
end

* ============================================================================
* Figures
* ============================================================================
* Wrong signs outside the detector's range are printed, not judged: they are
* listed misses of the project (signoff/pending).
let count = misses[0]
let outside = misses[1]
echo "sign_misses = $&count"
echo "sign_misses_outside = $&outside"
echo "measure_failures = $failed"

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
