=========================
sicboost design review
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in
it, working by hand from the specification, the plan, the locked limits and
the kit's model files. The findings R1 to R10 are theirs. Q1 came from a
second reading of the plan, and K1 was found while building the measurement
code. C1 to C6 come from runs of the first cut after it landed. F1 to F9
come from an independent review of the rebalanced schematic, made from the
specification, the netlists and the new budgets alone, in which every
finding was shown by a run. D1 to D7 come from runs of the drawn design at
commit f8a82ed. G1 and G2 come from an independent review of the design
rebalanced against D1 to D7 (commit 76ad4be), made from the specification,
the netlists and the targets alone, in which every finding was shown by a
run. E1 to E4 come from runs of the released design at commit a45a4ab, and
H1 onwards from an independent review of the retuned input (section 5.7),
made from the specification, the netlists and the targets alone, in which
every finding was shown by a run. U1 to U6 come from an independent review
of the plan for the 81 to 86 GHz band, made before its coils were searched
from the specification, the netlists and the targets alone, in which every
finding was shown by a run (section 6.2). V1 to V5 come from runs of the
design after the upper band (commit cf718cc) and W1 to W5 from a reviewer
of the plans for yield and the whole E-band, who read the specification and
the netlists (the review of the noise match and the upper band, its
findings G1 to G5 and W1 to W5). M1 to M8 come from an independent review
of the matched bias mirror, made from the specification, the netlists and
the targets alone, in which every finding was shown by a run (section 7.4).
The table below gives each failing case,
its severity, the fix and the test or run that covers it. Findings whose figures are still missed stand
in ``signoff/pending``.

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
     - ``signoff run signoff/core.toml``: DRC, LVS and extraction of the
       drawn core, its own rows core_power and core_area, and the planted
       fault swap_bias_nets caught by LVS.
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
     - The fault connected the T2 centre tap to vcc_cb and was aimed at
       ip1db; the fit exits non-zero below 0.3 dB of compression. After
       the rebalance of D1 it was no longer caught (failure 26), and the
       supply taps of T1 and T2 swapped took its place.
     - fault supply_taps_swapped_model, caught by spec:ip1db at fast_cold
       (-20.13 dBm), and supply_taps_swapped by spec:device_voltage
       (section 4.9).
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
     - row compression at every corner; transistor drive sweep, see 3;
       row ip1db from the model, -19.6 dBm at worst (fast_cold).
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

   * - C1
     - The transistors compressed at -20.8 dBm (tt) and -24.0 dBm
       (fast_cold), set by the swing at the Q2 bases, so no model fitted to
       them could meet the ip1db row.
     - serious
     - Shunt feedback from each Q3 collector to its Q2 base (450 ohm and a
       100 fF DC block) makes the cascode a transimpedance stage, whose
       Miller input loads T1 hardest where the gain is highest. The Q2 tail
       is bypassed so that it does not limit like a differential pair.
     - row compression (bench compress, gain change from -40 to -20 dBm) at
       every corner; transistor drive sweep, see 3.
   * - C2
     - Sdd21 spread 12 dB over the corners (16.0 to 27.9 dB). At 27 C the
       process alone moved it 7.4 dB, through the fT of Q2, and temperature
       4.3 dB at tt.
     - serious
     - The shunt feedback sets the stage gain by its resistor more than by
       fT. Emitter degeneration alone and de-Q at the Q2 bases were tried
       and left the spread near 10.5 dB.
     - rows gain and flatness at every corner; spread on the schematic
       5.5 dB (13.6 to 19.1 dB at commit bc56313).
   * - C3
     - The gain peak lay below the band (68 to 71 GHz), and extraction
       lowers it further.
     - margin
     - The rebalanced schematic peaks at 80 to 86 GHz with no wire loads,
       so that the extracted core lands near the band.
     - row flatness after extraction, see the README's results table.
   * - C4
     - Supply power under mismatch spread from 26.1 to 37.8 mW, set by one
       undegenerated vb_ce reference unit.
     - margin
     - The Q2 emitters share a tail of 4.4 ohm (52 mV), and the vb_ce
       reference has a 35 ohm emitter resistor. The spread is not yet
       within 10%, see F4.
     - row supply_power_mismatch (45 mW); open against the 10% budget
       (pending: mismatch-bias-units).
   * - C5
     - The design script's gain relation read 7 dB above ngspice and was
       not tested.
     - serious
     - The relation takes gm_eff of Q1 at 73.5 GHz (rb, Cpi and alpha
       included) and the load that the stage sees from an ngspice run of
       one side, and agrees within 0.2 dB.
     - ``test_gain_agrees``, ``test_gain_check_catches_factor_of_two``.
   * - C6
     - No figure reported Sdd22 (-4.8 dB at fast_cold).
     - minor
     - Row output_match, Sdd22 worst of 71 to 76 GHz at most -8 dB.
     - row output_match; three recorded attempts in doc/attempts.
   * - F1
     - The common_mode_decay row failed at every corner of the rebalanced
       schematic (0.070 to 0.118). The T1 centre tap settles without
       overshoot, but the feedback DC blocks charge through the feedback
       resistors from the T2 centre tap, and the vb_ce feed grew with the
       reference's emitter resistor.
     - serious
     - The DC blocks were cut from 300 to 100 fF and the T1 centre-tap
       capacitor from 1 to 0.5 pF, whose drawn bottom plate now reaches the
       block edge where the core's gnd column lands.
     - row common_mode_decay: 0.023 to 0.034 on the extracted core.
   * - F2
     - Sdd22 missed -8 dB at every corner of the schematic (-1.4 to
       -5.3 dB), because the feedback lowers the collector impedance.
     - serious
     - None after four recorded attempts on the resistive feedback. Met
       with the lead capacitor of D2.
     - row output_match.
   * - F3
     - The transistor 1 dB point misses the -17 dBm budget at every corner
       (-17.2 to -18.3 dBm). Q3 keeps 0.26 V of DC Vcb at slow_cold.
     - margin against the budget, the specification's -20 dBm holds
     - Met by the rebalance of D1 at every corner and crossing but
       fast_cold, where the 1 dB point is -17.3 dBm. The release target of
       -19 dBm holds everywhere.
     - transistor drive sweep, sections 3 and 4.
   * - F4
     - Supply power reached +18% of nominal in one mismatch sample at tt
       (35.0 mW), because the iref sink units and the references are
       single units with a 10% area draw each.
     - serious against the budget, the 45 mW row holds
     - Several units for each reference and sink, not drawn yet.
     - row supply_power_mismatch; pending mismatch-bias-units.
   * - F5
     - Sdd11 reached -7.5 dB in one mismatch sample at fast_cold (Q1 +21%).
     - serious
     - As F4.
     - pending mismatch-bias-units; no mismatch row holds Sdd11 yet.
   * - F6
     - Sdd21 at slow_hot under mismatch fell to 12.4 dB against the 13 dB
       budget.
     - margin, the specification's 11 dB holds
     - none
     - row gain at slow_hot, after extraction.
   * - F7
     - K_dd at fast_cold falls to 1.01 with 100 pH in series with each
       feedback resistor.
     - margin
     - Not mended. The drawn feedback branches sit at the two ends of the
       Q2 and Q3 rows, about 30 um from the axis, and extraction carries no
       inductance, so their inductance is in no figure.
     - rows stability_k_dm and stability_delta_dm after extraction (K_dd
       2.52 at fast_cold without that inductance).
   * - F8
     - From a zero start, Q3 Vce reaches 1.78 to 1.88 V for a few ns while
       vb_cas rises through the divider. The DC limit holds.
     - minor
     - Built as D4.
     - row startup_voltage.
   * - F9
     - The bias bench transient starts from the en-low operating point, not
       from zero, and listed the Q2 and vb_ce reference emitters as ground.
     - minor
     - The device list now takes tail2 and emit_ce. The start from zero is
       the startup bench of D4.
     - rows device_voltage and startup_voltage.
   * - D1
     - Sdd21 at 73.5 GHz spread from 12.9 dB (slow_hot) to 21.1 dB
       (fast_cold) on the extracted core, set by the HBT's fT spread, with
       1.9 dB of gain left at slow_hot, 0.5 dB at the hbt-slow crossing
       and 0.4 dB of IP1dB at fast_cold.
     - serious
     - Q2 headroom raised through xr_cas (failure 22), lead capacitors
       across 950 ohm feedback resistors, T1 stepped down and loosened,
       T2 retuned. Sdd21 is 13.16 to 22.01 dB, and the model's IP1dB at
       fast_cold -17.44 dBm. The 20 dB ceiling of the plan is missed at
       fast_cold after three recorded attempts (section 4).
     - rows gain, function and ip1db at every corner; drive sweep and
       crossings in section 4; pending gain-window.
   * - D2
     - Sdd22 -3.9 dB at fast_cold, because the resistive feedback left a
       negative capacitance at the Q3 collectors that grows with fT.
     - serious
     - Lead capacitor across each feedback resistor, T2 retuned
       (failure 21). Sdd22 is -9.26 dB at fast_cold.
     - row output_match at every corner.
   * - D3
     - With vcc_cb and en at 0, xqsink_cas1 and xqsink_cas2 sat at
       1.74 V, because gate_cas floated up to vcc_cas less one threshold.
     - margin
     - Two diode-connected units clamp gate_cas (failure 25).
     - row device_voltage, now over five supply states.
   * - D4
     - From a zero start Q3's Vce reached 1.78 to 1.88 V for a few ns.
     - margin
     - 2.1 and 1.6 pF from vb_cas to vcc_cas and a divider that holds
       vb_cas near its en-high level (failure 25).
     - row startup_voltage, three power-up orders at every corner.
   * - D5
     - The model's noise was fitted at one source impedance, so its NF
       moved the wrong way with the source by up to 1.2 dB.
     - margin
     - Noise voltage, current and a real correlation admittance fitted
       from .noise at 50, 100 and 200 ohm. Two source resistances leave
       one of the three noise coefficients free, so three are used. The
       input L and C are fitted over 66 to 81 GHz, so l_in no longer rests
       on its bound.
     - row model_noise_agreement (NF at 70 ohm within 0.3 dB); fit tests
       in tests/test_model.py.
   * - D6
     - The two-copy drive transient took 6 to 11 minutes a corner, and CI
       21 minutes with one band.
     - minor
     - Read 10 periods from 0.4 ns in place of 34 from 1.2 ns, after a
       convergence run (section 4).
     - CI time in section 4.
   * - D7
     - One layout file of 1,440 lines for four blocks.
     - style
     - One file a block beside its circuit, shared helpers in
       layout/common.py, the assembly in layout/core.py. ``make xor``
       compares the drawing with another commit's.
     - XOR record in section 4; LVS and DRC in signoff/core.toml.
   * - G1
     - Sdd21 at 73.5 GHz is above the plan's 20 dB ceiling at the fast HBT
       corner and crossing (22.17 dB at fast_cold, 21.76 dB at hbt fast,
       passives slow, cold), a spread of 8.9 dB over the corners against
       the 8 dB budget.
     - serious against the budget, every row holds
     - None after three recorded attempts (D1). The ceiling stood for
       compression, which the drive sweep puts at -17.3 dBm at fast_cold.
     - pending gain-window; drive sweep in section 4.
   * - G2
     - K_cc fell below 1 near 190 GHz at fast_cold and at hbt fast,
       passives slow, cold with 85 to 100 pH between each feedback DC block
       and its Q2 bases (K_cc -12.4 and magnitude of Delta_cc 1.15 with 100 pH).
       Extraction carries no inductance, so no row saw it.
     - margin
     - 25 ohm (xrs_p, xrs_n) between each DC block and its Q2 bases. In a
       scratch copy with 100 pH, K_cc stays at 32 or more, and Sdd21 moves
       by under 0.2 dB (section 4.8).
     - rows stability_k_cm and stability_delta_cm on the extracted core;
       the scratch case of section 4.
   * - E1
     - The model's correlation admittance was real, so its NF was even in
       the source reactance and the transistors' was not. From 100 ohm
       with -60 ohm in series the model read 4.55 dB at tt against the
       transistors' 4.01 dB, and from +60 ohm 4.55 against 5.01 dB.
     - serious
     - A complex correlation (g_cor, and c_cor in parallel with l_cor)
       fitted across the band from resistive and reactive sources, none of
       them a check source (section 5.4).
     - row model_noise_reactive (at most 0.3 dB, 0.025 dB at slow_hot);
       ``tests/test_model.py`` known-answer and refusal tests; fault
       correlation_capacitance_sign.
   * - E2
     - The input sat at its power match, 0.4 to 0.7 dB of NF above NFmin
       (Zopt near 141 to 155 ohm with -48 to -102 ohm reactance).
     - margin
     - Balun windings and couplings, T1 at 0.9 with k = 0.47, emitter
       capacitor 7.6 to 6.4 um square (drawn), reference current
       proportional to absolute temperature (section 5.1).
     - rows noise_figure and input_match at every corner; noise parameters
       of the model bench at every corner (section 5.3); attempts
       noise_match-1 to -3.
   * - E3
     - The gain peak lay at 64 to 68 GHz, below the band, with 1.19 dB of
       droop at slow_cold.
     - minor
     - The retune of E2 with T1 at 0.9 of its inductance. Droop is at most
       0.94 dB. The peak stays at 67.5 to 67.75 GHz, because the input
       resonance that the noise match needs lies below the band.
     - row flatness at every corner (section 5.2).
   * - E4
     - The upper band on the drawn core, with the three coils scaled by
       0.775, left slow_hot 0.7 dB of gain over the 11 dB row.
     - note
     - None here. The upper band needs its own coil set with a step-down
       T1.
     - not run in this work.
   * - U1
     - The first upper-band coil set (the lower band's scaled by 0.775)
       gave Sdd21 at 83.5 GHz of 11.24 dB at slow_hot, 12.90 dB at
       slow_cold and 11.44 dB at the hbt-slow crossing, and a transient
       gain of 11.18 dB at slow_hot, against the 13 dB and 12 dB targets.
     - serious
     - The balun, T1 and T2 searched together (section 6.1). Sdd21 is
       12.22 dB at slow_hot and at least 12.26 dB at every crossing.
     - rows gain and function of signoff/sicboost_high.toml; crossings of
       section 6.4; pending gain-window-high.
   * - U2
     - No coil set reaches the 13 to 20 dB window in the upper band. The
       corner spread of the first set was 7.75 dB, and at slow_hot its
       gain never exceeded 11.70 dB from 71 to 90 GHz.
     - margin
     - None. Three attempts (gain_window_high-1 to -3) end at 12.22 and
       20.47 dB. More gain needs a change to the core, which both bands
       share.
     - pending gain-window-high.
   * - U3
     - The plan's trial figures for the upper band did not reproduce on
       the retuned core (Sdd11 -9.86 dB at tt against under -14 dB), and
       Sdd11 under mismatch reached -8.28 dB at tt with no row on it.
     - margin
     - The searched balun puts Sdd11 at -15.2 to -17.5 dB at the corners
       and at most -14.3 dB at the crossings, and at most -13.0 dB under
       mismatch at tt (section 6.3).
     - row input_match at every corner; mismatch run of section 6.3,
       outside CI.
   * - U4
     - The peak of the base-to-emitter voltage ratio of the balun sat at
       86.5 GHz at slow_hot, at the band edge, against the plan's
       resonance near 100 GHz.
     - hazard
     - The base drive was measured across the band instead. It stays
       within 14 to 17 degrees of antiphase at a ratio of at least 4.3
       in the upper band, where the lower band runs up to 45 degrees at
       fast_cold with its boost still within 5% of antiphase. No row holds
       it.
     - noise bench figures base_phase_error_max_deg and base_ratio_min in
       both bands (section 6.2).
   * - U5
     - The model's upper drive level of -15 dBm compressed slow_hot by
       0.30 to 0.36 dB in the upper band, against the fit's least 0.3 dB,
       so a small change would stop every model row.
     - hazard
     - The drive level is a parameter of the band file, -13 dBm in the
       upper band (0.67 dB at slow_hot), and the model's IP1dB lies within
       0.16 dB of the drive sweep there.
     - rows ip1db and model_agreement of signoff/sicboost_high.toml;
       drive sweep of section 6.4.
   * - U6
     - ``make crossings`` and ``make sweep`` ran the lower band only.
     - minor
     - Both take BAND=high, and design/crossings.toml includes the band's
       configuration through the variable configuration.
     - ``make crossings BAND=high`` and ``make sweep BAND=high`` (section
       6.4).
   * - V1
     - No circuit slip failed a row judged on the model: the swapped supply
       taps moved the model's IP1dB at fast_cold from -17.44 to -18.39 dBm
       only, and other slips stopped the model fit.
     - serious
     - Rows model_gain and model_noise_figure hold the model's own Sdd21
       and NF at the band centre to the specification's limits. T2's
       primary typed with its secondary's value is planted against ip1db
       and caught by 0.36 dB (pending circuit-fault-model-margin).
     - faults check of signoff/sicboost.toml; section 7.5; failures 35
       and 43.
   * - V2
     - The datasheet generator judged signoff's rows again (status(),
       check_limit_text(), cross_check()) in 2,005 lines.
     - serious
     - The generator takes each row's status, figure and pending mark from
       signoff's report as given and refuses missing or garbled input, in
       999 lines.
     - tests/test_datasheet.py (known case, yield table, refusals);
       ``make datasheet`` on the CI run.
   * - V3
     - Sdd11 over 50 samples at tt: mean -10.18 dB, sigma 0.77 dB, worst
       -8.58 dB. Supply power sigma 5.7% of its mean.
     - margin
     - Matched bias references and the balun primary and base winding
       moved off the noise match (failures 37 and 38). Rows
       input_match_yield and supply_power_spread over 50 samples.
     - rows input_match_yield (both bands) and supply_power_spread;
       section 7.2.
   * - V4
     - The upper band keeps 1.22 dB of gain at slow_hot.
     - margin
     - None in this change. Pending gain-window-high.
     - row gain of signoff/sicboost_high.toml.
   * - V5
     - The upper band's planted fault failed no row, so its configuration
       had no fault.
     - minor
     - The reversed emitter winding of its balun is planted, caught by
       input_match at every corner. The T1 case stays listed.
     - faults check of signoff/sicboost_high.toml (section 7.5).
   * - W1, W2, W5
     - Wideband coil set, wideband model and a figure for the least gain
       between the band file's edges.
     - serious
     - Not built in this change. They belong to the 71 to 86 GHz band.
     - none yet.
   * - W3
     - The iref pair set 3.9% of the power sigma, and the comment on
       xqr_ce claimed 3% where the kit's scaling of re leaves more.
     - serious
     - Matched units on iref and for vb_cb and vb_ce, and comments that
       give the spreads measured with the kit's draws (failure 37).
     - decomposition runs of section 7.1; row supply_power_spread.
   * - W4
     - A target on the worst of 50 samples fails by chance from one set
       of seeds to another.
     - margin
     - One statistic a row ("3sigma" about the mean, "sigma/mean").
     - rows input_match_yield and supply_power_spread.
   * - M1
     - common_mode_decay 0.053 to 0.079 at tt, slow_hot and slow_cold with
       the first matched mirror, whose references had 1.6 times the source
       resistance.
     - serious
     - 600 uA into the vb_cb units and 2.4 mA into the vb_ce units
       (failure 39).
     - row common_mode_decay, at most 0.033 at the corners.
   * - M2
     - The startup bench's cas_first case leaves vb_cas about 6 mV off
       after 28 ns at two cold crossings, so vce_peak_v is withheld there.
     - margin
     - The divider holds vb_cas at 0.8 of vcc_cas (failure 44).
     - startup bench at the corners and crossings (section 7.4).
   * - M3
     - The startup bench stopped on its first step in its cb_first case.
     - hazard
     - A 5 ps first step (failure 41).
     - row startup_voltage at the corners; crossings of section 7.4.
   * - M4
     - A supply state whose operating point did not solve passed
       device_voltage with the fallback's voltages.
     - hazard
     - The bench withholds device_vmax_v where a state's supplies miss
       their levels (failure 42).
     - row device_voltage.
   * - M5
     - Two vb_cas sinks at six times the reference density moved their
       ratio by -7% to +8% at the crossings, and the model's IP1dB at
       fast_cold by 0.7 dB.
     - margin
     - Twelve vb_cas sinks at the reference density were tried and
       reverted, because the startup bench's half-powered cases then
       stopped on their first step (failure 40). Pending vb-cas-tracking.
     - bias bench at the corners and crossings (section 7.4).
   * - M6
     - The lower-density references follow the resistor corner: Q1 and Q2
       currents 14% and 16% up at hbt fast with passives slow and cold,
       11% and 8% down at hbt slow with passives fast and hot.
     - margin
     - None. Every binding limit holds at the crossings, with Sdd21 at
       least 13.39 dB.
     - ``make crossings`` (section 7.4).
   * - M7
     - vb_cas settles 4 to 9 ns later after a short en low.
     - margin
     - None. Every node is back within 0.1 mV in each en-high window.
     - en toggling deck of the review (section 7.4).
   * - M8
     - xmp_ce keeps 4 mV of saturation margin at slow_cold and is in
       triode at slow_hot, as in the former mirror; the comment claimed
       0.2 V of headroom.
     - hazard
     - Comment corrected. The vb_ce reference is trimmed at slow_hot, so
       the triode current is in the trim.
     - bias bench at the corners.
   * - N1
     - With en low at 85 C and vcc_cas 1.89 V, the two-Vbe clamp let the
       cascode mirror lift vb_cas, and the off Q2 units saw 1.69 V.
     - serious
     - Two NMOS gated from the vb_cas divider sink gate_cas (failures 45
       and 47).
     - row device_voltage_hot_high.
   * - N2
     - With en high and iref at 0, Q3 saw 1.66 V DC at fast_cold.
     - hazard
     - None in the circuit. The datasheet and README require en low until
       iref is present.
     - ports tables of the datasheet and README.
   * - N3
     - The N1 clamp's gates sat on vb_cas: 1.64 V Vgs with en low at
       fast_cold.
     - hazard
     - Gates on a divider tap at 0.73 of vb_cas, at most 1.22 V (failure
       47).
     - rows device_voltage and device_voltage_hot_high, gate voltages.

2. Recorded runs
================

Each run below was made once on the first cut, outside CI, as ``signoff sim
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

3. Rebalanced design, drawn and extracted
=========================================

3.1 Budgets
-----------

The budgets set for the rebalanced design are compared below with the
schematic (exploration runs at commit bc56313, estimated wire loads) and
with the extracted core (``.ci/run`` on clean clones at commits f3d0965,
7d94831 and e674b86, which gave the same figures).
The schematic misses nothing but Sdd22. After extraction and the coil
retune, three budgets are missed by a small margin while the
specification's rows hold.

.. list-table::
   :header-rows: 1

   * - Budget
     - Schematic
     - Extracted
     - Status
   * - Gain drop from -40 to -20 dBm at most 1 dB, every corner
     - 0.43 to 0.62 dB
     - 0.37 to 0.86 dB (fast_cold)
     - met
   * - Transistor IP1dB at least -17 dBm, every corner and crossing
     - -17.2 to -18.2 dBm
     - see 3.2
     - missed, the specification's -20 dBm is judged on the model
   * - Sdd21 at least 13 dB at slow_hot
     - 13.6 dB
     - 12.9 dB
     - missed by 0.1 dB, the specification's 11 dB holds
   * - Sdd21 spread over the corners at most 8 dB
     - 5.5 dB
     - 8.2 dB (12.9 to 21.1 dB)
     - missed by 0.2 dB
   * - NF at most 6.5 dB at slow_hot
     - 5.9 dB
     - 6.7 dB
     - missed, the specification's 7.5 dB holds
   * - Supply power at most 35 mW at tt, within 10% under mismatch
     - 29.7 mW, -5.9% to +7.1% (10 samples, schematic at the final
       commit)
     - 29.5 mW, -8.8% to +14.4%
     - power met, spread missed (pending mismatch-bias-units)
   * - Sdd22 at most -8 dB, every corner
     - -1.4 to -5.3 dB
     - -3.9 (fast_cold) to -13.9 dB
     - missed (pending output_match)
   * - Sdd21 peak near 75 GHz before extraction
     - 80 to 86 GHz with no wire loads
     - 69 to 74 GHz
     - the coils were retuned after extraction

3.2 Transistor drive sweep
--------------------------

The 1 dB compression point of the transistors at 73.5 GHz is found by
``design/sweep_compression.py`` (``make sweep``): the compress bench at a
list of drive levels, each against -40 dBm, interpolated to 1 dB. The runs
below were made once, outside CI, on the extracted core with the circuits of
commit 7d94831, with ``--levels -22 -20 -18 -16`` (tt with the script's
seven levels from -24 to -12 dBm). An earlier attempt that ran all eight
sweeps at once on eight cores timed out at signoff's 30-minute limit and
gave no figure.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Gain drop at -22, -20, -18, -16 dBm
     - 1 dB point
   * - tt
     - 0.36, 0.67, 1.18, 1.92 dB
     - -18.7 dBm
   * - slow_hot
     - 0.32, 0.51, 0.81, 1.23 dB
     - -17.1 dBm
   * - slow_cold
     - 0.18, 0.37, 0.76, 1.43 dB
     - -17.3 dBm
   * - fast_cold
     - 0.42, 0.86, 1.61, 2.76 dB
     - -19.6 dBm
   * - slow and cold, high supplies
     - 0.22, 0.47, 0.93, 1.64 dB
     - -17.8 dBm
   * - fast and hot, low supplies
     - 0.49, 0.83, 1.33, 2.04 dB
     - -19.3 dBm
   * - hbt slow, passives fast, hot, low supplies
     - 0.48, 0.68, 0.94, 1.28 dB
     - -17.7 dBm
   * - hbt fast, passives slow, cold, high supplies
     - 0.30, 0.58, 1.20, 2.28 dB
     - -18.6 dBm

Every point lies above the specification's -20 dBm, which is judged on the
model. None reaches the -17 dBm budget of the rebalanced design, and
fast_cold keeps only 0.4 dB to the specification, so a model fitted to these
transistors has little room there (F3).

3.3 Corner crossings
--------------------

Each block's shortest bench was run once at the four crossings, outside CI,
as ``signoff sim design/crossings.toml BENCH --corner CROSSING --samples 0``
on the extracted core with the circuits of commit 7d94831 (``make
crossings``). Every binding row holds at every crossing. Sdd22 misses the
project's own -8 dB at the two fast crossings, as it does at fast_cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - sparam
     - noise, bias, cmstep
   * - slow and cold, high supplies
     - Sdd21 16.5 dB, droop 1.12 dB, Sdd11 -15.7 dB, Sdd22 -10.6 dB,
       K_dd 4.25, K_cc 81.8
     - NF 4.81 dB, 30.4 mW, 1.34 V, settling 0.039
   * - fast and hot, low supplies
     - Sdd21 18.4 dB, droop 0.50 dB, Sdd11 -16.3 dB, Sdd22 -4.7 dB,
       K_dd 3.28, K_cc 38.7
     - NF 4.73 dB, 29.0 mW, 1.23 V, settling 0.025
   * - hbt slow, passives fast, hot, low supplies
     - Sdd21 11.5 dB, droop 1.04 dB, Sdd11 -21.5 dB, Sdd22 -10.7 dB,
       K_dd 7.48, K_cc 107
     - NF 6.86 dB, 26.3 mW, 1.29 V, settling 0.023
   * - hbt fast, passives slow, cold, high supplies
     - Sdd21 22.2 dB, droop 0.33 dB, Sdd11 -11.4 dB, Sdd22 -5.0 dB,
       K_dd 2.55, K_cc 35.7
     - NF 3.31 dB, 32.3 mW, 1.30 V, settling 0.032

The first run of these crossings, on the rebalanced schematic with no wire
loads, put Sdd21 at 9.6 dB at the third crossing, because the gain peak lay
at 80 GHz. The coil retune after extraction (failure 14) mended it. No row
of the sign-off runs at this crossing. It is recorded here, 0.5 dB above the
gain row and 0.6 dB inside the noise row.

3.4 Behavioural model against the transistors
---------------------------------------------

The model bench fits the Verilog-A model at each corner from its own
transistor runs on the extracted core (S-parameters from 60 to 90 GHz,
.noise from 71 to 76 GHz, and one transient with two copies of the amplifier
at -40 and -17 dBm) and then sweeps the model from -30 to -6 dBm. The runs
below were made once each, as ``signoff sim signoff/sicboost.toml model
--corner CORNER`` with the circuits of commit 7d94831, which this model
leaves unchanged. The transistor 1 dB points are those of the drive sweep
of section 3.2, which was run again at tt and fast_cold with levels from -22
to -14 dBm and gave the same drops (2.92 and 4.25 dB at -14 dBm).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor drop at -17 dBm
     - Model IP1dB
     - Transistor 1 dB point
     - Model minus transistors
     - Sdd21 error
   * - tt
     - 1.52 dB
     - -18.36 dBm
     - -18.7 dBm
     - +0.3 dB
     - 0.016 dB
   * - slow_hot
     - 1.01 dB
     - -16.99 dBm
     - -17.1 dBm
     - +0.1 dB
     - 0.011 dB
   * - slow_cold
     - 1.06 dB
     - -17.15 dBm
     - -17.3 dBm
     - +0.1 dB
     - 0.012 dB
   * - fast_cold
     - 2.14 dB
     - -19.59 dBm
     - -19.6 dBm
     - 0.0 dB
     - 0.062 dB

At tt and slow_cold the input admittance needs no inductor in the band, and
the fit holds it at its ceiling of 1 uH, whose susceptance at 73.5 GHz is
2 uS. The datasheet's parameter table shows these as 1.00e-06 H.

The model's IP1dB lies within 0.4 dB of the transistors' 1 dB point at both
corners that were swept again, so the compression law was kept. The law is a
Rapp limiter on the drive voltage with its knee fixed at 1.75 and its
saturation voltage fitted at each corner. The knee was chosen from the
recorded drops of section 3.2, by working out, for each law, how far the
1 dB point predicted from a fit at -17 dBm lies from the swept one. A tanh
law, which compresses more softly beyond 1 dB than these transistors, gave
-0.4, 0.0, -0.2 and -1.3 dB at tt, slow_hot, slow_cold and fast_cold. A knee
of 1.5 gave +0.1 to -0.4 dB, 1.75 gave +0.25 to -0.12 dB, and 2 gave up to
+0.4 dB. These were calculations on the recorded figures with the limiter's
describing function, not simulations. Note that with a knee of 1.5 the
fast_cold point would read about -20.0 dBm, so the row's margin there rests
on the law as much as on the circuit.

The second planted fault feeds the T2 centre tap from vcc_cb. In one model
bench run at fast_cold it moved the model's IP1dB from -19.59 to -20.42 dBm,
which fails the ip1db row, while Sdd21 stayed at 21.2 dB in a sparam run of
the same copy, so the gain row held. The 0.8 dB shift is small for 0.6 V of
lost collector headroom, which agrees with section 3.2: the swing at the Q2
bases sets the compression, not the output.

4. Margins for release
======================

The design of section 3 met every row with little to spare at the two ends
of the HBT process spread (D1 and D2). It was rebalanced on the extracted
core, and every figure of this section comes from the CI run of commit
ffbdd21 (``.ci/run`` on a clean clone, 8 cores) unless a run is named.

4.1 Changes
-----------

The changes are listed below, each with the finding that it answers.

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Finding
   * - Cascode stage
     - Feedback resistor 450 to 950 ohm, with a 1.5 um square cmim across
       it (3.6 fF, 4.0 fF with wiring), and 25 ohm between each DC block
       and its Q2 bases
     - D1, D2, G2
   * - Output match
     - De-Q 3.64 to 5.7 kohm
     - D2
   * - Bias mirror
     - xr_cas 950 ohm to 1.19 kohm (Q2 headroom), gate_cas clamp, vb_cas
       lift capacitors, divider 84 to 216 kohm
     - D1, D3, D4
   * - Coils
     - T1 224 to 195 pH at k = 0.50 becomes 179 to 105 pH at 0.45, T2
       178 to 59 pH becomes 158 to 94 pH at 0.85; balun unchanged
     - D1, D2
   * - Model
     - Correlated noise fitted at 50, 100 and 200 ohm; upper drive level
       -15 dBm
     - D5, failure 23
   * - Benches
     - Drive transient read over 10 periods from 0.4 ns; bias bench over
       five supply states; startup bench
     - D6, D3, D4

4.2 Rows before and after
-------------------------

The table below gives each row's worst value over the four corners, before
(CI run of commit 1e87744) and after (CI run of commit ffbdd21), both on
the extracted core.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - After
     - Margin after
   * - gain (Sdd21 at 73.5 GHz)
     - at least 11 dB
     - 12.9 dB, slow_hot
     - 13.16 dB, slow_hot
     - 2.16 dB
   * - flatness
     - at most 3 dB
     - 1.50 dB, slow_hot
     - 1.19 dB, slow_cold
     - 1.81 dB
   * - noise_figure
     - at most 7.5 dB
     - 6.67 dB, slow_hot
     - 6.16 dB, slow_hot
     - 1.34 dB
   * - input_match
     - at most -8 dB
     - -11.3 dB, fast_cold
     - -14.54 dB, fast_cold
     - 6.54 dB
   * - stability_k_dm, stability_delta_dm
     - above 1, below 1
     - 2.52, 0.851
     - 3.75 (fast_cold), 0.829
     - 2.75, 0.171
   * - stability_k_cm, stability_delta_cm
     - above 1, below 1
     - 25.5, 0.852
     - 39.4 (fast_cold), 0.830
     - 38.4, 0.170
   * - supply_power (tt)
     - at most 45 mW
     - 29.5 mW
     - 29.66 mW
     - 15.3 mW
   * - ip1db (model)
     - at least -20 dBm
     - -19.59 dBm, fast_cold
     - -17.44 dBm, fast_cold
     - 2.56 dB
   * - model_agreement
     - at most 1 dB
     - 0.062 dB
     - 0.028 dB, slow_cold
     - 0.97 dB
   * - function
     - at least 11 dB
     - 12.7 dB, slow_hot
     - 13.10 dB, slow_hot
     - 2.10 dB
   * - gain_mismatch (10 samples)
     - at least 11 dB
     - 17.3 dB
     - 17.54 dB
     - 6.54 dB
   * - noise_figure_mismatch
     - at most 7.5 dB
     - 4.86 dB
     - 4.60 dB
     - 2.90 dB
   * - supply_power_mismatch
     - at most 45 mW
     - 33.7 mW
     - 31.68 mW
     - 13.3 mW
   * - output_match (own)
     - at most -8 dB
     - -3.9 dB, fast_cold, missed
     - -9.26 dB, fast_cold
     - 1.26 dB
   * - compression (own)
     - at most 1 dB
     - 0.86 dB, fast_cold
     - 0.39 dB, fast_cold
     - 0.61 dB
   * - device_voltage (own)
     - at most 1.6 V
     - 1.40 V, both supplies only
     - 1.41 V, fast_cold, five supply states
     - 0.19 V
   * - startup_voltage (own, new)
     - at most 1.6 V
     - 1.88 V in the run of D4, no row
     - 1.49 V, fast_cold
     - 0.11 V
   * - model_noise_agreement (own, new)
     - at most 0.3 dB
     - 1.2 dB in the runs of D5, no row
     - 0.020 dB, slow_hot
     - 0.28 dB
   * - common_mode_decay (own)
     - at most 0.05
     - 0.034, slow_hot
     - 0.036, slow_cold
     - 0.014

Sdd21 spans 13.16 dB (slow_hot) to 22.01 dB (fast_cold), so the plan's
window of 13 to 20 dB is missed at the top (G1, pending gain-window). The
ceiling stood for the compression at fast_cold, which is now 2.6 dB inside
the specification on the model and 1.7 dB inside the -19 dBm target on the
drive sweep. The stretch row gain_to_86ghz is met at every corner (8.18 dB
at slow_hot, 6.3 dB before), and noise_figure_typical at 4.42 dB. Supply
power under mismatch spans -10.6% to +6.8% of nominal, against the plan's
10% (pending mismatch-bias-units).

4.3 Transistor drive sweep
--------------------------

The drive sweep (``make sweep``, ``design/sweep_compression.py``) ran the
compress bench at seven levels from -21 to -9 dBm, each against -40 dBm,
once, outside CI, on the extracted core of commit ffbdd21. The table below
gives the gain drop at each level and the 1 dB point, interpolated, with the
model's IP1dB of the CI run beside it.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - -21
     - -17
     - -15
     - -13
     - -11
     - Transistor 1 dB point
     - Model IP1dB
   * - tt
     - 0.16
     - 0.50
     - 0.96
     - 1.76
     - 2.90
     - -14.9 dBm
     - -14.85 dBm
   * - slow_hot
     - 0.09
     - 0.27
     - 0.48
     - 0.86
     - 1.48
     - -12.6 dBm
     - -12.83 dBm
   * - slow_cold
     - 0.16
     - 0.43
     - 0.80
     - 1.52
     - 2.62
     - -14.4 dBm
     - -14.31 dBm
   * - fast_cold
     - 0.30
     - 1.06
     - 2.04
     - 3.39
     - 4.99
     - -17.2 dBm
     - -17.44 dBm
   * - slow_cold_high
     - 0.14
     - 0.37
     - 0.68
     - 1.32
     - 2.35
     - -14.0 dBm
     - not run
   * - fast_hot_low
     - 0.19
     - 0.65
     - 1.20
     - 2.07
     - 3.23
     - -15.7 dBm
     - not run
   * - hbt slow, passives fast, hot, low supplies
     - 0.20
     - 0.57
     - 0.92
     - 1.43
     - 2.11
     - -14.7 dBm
     - not run
   * - hbt fast, passives slow, cold, high supplies
     - 0.27
     - 0.71
     - 1.27
     - 2.35
     - 3.81
     - -16.0 dBm
     - not run

Every corner and crossing is at least 1.8 dB inside the -19 dBm target and
2.8 dB inside the specification. The model lies within 0.25 dB of the
transistors at every corner, so the Rapp law with its knee at 1.75 was kept.
A first sweep on commit b9bdadb, before the resistors of G2, gave the same
points within 0.1 dB.

4.4 Corner crossings
--------------------

Each block's shortest bench was run once at the four crossings, outside CI,
as ``signoff sim design/crossings.toml BENCH --corner CROSSING --samples 0``
on the extracted core of commit ffbdd21. Every binding row and every row of
the project's own holds at every crossing, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Sdd21, droop
     - Sdd11, Sdd22
     - NF
     - K_dd, K_cc
     - Transient gain
     - DC and power-up Vce
     - Power, ringing
   * - slow_cold_high
     - 16.64 dB, 1.14 dB
     - -14.4 dB, -15.9 dB
     - 4.47 dB
     - 5.90, 81.5
     - 16.59 dB
     - 1.35 V, 1.55 V
     - 30.6 mW, 0.040
   * - fast_hot_low
     - 19.07 dB, 0.22 dB
     - -17.8 dB, -9.7 dB
     - 4.56 dB
     - 4.76, 48.1
     - 19.04 dB
     - 1.49 V, 1.55 V
     - 29.2 mW, 0.024
   * - hbt slow, passives fast, hot, low supplies
     - 13.20 dB, 0.85 dB
     - -20.0 dB, -10.6 dB
     - 6.21 dB
     - 8.63, 102
     - 13.14 dB
     - 1.41 V, 1.47 V
     - 26.5 mW, 0.028
   * - hbt fast, passives slow, cold, high supplies
     - 21.62 dB, 0.41 dB
     - -13.4 dB, -10.8 dB
     - 3.22 dB
     - 4.04, 45.8
     - 21.57 dB
     - 1.37 V, 1.52 V
     - 32.6 mW, 0.033

Sdd21 is at least 13.2 dB at every crossing, against the 12 dB target. The
power-up Vce of 1.55 V at slow_cold_high and fast_hot_low leaves 0.05 V
to the 1.6 V row, the least margin of any figure here.

4.5 Model noise at a second source impedance
--------------------------------------------

The model's noise is fitted from .noise of the transistors at 50, 100 and
200 ohm differential. With a real source any linear two-port's noise factor
has three coefficients a frequency, so two source resistances would leave
one free. The table below sets the model's NF at 73.5 GHz against the
transistors' at 70 ohm, which the fit does not use (row
model_noise_agreement), and at 140 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, 70 ohm
     - Model, 70 ohm
     - Transistors, 140 ohm
     - Model, 140 ohm
   * - tt
     - 4.844 dB
     - 4.860 dB
     - 4.088 dB
     - 4.109 dB
   * - slow_hot
     - 6.527 dB
     - 6.547 dB
     - 5.797 dB
     - 5.821 dB
   * - slow_cold
     - 4.939 dB
     - 4.955 dB
     - 4.222 dB
     - 4.243 dB
   * - fast_cold
     - 3.626 dB
     - 3.636 dB
     - 2.954 dB
     - 2.967 dB

4.6 Drive transient and CI time
-------------------------------

The two-copy drive transient of the compress and model benches read its
gains over 34 periods from 1.2 ns at a 0.25 ps step. A convergence run on
the extracted core of commit f8a82ed ran that transient to 1.66 ns once
for each step and integrated the same waveforms over windows from 0.2 to
1.2 ns and of 5, 10 and 34 periods. The table below gives the gain of the
upper copy at -17 dBm, where the bias shifts most under drive.

.. list-table::
   :header-rows: 1

   * - Corner, step
     - 34 periods from 1.2 ns
     - 10 periods from 0.4 ns
     - 5 periods from 0.2 ns
     - Wall time to 1.66 ns (machine shared)
   * - fast_cold, 0.25 ps
     - 18.974 dB
     - 18.979 dB
     - 18.984 dB
     - 3 min 22 s
   * - fast_cold, 0.5 ps
     - 18.973 dB
     - 18.979 dB
     - 18.984 dB
     - 3 min 50 s
   * - slow_hot, 0.25 ps
     - 11.811 dB
     - 11.811 dB
     - 11.800 dB
     - 6 min 42 s
   * - slow_hot, 0.5 ps
     - 11.818 dB
     - 11.818 dB
     - 11.807 dB
     - 7 min 40 s

The lower copy at -40 dBm moved by under 0.001 dB with the window, and a
step of 1 ps at fast_cold and -20 dBm gave the same gains as 0.25 ps within
0.001 dB. A longer step did not shorten the run, because the integrator
holds its own step below 0.25 ps at these edges. The benches now read 10
periods from 0.4 ns at 0.25 ps, which stops the transient at 0.54 ns in
place of 1.66 ns, within 0.005 dB of the old window.

The whole of ``.ci/run`` on a clean clone of commit ffbdd21, with an empty
HOME and 8 cores, took 379 s of wall time and 1,605 s of user and 24 s of
system CPU time, as ``/usr/bin/time`` printed them: 6.3 minutes and
27 CPU minutes, against 21 minutes and 103 CPU minutes at commit f8a82ed.
signoff/sicboost.toml spent 166 s on its rows and 162 s on its three
planted faults, and signoff/core.toml under 30 s.

4.7 Layout
----------

The layout script was split into one file a block with the drawing left
as it was: ``make xor REF=f8a82ed`` at commit 0f49315 found no change in
any cell, and both GDS files had the same SHA-256. The blocks were then
redrawn for the circuits of section 4.1. ``make xor REF=f8a82ed`` at commit
ffbdd21 finds changes in core, bias_mirror, cascode_stage and output_match,
and none in opdc_stage. The core passes DRC with no violation and LVS with
94 devices and 18 ports matched, and covers 28,931 um2 (25,538 um2 before, the bias
mirror having grown by the clamp and lift capacitors).

4.8 Review of the rebalanced design
-----------------------------------

The findings G1 and G2 are in the table of section 1. The cases below were
worked in the same review and held, on the extracted core of commit 76ad4be
(before the resistors of G2).

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
   * - K and magnitude of Delta as extracted, all corners and crossings, 1 to 200 GHz
     - K_dd 3.44 or more, K_cc 36 or more, Delta 0.830 or less
   * - 50 to 100 pH at the Q3 collector end of the feedback
     - K_dd 3.51 or more, K_cc 35.9 or more
   * - Lead capacitor 0.5 fF high or low, fast_cold
     - Sdd21 21.78 and 22.56 dB, Sdd22 -9.94 and -10.00 dB
   * - Lead capacitor 0.5 fF high, slow_hot and the hbt-slow crossing
     - Sdd21 13.04 and 13.10 dB
   * - Largest DC device voltage, corners and crossings
     - 1.494 V (fast_hot_low)
   * - Largest power-up Vce, corners and crossings
     - 1.550 V (fast_hot_low and slow_cold_high)

The resistors of G2 were first tried in scratch copies of the extracted core
of commit 1ac4b3d with 0, 100 and 150 pH between each DC block and its Q2
bases. With 25 ohm, K_cc stayed at 32 or more with 100 pH and 1.8 with
150 pH at the fast corners, and Sdd21 moved by under 0.2 dB at every corner
without inductance.

4.9 Planted faults
------------------

The T2 centre tap on vcc_cb no longer fails a row (failure 26), so it was
replaced by the supply taps of T1 and T2 swapped, one patch with two
entries. The faults check of the CI run gave the catches below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Figure
   * - reverse_base_winding
     - input_match
     - Sdd11 +1.65 dB at fast_cold, every corner outside
   * - supply_taps_swapped
     - device_voltage
     - 1.71 to 1.89 V, every corner outside
   * - supply_taps_swapped_model
     - ip1db
     - -20.13 dBm at fast_cold (-17.44 dBm without the fault)
   * - swap_bias_nets (signoff/core.toml)
     - lvs
     - vb_cb and vb_ce unmatched

5. Noise match and noise parameters
===================================

The release met every row with its input at the power match (E2), and its
model held NF for resistive sources only (E1). The input was moved toward
its noise match on the extracted core, and the model's noise correlation
was made complex. The figures of this section come from the CI run of
commit a1b7035 (``.ci/run`` on a clean clone, 8 cores) unless a run is named.
The figures before the change come from the benches of that commit run on
the circuit files of commit a45a4ab (``signoff sim`` of sparam, noise and
model at the four corners), which reproduce the release's CI figures to
0.01 dB.

5.1 Changes
-----------

The changes are listed below, each with the finding that it answers.

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Finding
   * - Input balun
     - lp 150 to 142 pH, lb 95 to 120 pH, le 23 to 33 pH, k12 0.80 to
       0.84, k13 0.80 to 0.79, k23 0.5 kept
     - E2
   * - T1
     - 179 and 105 pH at k = 0.45 to 161 and 94.5 pH at k = 0.47
     - E2, E3
   * - OPDC stage (drawn)
     - emitter capacitor xctune from a 7.6 um to a 6.4 um square cmim
       (87 to about 62 fF)
     - E2
   * - Reference current
     - 100 uA at 27 C, proportional to absolute temperature (84.3 uA at
       -20 C, 119.3 uA at 85 C), in the bench fixture, the README and the
       datasheet
     - E2
   * - Model
     - correlation capacitance c_cor and inductance l_cor beside g_cor,
       fitted by nonlinear least squares across 71 to 76 GHz from six
       sources; one ngspice run a source
     - E1
   * - Model bench
     - noise parameters NFmin, Rn, Zopt and the optimum reflection at
       73.5 GHz from all ten transistor noise runs
     - E2
   * - Sparam bench
     - sdd12_max_db, the worst reverse isolation in the band
     - E2

Without the temperature-proportional reference the same coils gave 12.70 dB
and 5.95 dB of NF at slow_hot in the exploration runs, so it was taken.

5.2 Figures before and after
----------------------------

The targets of the retune were NF at most 4.2 dB at tt and 5.8 dB at
slow_hot, Sdd11 and Sdd22 at most -10 dB and droop at most 1.0 dB at every
corner, and Sdd21 at least 13 dB at slow_hot. The figures across 71 to
76 GHz at every corner are given below, before and after.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF max (dB)
     - Sdd11 max (dB)
     - Sdd22 max (dB)
     - Droop (dB)
     - Sdd21 at 73.5 GHz (dB)
   * - tt
     - 4.42 / 4.10
     - -15.74 / -10.21
     - -12.23 / -14.96
     - 0.69 / 0.63
     - 18.06 / 17.38
   * - slow_hot
     - 6.16 / 5.70
     - -18.10 / -10.33
     - -14.52 / -17.02
     - 1.08 / 0.91
     - 13.16 / 13.31
   * - slow_cold
     - 4.54 / 4.33
     - -14.94 / -10.25
     - -16.04 / -20.72
     - 1.19 / 0.94
     - 16.12 / 14.82
   * - fast_cold
     - 3.30 / 3.05
     - -14.54 / -10.72
     - -9.26 / -11.44
     - 0.28 / 0.42
     - 22.01 / 20.46

Every target is met. Sdd11 keeps 0.21 dB under the -10 dB target at tt and
2.2 dB under the specification's -8 dB. The Sdd21 ceiling of 20 dB at
fast_cold is still missed, by 0.46 dB against 2.01 dB before, and stays
pending as gain-window. The gain peaks at 67.5 to 67.75 GHz at every corner,
so E3 is answered by the droop, not by the peak.

5.3 Noise parameters
--------------------

The amplifier's noise parameters at 73.5 GHz are found by least squares on
F = Fmin + Rn/Gs |Ys - Yopt|^2 from the transistor .noise runs of the model
bench, at ten differential sources (50, 70, 100, 140 and 200 ohm, 100 - j100,
100 - j60, 100 + j60, 100 + j100 and 150 - j50 ohm). The fit residual is
under 1e-9 dB at every corner. They are listed below, before and after, with
the NF from 100 ohm at the same frequency.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF from 100 ohm (dB)
     - NFmin (dB)
     - Rn (ohm)
     - Zopt (ohm)
     - Optimum reflection, 100 ohm
   * - tt
     - 4.34 / 3.98
     - 3.82 / 3.84
     - 102.1 / 75.6
     - 153.3 - j78.1 / 139.9 - j21.2
     - 0.357 at -38.5 deg / 0.188 at -22.9 deg
   * - slow_hot
     - 6.02 / 5.61
     - 5.67 / 5.57
     - 157.5 / 109.7
     - 153.0 - j47.6 / 120.6 - j4.3
     - 0.277 at -31.3 deg / 0.095 at -10.7 deg
   * - slow_cold
     - 4.46 / 4.24
     - 4.04 / 4.15
     - 102.2 / 78.3
     - 154.7 - j63.6 / 134.7 - j7.3
     - 0.320 at -35.3 deg / 0.151 at -10.1 deg
   * - fast_cold
     - 3.18 / 2.89
     - 2.57 / 2.66
     - 68.3 / 53.4
     - 141.5 - j101.5 / 150.4 - j45.5
     - 0.419 at -45.0 deg / 0.267 at -31.8 deg

The NF from 100 ohm now lies 0.04 to 0.23 dB above NFmin at 73.5 GHz,
against 0.35 to 0.61 dB before. NFmin itself moved by at most 0.11 dB, so
the gain came from the match, as the noise parameters of the release
predicted. The lower Rn also makes the NF less sensitive to a source that
differs from 100 ohm.

5.4 Model noise from reactive sources
-------------------------------------

The model's noise is a series voltage e_noise, a shunt current i_noise and
their correlation admittance Ycor = g_cor + j(w c_cor - 1/(w l_cor)), so
F = 1 + (Gu + Rn |Ys + Ycor|^2)/Gs. It is fitted across 71 to 76 GHz to the
transistors' NF from 50, 100 and 200 ohm, 100 - j100, 100 + j100 and
150 - j50 ohm, and checked at 73.5 GHz from 70 and 140 ohm and from 100 ohm
with -60 and +60 ohm in series, which the fit does not see. The fit stops
where its residual across the band exceeds 0.35 dB. A real correlation
alone (E1) cannot follow the transistors, whose correlation susceptance
rose by about 1.3 mS across the band at tt on the release's coils. There a capacitance alone left a
residual of 0.31 to 0.40 dB, and the parallel inductance brings it to the
figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, -60 / +60 ohm (dB)
     - Model, -60 / +60 ohm (dB)
     - Error, 70 / 140 ohm (dB)
     - Fit residual across the band (dB)
   * - tt
     - 4.05 / 4.36
     - 4.07 / 4.39
     - 0.018 / 0.021
     - 0.110
   * - slow_hot
     - 5.88 / 5.96
     - 5.90 / 5.98
     - 0.021 / 0.022
     - 0.141
   * - slow_cold
     - 4.42 / 4.54
     - 4.45 / 4.56
     - 0.022 / 0.024
     - 0.105
   * - fast_cold
     - 2.80 / 3.30
     - 2.81 / 3.33
     - 0.013 / 0.020
     - 0.126

The model's NF error from the reactive sources is at most 0.025 dB
(slow_hot), against the 0.3 dB of row model_noise_reactive. On the release's
coils the same fit gave 4.03 and 5.02 dB at tt against the transistors' 4.01
and 5.00 dB, where the real correlation of E1 gave 4.55 dB for both. Across
the band the largest NF error from 100 ohm is 0.09 dB (fast_cold). The
residual that remains sits at the band edges: on the release's coils the transistors' Gu and g_cor
rise by about 17% across the band, which white sources cannot follow.

5.5 Transistor drive sweep
--------------------------

The drive sweep (``make sweep``) ran once on the extracted core of commit
4de9f54, outside CI. The table below gives the gain drop against -40 dBm at
each input level and the 1 dB point, with the model's IP1dB of the CI run
beside it at the four corners.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - -21 / -19 / -17 / -15 / -13 dBm (dB)
     - Transistor 1 dB point (dBm)
     - Model IP1dB (dBm)
   * - tt
     - 0.14 / 0.24 / 0.42 / 0.79 / 1.47
     - -14.4
     - -14.25
   * - slow_hot
     - 0.08 / 0.14 / 0.25 / 0.45 / 0.82
     - -12.4
     - -12.67
   * - slow_cold
     - 0.17 / 0.27 / 0.44 / 0.77 / 1.41
     - -14.3
     - -14.19
   * - fast_cold
     - 0.29 / 0.54 / 1.08 / 2.04 / 3.35
     - -17.3
     - -17.44
   * - slow_cold_high
     - 0.15 / 0.25 / 0.41 / 0.73 / 1.37
     - -14.2
     - not run
   * - fast_hot_low
     - 0.14 / 0.26 / 0.49 / 0.95 / 1.71
     - -14.9
     - not run
   * - hbt slow, passives fast, hot, low supplies
     - 0.15 / 0.27 / 0.46 / 0.78 / 1.24
     - -14.1
     - not run
   * - hbt fast, passives slow, cold, high supplies
     - 0.26 / 0.42 / 0.68 / 1.18 / 2.11
     - -15.7
     - not run

Every corner and crossing is at least 1.7 dB inside the -19 dBm target, and
the model lies within 0.3 dB of the transistors.

5.6 Corner crossings and mismatch
---------------------------------

The short benches ran once at the four crossings of ``design/crossings.toml``
on the extracted core of commit c161aed, outside CI (``signoff sim
design/crossings.toml BENCH``). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - hbt slow, passives fast
     - hbt fast, passives slow
   * - Sdd21 at 73.5 GHz (dB)
     - 15.27
     - 19.25
     - 13.48
     - 19.99
   * - Droop (dB)
     - 0.91
     - 0.33
     - 0.73
     - 0.56
   * - Sdd11 max (dB)
     - -10.07
     - -10.61
     - -10.75
     - -10.26
   * - Sdd22 max (dB)
     - -20.03
     - -11.47
     - -12.57
     - -11.46
   * - NF max (dB)
     - 4.26
     - 4.03
     - 5.69
     - 3.05
   * - K, differential / common mode
     - 6.91 / 80.7
     - 5.69 / 47.6
     - 10.07 / 100.1
     - 4.57 / 44.8
   * - Supply power (mW)
     - 25.86
     - 34.78
     - 30.99
     - 27.35
   * - Largest DC device voltage (V)
     - 1.346
     - 1.494
     - 1.405
     - 1.370
   * - Gain drop at -20 dBm (dB)
     - 0.193
     - 0.189
     - 0.201
     - 0.331

Sdd21 is at least 13.48 dB at every crossing, against the 12 dB target, and
every binding row holds with at least 2 dB of margin. Under mismatch (10
fixed-seed samples at tt, ``signoff sim ... --samples 10`` at commit
c161aed) Sdd21 spans 16.92 to 17.97 dB, NF 3.93 to 4.27 dB and supply power
26.61 to 32.08 mW (-10.2% to +8.2% of 29.64 mW).

5.7 Review of the retuned input
-------------------------------

The findings H1 to H9 come from an independent review of the retuned input
at commit 4de9f54, made from the specification, the netlists and the targets
alone, in which every finding was shown by a run on the extracted core. No
binding row failed. They are listed below.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none, and run
   * - H1, H2
     - Sdd11 under mismatch (10 samples): -8.58 dB at tt, -8.94, -8.80
       and -8.75 dB at slow_hot, slow_cold and fast_cold in one draw,
       against -10 dB, and 0.58 dB from the -8 dB row. The same draw is
       the worst at every corner.
     - margin
     - A trial with lb at 115 pH and T1's primary at 156 pH moved the worst
       sample to -9.29 dB but NF at tt to 4.24 dB, over its 4.2 dB target
       (attempt input_match_mismatch-1). Pending input-match-mismatch.
       Run: ``signoff sim signoff/sicboost.toml sparam --samples 10``.
   * - H3, H4, H5
     - Under mismatch: droop 1.18 and 1.23 dB at slow_hot and slow_cold,
       Sdd21 12.96 dB at slow_hot, NF at tt up to 4.27 dB, against the
       nominal targets.
     - margin
     - None. The targets are nominal. Pending input-match-mismatch.
   * - H6, H7, H8
     - With one coil value 4% off: Sdd11 -9.66 dB at tt with lb +4%,
       droop 1.13 dB at slow_cold with T1's primary +4%, NF 4.22 dB at tt
       with T1's primary -4%.
     - margin
     - None. Scratch copies of the sparam and noise run folders.
   * - H9
     - Sdd21 at fast_cold 20.46 dB nominal and 21.12 dB under mismatch,
       over the 20 dB ceiling.
     - minor
     - Pending gain-window, unchanged.

The cases that held include the bias and startup benches at the four
corners and four crossings with the temperature-proportional reference
(largest DC device voltage 1.494 V and largest power-up Vce 1.560 V, both at
fast_hot_low, every node settled within 4.2 mV), the common-mode step at the
crossings (ratio at most 0.0437) and plus or minus 4% on each balun and T1
value (Sdd21 at slow_hot at least 13.11 dB, NF at slow_hot at most
5.77 dB, K_dd at least 4.04). The model bench, function and compress were
not run in the review.

5.8 Planted faults
------------------

The supply-tap slip no longer fails ip1db (failure 28). It stays aimed at
device_voltage, and a sign slip in the model's correlation capacitance is
planted with the part that it guards. The catches confirmed by one run each
on a patched copy are listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Figure
   * - reverse_base_winding
     - input_match
     - Sdd11 -0.42, -2.55, -1.92 and +1.78 dB at the four corners
   * - supply_taps_swapped
     - device_voltage
     - 1.71 to 1.89 V at the four corners
   * - correlation_capacitance_sign
     - model_noise_reactive
     - 5.94 dB at tt, 6.71 dB at fast_cold

6. The 81 to 86 GHz band
========================

The upper E-band sub-band is served by the same drawn core between a second
coil set. The band lives in a band file, ``circuit/band_low.sp`` or
``circuit/band_high.sp``, which sets the band edges and centre and holds the
subcircuit coil_set (balun, T1 and T2). Each configuration includes its band
file, so every deck, the sparam post-processing and the model bench take
the band from it, and the decks and figure names are those of the lower
band. ``signoff/sicboost_high.toml`` holds the specification's binding
limits over 81 to 86 GHz, judged at 83.5 GHz, as rows of the project's own
at the specification's four corners on the extracted core. The locked rows
judge the lower band alone.

6.1 Coil set
------------

The windings were searched on scratch copies of the sparam and noise run
folders of the extracted core at the four corners, one coil set a folder,
after the review of section 6.2. The set as built is compared below with
the first, scaled set (``signoff sim signoff/sicboost_high.toml sparam
noise`` at the four corners, commits fd19924 and 91e4456).

.. list-table::
   :header-rows: 1

   * - Coil
     - Scaled set, pH
     - As built, pH
     - Reason
   * - Balun primary, base, emitter
     - 110, 93, 25.6
     - 135, 85, 16
     - A shorter emitter winding gives 1 dB of gain at slow_hot for
       0.26 dB of NF, and the longer primary brings Sdd11 from -10 to
       -17 dB.
   * - T1 primary, secondary (k = 0.47)
     - 124.8, 73.2
     - 140, 73
     - Stepped down about 1.4:1 in turns. The longer primary gives 0.3 dB
       at slow_hot, and 155 pH costs 0.4 dB of gain and 0.35 dB of NF.
   * - T2 primary, secondary (k = 0.85)
     - 122.5, 72.9
     - 120, 80
     - Sdd22 at fast_cold -10.85 dB, where 105 pH on the primary gives
       -9 dB.

The figures of both sets at the four corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sdd21 at 83.5 GHz, dB
     - Droop, dB
     - NF max, dB
     - Sdd11 max, dB
     - Sdd22 max, dB
   * - tt
     - 15.63 / 16.82
     - 0.57 / 1.02
     - 4.51 / 4.77
     - -9.86 / -16.10
     - -16.13 / -12.83
   * - slow_hot
     - 11.24 / 12.22
     - 0.85 / 1.25
     - 6.39 / 6.65
     - -9.94 / -17.54
     - -16.53 / -13.32
   * - slow_cold
     - 12.90 / 13.80
     - 0.84 / 1.34
     - 4.85 / 5.16
     - -9.87 / -17.49
     - -19.53 / -14.63
   * - fast_cold
     - 18.99 / 20.47
     - 0.39 / 0.81
     - 3.29 / 3.57
     - -10.41 / -15.19
     - -12.10 / -10.85

Each cell gives the scaled set first. The gain peaks at 75.5 to 76.25 GHz,
below the band, as in the lower band, and K is at least 2.87 in the
differential mode and 50.0 in the common mode from 1 to 200 GHz. At
83.5 GHz the npn13G2 gives about 2 dB less gain a stage than at 73.5 GHz,
so slow_hot stays under the plan's 13 dB floor and fast_cold over its
20 dB ceiling (pending gain-window-high, attempts gain_window_high-1 to
-3). The binding row gain holds with 1.22 dB to spare.

The long benches at the four corners gave the figures below (``signoff
sim signoff/sicboost_high.toml`` at commit 91e4456, the model at 91e4456 and 1e1d8d3
with the drive level of section 6.2).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transient gain, dB
     - Gain drop at -20 dBm, dB
     - Model IP1dB, dBm
     - Model gain error, dB
   * - tt
     - 16.76
     - 0.18
     - -14.08
     - 0.016
   * - slow_hot
     - 12.15
     - 0.09
     - -11.76
     - 0.016
   * - slow_cold
     - 13.74
     - 0.18
     - -13.42
     - 0.018
   * - fast_cold
     - 20.41
     - 0.47
     - -18.03
     - 0.009

The model's NF from the four check sources lies within 0.021 dB of the
transistors' at every corner. Its noise fit leaves 0.30 dB at slow_hot
against the fit's bound of 0.35 dB, more than the 0.11 to 0.25 dB of the
lower band, because the noise parameters move faster across 81 to 86 GHz.

6.2 Review of the plan
----------------------

The findings U1 to U6 come from an independent review of the plan for the
band, made before its coils were searched, from the specification, the
netlists and the targets alone, with the scaled coil set of commit
fd19924. Every finding was shown by a run, and they are in the table of
section 1. The review found the benches reading the upper band (the sparam
post-processing prints band_centre_ghz = 83.5, the noise bench sweeps 81 to
86 GHz, and the transient gain lies within 0.05 dB of Sdd21), stability
with K at least 4.81 and 52.7, the common-mode ratio at most 0.032 and a
power-up Vce of at most 1.494 V. It did not run the model bench, the bias
bench or the drive sweep.

U4 asked for a figure on the base drive. The noise bench now runs an AC
analysis across the band beside .noise and prints the largest departure of
the base-to-emitter voltage ratio from antiphase and the least magnitude of
that ratio. In the upper band they are 13.7 and 16.6 degrees with a ratio
of at least 4.29 at slow_hot and fast_cold. In the lower band they are 20.2
and 45.4 degrees with a ratio of at least 3.62. At 45 degrees and a ratio
of 3.6 the OPDC drive |1 - vb/ve| is 4.4 against 4.6 in antiphase, so the
lower band loses under 5% of its boost and no row is set on the figure.

For U5 the upper drive level of the model's fit became a parameter of the
band file, -15 dBm in the lower band (unchanged) and -13 dBm in the upper
band, where it compresses slow_hot by 0.67 dB. The model's IP1dB moved from
-12.06 to -11.76 dBm at slow_hot and from -17.92 to -18.03 dBm at
fast_cold, against the drive sweep's -11.6 and -17.9 dBm.

6.3 Mismatch
------------

Ten fixed-seed samples at tt (``signoff sim signoff/sicboost_high.toml
sparam noise --corner tt --samples 10`` at commit 1e1d8d3) gave Sdd21 of
16.35 to 17.36 dB, NF of 4.65 to 4.90 dB, Sdd11 of at most -13.02 dB,
Sdd22 of at most -12.48 dB and droop of at most 1.34 dB.

6.4 Crossings and drive sweep
-----------------------------

The short benches ran once at the four crossings (``make crossings
BAND=high`` at commit bad127d), outside CI. Their figures are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Sdd21, dB
     - NF, dB
     - Sdd11, dB
     - Sdd22, dB
     - Drop at -20 dBm, dB
     - Power, mW
     - Vmax, V
     - CM ratio
   * - slow_cold_high
     - 14.31
     - 5.08
     - -16.81
     - -14.96
     - 0.16
     - 25.88
     - 1.35
     - 0.044
   * - fast_hot_low
     - 19.15
     - 4.64
     - -15.62
     - -10.37
     - 0.21
     - 34.82
     - 1.49
     - 0.023
   * - hbt slow, passives fast, hot
     - 12.26
     - 6.72
     - -18.21
     - -10.60
     - 0.16
     - 31.02
     - 1.41
     - 0.025
   * - hbt fast, passives slow, cold
     - 20.22
     - 3.52
     - -14.26
     - -13.95
     - 0.40
     - 27.37
     - 1.37
     - 0.037

Every binding limit holds at the crossings, and Sdd21 is at least 12.26 dB
against the 12 dB target. The drive sweep (``make sweep BAND=high`` at
commit 91e4456) gave the transistors' 1 dB point at 83.5 GHz listed below.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - 1 dB point, dBm
   * - tt
     - -14.2
   * - slow_hot
     - -11.6
   * - slow_cold
     - -13.6
   * - fast_cold
     - -17.9
   * - slow_cold_high
     - -13.5
   * - fast_hot_low
     - -15.2
   * - hbt slow, passives fast, hot
     - -13.2
   * - hbt fast, passives slow, cold
     - -16.5

Every point is at least 1.1 dB inside the -19 dBm target.

6.5 Planted fault
-----------------

The band built with the lower band's T1 (``tests/faults/high_band_with_low_t1.patch``,
its three lines copied whole) was run on patched copies of commits 91e4456
and bad127d. It moves every figure the wrong way but fails no row. Sdd21 at
slow_hot falls from 12.22 to 11.99 dB, Sdd22 at fast_cold rises from -10.85
to -8.54 dB, NF at slow_hot rises from 6.65 to 6.84 dB and the transient
gain at slow_hot is 11.91 dB. The model bench stops at slow_hot and
slow_cold, where the noise fit misses the transistors by 0.40 and 0.35 dB,
and ``signoff run --only faults`` counts the unmeasured model rows as no
catch. The fault is kept out of the configuration and stands in
``signoff/pending`` as high-band-t1-fault, because the design was not made
weaker to catch it (failure 32).

7. Yield of the input match and the bias
========================================

7.1 Changes
-----------

The bias mirror is rebuilt from separate Nx=1 units that share their
terminals, because the kit draws one emitter area for each instance: six
reference units on iref against twelve sinks for the PMOS diode, four units
at half the Q1 density for vb_cb (600 uA) and four at 0.4 of the Q2 density
for vb_ce (2.4 mA), with the emitter resistors taking the Vbe that the lower
density frees. The vb_cas divider holds 0.8 of vcc_cas. The lower band's
balun primary and base winding moved to 146 and 117 pH (failure 38). The
redrawn core covers 36,110 um2. Runs with the mismatch of all other devices
turned off (schematic, 50 samples at tt) gave the supply power's sigma from
each group: iref units 1.2%, vb_ce reference 1.0%, PMOS mirror 0.8%, the
eight Q2 units of the cascode 1.5%, which no bias change can reach.

7.2 Statistics before and after
-------------------------------

The table below gives 50 fixed-seed samples of the extracted core before
(``signoff sim`` at commit a7116a3) and after (the CI run at commit c129dcd
for tt, ``signoff sim signoff/sicboost.toml bias --corner slow_hot
--samples 50`` at the same commit for the bias at slow_hot). The two cores
draw their devices anew, so the sets are compared by their statistics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - slow_hot, before
     - slow_hot, after
   * - Sdd11 over 71 to 76 GHz, mean and sigma
     - -10.18, 0.77 dB
     - -10.95, 0.73 dB
     - -10.31, 0.67 dB
     - -10.95, 0.63 dB
   * - Sdd11, mean plus three sigma
     - -7.88 dB
     - -8.77 dB
     - -8.31 dB
     - -9.06 dB
   * - Supply power, sigma over mean
     - 5.7%
     - 2.4%
     - 4.8%
     - 2.1%
   * - vb_cb sigma
     - 3.95 mV
     - 1.89 mV
     - 4.89 mV
     - 2.29 mV
   * - vb_ce sigma
     - 8.70 mV
     - 2.98 mV
     - 9.29 mV
     - 2.99 mV

The supply power at tt rose from 29.64 to 31.02 mW, because the two
references carry more current (failure 39).

7.3 Planted faults
------------------

The faults check of the CI run at commit c129dcd caught every planted
fault, as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Figure at the worst corner
   * - reverse_base_winding
     - input_match
     - +1.78 dB at fast_cold, against -8 dB
   * - supply_taps_swapped
     - device_voltage
     - 1.89 V at fast_cold, against 1.6 V
   * - t2_primary_typed_as_secondary
     - ip1db (model)
     - -20.78 dBm at fast_cold, against -20 dBm
   * - correlation_capacitance_sign
     - model_noise_reactive
     - 6.79 dB at fast_cold, against 0.3 dB
   * - high_band_reversed_emitter_winding
     - input_match (81 to 86 GHz)
     - -0.36 dB at fast_cold, against -8 dB
   * - swap_bias_nets
     - LVS of the core
     - vb_cb and vb_ce unmatched

7.4 Review of the matched mirror
--------------------------------

M1 to M8 (section 1) come from an independent review of the first matched
mirror (commit dfbff5f), which ran the startup, bias, cmstep, sparam,
noise and compress benches at the corners and the four crossings, and its
own decks for en toggling and the power-up waveforms. M1, M3, M4 and M5
were mended or tried as section 1 gives. After the mends, the startup bench
settles within 4.1 mV in every case at the four corners and the four
crossings, with a largest Vce of 1.57 V at fast_hot_low, and at the
crossings Sdd21 is at least 13.39 dB, NF at most 5.75 dB, Sdd11 at most
-10.67 dB and Sdd22 at most -11.08 dB. The startup figures come from
``signoff sim design/crossings.toml`` on the final core (commit c129dcd);
the sparam, noise, bias, cmstep and compress crossings were run on the core
of commit 9b45ddd, which had twelve vb_cas sinks and the 0.72 divider, and
were not run again on the final core. The review's en toggling and waveform decks were
not run again on the final mirror.
