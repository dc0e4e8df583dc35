* ============================================================================
* model_noise.sp        input noise of the model from one source
* ============================================================================
* Included after the band file, the fitted .model card named lna and the
* source legs,
* which hold vsrc between in_p and in_n. The bench sets noise_data.
rlp    out_p 0      50  noisy=0
rln    out_n 0      50  noisy=0

nlna   in_p in_n out_p out_n  lna

.control
noise v(out_p,out_n) vsrc lin 21 $&f_low $&f_high
setplot noise1
wrdata $noise_data inoise_spectrum
.endc
