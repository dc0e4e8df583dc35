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
