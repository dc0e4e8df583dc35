* sicboost function bench: transient gain at the band centre from power-up
.include circuit/core.sp
.include circuit/sicboost.sp
.include benches/fixtures.sp

.param ftone  = {f_centre}
.param vtone  = 28.2843m
.param tstart = 62n
.csparam tone_hz = {ftone}

* ----------------------------------------------------------------------------
* Power-up: supplies ramp in 1 ns, en rises at 2 ns
* ----------------------------------------------------------------------------
vcas   vcc_cas 0  pwl(0 0 1n {vdd})
vcb    vcc_cb  0  pwl(0 0 1n {vdd_cb})
xref   vcc_cb iref  reference_source
ven    en_level 0 pwl(0 0 2n 0 2.1n {vdd_cb})
ren    en_level en  1k

* ----------------------------------------------------------------------------
* Tone of -30 dBm available from 100 ohm into 100 ohm. It starts 60 ns
* after en, five of the 12 ns time constants that the supply power shows as
* the devices and the mirror self-heat, so the gain is read at thermal
* steady state.
* ----------------------------------------------------------------------------
rsp    in_p  src_p  50
vsrc   src_p src_n  dc 0 sin(0 {vtone} {ftone} {tstart})
rsn    src_n in_n   50
rlp    out_p 0      50
rln    out_n 0      50

xdut   in_p in_n out_p out_n vcc_cb vcc_cas 0 iref en  sicboost

* ----------------------------------------------------------------------------
* Quadrature products for the output amplitude at the tone
* ----------------------------------------------------------------------------
bcos   out_cos 0  v = v(out_p,out_n)*cos(2*pi*{ftone}*(time-{tstart}))
bsin   out_sin 0  v = v(out_p,out_n)*sin(2*pi*{ftone}*(time-{tstart}))

.control
* Trapezoidal steps under a tight truncation-error bound follow the tone
* without damping it (gear at 1 ps read 2.6 dB low), and stay long while only
* the bias settles. The read window holds the whole periods of about 0.4 ns,
* 29 at 73.5 GHz and 33 at 83.5 GHz.
option method=trap trtol=1 reltol=1e-4
let periods = floor(0.4e-9*tone_hz)
let tread = 62.4e-9
let tstop = tread + periods/tone_hz
tran 10p $&tstop 0 10p
meas tran sum_cos integ v(out_cos) from=$&tread to=$&tstop
meas tran sum_sin integ v(out_sin) from=$&tread to=$&tstop
meas tran current_cb avg i(vcb) from=$&tread to=$&tstop
meas tran current_cas avg i(vcas) from=$&tread to=$&tstop
meas tran level_cb avg v(vcc_cb) from=$&tread to=$&tstop
meas tran level_cas avg v(vcc_cas) from=$&tread to=$&tstop

* transducer gain into 100 ohm from a 100 ohm source: 2 |vout| / vs
let amplitude = 2*sqrt(sum_cos^2 + sum_sin^2)/(tstop - tread)
let gain = 20*log10(2*amplitude/28.2843e-3)
let power = -1000*(current_cb*level_cb + current_cas*level_cas)
echo "gain_db = $&gain"
echo "tone_supply_mw = $&power"
.endc
.end
