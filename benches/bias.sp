bias and vctl_monitor: start-up, outputs, ladder, window trips
* ----------------------------------------------------------------------------
* bias.sp                bias reference and vctl window monitor bench
* ----------------------------------------------------------------------------

* ============================================================================
* Stimulus
* ============================================================================
* supplies: 1 us ramp, off at 14 us, 100 ns ramp at 16 us
vsupply_bias vdd_bias 0 dc {vdd} pwl(0 0 1u {vdd} 14u {vdd} 14.1u 0 16u 0 16.1u {vdd})
vsupply_mon  vdd_mon  0 dc {vdd} pwl(0 0 1u {vdd} 14u {vdd} 14.1u 0 16u 0 16.1u {vdd})
vsupply_load vdd_load 0 dc {vdd} pwl(0 0 1u {vdd} 14u {vdd} 14.1u 0 16u 0 16.1u {vdd})

* en low from 8 to 10 us
ven en_drive 0 dc {vdd} pwl(0 0 1u {vdd} 8u {vdd} 8.0001u 0 10u 0 10.0001u {vdd}
+ 14u {vdd} 14.1u 0 16u 0 16.1u {vdd})
ren en_drive en 50

* vctl: triangle from 20 to 220 us (18 mV/us at 1.8 V), then steps to
* 50 mV beyond each reference
.param vctl_low  = {0.25*vdd - 0.05}
.param vctl_high = {0.694*vdd + 0.05}
vvctl vctl_drive 0 dc {0.5*vdd} pwl(0 {0.5*vdd} 20u {0.5*vdd} 20.0001u 0 120u {vdd} 220u 0
+ 222u 0 222.0001u {0.35*vdd} 226u {0.35*vdd} 226.0001u {vctl_low}
+ 230u {vctl_low} 230.0001u {0.6*vdd} 234u {0.6*vdd} 234.0001u {vctl_high})
rvctl vctl_drive vctl 50

* preset pulse of the pump's vmid switch, 2.5 to 4.5 us
vpre  pre_drive  0 dc 0 pwl(0 0 2.5u 0 2.5001u {vdd} 4.5u {vdd} 4.5001u 0)
vpreb preb_drive 0 dc {vdd} pwl(0 0 1u {vdd} 2.5u {vdd} 2.5001u 0 4.5u 0 4.5001u {vdd}
+ 14u {vdd} 14.1u 0 16u 0 16.1u {vdd})
rpre  pre_drive  preset   50
rpreb preb_drive preset_b 50

* ============================================================================
* Devices under test
* ============================================================================
xbias vdd_bias 0 en ib_cp ib_dcc ib_rep ib_mon vbn_ls vmid vref_lo vref_hi bias
xmon  vdd_mon  0 vctl vref_lo vref_hi ib_mon_in rail_lo rail_hi vctl_monitor

* ============================================================================
* Loads
* ============================================================================
* consumers' diode-connected inputs, each with a sense source
xload_cp  ib_cp  ib_cp  sense_cp  0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_dcc ib_dcc ib_dcc sense_dcc 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_rep ib_rep ib_rep sense_rep 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
vsense_cp  sense_cp  0 0
vsense_dcc sense_dcc 0 0
vsense_rep sense_rep 0 0
vsense_mon ib_mon ib_mon_in 0

* ten level-shifter mirror gates on vbn_ls, drains on their own supply
xload_ls0 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_ls1 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_ls2 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_ls3 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_ls4 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_ls5 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_ls6 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_ls7 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_ls8 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xload_ls9 vdd_load vbn_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* the pump's preset switch into the 5 pF loop capacitor
xpre_n vmid preset   vcap 0        sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xpre_p vmid preset_b vcap vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xcap vcap 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* logic inputs on the rails (minimum inverters)
xrl_p rail_lo_b rail_lo vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
xrl_n rail_lo_b rail_lo 0 0               sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
xrh_p rail_hi_b rail_hi vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
xrh_n rail_hi_b rail_hi 0 0               sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* zero-current probe for the ladder's output resistance
iprobe 0 vmid 0

.options method=trap
.control
set num_threads=1
tran 10n 238u 0 20n

* ============================================================================
* Operating point, 6 to 8 us
* ============================================================================
let isense_cp  = 1e6*i(vsense_cp)
let isense_dcc = 1e6*i(vsense_dcc)
let isense_rep = 1e6*i(vsense_rep)
let isense_mon = 1e6*i(vsense_mon)
let ibias_supply = -1e6*i(vsupply_bias)
let imon_supply  = -1e6*i(vsupply_mon)
meas tran vdd_v          avg v(vdd_bias)   from=6u to=8u
meas tran ib_cp_ua       avg isense_cp     from=6u to=8u
meas tran ib_dcc_ua      avg isense_dcc    from=6u to=8u
meas tran ib_rep_ua      avg isense_rep    from=6u to=8u
meas tran ib_mon_ua      avg isense_mon    from=6u to=8u
meas tran ibias_ua       avg ibias_supply  from=6u to=8u
meas tran imon_ua        avg imon_supply   from=6u to=8u
meas tran vbn_ls_v       avg v(vbn_ls)     from=6u to=8u
meas tran vmid_v         avg v(vmid)       from=6u to=8u
meas tran vref_lo_v      avg v(vref_lo)    from=6u to=8u
meas tran vref_hi_v      avg v(vref_hi)    from=6u to=8u
meas tran off_current_ua avg ibias_supply  from=9u to=10u
let power_uw         = vdd_v*ibias_ua
let monitor_power_uw = vdd_v*imon_ua
let vmid_ratio       = vmid_v/vdd_v
print ib_cp_ua ib_dcc_ua ib_rep_ua ib_mon_ua vbn_ls_v
print vmid_v vmid_ratio vref_lo_v vref_hi_v
print power_uw monitor_power_uw off_current_ua

* ============================================================================
* Start-up and restart
* ============================================================================
* settled: ib_cp within 2% of the operating point 1 us after each event
meas tran icp_ramp    avg isense_cp from=2u    to=2.5u
meas tran icp_restart avg isense_cp from=11u   to=11.5u
meas tran icp_fast    avg isense_cp from=17.1u to=17.6u
let started      = abs(icp_ramp    - ib_cp_ua) lt 0.02*ib_cp_ua
let restarted    = abs(icp_restart - ib_cp_ua) lt 0.02*ib_cp_ua
let started_fast = abs(icp_fast    - ib_cp_ua) lt 0.02*ib_cp_ua
print started restarted started_fast

* vmid preset from 0 V through the switch, to 5 mV of the operating point
let vcap_target = vmid_v - 5m
meas tran t_preset when v(vcap)=$&vcap_target rise=1 td=2.5u
let preset_settle_ns = 1e9*(t_preset - 2.5u)
print preset_settle_ns

* ============================================================================
* Window trips, slow triangle (18 mV/us at 1.8 V)
* ============================================================================
let half = vdd_v/2
meas tran rail_lo_up_v find v(vctl) when v(rail_lo)=$&half fall=1 td=20u
meas tran rail_lo_dn_v find v(vctl) when v(rail_lo)=$&half rise=1 td=120u
meas tran rail_hi_up_v find v(vctl) when v(rail_hi)=$&half rise=1 td=20u
meas tran rail_hi_dn_v find v(vctl) when v(rail_hi)=$&half fall=1 td=120u
let rail_lo_trip_v  = (rail_lo_up_v + rail_lo_dn_v)/2
let rail_hi_trip_v  = (rail_hi_up_v + rail_hi_dn_v)/2
let rail_lo_hyst_mv = 1e3*(rail_lo_up_v - rail_lo_dn_v)
let rail_hi_hyst_mv = 1e3*(rail_hi_up_v - rail_hi_dn_v)
let rail_lo_offset_mv = 1e3*(rail_lo_trip_v - vref_lo_v)
let rail_hi_offset_mv = 1e3*(rail_hi_trip_v - vref_hi_v)
print rail_lo_trip_v rail_lo_hyst_mv rail_lo_offset_mv
print rail_hi_trip_v rail_hi_hyst_mv rail_hi_offset_mv

* where each flag asserts, against the pump's working range
let rail_lo_assert_v   = rail_lo_dn_v
let rail_hi_headroom_v = vdd_v - rail_hi_up_v
print rail_lo_assert_v rail_hi_headroom_v

* ============================================================================
* Window response, steps to 50 mV beyond each reference
* ============================================================================
meas tran t_lo_cross when v(vctl)=$&vref_lo_v fall=1 td=225u
meas tran t_lo_out   when v(rail_lo)=$&half   rise=1 td=225u
meas tran t_hi_cross when v(vctl)=$&vref_hi_v rise=1 td=233u
meas tran t_hi_out   when v(rail_hi)=$&half   rise=1 td=233u
let rail_lo_delay_ns = 1e9*(t_lo_out - t_lo_cross)
let rail_hi_delay_ns = 1e9*(t_hi_out - t_hi_cross)
print rail_lo_delay_ns rail_hi_delay_ns

* ============================================================================
* Ladder output resistance and ib_cp over temperature, DC
* ============================================================================
tf v(vmid) iprobe
let vmid_rout_kohm = abs(transfer_function)/1e3
print vmid_rout_kohm

* at this corner's process and supply; each op opens a new plot, so the
* currents are carried in variables
option temp=-40
op
let current = 1e6*i(vsense_cp)
set cold = $&current
option temp=27
op
let current = 1e6*i(vsense_cp)
set room = $&current
option temp=125
op
let current = 1e6*i(vsense_cp)
let ib_cp_cold_ua = $cold
let ib_cp_room_ua = $room
let ib_cp_hot_ua  = current
let ib_cp_tc_ppm  = 1e6*(ib_cp_hot_ua - ib_cp_cold_ua)/(165*ib_cp_room_ua)
print ib_cp_cold_ua ib_cp_room_ua ib_cp_hot_ua ib_cp_tc_ppm

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
