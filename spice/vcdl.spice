* ----------------------------------------------------------------------------
* vcdl.spice             nine-stage delay line with replica bias
* ----------------------------------------------------------------------------
* Needs the netlists of vcdl_stage, vcdl_replica, vcdl_driver and vcdl_band.

.subckt vcdl vdd vss in vctl ib band0 band1 band2
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9

* ============================================================================
* Bias and input
* ============================================================================
xrep  vdd vss vctl ib vbn vbcas vbp vcdl_replica
xdrv  vdd vss in dp dn vbn vbcas vbp vcdl_driver
xband vdd vss band0 band1 band2 band0b band1b band2b vcdl_band

* Sc gives S0 the edges of a stage, so S1 sees the same input as every later
* stage. Without it S1 was 3 ps slow at 80 MHz and 10 to 13 ps at 40 MHz.
xsc   vdd vss dp dn cp cn vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage

* ============================================================================
* Stages
* ============================================================================
xs0   vdd vss cp cn p0 n0 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs1   vdd vss p0 n0 p1 n1 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs2   vdd vss p1 n1 p2 n2 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs3   vdd vss p2 n2 p3 n3 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs4   vdd vss p3 n3 p4 n4 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs5   vdd vss p4 n4 p5 n5 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs6   vdd vss p5 n5 p6 n6 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs7   vdd vss p6 n6 p7 n7 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs8   vdd vss p7 n7 p8 n8 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs9   vdd vss p8 n8 p9 n9 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage

* S10 and S11 are dummies. S10 gives S9 the load of every other stage, and
* S11 loads S10 as a stage is loaded, because the Miller charge of S10's pair
* follows its output edge; with S10 unloaded S9 was 12 ps slow.
xs10  vdd vss p9 n9 p10 n10 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage
xs11  vdd vss p10 n10 p11 n11 vbn vbcas vbp band0 band1 band2 band0b band1b band2b vcdl_stage

* ============================================================================
* Wires
* ============================================================================
* estimated wire: each tap runs to its level shifter
cw_p0   p0   vss  8f
cw_n0   n0   vss  8f
cw_p1   p1   vss  8f
cw_n1   n1   vss  8f
cw_p2   p2   vss  8f
cw_n2   n2   vss  8f
cw_p3   p3   vss  8f
cw_n3   n3   vss  8f
cw_p4   p4   vss  8f
cw_n4   n4   vss  8f
cw_p5   p5   vss  8f
cw_n5   n5   vss  8f
cw_p6   p6   vss  8f
cw_n6   n6   vss  8f
cw_p7   p7   vss  8f
cw_n7   n7   vss  8f
cw_p8   p8   vss  8f
cw_n8   n8   vss  8f
cw_p9   p9   vss  8f
cw_n9   n9   vss  8f

* estimated wire: S10's outputs as a tap's, the rest stage to stage
cw_p10  p10  vss  8f
cw_n10  n10  vss  8f
cw_dp   dp   vss  4f
cw_dn   dn   vss  4f
cw_cp   cp   vss  4f
cw_cn   cn   vss  4f
cw_p11  p11  vss  4f
cw_n11  n11  vss  4f

* estimated wire: bias rails along fourteen stages
cw_vbn    vbn    vss  47f
cw_vbcas  vbcas  vss  47f
cw_vbp    vbp    vss  47f

* estimated wire: band lines and their complements along fourteen stages
cw_band0   band0   vss  47f
cw_band1   band1   vss  47f
cw_band2   band2   vss  47f
cw_band0b  band0b  vss  47f
cw_band1b  band1b  vss  47f
cw_band2b  band2b  vss  47f
.ends vcdl
