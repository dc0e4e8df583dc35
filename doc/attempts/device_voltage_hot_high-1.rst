Device voltage at 85 C and high supplies, attempt 1: a third clamp diode
========================================================================

Change: from commit 5e776ad, a third diode-connected npn13G2 unit in series
with xqclamp1 and xqclamp2, so that gate_cas sits at three Vbe with en low.

Run: an operating-point deck of the exploration copy (en low, then vcc_cb
off, then en high; not committed), through ``signoff sim --schematic`` at
tt, slow_hot and fast_cold taken to 85 C with 1.89 V and 1.26 V, at tt at
60 C and 1.89 V, and at fast_cold, slow_cold and slow_cold with 1.89 V.

Figure: the off Q2 units 1.355 V at fast_cold at 85 C (1.689 V before), but
with vcc_cb off gate_cas rose to 1.633 V at fast_cold, where three Vbe no
longer conduct, and the iref sinks saw 1.633 V Vce and Vcb. Not taken.
