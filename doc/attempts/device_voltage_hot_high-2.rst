Device voltage at 85 C and high supplies, attempt 2: a resistor under the clamp
===============================================================================

Change: from commit 5e776ad, an rppd resistor (0.5 um wide) between the
lower clamp diode and gnd, of 100, 200 and 400 kohm, so that the clamp
voltage rises with the current that the PMOS diode passes at 85 C.

Run: as in attempt 1, on the schematic.

Figure: the off Q2 units 1.630, 1.539 and 1.455 V at fast_cold at 85 C and
1.89 V, and the cold corners unchanged. The 400 kohm that gives a margin is
767 um of resistor, longer than the divider. Not taken.
