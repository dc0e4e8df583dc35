Device voltage at 85 C and high supplies, attempt 3: two NMOS in series
=======================================================================

Change: from commit 6a563a9, the two clamp diodes replaced by two
sg13_hv_nmos (0.3 um by 7.5 um) in series, both gates on gate_cas, drawn
beside the stack resistor.

Run: ``signoff sim signoff/sicboost.toml bias`` at the rows' corners and
``signoff sim design/crossings.toml bias startup``, extracted core, drawn
and checked with DRC and LVS.

Figure: device_voltage_hot_high 1.437 to 1.531 V, met. The startup bench's
cb_first case then stopped on its first step (timestep too small in a
vb_cas sink unit, saturated with vcc_cas at 0) at the crossings fast_hot_low
and hbt slow with passives fast and hot, so startup_voltage had no figure
there. Not taken.
