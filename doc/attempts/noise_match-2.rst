Noise match, attempt 2: balun couplings and windings searched
=============================================================

Change: from attempt 1, the primary, both secondary windings and the three
couplings searched together with T1 on the same core, with every coupling
matrix kept positive definite and k12 and k13 at most 0.85. The chosen point
was a 144 pH primary, 120 pH base and 25.5 pH emitter windings, k12 of
0.85, k13 of 0.78 and k23 of 0.5, with T1 at 161 and 94.5 pH.

Run: the exploration copies of attempt 1, about 300 points at the four
corners, then the chosen point at the four crossings and over 1 to 200 GHz
for stability.

Figure: NF of 4.17, 5.78, 4.42 and 3.11 dB at tt, slow_hot, slow_cold and
fast_cold, Sdd11 at most -10.24 dB, droop at most 0.94 dB and Sdd21 of
13.48 dB at slow_hot. Both NF targets were met, by 0.03 and 0.02 dB. Along
the search front, NF at tt and Sdd11 traded at about 0.08 dB of NF for each
dB of Sdd11. NF peaks at 71 GHz and Sdd11 at 76 GHz, because the input
resonance sits below the band.
