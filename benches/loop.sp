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

* band kept by the search at vmid, and vctl for a delay of 1.1 Tref, both read
* off the tuning bench at each corner (vdd tells the corners apart)
.param band     = {vdd > 1.85 ? 1 : 0}
.param vctl0    = {vdd < 1.75 ? 0.84 : (vdd > 1.85 ? 0.68 : 0.675)}
.param vp0      = 0.9
.param vn0      = 0.9

* ============================================================================
* Supply, reference and ties
* ============================================================================
vsupply vdd 0 {vdd}

* reference from a 50 ohm source with real edges
vref ref_src 0 pulse(0 {vdd} {tref/4} {edge} {edge} {tref/2 - edge} {tref})
rref ref_src ref_in 50

vrst rst_src 0 pwl(0 0 {tref/2} 0 {tref/2 + edge} {vdd})
rrst rst_src rst_n 1k

* band code and presets tied for the run
vband0 band0 0 {vdd * (band - 2*floor(band/2))}
vband1 band1 0 {vdd * (floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd * floor(band/4)}
vpreset preset 0 0

xtop vdd 0 ref_in clk_out rst_n band0 band1 band2 preset lock dll_top
cload clk_out 0 0.5p

* preset control voltages: vctl off its lock point, corrector near settled
.ic v(xtop.vctl) = {vctl0}
.ic v(xtop.xdcc.vctrlp) = {vp0} v(xtop.xdcc.vctrln) = {vn0}

.options method=trap reltol=1e-3 klu
.tran 27p {cycles*tref}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata loop.dat v(xtop.phi0) v(xtop.phi9) v(lock) v(xtop.vctl) v(clk_out) i(vsupply)
+ v(xtop.force_up) v(xtop.force_dn) v(xtop.pd_rst) v(xtop.rail_lo) v(xtop.rail_hi)
quit
.endc
.end
