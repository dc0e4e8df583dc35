sicboost bias testbench
* ============================================================================
* bias.sp               supply power and device voltages in every supply state
* ============================================================================

.include circuit/core.sp
.include circuit/sicboost.sp
.include benches/fixtures.sp

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------
vcb_src    vcc_cb    gnd       dc {vdd_cb}  pwl(0 0  1n {vdd_cb})
vcas_src   vcc_cas   gnd       dc {vdd}     pwl(0 0  1n {vdd})
xref       vcc_cb    iref_src  reference_source
vref_sense iref_src  iref      dc 0

* en through 1 kohm, rising at 2 ns in the transient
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
let zero = 0
set vce_state = ( )
set vcb_state = ( )
set vds_state = ( )
set vg_state = ( )

* ----------------------------------------------------------------------------
* Core device list
* ----------------------------------------------------------------------------
* Repeated units share their terminal nets, so one entry stands for all.
* The core is the flat extracted netlist, where a net n of block x is
* named x_n, so the bench runs on the extracted core only. The emitters of
* the two vb_cas sink units carry no name there, so their voltage is taken
* at the switch below their 510 ohm emitter resistors, 50 mV above the
* true Vce.
* Bipolars are listed as collector, base and emitter, MOS as drain, gate
* and source. Every NMOS body is at ground and every PMOS body at its
* source, so Vgs and Vgd hold the oxide voltage of each device except the
* upper clamp NMOS, whose gate-body voltage is the Vgs of the lower one.
set npn = ( )

* Q1, OPDC stage
set npn = ( $npn  v(xdut.c1_p)                     v(xdut.b_p)                      v(xdut.e_p)                      )
set npn = ( $npn  v(xdut.c1_n)                     v(xdut.b_n)                      v(xdut.e_n)                      )

* Q2 and Q3, cascode stage
set npn = ( $npn  v(xdut.xcore.xcas_e3_p)          v(xdut.b2_p)                     v(xdut.xcore.xcas_tail2)         )
set npn = ( $npn  v(xdut.xcore.xcas_e3_n)          v(xdut.b2_n)                     v(xdut.xcore.xcas_tail2)         )
set npn = ( $npn  v(xdut.c3_p)                     v(xdut.xcore.xcas_bcas)          v(xdut.xcore.xcas_e3_p)          )
set npn = ( $npn  v(xdut.c3_n)                     v(xdut.xcore.xcas_bcas)          v(xdut.xcore.xcas_e3_n)          )

* bias mirror
set npn = ( $npn  v(iref)                          v(iref)                          v(xdut.xcore.xbias_emit_ref)     )
set npn = ( $npn  v(iref)                          v(iref)                          v(xdut.xcore.xbias_emit_dummy)   )
set npn = ( $npn  v(xdut.xcore.xbias_gate_cb)      v(iref)                          v(xdut.xcore.xbias_emit_sink_cb) )
set npn = ( $npn  v(xdut.xcore.vb_cb)              v(xdut.xcore.vb_cb)              v(xdut.xcore.xbias_emit_cb)      )
set npn = ( $npn  v(xdut.xcore.vb_ce)              v(xdut.xcore.vb_ce)              v(xdut.xcore.xbias_emit_ce)      )
set npn = ( $npn  v(xdut.xcore.xbias_gate_cas)     v(iref)                          v(xdut.xcore.xbias_sw_sink_cas)  )
set npn = ( $npn  v(xdut.xcore.xbias_gate_cas)     v(iref)                          v(xdut.xcore.xbias_sw_sink_cas)  )
set npn = ( $npn  v(xdut.xcore.xbias_stack_cas)    v(xdut.xcore.xbias_stack_cas)    v(xdut.xcore.xbias_emit_cas)     )

set mos = ( )

* bias mirror
set mos = ( $mos  v(xdut.xcore.xbias_en_b)         v(en)                            v(vcc_cb)                        )
set mos = ( $mos  v(xdut.xcore.xbias_en_b)         v(en)                            zero                             )
set mos = ( $mos  v(xdut.xcore.xbias_sw_ref)       v(en)                            zero                             )
set mos = ( $mos  v(xdut.xcore.xbias_sw_dummy)     v(xdut.xcore.xbias_en_b)         zero                             )
set mos = ( $mos  v(xdut.xcore.xbias_sw_sink_cb)   v(en)                            zero                             )
set mos = ( $mos  v(xdut.xcore.xbias_drain_cb)     v(xdut.xcore.xbias_gate_cb)      v(vcc_cb)                        )
set mos = ( $mos  v(xdut.xcore.vb_cb)              v(xdut.xcore.xbias_gate_cb)      v(vcc_cb)                        )
set mos = ( $mos  v(xdut.xcore.vb_ce)              v(xdut.xcore.xbias_gate_cb)      v(vcc_cb)                        )
set mos = ( $mos  v(xdut.xcore.xbias_gate_cb)      v(en)                            v(vcc_cb)                        )
set mos = ( $mos  v(xdut.xcore.vb_cb)              v(xdut.xcore.xbias_en_b)         zero                             )
set mos = ( $mos  v(xdut.xcore.vb_ce)              v(xdut.xcore.xbias_en_b)         zero                             )
set mos = ( $mos  v(xdut.xcore.xbias_sw_sink_cas)  v(en)                            zero                             )
set mos = ( $mos  v(xdut.xcore.xbias_gate_cas)     v(xdut.xcore.xbias_gate_cas)     v(vcc_cas)                       )
set mos = ( $mos  v(xdut.xcore.vb_cas)             v(xdut.xcore.xbias_gate_cas)     v(vcc_cas)                       )
set mos = ( $mos  v(xdut.xcore.xbias_emit_cas)     v(en)                            zero                             )
set mos = ( $mos  v(xdut.xcore.xbias_gate_cas)     v(xdut.xcore.xbias_gate_clamp)   v(xdut.xcore.xbias_clamp_cas)    )
set mos = ( $mos  v(xdut.xcore.xbias_clamp_cas)    v(xdut.xcore.xbias_gate_clamp)   zero                             )

* ----------------------------------------------------------------------------
* Operating points in every supply state
* ----------------------------------------------------------------------------
* on       both supplies, en high
* off      both supplies, en low
* cb_on    vcc_cb alone, en high
* cb_off   vcc_cb alone, en low
* cas      vcc_cas alone, en and so iref at 0
* The en-low and single-supply figures come from operating points because
* the divider that holds vb_cas settles over tens of ns, far past any
* transient read.
op
set vcb_level  = $&v(vcc_cb)
set vcas_level = $&v(vcc_cas)
set en_level   = $&v(en_drive)

set states   = ( on           off          cb_on        cb_off       cas          )
set cb_of    = ( $vcb_level   $vcb_level   $vcb_level   $vcb_level   0            )
set cas_of   = ( $vcas_level  $vcas_level  0            0            $vcas_level  )
set en_of    = ( $en_level    0            $en_level    0            0            )

set states_failed = 0
foreach index 1 2 3 4 5
  set state = $states[$index]
  alter vcb_src  dc = $cb_of[$index]
  alter vcas_src dc = $cas_of[$index]
  alter ven_src  dc = $en_of[$index]
  op

  * A state whose operating point did not solve leaves its supplies off
  * their levels; its device voltages would mean nothing.
  let supply_error = abs(v(vcc_cb) - $cb_of[$index]) + abs(v(vcc_cas) - $cas_of[$index])
  if supply_error > 1e-3
    echo "bias: the $state operating point did not solve, device_vmax_v withheld"
    set states_failed = 1
  end

  let vce_max = -10
  let vcb_max = -10
  let k = 0
  while k < $#npn
    let kc = k + 1
    let kb = k + 2
    let ke = k + 3
    set c = $npn[$&kc]
    set b = $npn[$&kb]
    set e = $npn[$&ke]
    let vce = $c - $e
    let vcb = $c - $b
    if vce > vce_max
      let vce_max = vce
    end
    if vcb > vcb_max
      let vcb_max = vcb
    end
    let k = k + 3
  end

  let vds_max = -10
  let vg_max = -10
  let k = 0
  while k < $#mos
    let kd = k + 1
    let kg = k + 2
    let ks = k + 3
    set d = $mos[$&kd]
    set g = $mos[$&kg]
    set s = $mos[$&ks]
    let vds = abs($d - $s)
    let vgs = abs($g - $s)
    let vgd = abs($g - $d)
    if vds > vds_max
      let vds_max = vds
    end
    if vgs > vg_max
      let vg_max = vgs
    end
    if vgd > vg_max
      let vg_max = vgd
    end
    let k = k + 3
  end

  echo "vce_max_{$state}_v = $&vce_max"
  echo "vcb_max_{$state}_v = $&vcb_max"
  echo "vds_max_{$state}_v = $&vds_max"
  echo "vg_max_{$state}_v = $&vg_max"
  set vce_state = ( $vce_state $&vce_max )
  set vcb_state = ( $vcb_state $&vcb_max )
  set vds_state = ( $vds_state $&vds_max )
  set vg_state = ( $vg_state $&vg_max )

  if $index = 1
    let p_on = -v(vcc_cb)*i(vcb_src) - v(vcc_cas)*i(vcas_src)
    set p_on = $&p_on
    set vb_cb_on = $&v(xdut.xcore.vb_cb)
    set vb_ce_on = $&v(xdut.xcore.vb_ce)
    set vb_cas_on = $&v(xdut.xcore.vb_cas)
  end
  if $index = 2
    let idle_ua = -1e6 * (i(vcb_src) + i(vcas_src) + i(vref_sense))
    set idle_ua = $&idle_ua
    set vb_cas_off = $&v(xdut.xcore.vb_cas)
  end
end
alter vcb_src  dc = $vcb_level
alter vcas_src dc = $vcas_level
alter ven_src  dc = $en_level

compose device_v values $vce_state $vcb_state $vds_state $vg_state
let device_vmax = vecmax(device_v)

echo "vb_cb_v = $vb_cb_on"
echo "vb_ce_v = $vb_ce_on"
echo "vb_cas_v = $vb_cas_on"
echo "vb_cas_off_v = $vb_cas_off"
if $states_failed = 0
  echo "device_vmax_v = $&device_vmax"
end
echo "idle_ua = $idle_ua"

* ----------------------------------------------------------------------------
* Transient from the supply ramp
* ----------------------------------------------------------------------------
* Read 41 to 43 ns after the en edge. The supply power settles with a time
* constant near 12 ns, longer than that of a single unit, because the mirror
* reference and its outputs heat by different amounts.
option method=gear reltol=1e-4
save v(vcc_cb) v(vcc_cas) i(vcb_src) i(vcas_src) v(xdut.xcore.vb_cb) v(xdut.xcore.vb_ce) v(xdut.xcore.vb_cas)
tran 20p 45n 0 50p
let p_supply = -v(vcc_cb)*i(vcb_src) - v(vcc_cas)*i(vcas_src)
let p_tran = -1
let vb_cb_tran = -1
let vb_ce_tran = -1
let vb_cas_tran = -1
meas tran p_tran      avg p_supply                from=43n to=45n
meas tran vb_cb_tran  avg v(xdut.xcore.vb_cb)     from=43n to=45n
meas tran vb_ce_tran  avg v(xdut.xcore.vb_ce)     from=43n to=45n
meas tran vb_cas_tran avg v(xdut.xcore.vb_cas)    from=43n to=45n

* The settled figures stand only if every measure ran and the transient
* agrees with the en-high operating point.
if p_tran > 0 & vb_cb_tran > 0 & vb_ce_tran > 0 & vb_cas_tran > 0
  let p_on = $p_on
  let supply_mw = p_tran * 1e3
  let supply_settle_pct = 100 * abs(p_tran - p_on) / p_on
  compose vb_error values abs($vb_cb_on - vb_cb_tran) abs($vb_ce_on - vb_ce_tran) abs($vb_cas_on - vb_cas_tran)
  let vb_settle_mv = 1e3 * vecmax(vb_error)
  echo "vb_settle_mv = $&vb_settle_mv"
  echo "supply_settle_pct = $&supply_settle_pct"
  if supply_settle_pct < 2
    echo "supply_mw = $&supply_mw"
  else
    echo "bias: transient supply power not settled, supply_mw withheld"
  end
else
  echo "bias: a transient measure failed, supply_mw withheld"
end
.endc

.end
