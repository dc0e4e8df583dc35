* ============================================================================
* sicboost.sp           top level, drawn core between the coil models
* ============================================================================
* The core's definition comes from circuit/core.sp or from its extracted
* netlist, so it is neither defined nor included here.
.include coils.sp

.subckt sicboost in_p in_n out_p out_n vcc_cb vcc_cas gnd iref en

* input balun, primary centre tap grounded; windings from
* python3 design/opdc_design.py (circuit as built)
xbalun in_p gnd in_n  b_p bct_cb b_n  e_p ect e_n  gnd  balun
+ lp=150p lb=95p le=23p k12=0.8 k13=0.8 k23=0.5 kh=0.3 ciw=10f cg=10f

* drawn core
xcore  e_p e_n ect b_p b_n bct_cb c1_p c1_n b2_p b2_n bct_ce c3_p c3_n
+ vcc_cb vcc_cas gnd iref en  core

* interstage T1, primary fed from vcc_cb at its centre tap. The coil values
* of T1 and T2 were searched on the extracted core at the four corners and
* the hbt-slow crossing, for Sdd21 of at least 13 dB at slow_hot and Sdd22
* below -8 dB everywhere. The looser, stepped-down T1 lowers the Q2 base
* swing for the same gain, which the compression at fast_cold needs.
xt1    c1_p vcc_cb c1_n  b2_p bct_ce b2_n  gnd  xfmr2
+ lp=179p ls=105p k=0.45 kh=0.3 ciw=10f cg=10f

* output T2, primary fed from vcc_cas, secondary centre tap grounded; about
* 1.3:1 in turns, because the lead-capacitor feedback leaves 200 to 400 ohm
* differential at the Q3 collectors
xt2    c3_p vcc_cas c3_n  out_p gnd out_n  gnd  xfmr2
+ lp=158p ls=94p k=0.85 kh=0.3 ciw=10f cg=10f
.ends sicboost
