* ============================================================================
* model_noise.sp        NF of the model at five source resistances
* ============================================================================
* Included after the fitted .model card named lna.
rsp    in_p  src_p  50  noisy=0
vsrc   src_p src_n  dc 0 ac 1
rsn    src_n in_n   50  noisy=0
rlp    out_p 0      50  noisy=0
rln    out_n 0      50  noisy=0

nlna   in_p in_n out_p out_n  lna

* differential source resistance in ohm, half of it each side
.control
foreach source 50 70 100 140 200
  let half = $source/2
  alter rsp $&half
  alter rsn $&half
  noise v(out_p,out_n) vsrc lin 21 71e9 76e9
  setplot noise1
  let source_psd = 4*1.380649e-23*290*$source
  let nf_db = 10*log10(1 + inoise_spectrum^2/source_psd)
  wrdata model_noise_{$source}.dat nf_db
  destroy all
end
.endc
