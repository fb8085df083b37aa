* ----------------------------------------------------------------------------
* dcc.spice              closed-loop duty-cycle corrector
* ----------------------------------------------------------------------------
* Needs the leaf cells dcc_stage and dcc_pump.

.subckt dcc vdd vss in out sense ib preset

* ============================================================================
* Control stages
* ============================================================================
* A higher vctrlp or a lower vctrln lengthens the high time at out.
xstage1 vdd vss in  mid vctrlp dcc_stage
xstage2 vdd vss mid out vctrln dcc_stage

* ============================================================================
* Pump
* ============================================================================
* sense is phi0, so the line's input stage and its level shifter sit inside
* the loop.
xpump vdd vss sense ckb vctrlp vctrln ib preset dcc_pump

* ============================================================================
* Wire loads
* ============================================================================
cw_in     in     vss 5f   $ estimated wire
cw_mid    mid    vss 3f   $ estimated wire
cw_out    out    vss 5f   $ estimated wire
cw_sense  sense  vss 10f  $ estimated wire
cw_ckb    ckb    vss 2f   $ estimated wire
cw_vctrlp vctrlp vss 3f   $ estimated wire
cw_vctrln vctrln vss 3f   $ estimated wire

.ends dcc
