# sicboost

sicboost is a differential low-noise amplifier IP for the two E-band backhaul sub-bands, 71 to 76 GHz and 81 to 86 GHz, for the receive path of a point-to-point radio on IHP SG13G2. One drawn core serves both bands between two coil sets. An input balun drives an npn13G2 common-base pair on 1.2 V, whose emitters and bases are driven in antiphase by two windings of the balun (the out-of-phase dual-coupling, OPDC, technique of "A 74.8-88.8 GHz Wideband CMOS LNA Achieving +4.73 dBm OP1dB and 6.39 dB Minimum NF", Section II.C). An interstage transformer T1 feeds an npn13G2 cascode pair on 1.8 V, and an output transformer T2 drives 100 ohm differential. A current mirror fed from a bench reference current biases both stages, and the en pin turns the bias off. Its datasheet, `doc/datasheet.rst`, is written by `make datasheet` from the sign-off runs of both bands and gives every figure below at every corner, with its curves, the amplifier's noise parameters and reverse isolation, the model's parameters and the verification status.

## 1. Block diagram

The signal path and the bias are shown below, and drawn from the netlists in `doc/block_diagram.png`. The balun, T1 and T2 change with the band and the core does not. Each band's coil set (subcircuit coil_set) and its band edges are in its band file, `circuit/band_low.sp` or `circuit/band_high.sp`, which the band's configuration includes. The coils are lumped coupled-inductor models with a Q of 12 at the band centre (73.5 or 83.5 GHz) and stay outside the drawn core.

```
            balun (k12, k13)        T1                    T2
 in_p --+  +--------------+  +-------------+      +-------------+  +-- out_p
        Lp |Le -> emitters|  |  CB pair    |  T1  |  cascode    |T2|
 in_n --+  |Lb -> bases   |->|  Q1a, Q1b   |----->|  Q2/Q3 a, b |->+-- out_n
           +--------------+  |  1.2 V      |      |  1.8 V      |
                 ^ vb_cb     +-------------+      +-------------+
                 |                 ^ vb_ce (T1 centre tap)  ^ vb_cas
           +-----+-----------------+------------------------+---+
           |  bias mirror, fed from iref, gated by en           |
           +----------------------------------------------------+
  balun, T1, T2: coil_set of the band file, changes with the band
  CB pair, cascode, bias mirror: drawn core, common to both bands
```

## 2. Results

The figures below come from `.ci/run` (through `make check`, which runs `signoff run --release` on every configuration) on a clean clone of main at commit b5ccfed, with the drawn core extracted (capacitance only) between the coil set of each band. `signoff/sicboost.toml` (71 to 76 GHz, judged at 73.5 GHz), `signoff/sicboost_high.toml` (81 to 86 GHz, judged at 83.5 GHz) and `signoff/core.toml` all gave SIGNOFF PASS, and the whole of `.ci/run` took 2320 s of wall time on 8 cores. The IP1dB and the model rows come from the behavioural model, fitted at each corner by the model bench of the same run to its own transistor runs on the extracted core. Every other figure comes from the extracted core. The schematic was not run for these figures.

The table below gives the typical corner (tt, 1.8 V and 1.2 V, 27 C).

| Figure | 71 to 76 GHz | 81 to 86 GHz | Specification | Bench |
|---|---|---|---|---|
| Sdd21 at the band centre | 17.42 dB | 16.85 dB | at least 11 dB | sparam |
| Sdd21 droop across the band | 0.60 dB | 1.01 dB | at most 3 dB | sparam |
| Sdd11, worst of the band | -10.88 dB | -16.10 dB | at most -8 dB | sparam |
| Sdd22, worst of the band (own row) | -14.88 dB | -12.85 dB | at most -8 dB | sparam |
| NF, worst of the band | 4.15 dB | 4.76 dB | at most 7.5 dB (6 dB stretch, lower band) | noise |
| Rollett K, differential / common mode, least of 1 to 200 GHz | 6.26 / 61.9 | 4.41 / 82.0 | above 1 | sparam |
| Supply power, both supplies and iref | 31.03 mW | 31.06 mW | at most 45 mW | bias |
| Transient gain at the band centre | 17.38 dB | 16.79 dB | at least 11 dB | function |
| IP1dB at the band centre, from the model | -14.22 dBm | -14.02 dBm | at least -20 dBm | model |
| Model Sdd21 against the transistors' | 0.008 dB | 0.016 dB | at most 1 dB | model |

The worst value of each row over the four corners is listed below.

| Row | 71 to 76 GHz | 81 to 86 GHz | Limit |
|---|---|---|---|
| Sdd21 at the band centre | 13.45 dB, slow_hot | 12.31 dB, slow_hot | at least 11 dB |
| Sdd21 droop | 0.91 dB, slow_cold | 1.35 dB, slow_cold | at most 3 dB |
| NF, worst of the band | 5.69 dB, slow_hot | 6.63 dB, slow_hot | at most 7.5 dB |
| Sdd11, worst of the band | -10.88 dB, tt | -15.35 dB, fast_cold | at most -8 dB |
| Sdd22, worst of the band (own row) | -11.24 dB, fast_cold | -10.74 dB, fast_cold | at most -8 dB |
| Rollett K, differential and common mode | 4.43 and 40.0, fast_cold | 2.91 and 50.5, fast_cold | above 1 |
| IP1dB at the band centre, from the model | -17.99 dBm, fast_cold | -18.51 dBm, fast_cold | at least -20 dBm |
| Model Sdd21 and NF at the band centre (own rows, lower band) | 13.43 dB and 5.63 dB, slow_hot | not judged | at least 11 dB, at most 7.5 dB |
| Gain drop at -20 dBm (own row) | 0.46 dB, fast_cold | 0.55 dB, fast_cold | at most 1 dB |
| Largest DC Vce, Vcb, Vds, Vgs or Vgd, five supply states (own row) | 1.39 V, fast_cold | 1.40 V, fast_cold | at most 1.6 V |
| The same at 85 C with vcc_cas 1.89 V and vcc_cb 1.26 V, at tt, slow_hot and fast_cold (own row) | 1.53 V, fast_cold | not judged | at most 1.6 V |
| Largest transient Vce from power-up (own row) | 1.49 V, fast_cold | 1.49 V, fast_cold | at most 1.6 V |
| Common-mode settling after a centre-tap step (own row) | 0.032, slow_cold | 0.034, slow_cold | at most 0.05 |
| Sdd21, least of 71 to 86 GHz (stretch) | 9.02 dB, slow_hot | not judged | at least 8 dB |

The bias references are built from matched units, so the input match is judged over 50 and the supply power over 200 fixed-seed mismatch samples by rows of the project's own. Their statistics in the same run are listed below.

| Row | 71 to 76 GHz | 81 to 86 GHz | Limit |
|---|---|---|---|
| Sdd11, mean plus three sigma of 50 samples, tt | -9.36 dB (mean -11.01, sigma 0.55) | -13.55 dB | at most -8.5 dB |
| Sdd11, mean plus three sigma of 50 samples, slow_hot | -9.59 dB (mean -11.02, sigma 0.48) | -14.16 dB | at most -8.5 dB |
| Supply power, sigma over mean of 200 samples, tt | 1.94% (31.1 mW mean) | not judged | at most 2.5% |

The ten-sample mismatch rows gave Sdd21 of 17.32 to 17.60 dB, NF of 4.05 to 4.25 dB and supply power of 30.40 to 31.98 mW in the lower band. The drawn core passes signoff's DRC with no violation, the wide-line spacing check (`make wide-space`) with none of M2.e to M5.e and TM2.bR (M1.e, M1.f and M2.f to M5.f were added to it after that run), and LVS with every device and the 18 ports matched, covers 36,108 um2 and draws 30.93 mW from its supplies alone at tt (row core_power). The transistor drive sweeps and the corner crossings are recorded in `doc/design_review.rst`. `make datasheet` wrote `doc/datasheet.rst` and its curves from the runs of the CI run named above.

## 3. Ports

The ports of the top level (`circuit/sicboost.sp`) are listed below.

| Port | Direction | Level | Function |
|---|---|---|---|
| in_p, in_n | input | balun primary centre tap at ground | RF input, 100 ohm differential |
| out_p, out_n | output | T2 secondary centre tap at ground | RF output, 100 ohm differential |
| vcc_cb | supply | 1.2 V, plus or minus 5% | common-base stage and mirror |
| vcc_cas | supply | 1.8 V, plus or minus 5% | cascode stage |
| gnd | supply | 0 V | ground and substrate |
| iref | input | 100 uA into the pin at 27 C, proportional to absolute temperature | bench reference current |
| en | input | 1.2 V logic | high enables the bias, and it must stay low until iref is present |

## 4. Use

Two commands set up the Python environment with the pinned packages of `requirements.txt` (numpy, scikit-rf, pytest, matplotlib) and run the work.

```
make typ      # mixed-mode S-parameters and NF at typical, 100 ohm differential ports
make check    # the tests, the wide-line spacing check, signoff run --release on every configuration in signoff/, and signoff/pending
```

`make typ`, `make corners`, `make model`, `make sweep` and `make crossings` take `BAND=low` (71 to 76 GHz, `signoff/sicboost.toml`, the default) or `BAND=high` (81 to 86 GHz, `signoff/sicboost_high.toml`), for example `make typ BAND=high`.

`make wide-space` checks the drawn core against the kit's wide-line spacing rules M2.e to M5.e and TM2.bR (section 5.1), `make corners` repeats `make typ` at every corner, `make design` runs the OPDC design script, `make model` compiles the Verilog-A model, fits it at typical and prints its figures against the transistors', and `make datasheet` writes the datasheet and its curves from the runs that `make signoff` leaves in `build/signoff`. CI runs `.ci/run`, which installs what it needs and calls `make check`.

The project needs these tools on PATH: ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, a Python with KLayout's module for the layout script (`$PYTHON_EXE`, or `KLAYOUT_PYTHON=...` on the make command line), and `signoff`, the sign-off command of this machine. Both commands above first draw the core into `build/layout/core.gds`, because every row simulates the extracted core. `signoff run` judges every row of the specification and prints a verdict as its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints. `make check` runs signoff with the release bars (`--release`), under which nothing may be open; `make check RELEASE=` runs it without them.

## 5. Status

The whole circuit is built at transistor level, and the core is drawn, DRC and LVS clean, and extracted. Every binding row of the specification in the lower band, and the same limits held by rows of the project's own in the upper band, are met on the extracted core or on the model fitted to it, at every corner and under mismatch, so the three configurations pass `signoff run --release`. The planted faults (the reversed base winding, the swapped supply taps, T2's primary typed with its secondary's value against the model's IP1dB, a sign slip in the model's correlation capacitance, the upper band's reversed emitter winding and the layout's swapped bias nets) are caught. Six items stand in `signoff/pending` with their reasons, and none is a row: the gain window in both bands, the upper band's T1 case and the T2 loss slip as listed misses, the thin margin of the model-row fault, and the tracking of the vb_cas sinks. Design faults found on the way are in `doc/failures.rst`, and the review findings, each with the test or run that covers it, in `doc/design_review.rst`.

### 5.1 Known issues

The DRC of `signoff` runs the kit's KLayout deck, and that deck does not report the wide-line spacing rules M1.e, M1.f, M2.e to M5.e, M2.f to M5.f (for example M2.e, 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um) and TM2.bR (5.0 um beside a TopMetal2 line wider than 5.0 um over a run of more than 50.0 um). It measures them as a separation between the metal and its own wide part, and the wide part's edges, lying on the metal's edges, shield every pair. The kit's `run_drc.py` finds no violation on two 1.6 um Metal2 lines 0.23 um apart over a run of 1.6 um. `layout/wide_space.py` checks the same rules with the kit's values and without that shielding, and `make check` fails on any violation. On the core as drawn now it finds none (CI run of section 2). No other rule of the kit is checked beyond the kit's own deck.

The targets `make core`, `make pex`, `make sweep`, `make crossings` (both for the band that BAND names) and `make xor REF=COMMIT` run outside CI, and their results are recorded in `doc/design_review.rst`.

## 6. Files

The project's files are arranged as listed below.

| Path | Contents |
|---|---|
| circuit/ | one block a file (opdc_stage, cascode_stage, bias_mirror, output_match), the core, the coil models, the top level and the two band files with their coil sets |
| layout/ | one KLayout script a block (opdc_stage, cascode_stage, bias_mirror, output_match) with shared helpers in common.py, the core assembly in core.py, xor.py, which compares the drawing with that of another commit, and wide_space.py, the check of the wide-line spacing rules |
| benches/ | plain ngspice decks: sparam, noise, bias, startup, function, cmstep, compress, core_power, the bench fixtures, and in benches/model/ the decks of the model bench |
| model/ | sicboost.va, the Verilog-A behavioural model, and the Python of the model bench and its fit |
| measure/ | Python measurement code: Touchstone, mixed-mode, Rollett K, band figures |
| design/ | the OPDC design script, the drive sweep and the corner crossings |
| signoff/ | the locked limits, the configurations of the whole amplifier in each band and of the drawn core, and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its generator (make_datasheet.py, layout_image.py), its curves, design review, failures, attempts at missed rows |
