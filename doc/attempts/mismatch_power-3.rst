Supply power under mismatch, attempt 3: more units, trimmed
===========================================================

Change: attempt 2 with the vb_ce reference resistors at 4 um by 1.6 um
(about 122 ohm each), which brings the nominal back to 29.7 mW.

Run: signoff sim bias --corner tt --samples 10 on the schematic, an
exploration copy of commit f3d0965 with the mirror changed (not drawn), and
the same run on the unchanged mirror for comparison.

Figure: 27.7 to 31.1 mW against 29.7 mW, -6.4% to +4.8%. The unchanged
mirror gave 27.7 to 31.5 mW against 29.5 mW (-5.8% to +7.1%) on the same
schematic draws. Both are within 10% on the schematic. The extracted core
draws its mismatch for renumbered devices, and there one of the ten samples
reaches +14.4%. Ten samples do not separate the two mirrors, so the mirror
was not redrawn.
