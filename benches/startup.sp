sicboost startup testbench
* ============================================================================
* startup.sp            largest transient Vce from power-up
* ============================================================================

.include circuit/core.sp
.include circuit/sicboost.sp
.include benches/fixtures.sp

* ----------------------------------------------------------------------------
* Supplies, reference current and enable
* ----------------------------------------------------------------------------
* The DC levels give the settled operating point. Each case below rewrites
* the ramps before its transient.
vcb_src    vcc_cb    gnd       dc {vdd_cb}  pwl(0 0  1n {vdd_cb})
vcas_src   vcc_cas   gnd       dc {vdd}     pwl(0 0  1n {vdd})
xref       vcc_cb    iref      reference_source
ven_src    en_drive  gnd       dc {vdd_cb}  pwl(0 0  2n 0  2.1n {vdd_cb})
ren        en_drive  en        1k

* ----------------------------------------------------------------------------
* Amplifier, ports terminated
* ----------------------------------------------------------------------------
xdut in_p in_n out_p out_n vcc_cb vcc_cas gnd iref en sicboost
rin_p     in_p      gnd  50
rin_n     in_n      gnd  50
rout_p    out_p     gnd  50
rout_n    out_n     gnd  50

.control
set noaskquit
option method=gear reltol=1e-4
let zero = 0

* ----------------------------------------------------------------------------
* Core HBT list
* ----------------------------------------------------------------------------
* Name, collector and emitter of every HBT of the core, by the net names of
* the flat extracted core (net n of block x is x_n). Repeated units share
* their nets, so one entry stands for all. The emitters of the two vb_cas
* sink units carry no name there and are taken at the switch below their
* 510 ohm resistors, which reads Vce about 50 mV high while they conduct.
set hbt = ( )
set hbt = ( $hbt  q1a        v(xdut.c1_p)                  v(xdut.e_p)                      )
set hbt = ( $hbt  q1b        v(xdut.c1_n)                  v(xdut.e_n)                      )
set hbt = ( $hbt  q2a        v(xdut.xcore.xcas_e3_p)       v(xdut.xcore.xcas_tail2)         )
set hbt = ( $hbt  q2b        v(xdut.xcore.xcas_e3_n)       v(xdut.xcore.xcas_tail2)         )
set hbt = ( $hbt  q3a        v(xdut.c3_p)                  v(xdut.xcore.xcas_e3_p)          )
set hbt = ( $hbt  q3b        v(xdut.c3_n)                  v(xdut.xcore.xcas_e3_n)          )
set hbt = ( $hbt  qref       v(iref)                       v(xdut.xcore.xbias_emit_ref)     )
set hbt = ( $hbt  qdummy     v(iref)                       v(xdut.xcore.xbias_emit_dummy)   )
set hbt = ( $hbt  qsink_cb   v(xdut.xcore.xbias_gate_cb)   v(xdut.xcore.xbias_emit_sink_cb) )
set hbt = ( $hbt  qr_cb      v(xdut.xcore.vb_cb)           v(xdut.xcore.xbias_emit_cb)      )
set hbt = ( $hbt  qr_ce      v(xdut.xcore.vb_ce)           v(xdut.xcore.xbias_emit_ce)      )
set hbt = ( $hbt  qsink_cas  v(xdut.xcore.xbias_gate_cas)  v(xdut.xcore.xbias_sw_sink_cas)  )
set hbt = ( $hbt  qr_cas     v(xdut.xcore.xbias_stack_cas) v(xdut.xcore.xbias_emit_cas)     )

set bias_nodes = ( v(xdut.xcore.vb_cb) v(xdut.xcore.vb_ce) v(xdut.xcore.vb_cas) )

* ----------------------------------------------------------------------------
* Settled operating point, both supplies up and en high
* ----------------------------------------------------------------------------
op
set vcb_level  = $&v(vcc_cb)
set vcas_level = $&v(vcc_cas)
set en_level   = $&v(en_drive)
set bias_op = ( )
foreach node $bias_nodes
  let level = $node
  set bias_op = ( $bias_op $&level )
end

* Totals live in the constants plot, which every transient plot can read.
setplot const

* ----------------------------------------------------------------------------
* Power-up cases
* ----------------------------------------------------------------------------
* together:   both supplies ramp in 1 ns, en rises at 2 ns
* cas_first:  vcc_cas settled with vcc_cb, en and iref at 0, then vcc_cb
*             ramps and en rises at 2 ns
* cb_first:   vcc_cb and en settled with vcc_cas at 0, then vcc_cas ramps
* A case that starts from a settled supply starts from its operating point.
* Every case runs 30 ns, 28 ns past its last edge, and its bias nodes must
* come within 5 mV of the settled operating point.
set stop_time = 30n
let stop_time = 30e-9
let settle_limit = 5e-3

save v(vcc_cb) v(vcc_cas) $bias_nodes
let k = 0
while k < $#hbt
  let kc = k + 2
  let ke = k + 3
  set c = $hbt[$&kc]
  set e = $hbt[$&ke]
  save $c $e
  let k = k + 3
end

let peak_all = -10
let settle_all = 0
let cases_run = 0
set peak_ns = none
set peak_device = none
set peak_case = none
set cases = ( together cas_first cb_first )
foreach index 1 2 3
  set case = $cases[$index]
  if $index = 1
    alter @vcb_src[pwl]  = [ 0 0 1n $vcb_level ]
    alter @vcas_src[pwl] = [ 0 0 1n $vcas_level ]
    alter @ven_src[pwl]  = [ 0 0 2n 0 2.1n $en_level ]
  end
  if $index = 2
    alter @vcb_src[pwl]  = [ 0 0 1n $vcb_level ]
    alter @vcas_src[pwl] = [ 0 $vcas_level 1n $vcas_level ]
    alter @ven_src[pwl]  = [ 0 0 2n 0 2.1n $en_level ]
  end
  if $index = 3
    alter @vcb_src[pwl]  = [ 0 $vcb_level 1n $vcb_level ]
    alter @vcas_src[pwl] = [ 0 0 1n $vcas_level ]
    alter @ven_src[pwl]  = [ 0 $en_level 2n $en_level ]
  end

  * A 5 ps first step: with 20 ps the cb_first case stopped on its first
  * step at fast_cold, where the vb_cas sinks sit saturated with vcc_cas at 0.
  tran 5p $stop_time 0 50p

  * A case counts only if its transient reached its end with both supplies
  * at their levels.
  let end_time = 0
  let end_time = time[length(time) - 1]
  let supply_cb = v(vcc_cb)
  let supply_cas = v(vcc_cas)
  let supply_error = abs(supply_cb[length(supply_cb) - 1] - $vcb_level)
  let supply_error = supply_error + abs(supply_cas[length(supply_cas) - 1] - $vcas_level)
  if end_time < 0.999 * stop_time | supply_error > 1e-3
    echo "startup: $case transient stopped early or without its supplies, no figure"
    setplot const
    continue
  end

  * largest Vce of every HBT and when
  let case_peak = -10
  set case_device = none
  let case_time = 0
  let k = 0
  while k < $#hbt
    let kn = k + 1
    let kc = k + 2
    let ke = k + 3
    set name = $hbt[$&kn]
    set c = $hbt[$&kc]
    set e = $hbt[$&ke]
    let vce = $c - $e
    let vce_peak = vecmax(vce)
    if vce_peak > case_peak
      let case_peak = vce_peak
      let case_time = vecmax((vce ge vce_peak) * time)
      set case_device = $name
    end
    let k = k + 3
  end

  * bias settled against the operating point
  let case_settle = 0
  let j = 0
  foreach node $bias_nodes
    let j = j + 1
    set level = $bias_op[$&j]
    let wave = $node
    let error = abs(wave[length(wave) - 1] - $level)
    if error > case_settle
      let case_settle = error
    end
  end

  let case_ns = case_time * 1e9
  let case_settle_mv = case_settle * 1e3
  echo "startup: $case largest Vce on $case_device at $&case_ns ns"
  echo "vce_peak_{$case}_v = $&case_peak"
  echo "settle_{$case}_mv = $&case_settle_mv"
  set case_peak_v = $&case_peak
  set case_peak_ns = $&case_ns
  set case_settle_v = $&case_settle

  setplot const
  if $case_peak_v > peak_all
    let peak_all = $case_peak_v
    set peak_ns = $case_peak_ns
    set peak_device = $case_device
    set peak_case = $case
  end
  if $case_settle_v > settle_all
    let settle_all = $case_settle_v
  end
  let cases_run = cases_run + 1
end

* ----------------------------------------------------------------------------
* Figures over every case
* ----------------------------------------------------------------------------
* The peak stands only where every case ran and settled.
if cases_run = 3
  if settle_all < settle_limit
    echo "startup: largest Vce on $peak_device, case $peak_case, at $peak_ns ns"
    echo "vce_peak_v = $&peak_all"
    echo "vce_peak_ns = $peak_ns"
  else
    echo "startup: a bias node did not settle, vce_peak_v withheld"
  end
else
  echo "startup: a case did not run, vce_peak_v withheld"
end
.endc

.end
