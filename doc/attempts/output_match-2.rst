Output match, attempt 2: T2 turns ratio
=======================================

Change: the T2 primary and secondary inductances, in pairs from 100 pH to
400 pH (primary) and 50 pH to 250 pH (secondary), k = 0.76 and 0.85, and
with the 3.64 kohm de-Q resistor removed.

Run: signoff sim sparam at tt, slow_hot and fast_cold on the schematic,
exploration copies of commit bc56313 with the T2 values changed.

Figure: the output impedance at 73.5 GHz is 25 + 57j ohm (tt) and
11 + 40j ohm (fast_cold) with the first T2, low and inductive, because the
feedback lowers the collector impedance. A larger primary helps at tt and
slow_hot: 300 pH to 100 pH with k = 0.85 gave -8.5 dB and -8.1 dB there. At
fast_cold no pair did better than -4.5 dB (400 pH to 150 pH), and every
pair that brought fast_cold below -3 dB put Sdd11 at fast_cold above the
specification's -8 dB (-5.7 to -7.5 dB). Removing the de-Q resistor made
Sdd22 worse at every corner (-2.0 dB at tt).
