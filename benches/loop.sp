loop: whole DLL on transistors locking from a preset phase error
* ----------------------------------------------------------------------------
* loop.sp                whole loop on transistors, lock from an error
* ----------------------------------------------------------------------------
.include $ROOT/spice/dcc.spice
.include $ROOT/spice/vcdl.spice
.include $ROOT/spice/dll_ctrl_cosim.spice
.include $ROOT/spice/dll_top.spice

* ============================================================================
* Run settings
* ============================================================================
.param fref_mhz = 80
.param tref     = {1u / fref_mhz}
.param cycles   = 30
.param edge     = 100p
.param tpclk    = 40n

* Band and vctl about 0.1 V below the lock point in it, so the run is a
* phase step (vdd tells the corners apart). At 80 MHz the band is the one
* that the search keeps at vmid. At 40 MHz the search keeps band 6 at tt and
* band 7 at ff, so band 4 is used at every corner: it is the search's band
* at ss, and of bands 3 and 4 the one locking nearest vmid at tt and ff.
* Its lock points were estimated from the fit and the running line's
* shorter delay in the edges bench. Runs of this deck lock at 0.667 V (tt),
* 0.803 V (ss) and 0.565 V (ff).
.csparam start_band = {fref_mhz > 60 ? (vdd > 1.85 ? 1 : 0) : 4}

* At 40 MHz the logic's outputs hold the band, and the corrector's preset
* low, from time 0 (early_start). Switched from band 0 when the logic
* starts, the band reached the line with the first compared edge in flight
* and moved phi0 by about 2.8 ns, which threw vctl 0.13 to 0.15 V down in
* one cycle.
.csparam early_start = {fref_mhz > 60 ? 0 : 1}
.param vctl0    = {fref_mhz > 60 ? (vdd < 1.75 ? 0.84 : (vdd > 1.85 ? 0.68 : 0.675)) : (vdd < 1.75 ? 0.70 : (vdd > 1.85 ? 0.49 : 0.575))}

* Start as the tracking bench does: reset is released just after the first
* phi0 rise, where the corrector's settled controls are about equal, so the
* first comparison is of the second edge and the corrector does not move
* phi0 while the loop settles. Controls are from 30-cycle tracking runs.
* At 40 MHz in band 4, phi0 first rises at 0.93 Tref at tt, 0.97 at ss and
* 0.89 at ff, and trst keeps the 80 MHz gap after that rise. The controls
* start where the edges bench settles at 40 MHz, about 66 mV apart, because
* the preset does not short them there.
.param trst     = {fref_mhz > 60 ? (vdd < 1.75 ? 1.35 : (vdd > 1.85 ? 1.06 : 1.2)) : (vdd < 1.75 ? 1.04 : (vdd > 1.85 ? 0.925 : 0.97))}
.param vp0      = {fref_mhz > 60 ? (vdd < 1.75 ? 0.839 : (vdd > 1.85 ? 0.894 : 0.872)) : (vdd < 1.75 ? 0.8712 : (vdd > 1.85 ? 0.9286 : 0.9042))}
.param vn0      = {fref_mhz > 60 ? vp0 : (vdd < 1.75 ? 0.8009 : (vdd > 1.85 ? 0.8601 : 0.8384))}

* ============================================================================
* Control logic in Icarus
* ============================================================================
* The core starts acquiring in start_band, because the 64-cycle wait and the
* band search would take half an hour on transistors. sim_args takes no
* parameter and an .if block in the deck breaks the kit's model parameters
* in ngspice 45, so the band reaches the wrapper through start_band.txt,
* which the control block writes before the run, with early_start after it.
.model dll_ctrl_core d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/dll_ctrl.vvp" "+start_acquire" "+band_from_file"]

* ============================================================================
* Supply, reference, reset and register port
* ============================================================================
vsupply vdd 0 {vdd}

* Reference from a 50 ohm source with real edges. It starts high and falls
* at once, and trst is placed against its first phi0 rise.
vref ref_src 0 pulse({vdd} 0 0 {edge} {edge} {tref/2 - edge} {tref})
rref ref_src ref_in 50

vrst rst_src 0 pwl(0 0 {trst*tref} 0 {trst*tref + edge} {vdd})
rrst rst_src rst_n 1k
vpresetn presetn_src 0 pwl(0 0 0.5n 0 {0.5n + edge} {vdd})
rpresetn presetn_src presetn 1k

* register port idle, pclk at 25 MHz
vpclk pclk_src 0 pulse(0 {vdd} 3n 200p 200p {tpclk/2 - 200p} {tpclk})
rpclk pclk_src pclk 1k
rpsel    psel    0 1k
rpenable penable 0 1k
rpwrite  pwrite  0 1k
rpaddr0  paddr0  0 1k
rpaddr1  paddr1  0 1k
rpaddr2  paddr2  0 1k
rpaddr3  paddr3  0 1k
rpwdata0 pwdata0 0 1k
rpwdata1 pwdata1 0 1k
rpwdata2 pwdata2 0 1k
rpwdata3 pwdata3 0 1k
rpwdata4 pwdata4 0 1k
rpwdata5 pwdata5 0 1k
rpwdata6 pwdata6 0 1k
rpwdata7 pwdata7 0 1k

* ============================================================================
* Synthesizer and loads
* ============================================================================
xtop vdd 0 ref_in clk_out rst_n pclk presetn psel penable pwrite
+ paddr0 paddr1 paddr2 paddr3 pwdata0 pwdata1 pwdata2 pwdata3 pwdata4 pwdata5
+ pwdata6 pwdata7 prdata0 prdata1 prdata2 prdata3 prdata4 prdata5 prdata6
+ prdata7 pready lock cal_fail dll_top

cload       clk_out  0 0.5p
cl_prdata0  prdata0  0 5f
cl_prdata1  prdata1  0 5f
cl_prdata2  prdata2  0 5f
cl_prdata3  prdata3  0 5f
cl_prdata4  prdata4  0 5f
cl_prdata5  prdata5  0 5f
cl_prdata6  prdata6  0 5f
cl_prdata7  prdata7  0 5f
cl_pready   pready   0 5f
cl_lock     lock     0 5f
cl_cal_fail cal_fail 0 5f

* Level shifters' second stage set at its operating point, as in the
* tracking bench, where a false operating point can hold one shifter still.
.ic v(xtop.xls0.a2)={0.41*vdd} v(xtop.xls1.a2)={0.41*vdd}
+ v(xtop.xls2.a2)={0.41*vdd} v(xtop.xls3.a2)={0.41*vdd}
+ v(xtop.xls4.a2)={0.41*vdd} v(xtop.xls5.a2)={0.41*vdd}
+ v(xtop.xls6.a2)={0.41*vdd} v(xtop.xls7.a2)={0.41*vdd}
+ v(xtop.xls8.a2)={0.41*vdd} v(xtop.xls9.a2)={0.41*vdd}
.ic v(xtop.xls0.b2)={vdd} v(xtop.xls1.b2)={vdd} v(xtop.xls2.b2)={vdd}
+ v(xtop.xls3.b2)={vdd} v(xtop.xls4.b2)={vdd} v(xtop.xls5.b2)={vdd}
+ v(xtop.xls6.b2)={vdd} v(xtop.xls7.b2)={vdd} v(xtop.xls8.b2)={vdd}
+ v(xtop.xls9.b2)={vdd}

* preset control voltages: vctl off its lock point, corrector settled
.ic v(xtop.vctl) = {vctl0}
.ic v(xtop.xdcc.vctrlp) = {vp0} v(xtop.xdcc.vctrln) = {vn0}

* chgtol and vntol remove the rejected time points and cut the Newton
* iterations by 13%, for under 2 ps of phase error.
.options method=trap reltol=1e-3 chgtol=1e-13 vntol=1e-4 klu
.tran 27p {cycles*tref}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames

* keep only what is written
save v(xtop.phi0) v(xtop.phi1) v(xtop.phi2) v(xtop.phi3) v(xtop.phi4)
+ v(xtop.phi5) v(xtop.phi6) v(xtop.phi7) v(xtop.phi8) v(xtop.phi9)
+ v(lock) v(cal_fail) v(xtop.vctl) v(clk_out) i(vsupply)
+ v(xtop.force_up) v(xtop.force_dn) v(xtop.ovr) v(xtop.pd_rst) v(xtop.tail)
+ v(xtop.rail_lo) v(xtop.rail_hi) v(xtop.vctl_preset)
+ v(xtop.pulse_up) v(xtop.pulse_dn)
echo $&start_band $&early_start > start_band.txt
run
rusage time
wrdata loop.dat v(xtop.phi0) v(xtop.phi1) v(xtop.phi2) v(xtop.phi3) v(xtop.phi4)
+ v(xtop.phi5) v(xtop.phi6) v(xtop.phi7) v(xtop.phi8) v(xtop.phi9)
+ v(lock) v(cal_fail) v(xtop.vctl) v(clk_out) i(vsupply)
+ v(xtop.force_up) v(xtop.force_dn) v(xtop.ovr) v(xtop.pd_rst) v(xtop.tail)
+ v(xtop.rail_lo) v(xtop.rail_hi) v(xtop.vctl_preset)
+ v(xtop.pulse_up) v(xtop.pulse_dn)

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
