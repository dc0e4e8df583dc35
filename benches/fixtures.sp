* ============================================================================
* fixtures.sp           bench supplies, reference current and enable
* ============================================================================
* A test fixture outside the IP. The reference current comes from vcc_cb
* through 1 Mohm of output resistance and collapses below about 0.2 V of
* headroom, like a real current source, so its power is counted with vcc_cb.
* It is proportional to absolute temperature, 100 uA at 27 C, because the
* extra current at 85 C holds the gain and NF at slow_hot (19% more bias).
.subckt reference_source supply out
bsource supply out i = 100u*(temper+273.15)/300.15*tanh(max(v(supply,out),0)/0.1)
rout    supply out 1meg
.ends reference_source

* DC supplies at the corner's levels, the reference current and en held high
* through 1 kohm, for the benches that start from the operating point
.subckt dc_bias vcc_cb vcc_cas iref en
vcas   vcc_cas 0  dc {vdd}
vcb    vcc_cb  0  dc {vdd_cb}
xref   vcc_cb iref  reference_source
ven    en_level 0 dc {vdd_cb}
ren    en_level en  1k
.ends dc_bias
