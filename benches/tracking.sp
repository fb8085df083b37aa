tracking: whole DLL on transistors started near lock, settled phase error
* ----------------------------------------------------------------------------
* tracking.sp            whole loop started near lock, static phase error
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
* Mismatch moves the lock point by up to about 40 mV and the error decays
* by only 0.7 to 0.8 a cycle, so 15 cycles leave up to 27 ps unsettled;
* 30 cycles pass every sample's drift test. Sample 7 still moves about
* 0.5 ps a cycle at the end with vctl still (tracking_bench_cycles.md).
.param cycles   = 30
.param edge     = 100p
.param tpclk    = 40n

* band kept by the search at vmid (vdd tells the corners apart)
.csparam start_band = {vdd > 1.85 ? 1 : 0}

* Start state. The first edge through the line, launched from the operating
* point, reads 0.6 to 1.1 ns long at tt and ss and 0.85 ns short at ff,
* because every stage starts from its settled levels, and its comparison
* kicked vctl by 16 to 29 mV. Reset is therefore released trst reference
* periods in, just after the first phi0 rise, and the logic starts on the
* second rise, so the first comparison is of the second edge. Until then
* vctl is pulled toward vmid, by 14, 20 and 24 mV at tt, ss and ff. vctl0
* sits that pull away from the lock value, and also the net kick of the
* first comparisons, which the corrector's release makes large (about
* 320 ps at tt, and 76, -112 and -109 ps at ss), so vctl is within 1 to 7
* mV of lock by the fourth comparison.
*
* At tt and ss the corrector's controls are shorted in reset, and trst puts
* their release where their settled values are about equal. At ff the
* start band is on the logic's outputs and the corrector's preset is held
* low from time 0 (early_start), because band 1, switched in as reset
* ended, reached the line with the first compared edge in flight and made
* that comparison -1.6 ns (in a run with 0.7 pF corrector capacitors). The
* controls there start 50 mV apart. Lock values (0.783, 0.961 and 0.793 V)
* and controls are from 30-cycle runs of this bench at each corner.
.param trst  = {vdd < 1.75 ? 1.35 : (vdd > 1.85 ? 1.06 : 1.2)}
.param vctl0 = {vdd < 1.75 ? 0.986 : (vdd > 1.85 ? 0.770 : 0.761)}
.csparam early_start = {vdd > 1.85 ? 1 : 0}
.param vp0   = {vdd < 1.75 ? 0.837 : (vdd > 1.85 ? 0.920 : 0.871)}
.param vn0   = {vdd > 1.85 ? 0.870 : vp0}

* ============================================================================
* Control logic in Icarus
* ============================================================================
* Started acquiring in start_band with the detector released, as in the loop
* bench. The band, and early_start after it, reach the wrapper through
* start_band.txt.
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

* Level shifters' second stage set at its operating point. Left alone, or
* guided by .nodeset, the operating point can put a2 or b2 of a shifter at
* about 240 V, where the kit's xhigh_po model gives the load a negative
* resistance (above 125 V), and that shifter then holds its output for the
* whole run while its inputs swing.
.ic v(xtop.xls0.a2)={0.41*vdd} v(xtop.xls1.a2)={0.41*vdd}
+ v(xtop.xls2.a2)={0.41*vdd} v(xtop.xls3.a2)={0.41*vdd}
+ v(xtop.xls4.a2)={0.41*vdd} v(xtop.xls5.a2)={0.41*vdd}
+ v(xtop.xls6.a2)={0.41*vdd} v(xtop.xls7.a2)={0.41*vdd}
+ v(xtop.xls8.a2)={0.41*vdd} v(xtop.xls9.a2)={0.41*vdd}
.ic v(xtop.xls0.b2)={vdd} v(xtop.xls1.b2)={vdd} v(xtop.xls2.b2)={vdd}
+ v(xtop.xls3.b2)={vdd} v(xtop.xls4.b2)={vdd} v(xtop.xls5.b2)={vdd}
+ v(xtop.xls6.b2)={vdd} v(xtop.xls7.b2)={vdd} v(xtop.xls8.b2)={vdd}
+ v(xtop.xls9.b2)={vdd}

* preset control voltages
.ic v(xtop.vctl) = {vctl0}
.ic v(xtop.xdcc.vctrlp) = {vp0} v(xtop.xdcc.vctrln) = {vn0}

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
+ v(lock) v(xtop.vctl) v(xtop.xdcc.vctrlp) v(xtop.xdcc.vctrln)
+ v(xtop.force_up) v(xtop.force_dn) v(xtop.rail_lo) v(xtop.rail_hi)
+ v(xtop.vctl_preset) v(xtop.dcc_preset)
echo $&start_band $&early_start > start_band.txt
run
rusage time
wrdata tracking.dat v(xtop.phi0) v(xtop.phi1) v(xtop.phi2) v(xtop.phi3) v(xtop.phi4)
+ v(xtop.phi5) v(xtop.phi6) v(xtop.phi7) v(xtop.phi8) v(xtop.phi9)
+ v(lock) v(xtop.vctl) v(xtop.xdcc.vctrlp) v(xtop.xdcc.vctrln)
+ v(xtop.force_up) v(xtop.force_dn) v(xtop.rail_lo) v(xtop.rail_hi)
+ v(xtop.vctl_preset) v(xtop.dcc_preset)

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
