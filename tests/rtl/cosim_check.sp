cosim_check: dll_ctrl_cosim bridge in ngspice through d_cosim and ivlng
* ----------------------------------------------------------------------------
* cosim_check.sp         bridge load, 32-bit input vector, start state
* ----------------------------------------------------------------------------
* Paths are relative to the project root. run.sh replaces /opt/pdk with
* $PDK_ROOT and the .vvp file with a build of its own before it runs the deck.

.param vdd  = 1.8
.param edge = 100p

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/dll_ctrl_cosim.spice

.model dll_ctrl_core d_cosim simulation="ivlng" delay=300p
+ sim_args=["build/rtl/dll_ctrl.vvp" "+start_acquire" "+band=5"]

* ============================================================================
* Supply and clocks
* ============================================================================
vsupply vdd 0 {vdd}

* clk and ref_in 80 MHz, pclk 50 MHz
vclk  clk_src  0 pulse(0 {vdd} 5n {edge} {edge} {6.25n - edge} 12.5n)
rclk  clk_src  clk 50
rref  clk_src  ref_in 50
vpclk pclk_src 0 pulse(0 {vdd} 0 {edge} {edge} {10n - edge} 20n)
rpclk pclk_src pclk 50

vrst  rst_src 0 pwl(0 0 30n 0 {30n + edge} {vdd})
rrst  rst_src rst_n 1k
vprst prst_src 0 pwl(0 0 15n 0 {15n + edge} {vdd})
rprst prst_src presetn 1k

* ============================================================================
* Loop inputs
* ============================================================================
* word of a one-period lock, tail toggling once a cycle, vctl inside the window
vhigh high 0 {vdd}
vlow  low  0 0
vtail tail 0 pulse(0 {vdd} 2n {edge} {edge} {12.5n - edge} 25n)

* ============================================================================
* APB: write 0x9d to control (restart, manual band 7, enable), read it back
* ============================================================================
vsel  psel    0 pwl(0 0 210n 0 {210n + edge} {vdd} 250n {vdd} {250n + edge} 0
+ 270n 0 {270n + edge} {vdd} 310n {vdd} {310n + edge} 0)
vena  penable 0 pwl(0 0 230n 0 {230n + edge} {vdd} 250n {vdd} {250n + edge} 0
+ 290n 0 {290n + edge} {vdd} 310n {vdd} {310n + edge} 0)
vwr   pwrite  0 pwl(0 0 210n 0 {210n + edge} {vdd} 250n {vdd} {250n + edge} 0)
vwd   wdata   0 pwl(0 0 210n 0 {210n + edge} {vdd} 250n {vdd} {250n + edge} 0)

xdut vdd 0 clk rst_n high high high high low low low low low tail low low
+ ref_in pclk presetn psel penable pwrite low low low low
+ wdata low wdata wdata wdata low low wdata
+ force_up force_dn ovr pd_rst vctl_preset dcc_preset band0 band1 band2
+ lock cal_fail pready prdata0 prdata1 prdata2 prdata3 prdata4 prdata5 prdata6
+ prdata7 dll_ctrl_cosim

.options method=trap
.tran 50p 400n

.control
set num_threads=1
run
meas tran dcc_preset_reset   find v(dcc_preset)  at=20n
meas tran vctl_preset_reset  find v(vctl_preset) at=20n
meas tran band0_start        find v(band0)       at=100n
meas tran band1_start        find v(band1)       at=100n
meas tran band2_start        find v(band2)       at=100n
meas tran vctl_preset_start  find v(vctl_preset) at=100n
meas tran pd_rst_start       find v(pd_rst)      at=100n
meas tran dcc_preset_start   find v(dcc_preset)  at=100n
meas tran pready_start       find v(pready)      at=100n
meas tran prdata0_read       find v(prdata0)     at=305n
meas tran prdata1_read       find v(prdata1)     at=305n
meas tran prdata2_read       find v(prdata2)     at=305n
meas tran prdata3_read       find v(prdata3)     at=305n
meas tran prdata4_read       find v(prdata4)     at=305n
meas tran prdata7_read       find v(prdata7)     at=305n
meas tran vctl_preset_restart find v(vctl_preset) at=390n
meas tran band_restart_0     find v(band0)       at=390n
.endc

.end
