Device voltage with gate voltages, attempt 2: short pairs of 4 to 4.5 um
========================================================================

Change: from attempt 1, the clamp pair at 0.3 um wide and 4, 4.5 or
4.25 um long each, for about the same current with a tenth of the channel
charge.

Run: ``signoff sim`` of the bias and startup benches at the four corners of
both bands and the startup bench at the four crossings of both bands
(extracted core, one extraction for each length).

Figure: both rows met at every corner run (device_voltage_hot_high at most
1.536 V at 4 um) and the cold crossings settled within 4.4 mV. But one
operating point with vcc_cas at 0 failed at each length: the startup
bench's cb_first case stopped on its first step at the upper band's
slow_cold (4 um) and fast_cold (4.5 um), and the bias bench's cb_off state
failed gmin and source stepping at the upper band's slow_hot (4.25 um), so
its rows were not measured there. Not taken.
