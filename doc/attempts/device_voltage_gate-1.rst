Device voltage with gate voltages, attempt 1: divider tap and a long pair
=========================================================================

Change: from commit 9611b64, the divider's lower leg split into 66 kohm
over 177 kohm, the clamp gates on the tap at 0.73 of vb_cas, and the clamp
pair widened to 0.8 um by 10 um each for its current at 1.2 V of gate.

Run: ``signoff sim`` of the bias bench at the four corners of the lower
band and of the startup bench at its corners and, through
``design/crossings.toml``, its four crossings (extracted core).

Figure: device_voltage 1.39 V and device_voltage_hot_high 1.45 to 1.55 V,
both met, clamp gates at most 1.23 V. The startup bench withheld
vce_peak_v at slow_cold_high and hbt_fast_passives_slow_cold, where vb_cas
was 5.40 and 5.89 mV off after 28 ns in the together case (4.17 and 4.52
mV before). The long channel's charge slows the clamp current, and with it
the mirror, after each edge; the same pair gated by vb_cas gave 4.88 mV.
Not taken.
