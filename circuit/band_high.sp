* ============================================================================
* band_high.sp          81 to 86 GHz band: its edges and the coil set
* ============================================================================
* The configuration of the band includes this file ([spice] include), so
* every bench, the measurement code and the model bench take the band from
* it. The core between the coils is the same for both bands.
.param f_low    = 81e9
.param f_high   = 86e9
.param f_centre = 83.5e9
.csparam f_low    = {f_low}
.csparam f_high   = {f_high}
.csparam f_centre = {f_centre}

* upper drive level of the model's fit; -15 dBm compresses slow_hot by
* only 0.36 dB against the fit's least 0.3 dB (design review U5)
.param fit_drive_dbm = -13

.subckt coil_set in_p in_n out_p out_n e_p e_n ect b_p b_n bct_cb c1_p c1_n
+ b2_p b2_n bct_ce c3_p c3_n vcc_cb vcc_cas gnd

* input balun, primary centre tap grounded. At 83.5 GHz the npn13G2 gives
* about 2 dB less gain a stage than at 73.5 GHz, and no coil set lifts
* slow_hot much above 12 dB, so the windings were searched on the extracted
* core at the four corners for the most gain at slow_hot, with NF under 7 dB
* and Sdd11 under -14 dB for margin under mismatch.
xbalun in_p gnd in_n  b_p bct_cb b_n  e_p ect e_n  gnd  balun
+ lp=135p       ; longer than 0.775 of the lower band, Sdd11 -17 dB against -10 dB
+ lb=85p        ; base ratio 0.79, base and emitter stay within 25 degrees of antiphase to 95 GHz
+ le=16p        ; emitter ratio 0.34, shorter than 25.6p for 1 dB of gain at slow_hot and 0.26 dB more NF
+ k12=0.84 k13=0.79 k23=0.5 kh=0.3 ciw=10f cg=10f
+ f0=83.5g      ; Q of 12 at the band centre

* interstage T1, primary fed from vcc_cb at its centre tap, stepped down
* about 1.4:1 in turns, which keeps the Q2 base swing and the compression at
* fast_cold near those of the lower band
xt1    c1_p vcc_cb c1_n  b2_p bct_ce b2_n  gnd  xfmr2
+ lp=140p       ; longer primary for 0.3 dB of gain at slow_hot, 155p costs 0.4 dB and 0.35 dB of NF
+ ls=73p        ; 0.775 of the lower band
+ k=0.47        ; 0.4 to 0.65 moves the gain by under 0.2 dB and moves the peak
+ kh=0.3 ciw=10f cg=10f
+ f0=83.5g      ; Q of 12 at the band centre

* output T2, primary fed from vcc_cas, secondary centre tap grounded
xt2    c3_p vcc_cas c3_n  out_p gnd out_n  gnd  xfmr2
+ lp=120p       ; 105p puts Sdd22 at -9 dB, 130p costs 0.3 dB of gain at slow_hot
+ ls=80p        ; longer than 0.775 of the lower band for Sdd22 of -10.9 dB at fast_cold
+ k=0.85 kh=0.3 ciw=10f cg=10f
+ f0=83.5g      ; Q of 12 at the band centre
.ends coil_set
