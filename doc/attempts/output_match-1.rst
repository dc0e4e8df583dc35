Output match, attempt 1: T2 primary tuning capacitance
=======================================================

Change: an extra capacitor of 30, 60 and 100 fF across the T2 primary (the
Q3 collectors), with the shunt-feedback cascode and the first T2 (210 pH to
69 pH, k = 0.76).

Run: signoff sim sparam at tt, slow_hot and fast_cold on the schematic,
exploration copies of commit bc56313 with the capacitor added.

Figure: Sdd22 worst in band -1.7 dB (30 fF, tt) down to -0.9 dB (100 fF),
against -2.4 dB without it. Sdd21 fell to 10.0 dB (30 fF) and -1.3 dB
(100 fF) at tt, because the primary already resonates below the band with
the Q3 collectors and the feedback branch. Worse on every count.
