* ============================================================================
* core.sp               drawn core of sicboost, four blocks wired
* ============================================================================
.include opdc_stage.sp
.include cascode_stage.sp
.include bias_mirror.sp
.include output_match.sp

.subckt core e_p e_n ect b_p b_n bct_cb c1_p c1_n b2_p b2_n bct_ce c3_p c3_n
+ vcc_cb vcc_cas gnd iref en

* signal path
xopdc  e_p e_n ect b_p b_n bct_cb vb_cb c1_p c1_n gnd   opdc_stage
xcas   b2_p b2_n bct_ce vb_ce vb_cas c3_p c3_n gnd       cascode_stage
xout   c3_p c3_n vcc_cas gnd                             output_match

* bias and enable
xbias  iref en vb_cb vb_ce vb_cas vcc_cb vcc_cas gnd     bias_mirror
.ends core
