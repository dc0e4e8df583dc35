* sicboost cmstep bench: common-mode current step into the centre taps
.include circuit/core.sp
.include circuit/sicboost.sp
.include benches/fixtures.sp

* ----------------------------------------------------------------------------
* Supplies, reference current and enable
* ----------------------------------------------------------------------------
xbias  vcc_cb vcc_cas iref en  dc_bias

* ----------------------------------------------------------------------------
* Ports terminated, 20 uA steps with 10 ps edges into every centre tap
* ----------------------------------------------------------------------------
* The centre taps are nets of the top level, reached by their flattened
* names. 20 uA moves them by 1.6 to 5.2 mV at tt, so the response stays
* small-signal.
rin_p  in_p  0  50
rin_n  in_n  0  50
rout_p out_p 0  50
rout_n out_n 0  50
xdut   in_p in_n out_p out_n vcc_cb vcc_cas 0 iref en  sicboost

istep_cb  0 xdut.bct_cb  pulse(0 20u 100p 10p 10p 10n 20n)
istep_e   0 xdut.ect     pulse(0 20u 100p 10p 10p 10n 20n)
istep_ce  0 xdut.bct_ce  pulse(0 20u 100p 10p 10p 10n 20n)

* common-mode voltages of every centre-tap loop
bcm_e  cm_e  0  v = (v(xdut.e_p) + v(xdut.e_n))/2
bcm_b  cm_b  0  v = (v(xdut.b_p) + v(xdut.b_n))/2
bcm_c1 cm_c1 0  v = (v(xdut.c1_p) + v(xdut.c1_n))/2
bcm_b2 cm_b2 0  v = (v(xdut.b2_p) + v(xdut.b2_n))/2
bcm_c3 cm_c3 0  v = (v(xdut.c3_p) + v(xdut.c3_n))/2

.control
option method=trap reltol=1e-4
tran 0.5p 1.6n 0 1p

* Ringing is the peak-to-peak swing in a window. It is read just after the
* step (0.1 to 0.4 ns) and a nanosecond later (1.1 to 1.6 ns), when a damped
* loop has rung down and only the slow bias drift remains.
let ratio_max = 0
foreach node cm_e cm_b cm_c1 cm_b2 cm_c3
  meas tran early_high max v($node) from=0.1n to=0.4n
  meas tran early_low  min v($node) from=0.1n to=0.4n
  meas tran late_high  max v($node) from=1.1n to=1.6n
  meas tran late_low   min v($node) from=1.1n to=1.6n
  let ratio = (late_high - late_low)/(early_high - early_low)
  echo "cm_ring_$node = $&ratio"
  if ratio > ratio_max
    let ratio_max = ratio
  end
  unlet early_high early_low late_high late_low
end
echo "cm_ring_ratio = $&ratio_max"
.endc
.end
