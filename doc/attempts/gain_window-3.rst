Gain window, attempt 3: lead-capacitor feedback and Q2 headroom
===============================================================

Change: xr_cas raised to 1.19 kohm for Q2 headroom, a 4.6 fF capacitor
across a 950 ohm feedback resistor, then the coils searched again on the
drawn and extracted core, with the lead capacitor trimmed to 1.5 um square.

Run: exploration copies as in attempt 1, then ``signoff sim
signoff/sicboost.toml sparam`` at the four corners on the extracted core of
commit b9bdadb.

Figure: Sdd21 of 13.25 dB at slow_hot and 22.17 dB at fast_cold, with every
binding row and Sdd22 met. A search point with 12.6 dB at slow_hot reached
20.3 dB at fast_cold. The ceiling of 20 dB stood for the compression at
fast_cold, and the model's IP1dB there is now -17.5 dBm, 1.5 dB better than
the -19 dBm target, so the gain floor at slow_hot was kept and the ceiling
left unmet.
