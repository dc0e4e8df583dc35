* ============================================================================
* model_sweep.sp        drive sweep of the model at the band centre
* ============================================================================
* Included after the band file and the fitted .model card named lna. Each level is a
* transient from rest, read over 20 whole periods after 0.4 ns.
rsp    in_p  src_p  50
vsrc   src_p src_n  dc 0 sin(0 1m {f_centre} 0)
rsn    src_n in_n   50
rlp    out_p 0      50
rln    out_n 0      50

nlna   in_p in_n out_p out_n  lna

bcos   cos 0  v = v(out_p,out_n)*cos(2*pi*{f_centre}*time)
bsin   sin 0  v = v(out_p,out_n)*sin(2*pi*{f_centre}*time)

.control
let tstart = 0.4e-9
let tstop = tstart + 20/f_centre
let span = tstop - tstart
let level = -30
let count = 0
while level < -5.9
  let vs = 2*sqrt(2*100*1e-3*10^(level/10))
  alter @vsrc[sin] = [ 0 $&vs $&f_centre 0 ]
  tran 0.1p $&tstop 0 0.1p
  meas tran c integ v(cos) from=$&tstart to=$&tstop
  meas tran s integ v(sin) from=$&tstart to=$&tstop
  let gain = 20*log10(2*2*sqrt(c^2 + s^2)/span/vs)
  echo "sweep $&level $&gain"
  destroy all
  let level = level + 0.5
  let count = count + 1
end
echo "sweep_count = $&count"
.endc
