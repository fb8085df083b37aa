* ----------------------------------------------------------------------------
* dll_top.spice          x9 DLL clock synthesizer, whole loop
* ----------------------------------------------------------------------------
* Includes needed before this file: dcc.spice, vcdl.spice, dll_ctrl_cosim.spice.

.subckt dll_top vdd vss ref_in clk_out rst_n pclk presetn psel penable pwrite
+ paddr0 paddr1 paddr2 paddr3 pwdata0 pwdata1 pwdata2 pwdata3 pwdata4 pwdata5
+ pwdata6 pwdata7 prdata0 prdata1 prdata2 prdata3 prdata4 prdata5 prdata6
+ prdata7 pready lock cal_fail

* ============================================================================
* Bias and corrector
* ============================================================================
xbias vdd vss vdd ib_cp ib_dcc ib_rep ib_mon vbn_ls vmid vref_lo vref_hi bias
xdcc  vdd vss ref_in dcc_out phi0 ib_dcc dcc_preset dcc

* ============================================================================
* Delay line and level shifters
* ============================================================================
xvcdl vdd vss dcc_out vctl ib_rep band0 band1 band2
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 vcdl

xls0 vdd vss p0 n0 phi0 vbn_ls level_shift
xls1 vdd vss p1 n1 phi1 vbn_ls level_shift
xls2 vdd vss p2 n2 phi2 vbn_ls level_shift
xls3 vdd vss p3 n3 phi3 vbn_ls level_shift
xls4 vdd vss p4 n4 phi4 vbn_ls level_shift
xls5 vdd vss p5 n5 phi5 vbn_ls level_shift
xls6 vdd vss p6 n6 phi6 vbn_ls level_shift
xls7 vdd vss p7 n7 phi7 vbn_ls level_shift
xls8 vdd vss p8 n8 phi8 vbn_ls level_shift
xls9 vdd vss p9 n9 phi9 vbn_ls level_shift

* ============================================================================
* Detector, pump, filter and window monitor
* ============================================================================
xpfd vdd vss phi0 phi9 pulse_up pulse_dn pd_rst up upb dn dnb vbn_cp ib_cp pfd
xcp  vdd vss up upb dn dnb ovr vctl ib_cp vctl_preset vmid vbn_cp cp
xcap vctl vss loop_cap
xmon vdd vss vctl vref_lo vref_hi ib_mon rail_lo rail_hi vctl_monitor

* The logic's force levels reach the detector as one fixed-width pulse a
* cycle. The pulse timer and the detector's guard take their currents from
* the pump's own bias.
xovp vdd vss smp_clk force_up force_dn vbn_cp ib_cp pulse_up pulse_dn ovr_pulse

* ============================================================================
* Samplers and dead-line flop
* ============================================================================
xclk  vdd vss phi0 smp_clk clk_buf
xsmp1 vdd vss phi1 smp_clk smp1 sampler
xsmp2 vdd vss phi2 smp_clk smp2 sampler
xsmp3 vdd vss phi3 smp_clk smp3 sampler
xsmp4 vdd vss phi4 smp_clk smp4 sampler
xsmp5 vdd vss phi5 smp_clk smp5 sampler
xsmp6 vdd vss phi6 smp_clk smp6 sampler
xsmp7 vdd vss phi7 smp_clk smp7 sampler
xsmp8 vdd vss phi8 smp_clk smp8 sampler
xsmp9 vdd vss phi9 smp_clk smp9 sampler

* tail toggles on every phi9 fall and stands still on a dead line. Its clock
* buffer is the one that every other tap carries as dummy_clk.
xclk9    vdd vss phi9 tail_clk clk_buf
xtail    vdd vss tail_d tail_clk tail sampler
xtailinv tail vss vss vdd vdd tail_d sky130_fd_sc_hd__inv_1  $ smallest kit inverter, feedback only

* ============================================================================
* Control logic
* ============================================================================
* The logic samples the reference through its own buffer, so the bridge adds
* no load to the corrector's input.
xrefbuf ref_in vss vss vdd vdd ref_buf sky130_fd_sc_hd__buf_1  $ smallest kit buffer

xctrl vdd vss smp_clk rst_n smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 tail
+ rail_lo rail_hi ref_buf pclk presetn psel penable pwrite
+ paddr0 paddr1 paddr2 paddr3 pwdata0 pwdata1 pwdata2 pwdata3 pwdata4 pwdata5
+ pwdata6 pwdata7 force_up force_dn ovr pd_rst vctl_preset dcc_preset band0
+ band1 band2 lock cal_fail pready prdata0 prdata1 prdata2 prdata3 prdata4
+ prdata5 prdata6 prdata7 dll_ctrl_cosim

* ============================================================================
* Combiner and output buffer
* ============================================================================
xcomb vdd vss phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi8 phi9 comb_out combiner
xout  vdd vss comb_out clk_out out_buf

* ============================================================================
* Equal tap loads
* ============================================================================
* Every tap carries one detector-class input, one sampler input, two combiner
* inputs, one clock-buffer input and one corrector sense input with its
* route, real or dummy. The detector's input inverter has the clock buffer's
* input sizes, so dummy_clk stands for both. phi0 and phi9 carry real clock
* buffers (samplers and dead-line flop), and phi0 the corrector's sense.
xdsmp0  vdd vss phi0 dummy_smp
xdcmb0a vdd vss phi0 dummy_comb
xdcmb0b vdd vss phi0 dummy_comb
xddet1  vdd vss phi1 dummy_clk
xddet2  vdd vss phi2 dummy_clk
xddet3  vdd vss phi3 dummy_clk
xddet4  vdd vss phi4 dummy_clk
xddet5  vdd vss phi5 dummy_clk
xddet6  vdd vss phi6 dummy_clk
xddet7  vdd vss phi7 dummy_clk
xddet8  vdd vss phi8 dummy_clk
xdclk1  vdd vss phi1 dummy_clk
xdclk2  vdd vss phi2 dummy_clk
xdclk3  vdd vss phi3 dummy_clk
xdclk4  vdd vss phi4 dummy_clk
xdclk5  vdd vss phi5 dummy_clk
xdclk6  vdd vss phi6 dummy_clk
xdclk7  vdd vss phi7 dummy_clk
xdclk8  vdd vss phi8 dummy_clk
xddcc1  vdd vss phi1 dummy_dcc
xddcc2  vdd vss phi2 dummy_dcc
xddcc3  vdd vss phi3 dummy_dcc
xddcc4  vdd vss phi4 dummy_dcc
xddcc5  vdd vss phi5 dummy_dcc
xddcc6  vdd vss phi6 dummy_dcc
xddcc7  vdd vss phi7 dummy_dcc
xddcc8  vdd vss phi8 dummy_dcc
xddcc9  vdd vss phi9 dummy_dcc

* ============================================================================
* Wire loads
* ============================================================================
cw_dcc_out  dcc_out  vss 10f  $ estimated wire
cw_phi0     phi0     vss 15f  $ estimated wire
cw_phi1     phi1     vss 15f  $ estimated wire
cw_phi2     phi2     vss 15f  $ estimated wire
cw_phi3     phi3     vss 15f  $ estimated wire
cw_phi4     phi4     vss 15f  $ estimated wire
cw_phi5     phi5     vss 15f  $ estimated wire
cw_phi6     phi6     vss 15f  $ estimated wire
cw_phi7     phi7     vss 15f  $ estimated wire
cw_phi8     phi8     vss 15f  $ estimated wire
cw_phi9     phi9     vss 15f  $ estimated wire
cw_sense1   phi1     vss 10f  $ as the corrector's sense route
cw_sense2   phi2     vss 10f  $ as the corrector's sense route
cw_sense3   phi3     vss 10f  $ as the corrector's sense route
cw_sense4   phi4     vss 10f  $ as the corrector's sense route
cw_sense5   phi5     vss 10f  $ as the corrector's sense route
cw_sense6   phi6     vss 10f  $ as the corrector's sense route
cw_sense7   phi7     vss 10f  $ as the corrector's sense route
cw_sense8   phi8     vss 10f  $ as the corrector's sense route
cw_sense9   phi9     vss 10f  $ as the corrector's sense route
cw_smp_clk  smp_clk  vss 20f  $ estimated wire
cw_tail_clk tail_clk vss 5f   $ estimated wire
cw_tail_d   tail_d   vss 2f   $ estimated wire
cw_tail     tail     vss 5f   $ estimated wire
cw_ref_buf  ref_buf  vss 5f   $ estimated wire
cw_up       up       vss 3f   $ estimated wire
cw_upb      upb      vss 3f   $ estimated wire
cw_dn       dn       vss 3f   $ estimated wire
cw_dnb      dnb      vss 3f   $ estimated wire
cw_vctl     vctl     vss 10f  $ estimated wire
cw_vbn_cp   vbn_cp   vss 20f  $ estimated wire
cw_pulse_up pulse_up vss 10f  $ estimated wire
cw_pulse_dn pulse_dn vss 10f  $ estimated wire
cw_comb_out comb_out vss 5f   $ estimated wire
cw_vmid     vmid     vss 5f   $ estimated wire

.ends dll_top
