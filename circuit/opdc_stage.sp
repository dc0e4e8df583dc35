* ============================================================================
* opdc_stage.sp         OPDC common-base input pair
* ============================================================================
* The balun drives each emitter and, in antiphase, the base of the same
* device (b_p against e_p), which raises the effective gm by
* A = n_g k12 + n_s k13. Sizes are from python3 design/opdc_design.py.

.subckt opdc_stage e_p e_n ect b_p b_n bct_cb vb_cb c1_p c1_n gnd

* ----------------------------------------------------------------------------
* Common-base pair Q1
* ----------------------------------------------------------------------------
xq1a_1  c1_p  b_p  e_p  gnd  npn13G2  Nx=1    ; 0.30 mA a unit, fT near 200 GHz
xq1a_2  c1_p  b_p  e_p  gnd  npn13G2  Nx=1    ; 5 units split rb + re to 23 ohm
xq1a_3  c1_p  b_p  e_p  gnd  npn13G2  Nx=1    ; same unit
xq1a_4  c1_p  b_p  e_p  gnd  npn13G2  Nx=1    ; same unit
xq1a_5  c1_p  b_p  e_p  gnd  npn13G2  Nx=1    ; same unit
xq1b_1  c1_n  b_n  e_n  gnd  npn13G2  Nx=1    ; same unit
xq1b_2  c1_n  b_n  e_n  gnd  npn13G2  Nx=1    ; same unit
xq1b_3  c1_n  b_n  e_n  gnd  npn13G2  Nx=1    ; same unit
xq1b_4  c1_n  b_n  e_n  gnd  npn13G2  Nx=1    ; same unit
xq1b_5  c1_n  b_n  e_n  gnd  npn13G2  Nx=1    ; same unit

* ----------------------------------------------------------------------------
* Emitter tuning and tail
* ----------------------------------------------------------------------------
* The emitter capacitor is sized for NF together with the balun, not for
* the centre of the match. Sdd11 dips near 63 GHz at tt and is worst at
* 76 GHz. With the balun as placed, the 7.6 um square of the power match
* gave 0.12 dB more NF at tt, 0.33 dB more at slow_hot and 0.8 dB more
* Sdd11.
xctune  e_p  e_n  cap_cmim  w=6.4u  l=6.4u    ; 62 fF
xrtail  ect  gnd  gnd  rppd  w=40u  l=0.5u    ; 5 ohm, 15 mV at 3 mA keeps the emitters near ground

* ----------------------------------------------------------------------------
* Base feed
* ----------------------------------------------------------------------------
* The centre-tap capacitor is returned through 20 ohm. With the capacitor
* alone, the base winding's common-mode loop took K_cc to -1.2 near 89 GHz
* at fast_cold. With the resistor, K_cc stays above 30 there.
xrdamp  vb_cb   bct_cb  gnd  rppd      w=2u   l=0.5u    ; 100 ohm, 0.4 mV at 4 uA keeps the mirror's Vbe
xrsnub  bct_cb  dcb     gnd  rppd      w=10u  l=0.5u    ; 20 ohm, damps the common-mode loop
xcdec   dcb     gnd          cap_cmim  w=20u  l=20u     ; 600 fF, 3.5 ohm at 75 GHz

.ends opdc_stage
