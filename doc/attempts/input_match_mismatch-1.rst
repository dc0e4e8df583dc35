Input match under mismatch, attempt 1: shorter base winding and T1
=================================================================

Change: from commit 4de9f54, the base winding lb from 120 to 115 pH and T1's
primary from 161 to 156 pH, to centre Sdd11 further below -10 dB.

Run: ``signoff sim signoff/sicboost.toml sparam noise`` at the four corners
and with 10 samples at tt, on a copy of commit 4de9f54 with the coil lines
edited, extracted core.

Figure: Sdd11 at most -11.03 dB at the corners and -9.29 dB in the worst
sample (against -8.58 dB), but NF 4.24 dB at tt and 5.78 dB at slow_hot,
over the 4.2 dB target at tt. Not taken.
