Gain window, attempt 1: coils, feedback resistor and de-Q
=========================================================

Change: T1 and T2 inductances, ratios and couplings, the balun scale, the
feedback resistor (280 to 640 ohm) and the de-Q resistor, searched
together from the design of commit f8a82ed. Each point was judged at tt,
slow_hot, fast_cold and the crossing hbt slow, passives fast, hot, low
supplies, by Sdd21 at 73.5 GHz against 13 dB at slow_hot and 20 dB at
fast_cold.

Run: exploration copies of the extracted core of commit f8a82ed (``signoff
sim signoff/sicboost.toml sparam`` run folders, with the coil lines and the
two resistor lengths edited), about 150 points.

Figure: the spread between slow_hot and fast_cold stayed between 7.2 and
9 dB. All coils scaled to 0.92 with the 450 ohm resistor gave 13.1 dB
at slow_hot and 20.3 dB at fast_cold, with Sdd22 at -2.2 dB and 11.4 dB at
the crossing.
