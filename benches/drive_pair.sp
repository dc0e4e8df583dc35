* ============================================================================
* drive_pair.sp         two amplifiers driven at level_low and level_high
* ============================================================================
* Included by a bench that sets ftone, level_low and level_high (dBm) and
* has included the core, the top level and the fixtures.
* source EMF for an available power P into 100 ohm: 2 sqrt(2 R P)
.param dbm_low  = {level_low}
.param dbm_high = {level_high}
.param vlow  = {2*sqrt(2*100*1e-3*pwr(10, dbm_low/10))}
.param vhigh = {2*sqrt(2*100*1e-3*pwr(10, dbm_high/10))}
.csparam tone_hz = {ftone}

* ----------------------------------------------------------------------------
* Supplies, reference current and enable, one set a copy
* ----------------------------------------------------------------------------
xbias_low   vcc_cb_low  vcc_cas_low  iref_low  en_low   dc_bias
xbias_high  vcc_cb_high vcc_cas_high iref_high en_high  dc_bias

* ----------------------------------------------------------------------------
* Two copies of the amplifier, one at each level
* ----------------------------------------------------------------------------
* The tone starts at time zero from the operating point, which holds the
* thermal steady state, and is read over 10 whole periods from 0.4 ns. A
* convergence run against 34 periods from 1.2 ns put both gains within
* 0.01 dB at -17 dBm (design review, section 4.6).
rsp_low   in_p_low   src_p_low  50
vsrc_low  src_p_low  src_n_low  dc 0 sin(0 {vlow} {ftone} 0)
rsn_low   src_n_low  in_n_low   50
rlp_low   out_p_low  0          50
rln_low   out_n_low  0          50
xdut_low  in_p_low in_n_low out_p_low out_n_low vcc_cb_low vcc_cas_low 0
+ iref_low en_low  sicboost

rsp_high  in_p_high  src_p_high 50
vsrc_high src_p_high src_n_high dc 0 sin(0 {vhigh} {ftone} 0)
rsn_high  src_n_high in_n_high  50
rlp_high  out_p_high 0          50
rln_high  out_n_high 0          50
xdut_high in_p_high in_n_high out_p_high out_n_high vcc_cb_high vcc_cas_high 0
+ iref_high en_high  sicboost

* source levels, for the control block
vlevel_low  level_low_node  0  dc {vlow}
vlevel_high level_high_node 0  dc {vhigh}

* ----------------------------------------------------------------------------
* Quadrature products of each output at the tone
* ----------------------------------------------------------------------------
bcos_low  cos_low  0  v = v(out_p_low,out_n_low)*cos(2*pi*{ftone}*time)
bsin_low  sin_low  0  v = v(out_p_low,out_n_low)*sin(2*pi*{ftone}*time)
bcos_high cos_high 0  v = v(out_p_high,out_n_high)*cos(2*pi*{ftone}*time)
bsin_high sin_high 0  v = v(out_p_high,out_n_high)*sin(2*pi*{ftone}*time)

.control
option method=trap trtol=1 reltol=1e-4
save v(cos_low) v(sin_low) v(cos_high) v(sin_high) v(level_low_node) v(level_high_node)
let tstart = 0.4e-9
let tstop = tstart + 10/tone_hz
tran 0.25p $&tstop 0 0.25p

* no preset values: a measure that fails leaves its vector undefined, and the
* gain lines below then stop the run
meas tran c_low  integ v(cos_low)  from=$&tstart to=$&tstop
meas tran s_low  integ v(sin_low)  from=$&tstart to=$&tstop
meas tran c_high integ v(cos_high) from=$&tstart to=$&tstop
meas tran s_high integ v(sin_high) from=$&tstart to=$&tstop

* transducer gain into 100 ohm from a 100 ohm source, 2 |vout| / vs
let span = tstop - tstart
let vlow = v(level_low_node)[0]
let vhigh = v(level_high_node)[0]
let gain_low  = 20*log10(2*2*sqrt(c_low^2 + s_low^2)/span/vlow)
let gain_high = 20*log10(2*2*sqrt(c_high^2 + s_high^2)/span/vhigh)
let drop = gain_low - gain_high
let change = abs(drop)
echo "gain_low_db = $&gain_low"
echo "gain_high_db = $&gain_high"
echo "gain_drop_db = $&drop"
echo "gain_change_db = $&change"

* the two available source powers, so a reader need not repeat them
let pin_low = 10*log10((vlow/2)^2/(2*100)/1e-3)
let pin_high = 10*log10((vhigh/2)^2/(2*100)/1e-3)
echo "pin_low_dbm = $&pin_low"
echo "pin_high_dbm = $&pin_high"
.endc
