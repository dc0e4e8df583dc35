=========================
sicboost design review
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in
it, working by hand from the specification, the plan, the locked limits and
the kit's model files. The findings R1 to R10 are theirs. Q1 came from a
second reading of the plan, and K1 was found while building the measurement
code. The table below gives each failing case, its severity, the fix and the
test or run that covers it. Findings that belong to parts not built yet are
marked open and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Floating port windings with no capacitance left the common mode
       degenerate (Scc11 = Scc22 = 1, Scc21 = 0), so K_cc was 0/0 or passed
       by being infinite, and the centre-tap loops at the common-base
       devices were never excited.
     - serious
     - Coil models carry interwinding and winding-to-ground capacitance,
       port centre taps are grounded, every centre-tap decoupling capacitor
       returns through 20 ohm, and the K code exits non-zero where K is
       undefined.
     - ``test_common_mode_open_fails_cli``; rows stability_k_cm and
       stability_delta_cm; row common_mode_decay (bench cmstep), see 2.
   * - R2
     - Kind models runs no DRC, LVS or extraction, so a drawn core and the
       layout fault would go unchecked.
     - serious
     - A second configuration ``signoff/core.toml`` of kind analog for the
       drawn core.
     - open: the core is not drawn yet (pending: layout, core.toml).
   * - R3
     - With en low, Q3 carried the whole of vcc_cas (1.89 V at fast_cold)
       and iref had nowhere to go.
     - serious
     - en gates vb_cb and vb_ce only. An always-on 300 kohm divider holds
       vb_cas near 1.0 V with en low, and iref is steered into a dummy unit.
     - row device_voltage at every corner: largest 1.43 V (fast_cold, en
       high); with en low, 1.29 V at fast_cold.
   * - R4
     - The noise budget left out the loop resistance of Q1 (about 115 ohm a
       unit), and a long base winding resonated below the band.
     - serious
     - The design script sizes Q1 with the loop term: 5 units a side at
       0.3 mA, base winding leakage resonance above the band.
     - ``make design``, ``tests/test_design.py``; noise at slow_hot, see 2.
   * - R5
     - Networks tuned to 73.5 GHz leave the band at the slow and fast
       corners.
     - serious
     - Networks centred near 75 GHz with low loaded Q, budgets set per
       corner.
     - sparam at slow_cold and fast_cold, see 2; rows at every corner.
   * - R6
     - Reversing the base winding raises the gain, so a fault aimed at the
       gain row would not be caught.
     - serious
     - The planted fault is aimed at input_match.
     - fault reverse_base_winding, caught by spec:input_match at all four
       corners (Sdd11 from -1.1 to +2.4 dB).
   * - R7
     - A second planted fault that switches the cascode off crashes the
       model fit instead of failing a row.
     - serious
     - The fault connects the T2 centre tap to vcc_cb and is aimed at
       ip1db; the fit exits non-zero below 0.3 dB of compression.
     - open: comes with the model (pending: fault-t2-centre-tap).
   * - R8
     - The function bench read the gain before thermal settling, about 1 dB
       low.
     - margin
     - The tone starts 60 ns after en, five of the 12 ns time constants
       that the bias bench shows in the supply power. The bias bench reads
       41 to 43 ns after en.
     - row function_tt: 22.63 dB against Sdd21 of 22.71 dB at tt.
   * - R9
     - The IP1dB budget left out the antiphase base swing and the emitter
       clip.
     - margin
     - IP1dB target of -16 dBm at typical, headroom counting both swings.
     - open: IP1dB comes from the model (pending: model).
   * - R10
     - Arithmetic errors in the first headroom and gain tables.
     - minor
     - Tables recomputed in the plan.
     - no test; nothing in the design depends on the old tables.
   * - Q1
     - The bias bench read the en-low device voltages 10 ns after en fell,
       while the divider holding vb_cas settles over about 90 ns, so a
       wrong divider could read below 1.6 V and still settle above it.
     - serious
     - The en-low voltages and idle current come from an operating point
       with en low, at every corner. The transient only shows settling.
     - row device_voltage at every corner (bench bias).
   * - K1
     - The plan's K code refused any point with \|S12 S21\| below 1e-12. A
       transformer-coupled amplifier is unilateral there: at 1 GHz \|S12\|
       is 2e-15, and 28 points below 8 GHz were refused, so no K could ever
       be printed.
     - serious
     - Where a point is unilateral and both ports reflect less than 1, K is
       bounded below by N / 2e-12 and the bound stands in for it. The code
       still exits non-zero where a port reflects 1 or more, or where no
       point transmits.
     - ``test_rollett_unilateral_point_gives_lower_bound``,
       ``test_rollett_refuses_no_transmission_anywhere``,
       ``test_common_mode_open_fails_cli``.

2. Recorded runs
================

Each run below was made once, outside CI, as ``signoff sim
signoff/sicboost.toml BENCH --corner CORNER --samples 0`` at commit d0227d0,
on the schematic. All of them are within the rows and the plan's budgets.

.. list-table::
   :header-rows: 1

   * - Finding
     - Bench and corner
     - Figures
     - Budget
   * - R4
     - noise, slow_hot
     - NF 5.68 dB worst in band, 5.59 dB at 73.5 GHz
     - 6.5 dB
   * - R5
     - sparam, slow_cold
     - Sdd21 20.56 dB, droop 1.74 dB, Sdd11 -12.91 dB, K_dd 18.4, K_cc 90.5
     - 12.5 dB, 2.5 dB, -9 dB
   * - R5
     - sparam, fast_cold
     - Sdd21 27.87 dB, droop 0.15 dB, Sdd11 -15.23 dB, K_dd 10.7, K_cc 28.8
     - within the rows
   * - R1
     - cmstep, fast_cold
     - common-mode ringing 1 ns after a 20 uA step into every centre tap:
       1.3% of the first swing
     - decays
