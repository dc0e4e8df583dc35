======================================
sicboost design and measurement faults
======================================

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

11. Reference drop beyond the mirror's headroom
===============================================

The first emitter resistor of the vb_ce reference dropped 0.1 V, to match a
0.1 V Q2 tail. vb_ce then sat at 1.02 V at slow_cold, 0.12 V below the
1.14 V supply, and the lv PMOS that feeds the reference ran out of drain
headroom. Q2 came out at 1.10 mA a unit at slow_cold and 1.31 mA at tt
against 1.5 mA (bias bench, exploration copies of commit bc56313).

Fix: the tail and the reference drop about 50 mV, and the reference
resistor is trimmed to 35 ohm for 1.52 mA a unit at tt. A supply of 1.8 V
for the reference was refused, because its PMOS would carry about 1.9 V with
en low.

12. Tail resistor below the kit's minimum length
================================================

The Q2 tail was written as rppd w=40u l=0.4u. The kit's minimum length is
0.5 um (rule Rppd.e), and its PCell drew 0.5 um with only a console message,
so LVS of the drawn cascode refused the device.

Fix: w=45u l=0.5u, 4.44 ohm against the 4.35 ohm intended.

13. Common-mode settling after the cascode change
=================================================

The common_mode_decay row failed at every corner once the shunt feedback
and the Q2 tail were in (0.070 to 0.118 of the first swing on the
schematic). The centre-tap voltages did not ring; they settled without
overshoot but slower, because each feedback DC block charged through its
500 ohm resistor from the T2 centre tap, and the T1 centre-tap capacitor
charged through a feed that the reference's emitter resistor had raised.

Fix: the DC blocks went from 300 to 100 fF and the T1 centre-tap capacitor
from 1 to 0.5 pF, which gives 0.023 to 0.034 on the extracted core. The
smaller capacitor first broke LVS of the drawn core, see 15.

14. Gain peak below the band after extraction
=============================================

The schematic without wire loads peaked at 80 to 86 GHz. The extracted core
added 10 to 18 fF on every RF net and moved the peak to 64 to 68 GHz. The
clean-clone run at commit 568cb68 then missed flatness at slow_hot
(3.006 dB), and the function row read 10.86 dB there.

Fix: T1 and T2 were scaled to 0.85 of their inductance, T2 coupled at
k = 0.85, and the base winding shortened from 125 to 95 pH, which had been
needed once the input resistance fell to 41 ohm differential at fast_cold.
The coils are outside the core, so the drawn core was not changed for this.

15. Block placement taken from a bounding box
=============================================

The core placed the cascode by the edges of its bounding box, which the
centre-tap capacitors set, and its gnd columns landed on those capacitors'
bottom plates. A narrower capacitor moved the cascode against the fixed
routes and left the substrate tie of the OPDC stage joined only through the
substrate, which LVS reported.

Fix: the cascode's half-width is a constant of the layout, and both bottom
plates reach the block edge whatever the capacitor's size.

16. Probes lost on the extracted core
=====================================

The bias bench probed inner nets by their hierarchical names. The extracted
core is flat, so they became xcas_e3_p and alike, and the bench failed. The
emitters of the iref sink units carry no name at all after extraction.

Fix: the bench probes the flat names and takes the sink voltages at the
switch node below the 500 ohm emitter resistors, which reads 50 mV above the
true Vce and so errs high.

17. Drive sweep refused by its own exit code
============================================

The first drive sweep stopped at every corner, because signoff sim exits
non-zero where a level misses the compression row, which the upper levels
of a sweep must. The script now judges the run by whether every level
printed its figure.

18. Planted fault out of step with the top level
================================================

The coil retune of 14 changed the balun line of the top level, which the
reverse_base_winding patch carries as context. The patch then failed to
apply, which the faults check counts as a failure, and CI at commit 5c92c8e
would have failed there. The patch was made again against the retuned top
level, and a run confirmed the catch (Sdd11 -1.6 dB at tt and +1.3 dB at
fast_cold).

19. Model sweep stalled on a floating source
============================================

The first drive sweep of the model ran for 11 minutes, grew to 2.9 GB and
printed no level. The model held only differential elements, so the source
loop of the sweep deck had no DC path to ground, the matrix was singular at
in_n, and each transient stalled on "timestep too small". The S-parameter
deck had hidden it, because its port sources are grounded.

Fix: the model carries a common-mode conductance at each port, taken from
the sum of the two pin voltages, which stands for the grounded centre taps
of the balun and T2 and carries no differential current. The sweep of 49
levels and the model's S-parameter and noise runs now take about 8 s
together.

20. tanh compression law too soft
=================================

The first model used tanh on the drive voltage. Worked out with the
limiter's describing function on the recorded drive sweep (design review,
section 3.2), a tanh fitted at one compressing level put the 1 dB point
1.3 dB below the transistors' at fast_cold, because these transistors
compress harder than tanh beyond 1 dB. The model would then have failed the
ip1db row where the transistors meet it.

Fix: a Rapp limiter with its knee fixed at 1.75, which the same working put
within 0.25 dB of the swept points at every corner, and which the model
bench runs confirmed (design review, section 3.4).

21. Output match lost where the loop gain is highest
====================================================

Sdd22 was -3.9 dB at fast_cold and -6.9 dB at tt on the extracted core at
commit f8a82ed (design review D2). The admittance at the Q3 collectors,
taken with T2 removed, showed why: the resistive shunt feedback added 0.8 to
1.6 mS of conductance and -2.6 fF (slow_hot) to -5.7 fF (fast_cold) of
capacitance, because the fed-back current lags by the phase of the loop and
grows with fT. More de-Q could not hold the susceptance spread of 2.8 mS
against a conductance near 1.5 mS.

Fix: a 1.5 um square cmim (3.6 fF, 4.0 fF with its wiring) across each
950 ohm feedback resistor leads the fed-back current by about the phase of
the loop. The collector admittance then spreads over 2.5 to 4.9 mS and
23.7 to 28.2 fF (exploration run on the extracted core of commit 1ac4b3d),
and T2 was retuned to 158 to 94 pH. Sdd22 is -9.3 dB at fast_cold and
-12.2 dB or lower at the other corners (CI run at commit ffbdd21,
extracted).

22. Q2 near saturation at 85 C with fast resistors
==================================================

At the crossing hbt slow, passives fast, hot and low supplies, Sdd21 was
11.5 dB against 12.9 dB at slow_hot. The operating point put Q2 at
Vce = 0.36 V there (0.44 V at tt), because xr_cas, which sets vb_cas, follows
the resistor corner while the Vbe it adds to does not. Q2's Vcb was then
-0.5 V. A trial with 20% more current in the cascode made it worse (8.1 dB
at that crossing), for the same reason.

Fix: xr_cas from 950 ohm to 1.19 kohm, which raises vb_cas by about 0.13 V.
Q2 keeps 0.46 V at that crossing and 0.55 V at tt, and Q3 still has 1.12 V
or more (operating points of the extracted core of commit 1ac4b3d). Sdd21
at the crossing rose by 1.3 dB in the exploration runs.

23. Model drive level below the fit's threshold
===============================================

After the rebalance, the model bench at slow_hot stopped with "0.26 dB of
compression at -17 dBm, less than 0.3 dB: the compression term is unfitted"
(``signoff sim ... model --corner slow_hot`` at commit b9bdadb). The
design had become linear enough that the upper drive level no longer
compressed it at the slow corner.

Fix: the upper level of the model's transistor drive is -15 dBm, which
compresses the transistors by 0.47 dB at slow_hot and 2.1 dB at fast_cold.

24. Series noise voltage miscompiled
====================================

The first correlated noise model wrote the input noise voltage as a
voltage contribution, ``V(in_p, in_x) <+ V(noise_e)``. OpenVAF compiled it to
a Sdd21 8 dB low, while the same line with a factor of 2 or ``+ 0.0``
compiled correctly. The model now uses current contributions only and takes
the port voltage as V(in_p, in_n) less V(noise_e). A test compares the
compiled model's NF at five source resistances with its equations.

25. Device voltages outside the both-supplies state
===================================================

With vcc_cb and en at 0 and vcc_cas at 1.89 V, gate_cas floated to vcc_cas
less one threshold and put xqsink_cas1 and xqsink_cas2 at 1.74 V, and at
power-up Q3 reached 1.79 V (tt) and 1.88 V (fast_cold) for a few ns while
vb_cas rose (design review D3 and D4). Neither state was run by a bench.

Fix: two diode-connected units clamp gate_cas to ground, 2.1 and 1.6 pF lift
vb_cas with vcc_cas, and the divider holds vb_cas near its en-high level.
The bias bench now covers each supply alone, and the startup bench three
power-up orders. The largest figures are 1.41 V (DC) and 1.49 V (transient),
both at fast_cold.

26. Planted T2 centre-tap fault no longer caught
================================================

The T2 centre tap on vcc_cb took the model's IP1dB at fast_cold from -17.53
to -19.96 dBm after the rebalance (model bench runs at commit d64b083), 0.04 dB
short of the ip1db row, and the compression row held at 0.64 dB. The rebalance had given the output stage
that much more room, and no margin was given back to keep the fault caught.

Fix: the fault is replaced by a slip of the same kind that is caught, the
supply taps of T1 and T2 swapped (``tests/faults/supply_taps_swapped.patch``).
In the CI run at commit ffbdd21 it failed device_voltage at every corner
(1.71 to 1.89 V) and ip1db at fast_cold (-20.13 dBm).

27. Correlation inductor left a node with no DC path
====================================================

The first model with a correlation inductance carried its current on a state
node driven by V(noise_e) alone. ngspice stopped the operating point with
"singular matrix: check node l_cor_state" and fell back to a transient one,
because V(noise_e) rests at zero and the node had nothing to fix its DC
level (model bench at tt on the extracted core, branch of the model work).

Fix: 1 mohm (r_cor) in series with l_cor, about 1e-5 of its reactance at
200 pH. The compiled model's NF from ten sources then matched its closed
form to 6e-5 dB (tests/test_model.py).

28. Supply-tap fault no longer caught by the model row
======================================================

After the input retune the swapped supply taps of T1 and T2 moved the
model's IP1dB at fast_cold from -17.44 to -18.39 dBm only, 1.6 dB short of
the -20 dBm of row ip1db (``signoff sim signoff/sicboost.toml model
--corner fast_cold`` on a patched copy of commit e9f9636). The PTAT
reference lowers the bias at -20 C, and the output stage keeps more room
than the stage that now compresses first. The T2 centre tap on vcc_cb
(-18.12 dBm), T1's coupling written 0.74 for 0.47 (-15.84 dBm), T1's
windings swapped and T2's coupling written 0.58 for 0.85 (both stop the
fit with f_band on its bound) were tried and none fails a model row.

Fix: the slip stays aimed at device_voltage, which it fails at every corner
(1.71 to 1.89 V). A sign slip in the model's correlation capacitance is
planted in its place and fails model_noise_reactive by 5.9 to 6.7 dB. No
circuit slip that fails a model row is planted, which stands in
``signoff/pending`` as circuit-fault-model-row.

29. Coil comments broke the netlist parsers
===========================================

The reasons placed beside the new coil values in ``circuit/sicboost.sp``
first made ``tests/test_coils.py`` read the comment's last word as the
subcircuit name, because it stripped only ``$`` comments. The test now
strips ``;`` and ``$`` comments alike, as the other readers of the netlist
do. The comments hold no ``=``, because three readers take ``key=value``
words from the coil lines.

30. A test fixed on one coil value
==================================

``test_top_level_balun_mismatch_is_refused`` replaced the literal
``lb=95p``, so it would have stopped testing once the base winding changed.
It now replaces whatever lb value the top level holds.

31. Exploration edit that changed nothing
=========================================

In the exploration of the emitter capacitor, the size substitution looked
for ``w= l=`` while the extracted netlist writes ``l= w=``. Points at 6.5
and 8.5 um therefore read exactly like 7.6 um. The edit is now checked to
change the deck before a point is run, and the capacitor turned out to be a
strong lever (noise match attempt 3).

32. The lower band's T1 in the upper band fails no row
======================================================

The planted fault for the upper band builds it with the interstage T1 of
the lower band. Once the balun and T2 had been searched, every row still
held with that T1 (Sdd21 11.99 dB at slow_hot, Sdd22 -8.54 dB at
fast_cold), and the model bench stopped at slow_hot and slow_cold on its
noise fit, which signoff counts as no catch (``signoff run
signoff/sicboost_high.toml --only faults`` on a patched copy of commit
bad127d).

Fix: none in the design, which was not made weaker to catch it. The patch
stays in tests/faults, out of the configuration, and
``signoff/pending`` lists it as high-band-t1-fault.

33. Scaled coils left the upper band short of gain
==================================================

The first upper-band coil set, the lower band's scaled by 0.775, gave
11.24 dB at slow_hot, 0.24 dB over the row, and a transient gain of
11.18 dB (design review U1). A search of T1 alone moved slow_hot by under
0.3 dB, because the gain at 83.5 GHz is set by the transistors and the
input drive, not by the interstage.

Fix: a shorter emitter winding and a longer primary on the balun, with T1
and T2 searched beside it (design review, section 6.1), for 12.22 dB at
slow_hot. The plan's 13 dB floor stays pending as gain-window-high.

34. Bench and fault patches written against the old top level
=============================================================

Moving the coils into the band files left the two lower-band fault
patches written against ``circuit/sicboost.sp``, where their lines no
longer were. They were rewritten against ``circuit/band_low.sp`` in the
same change, but a branch made before it applied the old patches and
failed the faults check of the lower band ("hunk FAILED").

35. No circuit slip caught by a row of the model
================================================

A row of the model counts a planted slip only where the model is fitted at
every corner, because a fit that stops leaves the row unmeasured and signoff
then counts no catch. The slips below were tried on patched copies of commit
a7116a3 with the extracted core. Each was first run in the compress bench at
fast_cold at the fit's upper drive level of -15 dBm, where the unpatched
drop is 2.04 dB and the model gives -17.44 dBm. The IP1dB that the fit's
law gives for each drop was worked out with the limiter's describing
function, which reads the unpatched drop within 0.03 dB of the model. These
figures are listed below.

.. list-table::
   :header-rows: 1

   * - Slip
     - Sdd21 at -40 dBm
     - Drop at -15 dBm
     - IP1dB from the law
   * - T1 secondary centre tap on bct_cb
     - 16.19 dB
     - 0.78 dB
     - -14.2 dBm
   * - T1 winding values swapped (94.5p primary, 161p secondary)
     - 12.08 dB
     - 0.42 dB
     - -12.5 dBm
   * - T1 primary 116p for 161p
     - 17.45 dB
     - 0.94 dB
     - -14.8 dBm
   * - T1 primary 94.5p, the secondary's value
     - 15.47 dB
     - 0.63 dB
     - -13.6 dBm
   * - T1 written with T2's values (158p, 94p, k 0.85)
     - 18.39 dB
     - 1.02 dB
     - -15.0 dBm
   * - T1 f0 7.35g for 73.5g (Q of 120)
     - 22.03 dB
     - 3.02 dB
     - -19.1 dBm
   * - Balun f0 7.35g for 73.5g
     - 21.23 dB
     - 2.50 dB
     - -18.3 dBm
   * - Balun emitter winding 120p, the base winding's value
     - 13.43 dB
     - 0.21 dB
     - none, under the fit's 0.3 dB
   * - Balun base centre tap on bct_ce
     - 6.99 dB
     - -0.22 dB, the gain rises
     - none, the fit stops
   * - T2 winding values swapped (94p primary, 158p secondary)
     - 18.83 dB
     - 4.17 dB
     - -20.8 dBm
   * - T2 primary 94p, the secondary's value
     - 18.68 dB
     - 3.84 dB
     - -20.3 dBm
   * - T2 primary 79p, half its winding
     - 17.68 dB
     - 4.41 dB
     - -21.1 dBm
   * - T2 written with half-winding values (79p, 47p)
     - 16.08 dB
     - 4.41 dB
     - -21.1 dBm
   * - T2 secondary 158p, the primary's value
     - 20.50 dB
     - 2.83 dB
     - -18.8 dBm
   * - T2 secondary 49p for 94p
     - 19.54 dB
     - 1.26 dB
     - -15.7 dBm
   * - T2 primary 185p for 158p
     - 20.29 dB
     - 2.17 dB
     - -17.7 dBm
   * - T2 coupling 0.58 for 0.85
     - 18.80 dB
     - 1.06 dB
     - -15.2 dBm
   * - T2 coupling 0.47, T1's value
     - 17.38 dB
     - 0.83 dB
     - -14.4 dBm
   * - T2 interwinding capacitance 100f for 10f
     - 19.70 dB
     - 2.34 dB
     - -18.0 dBm

T1's f0 written as 73.5 without its unit left T1 almost lossless, and the
operating point of that run did not converge in 4 minutes (gmin and source
stepping failed), so it was stopped. The slips that came near a row were run
in the model bench, at the four corners or until the fit stopped. Every one
of them stopped the fit at one corner at least, as listed below.

.. list-table::
   :header-rows: 1

   * - Slip
     - Row and figure
     - Fit stopped at
   * - T2 loss frequency 735g for 73.5g (Q of 1.2)
     - model_gain, slow_hot 3.96 dB, tt 8.89 dB
     - slow_cold, 1/l_in negative
   * - T2 ground capacitance 100f for 10f
     - ip1db, fast_cold -22.05 dBm
     - tt and slow_hot (1/l_in), slow_cold (c_in)
   * - T2 primary 79p, half its winding
     - model_gain, slow_hot 9.38 dB
     - tt and slow_cold (1/l_in), fast_cold (c_in)
   * - T2 winding values swapped
     - model_gain, slow_hot 10.58 dB
     - slow_cold and fast_cold, 1/l_in negative
   * - T2 secondary centre tap written last (out_p out_n gnd)
     - model_gain, tt 6.71 dB, fast_cold 10.33 dB
     - slow_hot, noise fit 0.555 dB off (slow_cold not run)
   * - T1 secondary centre tap on bct_cb
     - model_gain, transistors' Sdd21 9.22 dB at slow_hot
     - slow_hot, c_in negative
   * - Core supply pins swapped in the top-level instance
     - ip1db, fast_cold -21.76 dBm
     - tt (the gain rose 2.25 dB with drive), slow_cold and slow_hot
       (drive transient failed)

A slip after the Q2 bases changes the input admittance too. For the T2
primary of 79p at fast_cold the input susceptance rises to 4.7 mS at 69 GHz
and falls to 3.2 mS at 76.5 GHz, which a port of G, C and L in parallel
follows only with a negative C. A slip before the Q2 bases that lowers the
gain lowers the drop at slow_hot, which is 0.45 dB against the fit's least
0.3 dB.

Fix: the model's own Sdd21 and NF at 73.5 GHz are held to the
specification's 11 dB and 7.5 dB by rows model_gain and model_noise_figure.
On the unpatched design they were 13.29 to 20.47 dB and 2.91 to 5.63 dB at
the four corners (model bench runs at commit a7116a3). The T2 loss slip is
planted against model_gain (``tests/faults/t2_loss_frequency_typo.patch``),
and ``signoff run signoff/sicboost.toml --only faults`` at commit af504e5
found model_gain unmeasured at slow_cold and counted no catch. It stays in
the configuration as a listed miss in ``signoff/pending``, beside
circuit-fault-model-row. The fit was not changed to let a slip through,
since that would change the model that is delivered.

36. T2 slips in the upper band fail no row
==========================================

Two slips of the upper band's T2 were tried as the band's planted fault,
and each held every row at the corner where it was run (sparam runs on
patched copies of commit a7116a3, extracted core). T2 built with the lower
band's windings (158p and 94p) gave Sdd21 20.26 dB and Sdd22 -12.98 dB at
fast_cold, and T2's coupling typed 0.58 for 0.85 gave Sdd21 11.87 dB at
slow_hot against the 11 dB of row gain.

Fix: the band's planted fault is its balun's emitter winding reversed
(``tests/faults/high_band_reversed_emitter_winding.patch``), which takes
Sdd11 to -0.45 dB at fast_cold against the -8 dB of row input_match. The T1
secondary centre tap on bct_cb also fails row gain in this band (7.40 dB at
slow_hot, sparam run on a patched copy of commit a7116a3).

37. One reference unit set the spread of the bias
=================================================

Fifty fixed-seed samples of the extracted core at tt gave the supply power
a sigma of 5.7% of its mean, and vb_cb and vb_ce sigmas of 3.95 and 8.7 mV
(signoff sim at commit a7116a3). The kit draws one emitter area for each
npn13G2 instance with 10% sigma, whatever its Nx, and it scales the unit's
emitter resistance with the same draw. The mirror held one unit against two
on iref and one unit for each of vb_cb and vb_ce, so three single draws set
nearly all of the spread. Runs with the mismatch of every other device
turned off (schematic, 50 samples at tt) gave 4.1% of power sigma from the
iref units and 3.4% from the vb_ce reference alone.

Fix: every ratio is built from separate Nx=1 units that share their
terminals: six reference units against twelve sink units for each of the
two PMOS diodes, and four units each for vb_cb and vb_ce at a lower density,
with the emitter resistors taking the Vbe that the lower density frees. The
supply power's sigma fell to 2.4% of its mean, and the vb_cb and vb_ce
sigmas to 1.9 and 3.0 mV (CI run at commit c129dcd).

38. The Q1 units set a floor under the spread of the match
==========================================================

With the mismatch of the Q1 units alone, Sdd11 over 71 to 76 GHz kept a
sigma of 0.60 dB at tt and 0.53 dB at slow_hot over 50 samples (extracted
core of commit a7116a3), because each side's five units draw their junction
capacitances and resistances with their area. At the nominal -10.21 dB no
bias mirror could bring the mean plus three sigma under -8.5 dB.

Fix: the balun primary and base winding of the lower band moved from 142
and 120 pH to 146 and 117 pH, which brings the nominal Sdd11 to -10.89 dB
at tt for 0.05 dB of NF.

39. A low-density vb_cb reference slowed the centre-tap loops
=============================================================

The first matched mirror fed 300 uA into four vb_cb units at a quarter of
the Q1 density, and 1.72 mA into four vb_ce units at 0.29 of the Q2
density. The larger emitter resistors raised the source resistance of
vb_cb from about 140 to 280 ohm and that of vb_ce from 70 to 100 ohm. A
20 uA step into the centre taps then drifted on through the late window of
the cmstep bench, and row common_mode_decay read 0.053, 0.070 and 0.079 at
tt, slow_hot and slow_cold against 0.05 (signoff sim at commit dfbff5f,
extracted core).

Fix: 600 uA into the vb_cb units at half the Q1 density and 2.4 mA into the
vb_ce units at 0.4 of the Q2 density. Both sources return near 100 and 70
ohm, the ratio is at most 0.034 at every corner in both bands, and the supply power at tt
rises by 1.3 mW.

40. Two vb_cas sinks at another density drift with the resistor corner
=======================================================================

The matched mirror keeps two vb_cas sink units at 100 uA each with 510 ohm,
against reference units at 16.7 uA. Their ratio hangs on the Vt ln 6 that
the resistors make up, and it moved by -7% to +8% at the crossings of the
HBT and resistor corners. vb_cas moved by up to 42 mV, the least Q2 Vce at
fast_cold fell from 0.46 to 0.43 V, and the model's IP1dB at fast_cold from
-17.44 to -18.12 dBm.

Fix tried: twelve vb_cas sink units at the density of the reference units,
with two copies of the reference resistor (commits 4dbc588 and 6acb4d7).
vb_cas came back within 2 mV of its former level at the four corners
(operating points of the schematic), but the startup bench's cases that
start with one supply at 0 then stopped on their first step ("timestep
too small" on a vb_cas sink unit) at tt, slow_hot or slow_cold in one band
or the other, with a 5 ps or a 1 ps first step and with gmin at 1e-13. The
change was reverted, and ``signoff/pending`` keeps vb-cas-tracking.

41. The startup bench stopped on its first step at fast_cold
============================================================

With the new mirror and balun, the cb_first case of the startup bench,
which starts from the operating point with vcc_cas at 0, stopped at 0.2 ps
on "timestep too small" at fast_cold, on a vb_cas sink unit that sits
saturated there, so row startup_voltage was unmeasured.

Fix: the transient starts with a 5 ps step in place of 20 ps. The three
cases then run at every corner, with peaks of 1.41 to 1.49 V.

42. A supply state that did not solve passed the device-voltage row
===================================================================

In the bias bench, the state with vcc_cas alone did not solve at
slow_cold on one drawing of the first matched mirror (gmin and source
stepping failed). The bench read the device voltages of the fallback
solution, in which both supplies sat at 0 V, and printed 1.14 V as the
largest.

Fix: each state's supplies are compared with their set levels after the
operating point, and a state that misses them withholds device_vmax_v, so
the row is unmeasured instead of met.

43. Slips of T2 on the matched core
===================================

On the core with the matched mirror and the retuned balun, three slips of
the lower band's T2 were run on the model bench at the four corners
(patched copies of commits a049bd7 and 9b45ddd, extracted core). The loss
frequency typed 735g again stopped the input-port fit at slow_cold. T2 with
half-winding values (79p and 47p) and its primary typed 79p stopped it at
slow_cold and fast_cold. Its primary typed 94p, the secondary's value on
the same line, kept the fit at every corner and took the model's IP1dB at
fast_cold to -20.36 dBm and its Sdd21 at slow_hot to 10.88 dB.

Fix: the 94p slip is planted against row ip1db
(``tests/faults/t2_primary_typed_as_secondary.patch``). It is caught by
0.36 dB only, so ``signoff/pending`` keeps circuit-fault-model-margin, and
the loss slip stands there as t2-loss-fault.

44. vb_cas settled late after a late vcc_cb at the cold crossings
================================================================

With the matched mirror, the startup bench's cas_first case (vcc_cas
settled, then vcc_cb and en) left vb_cas 6.1 and 5.5 mV from its operating
point 28 ns after en at the crossings slow_cold_high and hbt fast with
passives slow and cold, against the bench's 5 mV, so vce_peak_v was
withheld there. vb_cas climbs from the divider's level through the stack
resistor into the lift capacitors (about 6 ns), and the 21 units on
iref and the larger PMOS gates bring the mirror up about 2 ns later than
before.

Fix: the divider holds vb_cas at 0.8 of vcc_cas in place of 0.72, nearer
its en-high level, so the climb is shorter. Every case of the startup bench
settles within 4.1 mV at the four corners and the four crossings, with a
largest Vce of 1.57 V at fast_hot_low.

45. Cascode mirror on with en low at 85 C and high vcc_cas
==========================================================

With en low, two diode-connected units held gate_cas at two Vbe, 1.33 V at
85 C. At vcc_cas 1.89 V that left the hv PMOS mirror 0.56 V of Vsg, so
xmph_cas lifted vb_cas to 1.88 V against the divider's 1.51 V and Q3 held
the off Q2 collectors at 1.68 V. The bias bench gave 1.679, 1.664 and
1.689 V at tt, slow_hot and fast_cold taken to 85 C with 1.89 V and 1.26 V
(signoff sim at commit 6a563a9, extracted core). At -20 C the two Vbe are
higher and the mirror stays off. The only sign-off corner at 1.89 V is
cold, and the crossings pair 85 C with low supplies, so no run had put the
two together.

Fix: two long thick-oxide NMOS in series (0.3 um by 10 um each), gated by
vb_cas, sink gate_cas. They draw 0.4 to 1.0 uA with en low, so the PMOS
diode carries no more and gate_cas sits a subthreshold Vsg under vcc_cas. A
fixed clamp cannot hold gate_cas both near vcc_cas at 85 C and under the
1.6 V that the iref sinks may see at -20 C. A diode-connected NMOS met the
row, but the startup bench's cb_first case then stopped on its first step
at the upper band's slow_cold, so the clamp is gated by vb_cas, which is at
0 with vcc_cas (``doc/attempts/device_voltage_hot_high-1`` to ``-4``). The
row device_voltage_hot_high now judges tt, slow_hot and fast_cold at 85 C
with both supplies 5% high: 1.435 to 1.538 V (signoff sim at commit
11188be, extracted core). When en then rises, the largest transient Vce is
1.519, 1.478 and 1.570 V at tt, slow_hot and fast_cold, against 1.752,
1.737 and 1.762 V before. Every startup case ran at the four corners and
the four crossings of both bands and at these three points.

46. Supply power spread missed on a new draw
============================================

The clamp change renumbered the devices of the extracted core, so the fixed
seeds drew new values for every device. In the clean-clone CI run of commit
790983f, supply_power_spread gave 2.66% over its 50 samples, against 2.5%.
The same bench gave 2.14% and 2.09% with seeds 2 and 3, and 2.33% over 200
samples at seed 1 (signoff sim, extracted core). On the schematic, 100
samples with the mismatch of one device group on at a time gave 1.39% from
the Q2 and Q3 units, 1.06% from the iref reference and sinks, 0.96% from
the vb_ce reference units, 0.82% from xmp_ref and xmp_ce and 0.42% from the
bias resistors, 2.18% with every group on.

Fix: the row is judged over 200 samples, whose sigma spreads by about 5%
where that of 50 spreads by about 10%, so its verdict follows the design and
not the draw. The limit stays at 2.5%, with about 7% of margin.

47. The en-low clamp put 1.64 V on its own gate
===============================================

The clamp of failure 45 had both gates on vb_cas, and the source of the
lower NMOS at gnd. With en low the divider and the clamp's share of the
mirror hold vb_cas at up to 1.64 V at vcc_cas 1.89 V, so xmclamp2 saw
1.643 V gate to source at fast_cold and 1.617 V at fast_cold taken to
85 C. The bias bench judged Vce, Vcb and Vds only, so rows device_voltage
and device_voltage_hot_high never saw a gate; the clamp comment named the
1.64 V but no row held it.

Fix: the bias bench now takes the gate-source and gate-drain voltage of
every MOS device (commit 9611b64, both rows then missed). The divider's
lower leg is split, 66 kohm over 177 kohm, and the clamp gates take the
tap at 0.73 of vb_cas, at most 1.22 V. The pair is 0.3 um by 3.75 um each,
for 0.4 to 1.3 uA at that gate level. A 10 um pair left vb_cas more than
5 mV off after the startup bench's 28 ns at the cold crossings, and pairs
of 4 to 4.5 um each failed one operating point with vcc_cas at 0
(``doc/attempts/device_voltage_gate-1`` to ``-3``). With the 3.75 um pair,
signoff sim on the extracted core (commit c3e4fa3) gave device_voltage at
most 1.39 V, device_voltage_hot_high 1.483, 1.434 and 1.532 V at tt,
slow_hot and fast_cold, the largest Q2 Vce with en low at 85 C and 1.89 V
1.442 V (fast_cold), en-high vb_cas within 0.2 mV of the former core, and
every startup case at the corners and crossings of both bands, with a
largest Vce of 1.550 V and a settling of at most 4.4 mV.

Which operating points with vcc_cas at 0 solve changes with small changes
of the netlist, here with the clamp length alone; a later change to the
bias mirror needs the startup and bias benches run at the corners and
crossings of both bands before it is taken.

48. Metal2 links and TopMetal2 straps closer than the wide-line rules
=====================================================================

Each cascode link from a Q2 collector to its Q3 emitter is a 1.6 um
Metal2 line, and it started 0.23 um beside the 1.85 um emitter Metal2 of
its npn13G2 over a run of 1.6 um, against the 0.24 um of rule M2.e. The
bias mirror's supply straps on TopMetal2 (gnd, vcc_cb, vcc_cas) are each
wider than 5 um and run 280 um side by side, 3.4 um and 2.7 um apart,
against the 5.0 um of rule TM2.bR. The kit's deck as signoff runs it
reports neither rule (sicboost, section 5.1).

Fix: the link starts 0.24 um from the emitter Metal2. The straps keep
5.0 um between them. vcc_cb starts 1.6 um higher and vcc_cas 2.3 um
higher, and the lower hv source stacks on vcc_cas join the strap through
their 2 um TopMetal2 pads, which run 2 um beside vcc_cb. The capacitor
cuts under the straps follow the strap edges. `make check` now runs
`layout/wide_space.py` on the core.
