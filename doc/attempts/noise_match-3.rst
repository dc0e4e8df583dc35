Noise match, attempt 3: smaller emitter capacitor with the balun searched again
===============================================================================

Change: the emitter capacitor xctune reduced from a 7.6 um to a 6.4 um
square (about 62 fF), drawn in the layout, and the balun and the T1
coupling searched again around it: 142 pH primary, 120 pH base and 33 pH
emitter windings, k12 of 0.84, k13 of 0.79 and k23 of 0.5, T1 at 161 and
94.5 pH with k of 0.47, and the reference current of attempt 1.

Run: exploration copies as in attempt 2 with the capacitor edited in the
extracted netlist (about 400 points, squares of 5.5 to 9.5 um), then
``signoff run signoff/core.toml`` (DRC, LVS and extraction pass) and
``signoff sim signoff/sicboost.toml`` at the four corners on the extracted
core of commit c161aed.

Figure: NF of 4.10, 5.70, 4.33 and 3.05 dB at tt, slow_hot, slow_cold and
fast_cold, Sdd11 at most -10.21 dB, Sdd22 at most -11.44 dB, droop at most
0.94 dB, Sdd21 of 13.31 dB at slow_hot and 20.46 dB at fast_cold. Both NF
targets are met with 0.10 dB to spare. With the same balun the 7.6 um
capacitor gave 4.22 and 6.03 dB.
