Supply power under mismatch, attempt 2: more units on iref and vb_ce
=====================================================================

Change: the iref reference as two units at 50 uA, each iref sink as four
units at 50 uA, every unit over a 1 kohm emitter resistor (50 mV), and the
vb_ce reference as two units at 0.86 mA over 77 ohm each.

Run: signoff sim bias --corner tt --samples 10 on the schematic, an
exploration copy of commit 5c92c8e with the mirror changed (not drawn).

Figure: 22.8 to 25.7 mW against 24.4 mW nominal, -6.8% to +5.2%. The
nominal fell by 5 mW because the density step of the two-unit reference was
underestimated, so the trim had to follow (attempt 3).
