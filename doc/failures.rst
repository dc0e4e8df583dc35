=====================================
sicboost design and measurement faults
=====================================

Each entry gives what went wrong, its cause and the fix. Figures name the run
that showed them.

1. Mixed-mode ports paired wrongly
==================================

The first cut of the mixed-mode code renumbered the bench ports to in_p,
out_p, in_n, out_n before scikit-rf's ``se2gmm``. The known RLC four-port
(``tests/cases/rlc_four_port.sp`` through ngspice, ``make test``) then gave
Sdd21 of -34.8 dB at 73.5 GHz against -2.9 dB from the closed form.

Cause: ``se2gmm`` with two differential ports pairs adjacent ports (0 with 1,
2 with 3), which is already the bench order.

Fix: the bench order is converted as it is. The RLC test now holds Sdd11,
Sdd21, Sdd22 and the common-mode terms to 1e-4 of the closed form.

2. Noise source resistors not at 290 K
======================================

A resistor written with ``temp=16.85`` in ngspice 45 made its noise at 317 K,
not 290 K. A two-resistor test deck read 0.59 dB where 0.22 dB was expected,
and ``temp=-10.15`` gave 290 K at circuit temperatures of -20, 27 and 85 C.
ngspice reads the instance temperature as an offset from 27 C.

Fix: the noise bench makes its source and load resistors noiseless and adds
the 290 K source noise in closed form, F = 1 + added noise / 4kT0(100 ohm),
which holds at every corner temperature and does not depend on the offset.

3. No pi in ngspice's parameter expressions
===========================================

The coil models first wrote their series loss as ``2*pi*f0*L/q``. The
parameter parser of ngspice 45 has no ``pi`` and stopped with "Undefined
parameter [pi]" on the first sparam run. The constant 2 pi is now written out.

4. K refused across the bottom of the sweep
===========================================

The first sparam run of the whole amplifier at tt printed no K at all. The
plan's K code refused every point with \|S12 S21\| below 1e-12, and the
transformer-coupled amplifier is unilateral to the solver's precision below
8 GHz (\|Sdd12\| of 2e-15 at 1 GHz).

Cause: the floor was meant for the degenerate common mode of R1, where both
ports reflect fully and K is 0/0. Here the ports reflect 0.89 and 0.95, so K
is large, not undefined.

Fix: at a unilateral point K is bounded below by N / 2e-12, and that bound
stands in for it. The code still exits non-zero where a port reflects 1 or
more, or where no point transmits. The design review lists this as K1.

5. Transient gain damped by the integration method
==================================================

The first function run at tt read 19.9 dB against Sdd21 of 22.7 dB. The
deck used gear integration with 1 ps steps, about 14 a period, and gear
damps a 73.5 GHz tone through several resonant networks. Trapezoidal steps
at 0.25 ps read 22.66 dB and took 56 s.

Fix: trapezoidal integration with trtol=1 and reltol=1e-4, and 10 ps as
the largest step. The step then stays long while only the bias settles and
shortens under the tone, and the run reads 22.63 dB in 8 s.

6. Thermal settling slower than one device
==========================================

The plan took the thermal time constant as 5 ns, that of one npn13G2 unit.
The bias bench showed the supply power settling with a time constant near
12 ns, because the mirror's reference units and the devices they set heat
by different amounts. At fast_cold the power was still 1.2% off 28 ns after
en.

Fix: the bias bench reads 41 to 43 ns after en, and the function bench
starts its tone 60 ns after en.

7. Common-mode loops at the centre taps
=======================================

Each centre-tap decoupling capacitor first went straight to ground. With the
base winding's capacitor alone, K_cc fell to -1.2 near 89 GHz at fast_cold
(OPDC stage with its balun). At the T1 secondary and the Q3 bases, K_cc fell
below 1 once 30 pH of wiring was put in series with the capacitor.

Cause: the centre-tap inductance and the decoupling capacitor form a
common-mode loop with a common-base device, whose input turns negative
above its resonance (the case of R1).

Fix: every centre-tap capacitor returns through 20 ohm. K_cc is then at least
28.8 at every corner (signoff run at commit d0227d0), and stays above 13
with up to 100 pH of wiring.

8. Cascode reference running hot
================================

The vb_ce reference is a diode-connected unit at Vce = Vbe, twice the Vce of
Q2, so it self-heats more and carries more Early current. Fed at the current
of a Q2 unit, it left Q2 about 11% low.

Fix: the reference is fed 15% above a Q2 unit (1.72 mA), which brings Q2 to
1.50 mA a unit at tt.

9. Ideal input match overstates the input resistance
====================================================

The design script's ideal match chose a 294 pH base winding and 4 units of
Q1. ngspice with the cascode as load read about 80 ohm where the relation
gave 105 ohm, because base current at f/fT near 0.37 and feedback through
Cbc load the input.

Fix: 5 units of Q1 for 0.7 dB more gain at the same NF, and the base winding
shortened to 125 pH until Sdd11 was below -13.5 dB across the band. The
design script prints both the relation's choice and the circuit as built.

10. Design script check that could not fail
===========================================

The script's check of the balun values in the top level used numpy's
isclose with its default absolute tolerance of 1e-8, far larger than any
inductance in henry, so a wrong winding passed. The check now uses a
relative tolerance alone, and ``tests/test_design.py`` holds a wrong value
that it must refuse.
