Upper-band gain window, attempt 2: interstage T1 alone
======================================================

Change: T1 searched from the scaled set, its coupling from 0.4 to 0.65, its
primary from 110 to 170 pH and its secondary from 60 to 87 pH, the balun
and T2 held. A 20% larger reference current was tried beside it.

Run: scratch copies of the sparam and noise run folders of commit fd19924
at the four corners, one coil set a folder, each deck through ngspice with
one thread; the reference current on ``signoff sim`` run folders edited by
hand (design review U2).

Figure: slow_hot from 10.43 to 11.51 dB with fast_cold from 17.98 to
19.62 dB. The larger reference current gave 11.84 and 19.81 dB. T1 sets
the peak and the output match more than the gain at 83.5 GHz.
