Device voltage at 85 C and high supplies, attempt 4: one NMOS diode
===================================================================

Change: from commit 6a563a9, the two clamp diodes replaced by one
diode-connected sg13_hv_nmos (0.3 um by 10 um, the longest the kit draws),
drawn beside the stack resistor (commit 4363293).

Run: ``signoff sim`` of the bias and startup benches at the rows' corners
and through ``design/crossings.toml`` in the lower band, then ``.ci/run``
on a clean clone of commit 333725e.

Figure: device_voltage_hot_high 1.427 to 1.514 V, met, and every startup
case ran in the lower band. In the CI run the upper band's startup bench
stopped on the first step of its cb_first case at slow_cold (timestep too
small in a vb_cas sink unit), so ``signoff/sicboost_high.toml`` failed.
Without the NMOS, or with the two diodes back in its place, the same deck
ran. A gmin of 1e-10 or 1e-11 in the bench moved the stop to other corners.
Not taken. The pair of NMOS gated by vb_cas, which is off while vcc_cas is
at 0, ran every case.
