Upper-band gain window, attempt 1: lower-band coils scaled
=========================================================

Change: the balun, T1 and T2 of the 71 to 76 GHz band scaled to 0.775 of
their inductance, with Q = 12 at 83.5 GHz, around the released core.

Run: ``signoff sim signoff/sicboost_high.toml sparam noise`` at the four
corners on the extracted core of commit fd19924.

Figure: Sdd21 at 83.5 GHz of 11.24 dB at slow_hot and 18.99 dB at
fast_cold, against the plan's window of 13 to 20 dB. The gain peaks at
77.5 to 78 GHz and never exceeds 11.70 dB at slow_hot anywhere from 71 to
90 GHz (design review U1, U2).
