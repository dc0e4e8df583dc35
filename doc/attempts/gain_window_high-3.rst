Upper-band gain window, attempt 3: balun, T1 and T2 searched together
=====================================================================

Change: a shorter emitter winding (16 pH), a shorter base winding (85 pH)
and a longer primary (135 pH) on the balun, a longer T1 primary (140 pH)
and T2 at 120 and 80 pH, as built in circuit/band_high.sp.

Run: scratch copies as in attempt 2, then ``signoff sim
signoff/sicboost_high.toml sparam noise`` at the four corners and at the
four crossings on the extracted core of commit 91e4456.

Figure: Sdd21 of 12.22 dB at slow_hot and 20.47 dB at fast_cold, at least
12.26 dB at the crossings, with NF at most 6.65 dB at the corners and Sdd11
at most -15.2 dB. A primary of 155 pH or an emitter winding of 15 pH moved
slow_hot by under 0.05 dB and cost NF. The npn13G2 gives about 2 dB less
gain a stage at 83.5 GHz than at 73.5 GHz, so the 13 dB floor needs more
gain in the core, which both bands share, and was left unmet.
