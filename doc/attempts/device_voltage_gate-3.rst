Device voltage with gate voltages, attempt 3: bench numerics
============================================================

Change: the circuit of attempt 2 at 4.5 and 4.25 um, with one of these in
the startup or bias bench: a 1 Tohm shunt from every node (rshunt), a
gmin of 1e-11, a retry of a stopped case with first steps of 2 and 12 ps,
or the cb_first case reached through a transient from zero with vcc_cas
ramping at 40 ns.

Run: ``signoff sim`` of the startup bench at the corners and crossings of
both bands, and of the bias bench at the upper band's slow_hot.

Figure: the shunt and the later ramp each moved the stopped cases to other
corners. The retry ran every case, but signoff counts the aborted first
transient in the log as a failed run. The gmin of 1e-11 solved the bias
states but moved the floating switch nodes by 60 mV at slow_cold, so it
changes the figures it should not. None taken; the benches are unchanged.
The 3.75 um pair ran every case with the benches as they were.
