sicboost core power testbench
* ============================================================================
* core_power.sp         DC power of the drawn core alone, en high
* ============================================================================
.include circuit/core.sp
.include benches/fixtures.sp

* ----------------------------------------------------------------------------
* Supplies, reference current and enable
* ----------------------------------------------------------------------------
vcas   vcc_cas 0  dc {vdd}
vcb    vcc_cb  0  dc {vdd_cb}
xref   vcc_cb iref  reference_source
ven    en_level 0 dc {vdd_cb}
ren    en_level en  1k

* ----------------------------------------------------------------------------
* DC paths of the coils, about 2 ohm a half winding
* ----------------------------------------------------------------------------
rbal_ep  e_p  ect     2
rbal_en  e_n  ect     2
rbal_bp  b_p  bct_cb  2
rbal_bn  b_n  bct_cb  2
rt1_p    c1_p vcc_cb  2
rt1_n    c1_n vcc_cb  2
rt1_bp   b2_p bct_ce  2
rt1_bn   b2_n bct_ce  2
rt2_p    c3_p vcc_cas 2
rt2_n    c3_n vcc_cas 2

xdut e_p e_n ect b_p b_n bct_cb c1_p c1_n b2_p b2_n bct_ce c3_p c3_n
+ vcc_cb vcc_cas 0 iref en  core

.control
op
let power = -1000*(v(vcc_cb)*i(vcb) + v(vcc_cas)*i(vcas))
echo "core_power_mw = $&power"
.endc
.end
