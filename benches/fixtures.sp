* ============================================================================
* fixtures.sp           bench reference current source
* ============================================================================
* A test fixture outside the IP. The reference current comes from vcc_cb
* through 1 Mohm of output resistance and collapses below about 0.2 V of
* headroom, like a real current source, so its power is counted with vcc_cb.
.subckt reference_source supply out
bsource supply out i = 100u*tanh(max(v(supply,out),0)/0.1)
rout    supply out 1meg
.ends reference_source
