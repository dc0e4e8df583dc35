# ============================================================================
# bench.py           model bench: transistors, fit, model, comparison
# ============================================================================
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

from measure import MeasurementError, band, mixed_mode, noise_parameters, touchstone
from model import fit

GHZ = 1e9
# The band (edges and centre, the tone) comes from the band file that the
# corner header includes. The band-pass is fitted over the centre +-7.5 GHz.
SHAPE_HALF_WIDTH = 7.5 * GHZ
G_COMMON = 20e-3
NGSPICE_MINUTES = 40
# The drive transient sets the bench's time, and the other decks run two
# at a time beside it, because every corner runs its bench side by side.
PARALLEL_RUNS = 3

# Differential source impedances of the noise runs at the tone, (R, X) in
# ohm. The model is fitted at the first set and checked at the second,
# which the fit never sees. The noise parameters come from both.
FIT_SOURCES = ((50, 0), (100, 0), (200, 0), (100, -100), (100, 100), (150, -50))
CHECK_SOURCES = ((70, 0), (140, 0), (100, -60), (100, 60))
NOISE_SOURCES = FIT_SOURCES + CHECK_SOURCES
CHECK_NAMES = {(70, 0): "70", (140, 0): "140", (100, -60): "xm60", (100, 60): "xp60"}
REACTIVE_CHECKS = ("xm60", "xp60")
NOMINAL_SOURCE = (100, 0)

# decks beside the noise runs, which take one source impedance each
TRANSISTOR_DECKS = ("transistor_drive", "transistor_sparam")
MODEL_DECKS = ("model_sweep", "model_sparam")


class BenchError(Exception):
    """A simulation, a file or a fit that failed."""


# ----------------------------------------------------------------------------
# ngspice runs in the bench folder
# ----------------------------------------------------------------------------
def write_deck(folder, name, includes, osdi=None, variables=None):
    lines = [f"* model bench: {name}", ".control", "set num_threads=1"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += [f"set {key} = {value}" for key, value in (variables or {}).items()]
    lines.append(".endc")
    lines += [f".include {path}" for path in includes]
    lines.append(".end")
    path = os.path.join(folder, f"{name}.cir")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run_decks(folder, decks, parallel=PARALLEL_RUNS):
    """Run decks in order, at most parallel at once, one ngspice thread each."""
    waiting = list(decks.items())
    running, failed = {}, []
    while waiting or running:
        while waiting and len(running) < parallel:
            name, deck = waiting.pop(0)
            log = open(os.path.join(folder, f"{name}.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            running[name] = (process, log, time.monotonic())
        for name, (process, log, started) in list(running.items()):
            code = process.poll()
            if code is None and time.monotonic() - started > NGSPICE_MINUTES * 60:
                process.kill()
                process.wait()
                code = "time-out"
            if code is None:
                continue
            log.close()
            del running[name]
            text = read_log(folder, name)
            if code != 0 or re.search(r"^\s*(Error|.*simulation\(s\) aborted)", text, re.M | re.I):
                failed.append(f"{name} ({code}): {tail(text)}")
        time.sleep(0.2)
    if failed:
        raise BenchError("ngspice failed: " + "; ".join(failed))


def read_log(folder, name):
    with open(os.path.join(folder, f"{name}.log")) as handle:
        return handle.read()


def tail(text, lines=6):
    return " | ".join(text.strip().splitlines()[-lines:])


def figure_from_log(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise BenchError(f"no figure {name} in the log")
    value = float(match.group(1))
    if not np.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


# ----------------------------------------------------------------------------
# Noise runs, one source impedance each
# ----------------------------------------------------------------------------
def source_name(source):
    r_ohm, x_ohm = source
    if x_ohm == 0:
        return f"{r_ohm:g}"
    return f"{r_ohm:g}{'p' if x_ohm > 0 else 'm'}{abs(x_ohm):g}"


def source_impedance(source, frequency, tone):
    """Differential source impedance on a grid: X is set at the tone by an L or a C."""
    r_ohm, x_ohm = source
    ratio = np.asarray(frequency, float) / tone
    return r_ohm + 1j * x_ohm * (ratio if x_ohm > 0 else 1 / ratio)


def write_source(folder, prefix, source, tone):
    """Include with the source legs, half of R and half of X in each."""
    r_ohm, x_ohm = source
    half = r_ohm / 2
    lines = [f"* source {r_ohm:g} {'+' if x_ohm >= 0 else '-'} j{abs(x_ohm):g} ohm at {tone / GHZ:g} GHz, differential"]
    if x_ohm == 0:
        lines += [f"rsp   in_p  src_p  {half:.10g}  noisy=0",
                  f"rsn   src_n in_n   {half:.10g}  noisy=0"]
    else:
        omega = 2 * np.pi * tone
        if x_ohm > 0:
            element = f"{x_ohm / 2 / omega:.10g}"
            kind = "l"
        else:
            element = f"{2 / (omega * abs(x_ohm)):.10g}"
            kind = "c"
        lines += [f"rsp   in_p  leg_p  {half:.10g}  noisy=0",
                  f"{kind}sp   leg_p src_p  {element}",
                  f"rsn   src_n leg_n  {half:.10g}  noisy=0",
                  f"{kind}sn   leg_n in_n   {element}"]
        # series capacitors leave the source floating at DC, so a noiseless
        # 1 Gohm ties it to ground
        if kind == "c":
            lines.append("rref  src_n 0      1e9  noisy=0")
    lines.append("vsrc  src_p src_n  dc 0 ac 1")
    path = os.path.join(folder, f"{prefix}_{source_name(source)}_source.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def noise_decks(folder, prefix, includes, deck, tone, osdi=None, sources=NOISE_SOURCES):
    """One deck a source: includes, then the source legs, then the noise deck."""
    decks = {}
    for source in sources:
        name = f"{prefix}_{source_name(source)}"
        legs = write_source(folder, prefix, source, tone)
        decks[name] = write_deck(folder, name, list(includes) + [legs, deck], osdi,
                                 {"noise_data": f"{name}.dat"})
    return decks


def noise_figure(inoise, r_ohm):
    """NF in dB from the input-referred noise EMF and the source resistance at 290 K."""
    return 10 * np.log10(1 + np.asarray(inoise, float) ** 2 / (4 * fit.BOLTZMANN * fit.T_SOURCE * r_ohm))


def read_noise(path):
    """Frequency and input-referred noise (V/rtHz) of one run."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no noise data")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[0] < 3 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected rows of frequency and input noise, got shape {table.shape}")
    if np.any(table[:, 1] <= 0):
        raise BenchError(f"{path}: input noise is zero or negative")
    return table[:, 0], table[:, 1]


def read_noise_set(folder, prefix, sources=NOISE_SOURCES):
    """NF at each source, {(R, X): nf_db}, on one frequency grid."""
    tables, grid = {}, None
    for source in sources:
        name = f"{prefix}_{source_name(source)}.dat"
        frequency, inoise = read_noise(os.path.join(folder, name))
        if grid is None:
            grid = frequency
        elif frequency.shape != grid.shape or not np.allclose(frequency, grid, rtol=1e-9):
            raise BenchError(f"{name}: frequencies differ from those of the first source")
        tables[source] = noise_figure(inoise, source[0])
    return grid, tables


def remove_stale(folder, prefix, sources=NOISE_SOURCES):
    for source in sources:
        path = os.path.join(folder, f"{prefix}_{source_name(source)}.dat")
        if os.path.exists(path):
            os.remove(path)


def read_sweep(text):
    points = [(float(level), float(gain)) for level, gain in
              re.findall(r"^sweep (\S+) (\S+)$", text, re.M)]
    expected = figure_from_log(text, "sweep_count")
    if len(points) != expected or len(points) < 10:
        raise BenchError(f"model sweep gave {len(points)} levels, its loop ran {expected:g}")
    levels, gains = np.array(points).T
    steps = np.diff(levels)
    if not np.all(np.isfinite(gains)) or not np.allclose(steps, steps[0]) or steps[0] <= 0:
        raise BenchError("model sweep holds nan or inf, or its levels are not evenly rising")
    # a measure that failed in the loop leaves a gain far below its neighbours
    jumps = np.abs(np.diff(gains))
    if np.any(jumps > 3):
        raise BenchError(f"model sweep jumps by {jumps.max():.1f} dB between levels")
    return levels, gains


def differential(path):
    network = touchstone.from_wrdata(path, 4)
    sdd, _ = mixed_mode.split(network)
    return sdd.f, sdd.s


# ----------------------------------------------------------------------------
# Fit of the model parameters
# ----------------------------------------------------------------------------
def fit_parameters(frequency, sdd, noise_frequency, noise, drive, judged):
    s11, s21, s22 = sdd[:, 0, 0], sdd[:, 1, 0], sdd[:, 1, 1]
    edges = (judged.low, judged.high)
    tone = judged.centre
    in_band = (frequency >= judged.low - 1) & (frequency <= judged.high + 1)
    shape = np.abs(frequency - tone) <= SHAPE_HALF_WIDTH + 1

    # The input susceptance is small beside the conductance and can fall
    # across the band, which no positive L and C follow, so its trend over
    # the wider band sets them.
    y11 = fit.port_admittance(s11)
    y22 = fit.port_admittance(s22)
    g_in, c_in, k_in = fit.fit_port(frequency[shape], y11[shape], "in", conductance_band=edges)
    g_out, c_out, k_out = fit.fit_port(frequency[in_band], y22[in_band], "out")
    y11_model = fit.port_model(frequency, g_in, c_in, k_in)
    y22_model = fit.port_model(frequency, g_out, c_out, k_out)

    y21 = fit.transfer_admittance(s21, y11_model, y22_model)
    gm, f_band, q_band = fit.fit_band(frequency[shape], np.abs(y21[shape]))

    e_noise, i_noise, g_cor, c_cor, l_cor = fit.fit_noise(
        [(source_impedance(source, noise_frequency, tone), noise_frequency, noise[source])
         for source in FIT_SOURCES])

    z_tone = 1 / complex(fit.port_model(tone, g_in, c_in, k_in))
    port_ratio = abs(z_tone / (z_tone + fit.Z_DIFF))
    v_sat = fit.fit_limit(drive, port_ratio)

    return [
        ("g_in",     g_in,          "S",       "input conductance"),
        ("c_in",     c_in,          "F",       "input capacitance"),
        ("l_in",     1 / k_in,      "H",       "input inductance"),
        ("g_out",    g_out,         "S",       "output conductance"),
        ("c_out",    c_out,         "F",       "output capacitance"),
        ("l_out",    1 / k_out,     "H",       "output inductance"),
        ("gm",       gm,            "S",       "transfer admittance at the band centre"),
        ("f_band",   f_band,        "Hz",      "band-pass centre"),
        ("q_band",   q_band,        "",        "band-pass quality factor"),
        ("v_sat",    v_sat,         "V",       "saturation voltage of the limiter"),
        ("knee",     fit.KNEE,      "",        "sharpness of the limiter, fixed"),
        ("e_noise",  e_noise,       "V/rtHz",  "input noise voltage"),
        ("i_noise",  i_noise,       "A/rtHz",  "input noise current, uncorrelated part"),
        ("g_cor",    g_cor,         "S",       "correlation conductance of the noise sources"),
        ("c_cor",    c_cor,         "F",       "correlation capacitance of the noise sources"),
        ("l_cor",    l_cor,         "H",       "correlation inductance of the noise sources"),
        ("g_common", G_COMMON,      "S",       "common-mode conductance a port, fixed"),
    ]


def transistor_decks(folder, decks, header, netlist, tone, sources=NOISE_SOURCES):
    """The drive transient first, because it sets the bench's time. The
    header includes the band file."""
    runs = {name: write_deck(folder, name, [header, netlist, os.path.join(decks, f"{name}.sp")])
            for name in TRANSISTOR_DECKS}
    runs.update(noise_decks(folder, "transistor_noise", [header, netlist],
                            os.path.join(decks, "transistor_noise.sp"), tone, sources=sources))
    return runs


def model_decks(folder, decks, judged, card, osdi, sources=NOISE_SOURCES):
    """The model decks take the band file of the transistor runs."""
    runs = {name: write_deck(folder, name, [judged.path, card, os.path.join(decks, f"{name}.sp")], osdi)
            for name in MODEL_DECKS}
    runs.update(noise_decks(folder, "model_noise", [judged.path, card], os.path.join(decks, "model_noise.sp"),
                            judged.centre, osdi, sources))
    return runs


def model_card(parameters):
    values = " ".join(f"{name}={value:.8g}" for name, value, _, _ in parameters)
    return f".model lna sicboost_lna {values}\n"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def at_tone(frequency, values, tone):
    return band.at(frequency, values, tone)


def nf_errors(transistor, model):
    """Magnitude of the model's NF error at each check source, and the worse reactive one."""
    errors = {f"nf_error_{name}_db": abs(model[f"nf_{name}_db"] - transistor[f"nf_{name}_db"])
              for name in CHECK_NAMES.values()}
    errors["nf_error_reactive_db"] = max(errors[f"nf_error_{name}_db"] for name in REACTIVE_CHECKS)
    return errors


def amplifier_noise_parameters(frequency, noise, tone, sources=NOISE_SOURCES):
    """Noise parameters at the tone from the transistor runs, and their record."""
    figures = [at_tone(frequency, noise[source], tone) for source in sources]
    found = noise_parameters.fit([complex(*source) for source in sources], figures)
    record = {
        "frequency_ghz": tone / GHZ,
        "nfmin_db": found.nfmin_db,
        "rn_ohm": found.rn_ohm,
        "zopt_ohm": [found.zopt_ohm.real, found.zopt_ohm.imag],
        "gamma_opt": [found.gamma_opt_mag, found.gamma_opt_deg],
        "reference_ohm": noise_parameters.REFERENCE_OHM,
        "residual_db": found.residual_db,
        "sources": [{"r_ohm": float(r_ohm), "x_ohm": float(x_ohm), "nf_db": figure}
                    for (r_ohm, x_ohm), figure in zip(sources, figures)],
    }
    return found, record


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    decks = os.path.join(root, "benches", "model")

    try:
        # transistors
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path}: missing")
        judged = band.band_of_deck(header)
        tone = judged.centre
        remove_stale(folder, "transistor_noise")
        run_decks(folder, transistor_decks(folder, decks, header, netlist, tone))
        frequency, sdd = differential(os.path.join(folder, "transistor_sparam.dat"))
        noise_frequency, noise = read_noise_set(folder, "transistor_noise")
        drive_log = read_log(folder, "transistor_drive")
        drive = [(figure_from_log(drive_log, "pin_low_dbm"), figure_from_log(drive_log, "gain_low_db")),
                 (figure_from_log(drive_log, "pin_high_dbm"), figure_from_log(drive_log, "gain_high_db"))]

        # fit and compile
        parameters = fit_parameters(frequency, sdd, noise_frequency, noise, drive, judged)
        found, noise_record = amplifier_noise_parameters(noise_frequency, noise, tone)
        card = os.path.join(folder, "model_card.sp")
        with open(card, "w") as handle:
            handle.write(model_card(parameters))
        osdi = os.path.join(folder, "sicboost.osdi")
        compiled = subprocess.run(["openvaf", os.path.join(root, "model", "sicboost.va"), "-o", osdi],
                                  capture_output=True, text=True)
        if compiled.returncode != 0 or not os.path.isfile(osdi):
            raise BenchError(f"openvaf failed: {tail(compiled.stdout + compiled.stderr)}")

        # model
        remove_stale(folder, "model_noise")
        run_decks(folder, model_decks(folder, decks, judged, card, osdi))
        model_frequency, model_sdd = differential(os.path.join(folder, "model_sparam.dat"))
        model_noise_frequency, model_noise = read_noise_set(folder, "model_noise")
        levels, gains = read_sweep(read_log(folder, "model_sweep"))
        ip1db = fit.one_db_point(levels, gains)
    except (BenchError, fit.FitError, MeasurementError, OSError, ValueError) as error:
        print(f"model at {corner}: {error}", file=sys.stderr)
        return 1

    # comparison at the tone
    transistor = {
        "sdd21_db": at_tone(frequency, band.db20(sdd[:, 1, 0]), tone),
        "sdd11_db": at_tone(frequency, band.db20(sdd[:, 0, 0]), tone),
        "nf_db": at_tone(noise_frequency, noise[NOMINAL_SOURCE], tone),
        **{f"nf_{CHECK_NAMES[source]}_db": at_tone(noise_frequency, noise[source], tone) for source in CHECK_SOURCES},
        "drive": [{"pin_dbm": level, "gain_db": gain} for level, gain in drive],
    }
    model = {
        "sdd21_db": at_tone(model_frequency, band.db20(model_sdd[:, 1, 0]), tone),
        "sdd11_db": at_tone(model_frequency, band.db20(model_sdd[:, 0, 0]), tone),
        "nf_db": at_tone(model_noise_frequency, model_noise[NOMINAL_SOURCE], tone),
        **{f"nf_{CHECK_NAMES[source]}_db": at_tone(model_noise_frequency, model_noise[source], tone)
           for source in CHECK_SOURCES},
        "ip1db_dbm": ip1db,
    }
    model.update(nf_errors(transistor, model))
    model["gain_error_db"] = abs(model["sdd21_db"] - transistor["sdd21_db"])
    in_band = (frequency >= judged.low - 1) & (frequency <= judged.high + 1)
    band_error = float(np.max(np.abs(band.db20(model_sdd[in_band, 1, 0]) - band.db20(sdd[in_band, 1, 0]))))
    nf_band_error = float(np.max(np.abs(model_noise[NOMINAL_SOURCE] - noise[NOMINAL_SOURCE])))
    values = dict((name, value) for name, value, _, _ in parameters)
    fit_residual = fit.noise_residual_db(
        [(source_impedance(source, noise_frequency, tone), noise_frequency, noise[source]) for source in FIT_SOURCES],
        values["e_noise"], values["i_noise"], values["g_cor"], values["c_cor"], values["l_cor"])

    record = {
        "corner": corner,
        "ftone_ghz": tone / GHZ,
        "band_ghz": [judged.low / GHZ, judged.high / GHZ],
        "band_file": os.path.relpath(judged.path, root),
        "parameters": [{"name": n, "value": v, "unit": u, "about": a} for n, v, u, a in parameters],
        "transistor": transistor,
        "model": model,
        "noise_parameters": noise_record,
        "sweep": [{"pin_dbm": float(level), "gain_db": float(gain)} for level, gain in zip(levels, gains)],
    }
    with open(os.path.join(folder, "model_fit.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    # figures
    print(f"band_centre_ghz = {tone / GHZ:.6g}")
    print(f"gain_error_db = {model['gain_error_db']:.6g}")
    print(f"ip1db_dbm = {ip1db:.6g}")
    print(f"gain_error_band_db = {band_error:.6g}")
    print(f"nf_error_band_db = {nf_band_error:.6g}")
    for name in list(CHECK_NAMES.values()) + ["reactive"]:
        print(f"nf_error_{name}_db = {model[f'nf_error_{name}_db']:.6g}")
    print(f"noise_fit_residual_db = {fit_residual:.6g}")
    for name in ("sdd21_db", "sdd11_db", "nf_db") + tuple(f"nf_{name}_db" for name in CHECK_NAMES.values()):
        print(f"transistor_{name} = {transistor[name]:.6g}")
        print(f"model_{name} = {model[name]:.6g}")
    print(f"transistor_drop_db = {drive[0][1] - drive[1][1]:.6g}")
    print(f"nfmin_db = {found.nfmin_db:.6g}")
    print(f"rn_ohm = {found.rn_ohm:.6g}")
    print(f"zopt_re_ohm = {found.zopt_ohm.real:.6g}")
    print(f"zopt_im_ohm = {found.zopt_ohm.imag:.6g}")
    print(f"gamma_opt_mag = {found.gamma_opt_mag:.6g}")
    print(f"gamma_opt_deg = {found.gamma_opt_deg:.6g}")
    print(f"noise_parameter_residual_db = {found.residual_db:.6g}")
    for name, value, _, _ in parameters:
        print(f"param_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
