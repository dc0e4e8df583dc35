Supply power under mismatch, attempt 1: degenerated reference and Q2 tail
==========================================================================

Change: the Q2 emitters share a 4.4 ohm tail (52 mV) and the vb_ce
reference has a 35 ohm emitter resistor, in place of one undegenerated
reference unit for eight Q2 units.

Run: .ci/run on a clean clone at commit f3d0965, row
supply_power_mismatch, 10 fixed-seed samples at tt on the extracted core.

Figure: 26.9 to 33.7 mW against 29.5 mW nominal, -8.8% to +14.4%. The first
cut gave 26.1 to 37.8 mW against 29.4 mW (-11% to +29%). The plan's budget
is 10%.
