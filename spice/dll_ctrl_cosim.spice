* ----------------------------------------------------------------------------
* dll_ctrl_cosim.spice   control logic in Icarus through d_cosim
* ----------------------------------------------------------------------------
* sky130_fd_sc_hd__buf_2 is the kit's transistor netlist, which signoff
* supplies and a plain ngspice deck must include. $ROOT must be replaced with
* the project root before ngspice reads this file (signoff does so).

.subckt dll_ctrl_cosim vdd vss clk rst_n smp1 smp2 smp3 smp4 smp5 smp6 smp7
+ smp8 smp9 rail_lo rail_hi force_up force_dn ovr pd_rst lock timeout

* ============================================================================
* Bridges
* ============================================================================
.model logic_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p)

.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=50p t_fall=50p)

* delay stands for the flops' clock-to-output time
.model logic_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/dll_ctrl.vvp"] delay=300p

* ============================================================================
* Inputs
* ============================================================================
ain [clk rst_n smp9 smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 rail_lo rail_hi]
+ [d_clk d_rst_n d_smp9 d_smp8 d_smp7 d_smp6 d_smp5 d_smp4 d_smp3 d_smp2
+ d_smp1 d_rail_lo d_rail_hi] logic_in

* ============================================================================
* Logic
* ============================================================================
* first node of each list is the MSB of the module's vector
acore [d_smp9 d_smp8 d_smp7 d_smp6 d_smp5 d_smp4 d_smp3 d_smp2 d_smp1
+ d_rail_lo d_rail_hi d_rst_n d_clk]
+ [d_force_up d_force_dn d_ovr d_pd_rst d_lock d_timeout] logic_core

* ============================================================================
* Outputs through kit buffers
* ============================================================================
aout [d_force_up d_force_dn d_ovr d_pd_rst d_lock d_timeout]
+ [force_up_b force_dn_b ovr_b pd_rst_b lock_b timeout_b] logic_out

xforce_up force_up_b vss vss vdd vdd force_up sky130_fd_sc_hd__buf_2
xforce_dn force_dn_b vss vss vdd vdd force_dn sky130_fd_sc_hd__buf_2
xovr      ovr_b      vss vss vdd vdd ovr      sky130_fd_sc_hd__buf_2
xpd_rst   pd_rst_b   vss vss vdd vdd pd_rst   sky130_fd_sc_hd__buf_2
xlock     lock_b     vss vss vdd vdd lock     sky130_fd_sc_hd__buf_2
xtimeout  timeout_b  vss vss vdd vdd timeout  sky130_fd_sc_hd__buf_2

* ============================================================================
* Wire loads
* ============================================================================
cw_clk      clk      vss 5f   $ estimated wire
cw_rst_n    rst_n    vss 5f   $ estimated wire
cw_smp1     smp1     vss 5f   $ estimated wire
cw_smp2     smp2     vss 5f   $ estimated wire
cw_smp3     smp3     vss 5f   $ estimated wire
cw_smp4     smp4     vss 5f   $ estimated wire
cw_smp5     smp5     vss 5f   $ estimated wire
cw_smp6     smp6     vss 5f   $ estimated wire
cw_smp7     smp7     vss 5f   $ estimated wire
cw_smp8     smp8     vss 5f   $ estimated wire
cw_smp9     smp9     vss 5f   $ estimated wire
cw_rail_lo  rail_lo  vss 5f   $ estimated wire
cw_rail_hi  rail_hi  vss 5f   $ estimated wire
cw_force_up force_up vss 10f  $ estimated wire
cw_force_dn force_dn vss 10f  $ estimated wire
cw_ovr      ovr      vss 10f  $ estimated wire
cw_pd_rst   pd_rst   vss 10f  $ estimated wire
cw_lock     lock     vss 10f  $ estimated wire
cw_timeout  timeout  vss 10f  $ estimated wire

.ends dll_ctrl_cosim
