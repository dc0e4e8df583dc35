* ============================================================================
* sicboost.sp           top level, drawn core between the band's coil set
* ============================================================================
* The core's definition comes from circuit/core.sp or from its extracted
* netlist, so it is neither defined nor included here. The coil set
* (subcircuit coil_set) comes from the band file that the configuration
* includes, circuit/band_low.sp or circuit/band_high.sp: the band changes the
* balun, T1 and T2 and nothing inside the core.
.include coils.sp

.subckt sicboost in_p in_n out_p out_n vcc_cb vcc_cas gnd iref en

* balun, T1 and T2 of the band
xcoils in_p in_n out_p out_n  e_p e_n ect b_p b_n bct_cb c1_p c1_n
+ b2_p b2_n bct_ce c3_p c3_n  vcc_cb vcc_cas gnd  coil_set

* drawn core
xcore  e_p e_n ect b_p b_n bct_cb c1_p c1_n b2_p b2_n bct_ce c3_p c3_n
+ vcc_cb vcc_cas gnd iref en  core
.ends sicboost
