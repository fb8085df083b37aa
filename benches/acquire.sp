acquire: whole DLL on transistors from reset through band search to lock
* ----------------------------------------------------------------------------
* acquire.sp             whole loop on transistors, acquisition from reset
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
.param cycles   = 240
.param edge     = 100p
.param tpclk    = 40n
.param trst     = 2

* ============================================================================
* Control logic in Icarus
* ============================================================================
* No start state: the logic leaves reset in its 64-cycle wait and runs the
* band search, the preset release and the lock count itself.
.model dll_ctrl_core d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/dll_ctrl.vvp"]

* ============================================================================
* Supply, reference, reset and register port
* ============================================================================
vsupply vdd 0 {vdd}

* Reference from a 50 ohm source with real edges. It starts high and falls
* at once. Reset is released trst reference periods in.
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

* Level shifters' second stage set at its operating point, as in the loop
* bench, where a false operating point can hold one shifter still.
.ic v(xtop.xls0.a2)={0.41*vdd} v(xtop.xls1.a2)={0.41*vdd}
+ v(xtop.xls2.a2)={0.41*vdd} v(xtop.xls3.a2)={0.41*vdd}
+ v(xtop.xls4.a2)={0.41*vdd} v(xtop.xls5.a2)={0.41*vdd}
+ v(xtop.xls6.a2)={0.41*vdd} v(xtop.xls7.a2)={0.41*vdd}
+ v(xtop.xls8.a2)={0.41*vdd} v(xtop.xls9.a2)={0.41*vdd}
.ic v(xtop.xls0.b2)={vdd} v(xtop.xls1.b2)={vdd} v(xtop.xls2.b2)={vdd}
+ v(xtop.xls3.b2)={vdd} v(xtop.xls4.b2)={vdd} v(xtop.xls5.b2)={vdd}
+ v(xtop.xls6.b2)={vdd} v(xtop.xls7.b2)={vdd} v(xtop.xls8.b2)={vdd}
+ v(xtop.xls9.b2)={vdd}

* loop and corrector controls discharged, as at power-up
.ic v(xtop.vctl) = 0
.ic v(xtop.xdcc.vctrlp) = 0 v(xtop.xdcc.vctrln) = 0

* settings of the loop bench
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
+ v(xtop.band0) v(xtop.band1) v(xtop.band2) v(xtop.dcc_preset)
+ v(xtop.xdcc.vctrlp) v(xtop.xdcc.vctrln)
run
rusage time
wrdata acquire.dat v(xtop.phi0) v(xtop.phi1) v(xtop.phi2) v(xtop.phi3) v(xtop.phi4)
+ v(xtop.phi5) v(xtop.phi6) v(xtop.phi7) v(xtop.phi8) v(xtop.phi9)
+ v(lock) v(cal_fail) v(xtop.vctl) v(clk_out) i(vsupply)
+ v(xtop.force_up) v(xtop.force_dn) v(xtop.ovr) v(xtop.pd_rst) v(xtop.tail)
+ v(xtop.rail_lo) v(xtop.rail_hi) v(xtop.vctl_preset)
+ v(xtop.pulse_up) v(xtop.pulse_dn)
+ v(xtop.band0) v(xtop.band1) v(xtop.band2) v(xtop.dcc_preset)
+ v(xtop.xdcc.vctrlp) v(xtop.xdcc.vctrln)

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
