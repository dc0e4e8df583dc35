# sicboost

sicboost is a differential low-noise amplifier IP for 71 to 76 GHz, for the receive path of an E-band point-to-point backhaul radio on IHP SG13G2. An input balun drives an npn13G2 common-base pair on 1.2 V, whose emitters and bases are driven in antiphase by two windings of the balun (the out-of-phase dual-coupling, OPDC, technique of "A 74.8-88.8 GHz Wideband CMOS LNA Achieving +4.73 dBm OP1dB and 6.39 dB Minimum NF", Section II.C). An interstage transformer T1 feeds an npn13G2 cascode pair on 1.8 V, and an output transformer T2 drives 100 ohm differential. A current mirror fed from a bench reference current biases both stages, and the en pin turns the bias off.

## 1. Block diagram

The signal path and the bias are shown below. The coils are lumped coupled-inductor models with a Q of 12 at 73.5 GHz and stay outside the drawn core.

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

## 2. Results at typical

The figures below come from the schematic (the core as SPICE with estimated wire loads, between the coil models), at the typical corner (tt, 1.8 V and 1.2 V, 27 C). Each was printed by `signoff run signoff/sicboost.toml` inside `.ci/run` (through `make check`) on a clean clone of main, with the circuits and benches of commit 0be34c6. No figure comes from an extracted layout or from the model yet.

| Figure | Value | Specification | Bench | Source |
|---|---|---|---|---|
| Sdd21 at 73.5 GHz | 22.7 dB | at least 11 dB | sparam | schematic |
| Sdd21 droop, 71 to 76 GHz | 0.72 dB | at most 3 dB | sparam | schematic |
| Sdd11, worst of 71 to 76 GHz | -13.9 dB | at most -8 dB | sparam | schematic |
| NF, worst of 71 to 76 GHz | 4.05 dB | at most 7.5 dB (6 dB stretch) | noise | schematic |
| Rollett K, differential, least of 1 to 200 GHz | 18.8 | above 1 | sparam | schematic |
| Rollett \|Delta\|, differential, greatest | 0.845 | below 1 | sparam | schematic |
| Rollett K, common mode, least of 1 to 200 GHz | 65.9 | above 1 | sparam | schematic |
| Rollett \|Delta\|, common mode, greatest | 0.853 | below 1 | sparam | schematic |
| Supply power, both supplies and iref | 29.4 mW | at most 45 mW | bias | schematic |
| Transient gain at 73.5 GHz, -30 dBm, from power-up | 22.6 dB | at least 11 dB | function | schematic |
| Sdd21, least of 71 to 86 GHz | 17.3 dB | at least 8 dB (stretch) | sparam | schematic |
| Largest DC Vce, Vcb or Vds, both states of en | 1.33 V | at most 1.6 V | bias | schematic |
| IP1dB at 73.5 GHz | not measured | at least -20 dBm | model | model not built |

The same run holds every row at every corner. The worst corner of each row is listed below.

| Row | Worst value | Corner |
|---|---|---|
| Sdd21 at 73.5 GHz | 15.97 dB | slow_hot |
| Sdd21 droop | 1.78 dB | slow_hot |
| NF | 5.68 dB | slow_hot |
| Sdd11 | -12.9 dB | slow_cold |
| K, differential and common mode | 10.6 and 28.8 | fast_cold |
| Transient gain | 15.8 dB | slow_hot |
| Device voltage | 1.43 V | fast_cold |
| Sdd21 under mismatch (10 samples at tt) | 22.2 dB | sample 8 |
| NF under mismatch | 4.15 dB | sample 2 |
| Supply power under mismatch | 37.8 mW | sample 6 |

The curves at typical are in `doc/typ_sparam.png` and `doc/typ_nf.png`, written by `make plots` (which runs `make typ` and then `doc/plot_typ.py`) from the schematic.

## 3. Ports

The ports of the top level (`circuit/sicboost.sp`) are listed below.

| Port | Direction | Level | Function |
|---|---|---|---|
| in_p, in_n | input | balun primary centre tap at ground | RF input, 100 ohm differential |
| out_p, out_n | output | T2 secondary centre tap at ground | RF output, 100 ohm differential |
| vcc_cb | supply | 1.2 V, plus or minus 5% | common-base stage and mirror |
| vcc_cas | supply | 1.8 V, plus or minus 5% | cascode stage |
| gnd | supply | 0 V | ground and substrate |
| iref | input | 100 uA into the pin | bench reference current |
| en | input | 1.2 V logic | high enables the bias |

## 4. Use

Two commands set up the Python environment with the pinned packages of `requirements.txt` (numpy, scikit-rf, pytest, matplotlib) and run the work.

```
make typ      # mixed-mode S-parameters and NF at typical, 100 ohm differential ports
make check    # the tests, signoff run on every configuration in signoff/, and signoff/pending
```

`make corners` repeats `make typ` at every corner, `make design` runs the OPDC design script, and `make plots` writes the curves of section 2. CI runs `.ci/run`, which installs what it needs and calls `make check`.

The project needs these tools on PATH: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of the specification and prints a verdict as its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints.

## 5. Status

The whole circuit is built at transistor level and meets every row that has a bench, at every corner and under mismatch, on the schematic. The core is not drawn yet, so no row has been judged after extraction. The behavioural model, its IP1dB and agreement rows, the layout, `signoff/core.toml`, the make targets core, pex, model and datasheet, and the second and third planted faults are not built. Each is listed in `signoff/pending` with its reason. Design faults found on the way are in `doc/failures.rst`, and the review of the plan with the run that covers each finding is in `doc/design_review.rst`.

## 6. Files

The project's files are arranged as listed below.

| Path | Contents |
|---|---|
| circuit/ | one block a file (opdc_stage, cascode_stage, bias_mirror, output_match), the core, the coil models and the top level |
| benches/ | plain ngspice decks: sparam, noise, bias, function, cmstep, and the bench fixtures |
| measure/ | Python measurement code: Touchstone, mixed-mode, Rollett K, band figures |
| design/ | the OPDC design script |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, failures, datasheet curves |
