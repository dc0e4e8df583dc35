# sicboost

sicboost is a differential low-noise amplifier IP for 71 to 76 GHz, for the receive path of an E-band point-to-point backhaul radio on IHP SG13G2. An input balun drives an npn13G2 common-base pair on 1.2 V, whose emitters and bases are driven in antiphase by two windings of the balun (the out-of-phase dual-coupling, OPDC, technique of "A 74.8-88.8 GHz Wideband CMOS LNA Achieving +4.73 dBm OP1dB and 6.39 dB Minimum NF", Section II.C). An interstage transformer T1 feeds an npn13G2 cascode pair on 1.8 V, and an output transformer T2 drives 100 ohm differential. A current mirror fed from a bench reference current biases both stages, and the en pin turns the bias off. Its datasheet, `doc/datasheet.rst`, is written by `make datasheet` from one sign-off run and gives every figure below at every corner, with its curves, the amplifier's noise parameters and reverse isolation, the model's parameters and the verification status.

## 1. Block diagram

The signal path and the bias are shown below, and drawn from the netlists in `doc/block_diagram.png`. The coils are lumped coupled-inductor models with a Q of 12 at 73.5 GHz and stay outside the drawn core.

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
```

## 2. Results

The figures below come from `signoff run signoff/sicboost.toml --release` inside `.ci/run` (through `make check`) on a clean clone of main at commit a1b7035, with the drawn core extracted (capacitance only) between the coil models. The IP1dB, gain-agreement and noise-agreement rows come from the behavioural model, fitted at each corner by the model bench of the same run to its own transistor runs on the extracted core. Every other figure comes from the extracted core. The schematic was not run on this design.

The table below gives the typical corner (tt, 1.8 V and 1.2 V, 27 C).

| Figure | Extracted | Specification | Bench |
|---|---|---|---|
| Sdd21 at 73.5 GHz | 17.38 dB | at least 11 dB | sparam |
| Sdd21 droop, 71 to 76 GHz | 0.63 dB | at most 3 dB | sparam |
| Sdd11, worst of 71 to 76 GHz | -10.21 dB | at most -8 dB | sparam |
| Sdd22, worst of 71 to 76 GHz (own row) | -14.96 dB | at most -8 dB | sparam |
| NF, worst of 71 to 76 GHz | 4.10 dB | at most 7.5 dB (6 dB stretch) | noise |
| Rollett K, differential, least of 1 to 200 GHz | 6.13 | above 1 | sparam |
| Rollett K, common mode, least of 1 to 200 GHz | 61.9 | above 1 | sparam |
| Supply power, both supplies and iref | 29.64 mW | at most 45 mW | bias |
| Transient gain at 73.5 GHz, -30 dBm, from power-up | 17.34 dB | at least 11 dB | function |
| Gain drop from -40 to -20 dBm at 73.5 GHz (own row) | 0.18 dB | at most 1 dB | compress |
| Sdd21, least of 71 to 86 GHz | 13.69 dB | at least 8 dB (stretch) | sparam |
| IP1dB at 73.5 GHz, from the model | -14.25 dBm | at least -20 dBm | model |
| Model Sdd21 against the transistors', 73.5 GHz | 0.009 dB | at most 1 dB | model |
| Model NF against the transistors', 70 ohm source (own row) | 0.018 dB | at most 0.3 dB | model |
| Model NF against the transistors', 100 ohm with -60 or +60 ohm in series (own row) | 0.023 dB | at most 0.3 dB | model |

Every row at every corner, extracted, is summarised below with its worst value and corner.

| Row | Worst value | Corner | Limit |
|---|---|---|---|
| Sdd21 at 73.5 GHz | 13.31 dB | slow_hot | at least 11 dB |
| Sdd21 droop, 71 to 76 GHz | 0.94 dB | slow_cold | at most 3 dB |
| NF, worst of 71 to 76 GHz | 5.70 dB | slow_hot | at most 7.5 dB |
| Sdd11, worst of 71 to 76 GHz | -10.21 dB | tt | at most -8 dB |
| Rollett K and \|Delta\|, differential | 4.28 and 0.834 | fast_cold, slow_cold | above 1, below 1 |
| Rollett K and \|Delta\|, common mode | 39.7 and 0.837 | fast_cold | above 1, below 1 |
| Transient gain at 73.5 GHz | 13.26 dB | slow_hot | at least 11 dB |
| IP1dB at 73.5 GHz, from the model | -17.44 dBm | fast_cold | at least -20 dBm |
| Model Sdd21 against the transistors' | 0.017 dB | slow_hot | at most 1 dB |
| Model NF against the transistors', 70 ohm (own row) | 0.022 dB | slow_cold | at most 0.3 dB |
| Model NF against the transistors', reactive sources (own row) | 0.025 dB | slow_hot | at most 0.3 dB |
| Gain drop at -20 dBm (own row) | 0.39 dB | fast_cold | at most 1 dB |
| Sdd22, worst of 71 to 76 GHz (own row) | -11.44 dB | fast_cold | at most -8 dB |
| Largest DC Vce, Vcb or Vds, five supply states (own row) | 1.41 V | fast_cold | at most 1.6 V |
| Largest transient Vce from power-up, three orders (own row) | 1.49 V | fast_cold | at most 1.6 V |
| Common-mode settling after a centre-tap step (own row) | 0.037 | slow_cold | at most 0.05 |
| Sdd21, least of 71 to 86 GHz (stretch) | 8.87 dB | slow_hot | at least 8 dB |

Sdd21 at fast_cold (20.46 dB) lies above the plan's 20 dB ceiling, which stood for the compression there; it is listed in `signoff/pending` as gain-window. The amplifier's noise parameters at every corner (NFmin 3.84 dB and Zopt 139.9 - j21.2 ohm at tt) are in the datasheet and in doc/design_review.rst, section 5.3.

Under mismatch (10 fixed-seed samples at tt, extracted) the spreads are listed below.

| Row | Least | Greatest | Nominal |
|---|---|---|---|
| Sdd21 at 73.5 GHz | 16.92 dB | 17.97 dB | 17.38 dB |
| NF, worst of 71 to 76 GHz | 3.93 dB | 4.27 dB | 4.10 dB |
| Supply power | 26.61 mW (-10.2%) | 32.08 mW (+8.2%) | 29.64 mW |

The model's IP1dB at each corner of the same run is set against the transistors' 1 dB point below. The transistor points come from the drive sweep of the compress bench on the extracted core (`make sweep`), recorded outside CI (doc/design_review.rst, section 5.5). Compression is fitted from two transistor drive levels (-40 and -15 dBm) and swept on the model, because ngspice has no harmonic balance.

| Corner or crossing | Model IP1dB | Transistor 1 dB point | Model gain error |
|---|---|---|---|
| tt | -14.25 dBm | -14.4 dBm | 0.009 dB |
| slow_hot | -12.67 dBm | -12.4 dBm | 0.017 dB |
| slow_cold | -14.19 dBm | -14.3 dBm | 0.016 dB |
| fast_cold | -17.44 dBm | -17.3 dBm | 0.008 dB |
| slow_cold_high | not run | -14.2 dBm | not run |
| fast_hot_low | not run | -14.9 dBm | not run |
| hbt slow, passives fast, hot, low supplies | not run | -14.1 dBm | not run |
| hbt fast, passives slow, cold, high supplies | not run | -15.7 dBm | not run |

The sweep ran once on the extracted core of commit 4de9f54, which holds the same circuit as a1b7035 (doc/design_review.rst, section 5.5). The model bench runs at the four corners only. Every binding row also holds at the four crossings (doc/design_review.rst, section 5.6), where Sdd21 is at least 13.48 dB.

The drawn core (`signoff run signoff/core.toml` in the same CI run) passes DRC with no violation and LVS with 94 devices and 18 ports matched, covers 28,931 um2, and draws 29.5 mW from its supplies alone at tt (27.0 to 30.7 mW over tt, slow_hot and fast_cold). Its layout is shown in `doc/core_layout.png`. `make datasheet` writes `doc/datasheet.rst` and its curves from the runs that `make signoff` leaves in `build/signoff`, and simulates nothing. The committed datasheet was written from the runs of the CI run named above.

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

`make corners` repeats `make typ` at every corner, `make design` runs the OPDC design script, `make model` compiles the Verilog-A model, fits it at typical and prints its figures against the transistors', and `make datasheet` writes the datasheet and its curves from the runs that `make signoff` leaves in `build/signoff`. CI runs `.ci/run`, which installs what it needs and calls `make check`.

The project needs these tools on PATH: ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, a Python with KLayout's module for the layout script (`$PYTHON_EXE`, or `KLAYOUT_PYTHON=...` on the make command line), and `signoff`, the sign-off command of this machine. Both commands above first draw the core into `build/layout/core.gds`, because every row simulates the extracted core. `signoff run` judges every row of the specification and prints a verdict as its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints. `make check` runs signoff with the release bars (`--release`), under which nothing may be open; `make check RELEASE=` runs it without them.

## 5. Status

The whole circuit is built at transistor level, and the core is drawn, DRC and LVS clean, and extracted. Every binding row of the specification and every row of the project's own is judged on the extracted core, or on the model fitted to it, at every corner and under mismatch, and met, so both configurations pass `signoff run --release`. The planted faults (the reversed base winding, the swapped supply taps, a sign slip in the model's correlation capacitance and the layout's swapped bias nets) are caught. Four items stand in `signoff/pending` with their reasons, and none is a row. Sdd21 at fast_cold lies above the plan's 20 dB ceiling, and the supply power spread under mismatch is wider than the plan's 10%, each with three recorded attempts (doc/attempts). Sdd11 under mismatch reaches -8.58 dB at tt against a nominal -10.21 dB, with one recorded attempt. No circuit slip of the top level fails a row of the model since the input was moved to its noise match. Design faults found on the way are in `doc/failures.rst`, and the review findings, each with the test or run that covers it, in `doc/design_review.rst`.

The targets `make core` (layout, DRC, LVS and extraction through signoff), `make pex` (S-parameters and NF of the extracted core at tt), `make sweep` (the transistor drive sweep for the 1 dB point at every corner and crossing), `make crossings` (the short benches at the corner crossings) and `make xor REF=COMMIT` (a KLayout XOR of the drawn core against another commit's, cell by cell) run outside CI, and their results are recorded in `doc/design_review.rst`.

## 6. Files

The project's files are arranged as listed below.

| Path | Contents |
|---|---|
| circuit/ | one block a file (opdc_stage, cascode_stage, bias_mirror, output_match), the core, the coil models and the top level |
| layout/ | one KLayout script a block (opdc_stage, cascode_stage, bias_mirror, output_match) with shared helpers in common.py, the core assembly in core.py, and xor.py, which compares the drawing with that of another commit |
| benches/ | plain ngspice decks: sparam, noise, bias, startup, function, cmstep, compress, core_power, the bench fixtures, and in benches/model/ the decks of the model bench |
| model/ | sicboost.va, the Verilog-A behavioural model, and the Python of the model bench and its fit |
| measure/ | Python measurement code: Touchstone, mixed-mode, Rollett K, band figures |
| design/ | the OPDC design script, the drive sweep and the corner crossings |
| signoff/ | the locked limits, the configurations of the whole amplifier and of the drawn core, and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its generator (make_datasheet.py, layout_image.py), its curves, design review, failures, attempts at missed rows |
