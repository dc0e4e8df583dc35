Noise match, attempt 1: longer base winding, T1 at 0.9, PTAT reference
======================================================================

Change: on the drawn core of commit a45a4ab, the base winding raised from
95 to 120 pH, T1 scaled to 0.9 of its inductance (161 and 94.5 pH) and the
reference current made proportional to absolute temperature (100 uA at
27 C). The other balun values and the 7.6 um emitter capacitor were kept.

Run: exploration copies of the ``signoff sim signoff/sicboost.toml sparam``
and ``noise`` run folders at tt, slow_hot, slow_cold and fast_cold, on the
extracted core of commit a45a4ab, with the coil lines and the reference
source edited.

Figure: NF of 4.22, 5.75, 4.44 and 3.19 dB at tt, slow_hot, slow_cold and
fast_cold, with Sdd11 at most -10.54 dB, Sdd22 at most -11.31 dB, droop at
most 0.98 dB and Sdd21 of 13.84 dB at slow_hot. The tt target of 4.2 dB was
missed by 0.02 dB. A longer base winding alone lowered NF by about 0.08 dB
for each dB of Sdd11 given up (130 pH: 4.11 dB at -9.23 dB).
