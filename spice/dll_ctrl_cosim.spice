* ----------------------------------------------------------------------------
* dll_ctrl_cosim.spice   control logic in Icarus through d_cosim
* ----------------------------------------------------------------------------
* Every deck that includes this file defines the core's model at top level,
* because a subcircuit's .model line cannot take a string parameter:
*
*   .model dll_ctrl_core d_cosim simulation="ivlng" delay=300p
*   + sim_args=["$ROOT/build/rtl/dll_ctrl.vvp"]
*
* A transistor run that starts in acquisition adds "+start_acquire" and
* "+band=N" to sim_args after the .vvp file. The core then leaves reset on
* the first rising clk edge acquiring in band N, with vctl_preset and pd_rst
* released. A deck whose band follows the corner gives "+band_from_file" in
* place of "+band=N" and writes the code into start_band.txt in its run
* folder before the analysis (echo $&start_band > start_band.txt). A second
* code of 1 in the file puts that band on the outputs from time 0 and holds
* dcc_preset low through reset. This start state is bench-side only.
*
* sky130_fd_sc_hd__buf_2 is the kit's transistor netlist, which signoff
* supplies and a plain ngspice deck must include. $ROOT must be replaced with
* the project root before ngspice reads this file (signoff does so).

.subckt dll_ctrl_cosim vdd vss clk rst_n smp1 smp2 smp3 smp4 smp5 smp6 smp7
+ smp8 smp9 tail rail_lo rail_hi ref_in pclk presetn psel penable pwrite
+ paddr0 paddr1 paddr2 paddr3 pwdata0 pwdata1 pwdata2 pwdata3 pwdata4 pwdata5
+ pwdata6 pwdata7 force_up force_dn ovr pd_rst vctl_preset dcc_preset band0
+ band1 band2 lock cal_fail pready prdata0 prdata1 prdata2 prdata3 prdata4
+ prdata5 prdata6 prdata7

* ============================================================================
* Bridges
* ============================================================================
.model logic_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p)

.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=50p t_fall=50p)

* ============================================================================
* Inputs
* ============================================================================
ain [clk rst_n smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 tail rail_lo
+ rail_hi ref_in pclk presetn psel penable pwrite paddr0 paddr1 paddr2 paddr3
+ pwdata0 pwdata1 pwdata2 pwdata3 pwdata4 pwdata5 pwdata6 pwdata7]
+ [d_clk d_rst_n d_smp1 d_smp2 d_smp3 d_smp4 d_smp5 d_smp6 d_smp7 d_smp8
+ d_smp9 d_tail d_rail_lo d_rail_hi d_ref_in d_pclk d_presetn d_psel d_penable
+ d_pwrite d_paddr0 d_paddr1 d_paddr2 d_paddr3 d_pwdata0 d_pwdata1 d_pwdata2
+ d_pwdata3 d_pwdata4 d_pwdata5 d_pwdata6 d_pwdata7] logic_in

* ============================================================================
* Logic
* ============================================================================
* first node of each list is the MSB of the module's vector
acore [d_pwdata7 d_pwdata6 d_pwdata5 d_pwdata4 d_pwdata3 d_pwdata2 d_pwdata1
+ d_pwdata0 d_paddr3 d_paddr2 d_paddr1 d_paddr0 d_pwrite d_penable d_psel
+ d_presetn d_pclk d_ref_in d_rail_hi d_rail_lo d_tail d_smp9 d_smp8 d_smp7
+ d_smp6 d_smp5 d_smp4 d_smp3 d_smp2 d_smp1 d_rst_n d_clk]
+ [d_prdata7 d_prdata6 d_prdata5 d_prdata4 d_prdata3 d_prdata2 d_prdata1
+ d_prdata0 d_pready d_cal_fail d_lock d_band2 d_band1 d_band0 d_dcc_preset
+ d_vctl_preset d_pd_rst d_ovr d_force_dn d_force_up] dll_ctrl_core

* ============================================================================
* Outputs through kit buffers
* ============================================================================
aout [d_force_up d_force_dn d_ovr d_pd_rst d_vctl_preset d_dcc_preset d_band0
+ d_band1 d_band2 d_lock d_cal_fail d_pready d_prdata0 d_prdata1 d_prdata2
+ d_prdata3 d_prdata4 d_prdata5 d_prdata6 d_prdata7]
+ [force_up_b force_dn_b ovr_b pd_rst_b vctl_preset_b dcc_preset_b band0_b
+ band1_b band2_b lock_b cal_fail_b pready_b prdata0_b prdata1_b prdata2_b
+ prdata3_b prdata4_b prdata5_b prdata6_b prdata7_b] logic_out

xforce_up    force_up_b    vss vss vdd vdd force_up    sky130_fd_sc_hd__buf_2
xforce_dn    force_dn_b    vss vss vdd vdd force_dn    sky130_fd_sc_hd__buf_2
xovr         ovr_b         vss vss vdd vdd ovr         sky130_fd_sc_hd__buf_2
xpd_rst      pd_rst_b      vss vss vdd vdd pd_rst      sky130_fd_sc_hd__buf_2
xvctl_preset vctl_preset_b vss vss vdd vdd vctl_preset sky130_fd_sc_hd__buf_2
xdcc_preset  dcc_preset_b  vss vss vdd vdd dcc_preset  sky130_fd_sc_hd__buf_2
xband0       band0_b       vss vss vdd vdd band0       sky130_fd_sc_hd__buf_2
xband1       band1_b       vss vss vdd vdd band1       sky130_fd_sc_hd__buf_2
xband2       band2_b       vss vss vdd vdd band2       sky130_fd_sc_hd__buf_2
xlock        lock_b        vss vss vdd vdd lock        sky130_fd_sc_hd__buf_2
xcal_fail    cal_fail_b    vss vss vdd vdd cal_fail    sky130_fd_sc_hd__buf_2
xpready      pready_b      vss vss vdd vdd pready      sky130_fd_sc_hd__buf_2
xprdata0     prdata0_b     vss vss vdd vdd prdata0     sky130_fd_sc_hd__buf_2
xprdata1     prdata1_b     vss vss vdd vdd prdata1     sky130_fd_sc_hd__buf_2
xprdata2     prdata2_b     vss vss vdd vdd prdata2     sky130_fd_sc_hd__buf_2
xprdata3     prdata3_b     vss vss vdd vdd prdata3     sky130_fd_sc_hd__buf_2
xprdata4     prdata4_b     vss vss vdd vdd prdata4     sky130_fd_sc_hd__buf_2
xprdata5     prdata5_b     vss vss vdd vdd prdata5     sky130_fd_sc_hd__buf_2
xprdata6     prdata6_b     vss vss vdd vdd prdata6     sky130_fd_sc_hd__buf_2
xprdata7     prdata7_b     vss vss vdd vdd prdata7     sky130_fd_sc_hd__buf_2

* ============================================================================
* Wire loads
* ============================================================================
cw_clk         clk         vss 5f   $ estimated wire
cw_rst_n       rst_n       vss 5f   $ estimated wire
cw_smp1        smp1        vss 5f   $ estimated wire
cw_smp2        smp2        vss 5f   $ estimated wire
cw_smp3        smp3        vss 5f   $ estimated wire
cw_smp4        smp4        vss 5f   $ estimated wire
cw_smp5        smp5        vss 5f   $ estimated wire
cw_smp6        smp6        vss 5f   $ estimated wire
cw_smp7        smp7        vss 5f   $ estimated wire
cw_smp8        smp8        vss 5f   $ estimated wire
cw_smp9        smp9        vss 5f   $ estimated wire
cw_tail        tail        vss 5f   $ estimated wire
cw_rail_lo     rail_lo     vss 5f   $ estimated wire
cw_rail_hi     rail_hi     vss 5f   $ estimated wire
cw_ref_in      ref_in      vss 5f   $ estimated wire
cw_pclk        pclk        vss 5f   $ estimated wire
cw_presetn     presetn     vss 5f   $ estimated wire
cw_psel        psel        vss 5f   $ estimated wire
cw_penable     penable     vss 5f   $ estimated wire
cw_pwrite      pwrite      vss 5f   $ estimated wire
cw_paddr0      paddr0      vss 5f   $ estimated wire
cw_paddr1      paddr1      vss 5f   $ estimated wire
cw_paddr2      paddr2      vss 5f   $ estimated wire
cw_paddr3      paddr3      vss 5f   $ estimated wire
cw_pwdata0     pwdata0     vss 5f   $ estimated wire
cw_pwdata1     pwdata1     vss 5f   $ estimated wire
cw_pwdata2     pwdata2     vss 5f   $ estimated wire
cw_pwdata3     pwdata3     vss 5f   $ estimated wire
cw_pwdata4     pwdata4     vss 5f   $ estimated wire
cw_pwdata5     pwdata5     vss 5f   $ estimated wire
cw_pwdata6     pwdata6     vss 5f   $ estimated wire
cw_pwdata7     pwdata7     vss 5f   $ estimated wire
cw_force_up    force_up    vss 10f  $ estimated wire
cw_force_dn    force_dn    vss 10f  $ estimated wire
cw_ovr         ovr         vss 10f  $ estimated wire
cw_pd_rst      pd_rst      vss 10f  $ estimated wire
cw_vctl_preset vctl_preset vss 10f  $ estimated wire
cw_dcc_preset  dcc_preset  vss 10f  $ estimated wire
cw_band0       band0       vss 10f  $ estimated wire
cw_band1       band1       vss 10f  $ estimated wire
cw_band2       band2       vss 10f  $ estimated wire
cw_lock        lock        vss 10f  $ estimated wire
cw_cal_fail    cal_fail    vss 10f  $ estimated wire
cw_pready      pready      vss 10f  $ estimated wire
cw_prdata0     prdata0     vss 10f  $ estimated wire
cw_prdata1     prdata1     vss 10f  $ estimated wire
cw_prdata2     prdata2     vss 10f  $ estimated wire
cw_prdata3     prdata3     vss 10f  $ estimated wire
cw_prdata4     prdata4     vss 10f  $ estimated wire
cw_prdata5     prdata5     vss 10f  $ estimated wire
cw_prdata6     prdata6     vss 10f  $ estimated wire
cw_prdata7     prdata7     vss 10f  $ estimated wire

.ends dll_ctrl_cosim
