* ============================================================================
* transistor_noise.sp   input noise of the amplifier from one source
* ============================================================================
* Included after the corner header with its band file, the core netlist and
* the source legs,
* which hold vsrc between in_p and in_n. The bench sets noise_data and adds
* the source's 290 K noise in closed form, because the legs are noiseless.
* One source a run: repeated alter and noise in one session once lost the
* operating point at slow_hot.
.include ../../circuit/sicboost.sp
.include ../fixtures.sp

xbias  vcc_cb vcc_cas iref en  dc_bias

rlp    out_p 0      50  noisy=0
rln    out_n 0      50  noisy=0

xdut   in_p in_n out_p out_n vcc_cb vcc_cas 0 iref en  sicboost

.control
noise v(out_p,out_n) vsrc lin 21 $&f_low $&f_high
setplot noise1
wrdata $noise_data inoise_spectrum
.endc
