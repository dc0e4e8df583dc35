* ============================================================================
* passive_noise.sp      series r and L, then shunt g, at 290 K
* ============================================================================
* Included after the source legs, which hold vsrc between in_p and in_n.
* Half of r and of L sit in each leg: r = 20 ohm, X = +40 ohm at 73.5 GHz,
* and 500 ohm (g = 2 mS) across the output, so that
* Zopt = sqrt(r^2 + r/g) - jX, Rn = g |Zopt|^2 and Fmin = 1 + 2 g (Ropt + r).
.temp 16.85

rnp    in_p  mid_p  10
lnp    mid_p out_p  43.30746751e-12
rnn    in_n  mid_n  10
lnn    mid_n out_n  43.30746751e-12
rsh    out_p out_n  500

* the floating network needs one DC path to ground
rgnd   out_n 0      1e9  noisy=0

.control
noise v(out_p,out_n) vsrc lin 21 71e9 76e9
setplot noise1
wrdata $noise_data inoise_spectrum
.endc
