* ============================================================================
* bias_mirror.sp        unit-ratio bias mirror with enable
* ============================================================================

.subckt bias_mirror iref en vb_cb vb_ce vb_cas vcc_cb vcc_cas gnd

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
xminv_p     en_b          en          vcc_cb      vcc_cb   sg13_lv_pmos w=2u   l=0.13u ng=1    ; minimum logic
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_n     en_b          en          gnd         gnd      sg13_lv_nmos w=1u   l=0.13u ng=1    ; minimum logic
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Reference and dummy on iref
* ----------------------------------------------------------------------------
* The kit draws one emitter area for each instance, with a sigma of 10%
* whatever its Nx, so every ratio is built from separate Nx=1 units that
* share their terminals. Six reference units at 16.7 uA each and twelve
* sink units at the same density leave 1.2% sigma in the supply power
* through this ratio, against 4.1% with one reference unit and two sinks.
* The lower density frees 46 mV of Vbe, which goes into the emitter
* resistors, so the pin sits where it did with one unit at 100 uA. The
* dummy takes iref while en is low, so the pin stays near one Vbe in both
* states.
xqref_1     iref          iref        emit_ref    gnd      npn13G2 Nx=1                       ; 16.7 uA, unit of the sinks
xqref_2     iref          iref        emit_ref    gnd      npn13G2 Nx=1                       ; same unit
xqref_3     iref          iref        emit_ref    gnd      npn13G2 Nx=1                       ; same unit
xqref_4     iref          iref        emit_ref    gnd      npn13G2 Nx=1                       ; same unit
xqref_5     iref          iref        emit_ref    gnd      npn13G2 Nx=1                       ; same unit
xqref_6     iref          iref        emit_ref    gnd      npn13G2 Nx=1                       ; same unit
xrref       emit_ref      sw_ref      gnd                  rppd w=4u l=15.35u                 ; 1 kohm, 100 mV at 100 uA, 4 um wide to match
xmref       sw_ref        en          gnd         gnd      sg13_lv_nmos w=10u  l=0.13u ng=2    ; 65 ohm, 6 mV at 100 uA
+ as=3.4p ad=1.9p ps=21.4u pd=10.8u

xqdummy     iref          iref        emit_dummy  gnd      npn13G2 Nx=1                       ; one unit at 100 uA gives the same pin voltage
xrdummy     emit_dummy    sw_dummy    gnd                  rppd w=1u l=1.67u                  ; 500 ohm, 50 mV at 100 uA
xmdummy     sw_dummy      en_b        gnd         gnd      sg13_lv_nmos w=10u  l=0.13u ng=2    ; same as xmref
+ as=3.4p ad=1.9p ps=21.4u pd=10.8u

* ----------------------------------------------------------------------------
* Current multiplier on vcc_cb
* ----------------------------------------------------------------------------
xqsink_cb_1  gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; twelve units, 200 uA into the PMOS diode
xqsink_cb_2  gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_3  gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_4  gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_5  gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_6  gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_7  gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_8  gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_9  gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_10 gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_11 gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xqsink_cb_12 gate_cb       iref        emit_sink_cb gnd     npn13G2 Nx=1                       ; same unit as xqref_1
xrsink_cb1  emit_sink_cb  sw_sink_cb  gnd                  rppd w=4u l=15.35u                 ; two copies of xrref, 500 ohm
xrsink_cb2  emit_sink_cb  sw_sink_cb  gnd                  rppd w=4u l=15.35u                 ; second copy
xmsink_cb   sw_sink_cb    en          gnd         gnd      sg13_lv_nmos w=20u  l=0.13u ng=4    ; twice xmref for twice the current
+ as=5.3p ad=3.8p ps=32.1u pd=21.5u

* The mirror ratio is the finger count, 5 fingers for each 100 uA. Short
* wide fingers keep the overdrive near 0.1 V with little gate charge,
* because xmp_ce keeps only about 0.16 V of drain headroom at 1.14 V and
* -20 C, and runs at the edge of saturation there,
* and the gate must slew 0.5 V within a few ns of the en edge. The diode
* drain sits 0.25 V above its gate so that its Vds is near the outputs'.
xmp_ref     drain_cb      gate_cb     vcc_cb      vcc_cb   sg13_lv_pmos w=50u  l=0.25u ng=10   ; 200 uA
+ as=11p ad=9.5p ps=64.4u pd=53.8u
xrlevel_cb  drain_cb      gate_cb     gnd                  rppd w=1u l=4.57u                  ; 1.25 kohm, 0.25 V at 200 uA
xmp_cb      vb_cb         gate_cb     vcc_cb      vcc_cb   sg13_lv_pmos w=150u l=0.25u ng=30   ; 600 uA for xqr_cb
+ as=30p ad=30p ps=172u pd=172u
xmp_ce      vb_ce         gate_cb     vcc_cb      vcc_cb   sg13_lv_pmos w=600u l=0.25u ng=120  ; 2.4 mA for xqr_ce
+ as=116p ad=114p ps=660u pd=646u
xmp_off     gate_cb       en          vcc_cb      vcc_cb   sg13_lv_pmos w=2u   l=0.13u ng=1    ; holds the mirror off, leakage only
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Common-base reference (vb_cb)
* ----------------------------------------------------------------------------
* Four units at half the Q1 unit density halve the spread of vb_cb against
* one unit at full density, and the emitter resistor takes the 18 mV of
* Vbe that the lower density frees, on top of the 15 mV of the OPDC tail.
* At six times iref the Q1 base current (about 4 uA) is under 1% of the
* reference current, and vb_cb sees about 100 ohm. The base winding's
* common-mode loop settles through that resistance, and with 300 uA into
* four units (280 ohm) its ringing ratio reached 0.079 at slow_cold.
xqr_cb_1    vb_cb         vb_cb       emit_cb     gnd      npn13G2 Nx=1                       ; 150 uA, half a Q1 unit's 0.3 mA
xqr_cb_2    vb_cb         vb_cb       emit_cb     gnd      npn13G2 Nx=1                       ; same unit
xqr_cb_3    vb_cb         vb_cb       emit_cb     gnd      npn13G2 Nx=1                       ; same unit
xqr_cb_4    vb_cb         vb_cb       emit_cb     gnd      npn13G2 Nx=1                       ; same unit
xre_cb      emit_cb       gnd         gnd                  rppd w=8u l=1.64u                  ; 62 ohm, 37 mV at 600 uA, trimmed for vb_cb at tt
xmoff_cb    vb_cb         en_b        gnd         gnd      sg13_lv_nmos w=2u   l=0.13u ng=1    ; pulls vb_cb low, carries no current
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Common-emitter reference (vb_ce)
* ----------------------------------------------------------------------------
* The kit scales each unit's emitter resistance with its area draw, and a
* single reference unit at the Q2 density drops tens of mV across it, so
* its draw alone gave the supply power 3.4% sigma. Four units at 0.4 of
* that density drop less and average their draws, for about 1%. The
* emitter resistor takes the Vbe that the lower density frees, and the Q2
* tail drop. The 2.4 mA keep the source resistance of vb_ce near 70 ohm,
* so the common-mode loop of T1 settles as fast as before.
xqr_ce_1    vb_ce         vb_ce       emit_ce     gnd      npn13G2 Nx=1                       ; 600 uA, 0.4 of the Q2 unit density
xqr_ce_2    vb_ce         vb_ce       emit_ce     gnd      npn13G2 Nx=1                       ; same unit
xqr_ce_3    vb_ce         vb_ce       emit_ce     gnd      npn13G2 Nx=1                       ; same unit
xqr_ce_4    vb_ce         vb_ce       emit_ce     gnd      npn13G2 Nx=1                       ; same unit
xre_ce      emit_ce       gnd         gnd                  rppd w=8u l=1.29u                  ; 51 ohm, trimmed for the Q2 current at slow_hot
xmoff_ce    vb_ce         en_b        gnd         gnd      sg13_lv_nmos w=2u   l=0.13u ng=1    ; pulls vb_ce low, carries no current
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Cascode base (vb_cas)
* ----------------------------------------------------------------------------
xqsink_cas1 gate_cas      iref        emit_sink_cas1 gnd   npn13G2 Nx=1                       ; two units, 200 uA into the hv PMOS diode
xqsink_cas2 gate_cas      iref        emit_sink_cas2 gnd   npn13G2 Nx=1                       ; second unit
xrsink_cas1 emit_sink_cas1 sw_sink_cas gnd                 rppd w=1u l=1.70u                  ; 510 ohm, 100 uA at the pin voltage of the xqref units
xrsink_cas2 emit_sink_cas2 sw_sink_cas gnd                 rppd w=1u l=1.70u                  ; same as xrsink_cas1
xmsink_cas  sw_sink_cas   en          gnd         gnd      sg13_lv_nmos w=20u  l=0.13u ng=4    ; twice xmref for twice the current
+ as=5.3p ad=3.8p ps=32.1u pd=21.5u

xmph_ref    gate_cas      gate_cas    vcc_cas     vcc_cas  sg13_hv_pmos w=80u  l=0.5u  ng=16   ; 200 uA, hv on the 1.8 V rail
+ as=16.7p ad=15.2p ps=96.7u pd=86.1u
xmph_cas    vb_cas        gate_cas    vcc_cas     vcc_cas  sg13_hv_pmos w=240u l=0.5u  ng=48   ; 600 uA into the stack
+ as=47.1p ad=45.6p ps=269u pd=258u

* The stack sets vb_cas one Vbe plus the 50 mV Q2 tail and 0.55 V of Q2
* collector headroom above ground. With 0.45 V, Q2's Vce fell to 0.36 V at
* 85 C with fast resistors, and Sdd21 lost 1.3 dB there. At 600 uA the Q3
* base current (about 20 uA) moves vb_cas by 24 mV.
xr_cas      vb_cas        stack_cas   gnd                  rppd w=2u l=9.0u                   ; 1.19 kohm, Q2 headroom over the tail and the Vbe step to Q3 density
xqr_cas     stack_cas     stack_cas   emit_cas    gnd      npn13G2 Nx=1                       ; 0.6 mA, 40% of the density of a Q3 unit
xmsw_cas    emit_cas      en          gnd         gnd      sg13_lv_nmos w=20u  l=0.13u ng=4    ; 30 ohm at 600 uA
+ as=5.3p ad=3.8p ps=32.1u pd=21.5u

* The divider always draws about 6 uA. With en low it holds vb_cas at 0.8
* of vcc_cas, and at most 0.17 V above that with the mirror's share of the
* clamp current below, near its en-high level. Q3 then never carries the
* whole of vcc_cas, and the stack moves vb_cas little when en rises. A
* lower ratio leaves vb_cas short of its level after a late vcc_cb at the
* cold crossings. The capacitors to vcc_cas lift vb_cas with a supply
* ramp, before the divider can.
xrdiv_top   vcc_cas       vb_cas      gnd                  rppd w=0.5u l=117u                 ; 61 kohm, vb_cas at 0.8 of vcc_cas
xrdiv_mid   vb_cas        gate_clamp  gnd                  rppd w=0.5u l=127u                 ; 66 kohm, with xrdiv_bot the 243 kohm under vb_cas
xrdiv_bot   gate_clamp    gnd         gnd                  rppd w=0.5u l=340u                 ; 177 kohm, clamp gates at 0.73 of vb_cas
xcup_cas1   vcc_cas       vb_cas                           cap_cmim w=45u l=30u               ; 2.1 pF, with xcup_cas2 holds Q3 under 1.5 V as vcc_cas ramps with Q2 on
xcup_cas2   vcc_cas       vb_cas                           cap_cmim w=35u l=30u               ; 1.6 pF, the rest of the column beside xcgate_cas

* With iref at 0 or en low, only the clamp draws on gate_cas. Its
* thick-oxide NMOS pair, gated from the divider at 0.73 of vb_cas, sinks
* 0.4 to 1.3 uA, so the PMOS diode carries no more and xmph_cas lifts
* vb_cas at most 0.17 V above the divider. gate_cas then sits 0.35 V or
* more under vcc_cas and at 1.54 V at most, under the 1.6 V that the iref
* sinks may see with their bases at 0. A clamp to a fixed level, such as
* two Vbe, leaves the mirror on at 85 C, and it then pulls vb_cas up to
* vcc_cas. With en high the clamp takes at most 0.7 uA of the sinks'
* 200 uA, and with vcc_cas at 0 it is off. The loop from vb_cas through
* the clamp and the mirror back to vb_cas has a DC gain of about 0.35 at
* most (fast_cold, from the slope of vb_cas against vcc_cas, 1.23 against
* the divider's 0.8), so it does not latch. The clamp gates sit at 1.22 V at
* most, where vb_cas itself reaches 1.67 V with en low at vcc_cas 1.89 V.
* The capacitor keeps the gate from following a fast vcc_cas ramp.
xmclamp1    gate_cas      gate_clamp  clamp_cas   gnd      sg13_hv_nmos w=0.3u l=3.75u ng=1    ; narrowest hv width; the length sets the current, and a short channel's small charge lets vb_cas settle after en
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmclamp2    clamp_cas     gate_clamp  gnd         gnd      sg13_hv_nmos w=0.3u l=3.75u ng=1    ; in series, 7.5 um in all
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcgate_cas  gate_cas      gnd                              cap_cmim w=8u  l=8u                ; 0.1 pF, more slows the en edge of vb_cas

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
xcdec_cb1   vcc_cb        gnd                              cap_cmim w=30u l=30u               ; 1.4 pF
xcdec_cb2   vcc_cb        gnd                              cap_cmim w=30u l=30u               ; 1.4 pF
xcdec_cas1  vcc_cas       gnd                              cap_cmim w=30u l=30u               ; 1.4 pF
xcdec_cas2  vcc_cas       gnd                              cap_cmim w=30u l=30u               ; 1.4 pF


.ends bias_mirror
