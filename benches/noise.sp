* sicboost noise bench: NF from .noise across the band
.include circuit/core.sp
.include circuit/sicboost.sp
.include benches/fixtures.sp

* ----------------------------------------------------------------------------
* Supplies, reference current and enable
* ----------------------------------------------------------------------------
xbias  vcc_cb vcc_cas iref en  dc_bias

* ----------------------------------------------------------------------------
* 100 ohm differential source and load
* ----------------------------------------------------------------------------
* The source and load resistors are noiseless, and the source's 290 K noise
* is added in closed form below. ngspice 45 reads a resistor's instance temp
* as an offset from 27 C (temp=16.85 gave 317 K here), so a 290 K source
* written that way would read about 0.4 dB high.
rsp    in_p  src_p  50  noisy=0
vsrc   src_p src_n  dc 0 ac 1
rsn    src_n in_n   50  noisy=0
rlp    out_p 0      50  noisy=0
rln    out_n 0      50  noisy=0

xdut   in_p in_n out_p out_n vcc_cb vcc_cas 0 iref en  sicboost

.control
* the band's edges come from its band file (f_low, f_high)
noise v(out_p,out_n) vsrc lin 51 $&f_low $&f_high
setplot noise1

* F = 1 + added noise / source noise, source 100 ohm at 290 K
let source_psd = 4*1.380649e-23*290*100
let nf_db = 10*log10(1 + inoise_spectrum^2/source_psd)
let nf_max = vecmax(nf_db)
let nf_mid = nf_db[25]
wrdata noise.dat nf_db
echo "nf_max_db = $&nf_max"
echo "nf_735_db = $&nf_mid"

* OPDC base drive: the base winding must swing against the emitter winding
* across the band, or the boost collapses (design review U4)
ac lin 51 $&f_low $&f_high
let drive = (v(xdut.b_p) - v(xdut.b_n))/(v(xdut.e_p) - v(xdut.e_n))
let phase_error = 180 - abs(180/pi*cph(drive))
let base_phase_error = vecmax(abs(phase_error))
let base_ratio = vecmin(mag(drive))
echo "base_phase_error_max_deg = $&base_phase_error"
echo "base_ratio_min = $&base_ratio"
.endc
.end
