Gain window, attempt 2: loading and current
===========================================

Change: one change at a time: a resistor of 400 or 800 ohm across the Q2
bases and 20% more current in Q2 and Q3 (17 more fingers in xmp_ce), against
commit f8a82ed, and 600 ohm across the T1 primary, against a search point of
attempt 3.

Run: the same exploration copies as attempt 1, at tt, slow_hot, fast_cold
and the hbt-slow crossing.

Figure: the loading resistors lowered every corner by about the same
amount (400 ohm at the Q2 bases: -1.1 dB at slow_hot, -0.9 dB at fast_cold;
600 ohm at T1: -2.4 dB at both). The extra current lowered slow_hot to
12.1 dB and the crossing to 8.1 dB, because Q2 came close to saturation
(failure 22). The npn13G2 current gain at 73.5 GHz at 1.5 mA a unit is 3.45
at wcs and 85 C and 6.08 at bcs and -20 C, a 4.9 dB spread a stage, which
no change of the load removes.
