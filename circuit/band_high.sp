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

.subckt coil_set in_p in_n out_p out_n e_p e_n ect b_p b_n bct_cb c1_p c1_n
+ b2_p b2_n bct_ce c3_p c3_n vcc_cb vcc_cas gnd

* input balun, primary centre tap grounded
xbalun in_p gnd in_n  b_p bct_cb b_n  e_p ect e_n  gnd  balun
+ lp=110p       ; 0.775 of the lower band
+ lb=93p        ; 0.775 of the lower band
+ le=25.6p      ; 0.775 of the lower band
+ k12=0.84 k13=0.79 k23=0.5 kh=0.3 ciw=10f cg=10f
+ f0=83.5g      ; Q of 12 at the band centre

* interstage T1, primary fed from vcc_cb at its centre tap, stepped down
xt1    c1_p vcc_cb c1_n  b2_p bct_ce b2_n  gnd  xfmr2
+ lp=124.8p     ; 0.775 of the lower band
+ ls=73.2p      ; 0.775 of the lower band
+ k=0.47 kh=0.3 ciw=10f cg=10f
+ f0=83.5g      ; Q of 12 at the band centre

* output T2, primary fed from vcc_cas, secondary centre tap grounded
xt2    c3_p vcc_cas c3_n  out_p gnd out_n  gnd  xfmr2
+ lp=122.5p ls=72.9p k=0.85 kh=0.3 ciw=10f cg=10f
+ f0=83.5g      ; Q of 12 at the band centre
.ends coil_set
