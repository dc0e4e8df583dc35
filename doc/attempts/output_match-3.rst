Output match, attempt 3: weaker feedback
========================================

Change: the shunt feedback resistor at 700 ohm, 1 kohm and 2 kohm in place
of 500 ohm, which raises the collector impedance that T2 reflects.

Run: signoff sim sparam and compress at tt, slow_hot and fast_cold on the
schematic, exploration copies of commit 9e58b01 with the feedback added.

Figure: Sdd22 worst in band at fast_cold -1.6 dB (700 ohm), -2.1 dB
(1 kohm) and -2.8 dB (2 kohm), and at tt -2.9, -3.8 and -5.3 dB. The gain
spread grew to 7.5, 8.8 and 10.3 dB and the gain drop at -20 dBm at
fast_cold to 0.95, 1.30 and 2.10 dB, so the compression row fails before
the output match comes near -8 dB.
