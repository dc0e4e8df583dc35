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

The figures below come from `signoff run signoff/sicboost.toml --release` (71 to 76 GHz, judged at 73.5 GHz) and `signoff run signoff/sicboost_high.toml --release` (81 to 86 GHz, judged at 83.5 GHz) inside `.ci/run` (through `make check`) on a clean clone of main at commit 4e0cb65, with the drawn core extracted (capacitance only) between the coil set of each band. Both configurations gave SIGNOFF PASS. The IP1dB, gain-agreement and noise-agreement rows come from the behavioural model, fitted at each corner and at the band centre by the model bench of the same run to its own transistor runs on the extracted core. Every other figure comes from the extracted core. The schematic was not run on this design. In the lower band the specification's locked rows judge the figures, and in the upper band rows of the project's own hold the same limits.

The table below gives the typical corner (tt, 1.8 V and 1.2 V, 27 C), with a column for each band.

| Figure | 71 to 76 GHz | 81 to 86 GHz | Specification | Bench |
|---|---|---|---|---|
| Sdd21 at the band centre | 17.38 dB | 16.82 dB | at least 11 dB | sparam |
| Sdd21 droop across the band | 0.63 dB | 1.02 dB | at most 3 dB | sparam |
| Sdd11, worst of the band | -10.21 dB | -16.10 dB | at most -8 dB | sparam |
| Sdd22, worst of the band (own row) | -14.96 dB | -12.83 dB | at most -8 dB | sparam |
| NF, worst of the band | 4.10 dB | 4.77 dB | at most 7.5 dB (6 dB stretch, lower band) | noise |
| Rollett K, differential, least of 1 to 200 GHz | 6.13 | 4.41 | above 1 | sparam |
| Rollett K, common mode, least of 1 to 200 GHz | 61.9 | 81.7 | above 1 | sparam |
| Supply power, both supplies and iref | 29.64 mW | 29.68 mW | at most 45 mW | bias |
| Transient gain at the band centre, -30 dBm, from power-up | 17.34 dB | 16.76 dB | at least 11 dB | function |
| Gain drop from -40 to -20 dBm at the band centre (own row) | 0.18 dB | 0.18 dB | at most 1 dB | compress |
| Sdd21, least of 71 to 86 GHz | 13.69 dB | not judged | at least 8 dB (stretch) | sparam |
| IP1dB at the band centre, from the model | -14.25 dBm | -14.08 dBm | at least -20 dBm | model |
| Model Sdd21 against the transistors' | 0.009 dB | 0.016 dB | at most 1 dB | model |
| Model NF against the transistors', 70 ohm source (own row) | 0.018 dB | 0.016 dB | at most 0.3 dB | model |
| Model NF against the transistors', 100 ohm with -60 or +60 ohm in series (own row) | 0.023 dB | 0.016 dB | at most 0.3 dB | model |

Every row at every corner, extracted, is summarised below with its worst value and corner in each band.

| Row | 71 to 76 GHz | 81 to 86 GHz | Limit |
|---|---|---|---|
| Sdd21 at the band centre | 13.31 dB, slow_hot | 12.22 dB, slow_hot | at least 11 dB |
| Sdd21 droop | 0.94 dB, slow_cold | 1.34 dB, slow_cold | at most 3 dB |
| NF, worst of the band | 5.70 dB, slow_hot | 6.65 dB, slow_hot | at most 7.5 dB |
| Sdd11, worst of the band | -10.21 dB, tt | -15.19 dB, fast_cold | at most -8 dB |
| Sdd22, worst of the band (own row) | -11.44 dB, fast_cold | -10.85 dB, fast_cold | at most -8 dB |
| Rollett K and \|Delta\|, differential | 4.28 and 0.834, fast_cold | 2.87 and 0.828, fast_cold | above 1, below 1 |
| Rollett K and \|Delta\|, common mode | 39.7 and 0.837, fast_cold | 50.0 and 0.830, fast_cold | above 1, below 1 |
| Transient gain at the band centre | 13.26 dB, slow_hot | 12.15 dB, slow_hot | at least 11 dB |
| IP1dB at the band centre, from the model | -17.44 dBm, fast_cold | -18.03 dBm, fast_cold | at least -20 dBm |
| Model Sdd21 against the transistors' | 0.017 dB, slow_hot | 0.018 dB, slow_cold | at most 1 dB |
| Model NF against the transistors', 70 ohm (own row) | 0.022 dB, slow_cold | 0.020 dB, slow_hot | at most 0.3 dB |
| Model NF against the transistors', reactive sources (own row) | 0.025 dB, slow_hot | 0.019 dB, slow_hot | at most 0.3 dB |
| Gain drop at -20 dBm (own row) | 0.39 dB, fast_cold | 0.47 dB, fast_cold | at most 1 dB |
| Largest DC Vce, Vcb or Vds, five supply states (own row) | 1.41 V, fast_cold | 1.41 V, fast_cold | at most 1.6 V |
| Largest transient Vce from power-up, three orders (own row) | 1.49 V, fast_cold | 1.50 V, fast_cold | at most 1.6 V |
| Common-mode settling after a centre-tap step (own row) | 0.037, slow_cold | 0.038, slow_cold | at most 0.05 |
| Sdd21, least of 71 to 86 GHz (stretch) | 8.87 dB, slow_hot | not judged | at least 8 dB |

Sdd21 at fast_cold lies above the plan's 20 dB ceiling in both bands (20.46 and 20.47 dB), and in the upper band slow_hot lies under its 13 dB floor (12.22 dB); these stand in `signoff/pending` as gain-window and gain-window-high. The amplifier's noise parameters at every corner of each band (NFmin 3.84 dB and Zopt 139.9 - j21.2 ohm at tt in the lower band, 4.23 dB and 137.3 - j73.8 ohm in the upper band) are in the datasheet.

Under mismatch (10 fixed-seed samples at tt, extracted) the spreads are listed below.

| Row | 71 to 76 GHz | 81 to 86 GHz |
|---|---|---|
| Sdd21 at the band centre | 16.92 to 17.97 dB (17.38 dB nominal) | 16.35 to 17.36 dB (16.82 dB nominal) |
| NF, worst of the band | 3.93 to 4.27 dB (4.10 dB nominal) | 4.65 to 4.90 dB (4.77 dB nominal) |
| Supply power | 26.61 to 32.08 mW, -10.2% to +8.2% of 29.64 mW | 26.64 to 32.11 mW, -10.2% to +8.2% of 29.68 mW |

The model's IP1dB at each corner of the same run is set against the transistors' 1 dB point below. The transistor points come from the drive sweep of the compress bench on the extracted core (`make sweep`, `make sweep BAND=high`), recorded outside CI (doc/design_review.rst, sections 5.5 and 6.4). Compression is fitted from two transistor drive levels (-40 dBm and the band file's level, -15 dBm in the lower band and -13 dBm in the upper) and swept on the model, because ngspice has no harmonic balance.

| Corner or crossing | 71 to 76 GHz, model / sweep | 81 to 86 GHz, model / sweep |
|---|---|---|
| tt | -14.25 / -14.4 dBm | -14.08 / -14.2 dBm |
| slow_hot | -12.67 / -12.4 dBm | -11.76 / -11.6 dBm |
| slow_cold | -14.19 / -14.3 dBm | -13.42 / -13.6 dBm |
| fast_cold | -17.44 / -17.3 dBm | -18.03 / -17.9 dBm |
| slow_cold_high | not run / -14.2 dBm | not run / -13.5 dBm |
| fast_hot_low | not run / -14.9 dBm | not run / -15.2 dBm |
| hbt slow, passives fast, hot, low supplies | not run / -14.1 dBm | not run / -13.2 dBm |
| hbt fast, passives slow, cold, high supplies | not run / -15.7 dBm | not run / -16.5 dBm |

The lower band's sweep ran on the extracted core of commit 4de9f54 and the upper band's on that of commit 91e4456, each with the circuit of 4e0cb65 (doc/design_review.rst, sections 5.5 and 6.4). The model bench runs at the four corners only. Every binding limit also holds at the four crossings in both bands (doc/design_review.rst, sections 5.6 and 6.4), where Sdd21 is at least 13.48 dB in the lower band and 12.26 dB in the upper.

The drawn core (`signoff run signoff/core.toml` in the same CI run) passes DRC with no violation and LVS with 94 devices and 18 ports matched, covers 28,931 um2, and draws 29.5 mW from its supplies alone at tt (27.0 to 30.7 mW over tt, slow_hot and fast_cold). Its layout is shown in `doc/core_layout.png`. `make datasheet` writes `doc/datasheet.rst` and its curves from the runs that `make signoff` leaves in `build/signoff`, and simulates nothing. The committed datasheet was written from the runs of the CI run named above. The whole of `.ci/run` took 556 s of wall time on 8 cores with both bands.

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
| en | input | 1.2 V logic | high enables the bias |

## 4. Use

Two commands set up the Python environment with the pinned packages of `requirements.txt` (numpy, scikit-rf, pytest, matplotlib) and run the work.

```
make typ      # mixed-mode S-parameters and NF at typical, 100 ohm differential ports
make check    # the tests, signoff run --release on every configuration in signoff/, and signoff/pending
```

`make typ`, `make corners`, `make model`, `make sweep` and `make crossings` take `BAND=low` (71 to 76 GHz, `signoff/sicboost.toml`, the default) or `BAND=high` (81 to 86 GHz, `signoff/sicboost_high.toml`), for example `make typ BAND=high`.

`make corners` repeats `make typ` at every corner, `make design` runs the OPDC design script, `make model` compiles the Verilog-A model, fits it at typical and prints its figures against the transistors', and `make datasheet` writes the datasheet and its curves from the runs that `make signoff` leaves in `build/signoff`. CI runs `.ci/run`, which installs what it needs and calls `make check`.

The project needs these tools on PATH: ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, a Python with KLayout's module for the layout script (`$PYTHON_EXE`, or `KLAYOUT_PYTHON=...` on the make command line), and `signoff`, the sign-off command of this machine. Both commands above first draw the core into `build/layout/core.gds`, because every row simulates the extracted core. `signoff run` judges every row of the specification and prints a verdict as its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints. `make check` runs signoff with the release bars (`--release`), under which nothing may be open; `make check RELEASE=` runs it without them.

## 5. Status

The whole circuit is built at transistor level, and the core is drawn, DRC and LVS clean, and extracted. It serves both bands between two coil sets. Every binding row of the specification, in the lower band, and the same limits held by rows of the project's own in the upper band, are judged on the extracted core, or on the model fitted to it at the band centre, at every corner and under mismatch, and met, so the three configurations pass `signoff run --release`. The planted faults of the lower band and the core (the reversed base winding, the swapped supply taps, a sign slip in the model's correlation capacitance and the layout's swapped bias nets) are caught. The upper band built with the lower band's T1 fails no row, so that planted fault is not part of any configuration and stands in `signoff/pending`. Six items stand there with their reasons, and none is a row. Sdd21 lies above the plan's 20 dB ceiling at fast_cold in both bands, and under its 13 dB floor at slow_hot in the upper band, and the supply power spread under mismatch is wider than the plan's 10%, each with three recorded attempts (doc/attempts). Sdd11 under mismatch reaches -8.58 dB at tt in the lower band, with one recorded attempt. No circuit slip of the top level fails a row of the model since the input was moved to its noise match. Design faults found on the way are in `doc/failures.rst`, and the review findings, each with the test or run that covers it, in `doc/design_review.rst`.

The targets `make core` (layout, DRC, LVS and extraction through signoff), `make pex` (S-parameters and NF of the extracted core at tt), `make sweep` (the transistor drive sweep for the 1 dB point at every corner and crossing), `make crossings` (the short benches at the corner crossings), both for the band that BAND names, and `make xor REF=COMMIT` (a KLayout XOR of the drawn core against another commit's, cell by cell) run outside CI, and their results are recorded in `doc/design_review.rst`.

## 6. Files

The project's files are arranged as listed below.

| Path | Contents |
|---|---|
| circuit/ | one block a file (opdc_stage, cascode_stage, bias_mirror, output_match), the core, the coil models, the top level and the two band files with their coil sets |
| layout/ | one KLayout script a block (opdc_stage, cascode_stage, bias_mirror, output_match) with shared helpers in common.py, the core assembly in core.py, and xor.py, which compares the drawing with that of another commit |
| benches/ | plain ngspice decks: sparam, noise, bias, startup, function, cmstep, compress, core_power, the bench fixtures, and in benches/model/ the decks of the model bench |
| model/ | sicboost.va, the Verilog-A behavioural model, and the Python of the model bench and its fit |
| measure/ | Python measurement code: Touchstone, mixed-mode, Rollett K, band figures |
| design/ | the OPDC design script, the drive sweep and the corner crossings |
| signoff/ | the locked limits, the configurations of the whole amplifier in each band and of the drawn core, and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its generator (make_datasheet.py, layout_image.py), its curves, design review, failures, attempts at missed rows |
