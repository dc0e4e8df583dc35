# ============================================================================
# test_model.py      model fit and the compiled Verilog-A model
# ============================================================================
import os
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasurementError, band
from model import bench, fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GHZ = 1e9
LOW = band.read_band(os.path.join(ROOT, "circuit", "band_low.sp"))
HIGH = band.read_band(os.path.join(ROOT, "circuit", "band_high.sp"))
TONE = LOW.centre


def synthetic_sweep(v_sat, port_ratio, levels, gain_db=18.0):
    """Gain at each level of a limiter with the model's law."""
    amplitude = fit.source_emf(levels) * port_ratio
    return np.array([gain_db + 20 * np.log10(fit.fundamental_gain(a / v_sat)) for a in amplitude])


def ideal_one_db(v_sat, port_ratio):
    ratio = brentq(lambda x: fit.fundamental_gain(x) - 10 ** (-1 / 20), 1e-3, 1e3)
    amplitude = ratio * v_sat / port_ratio
    return 10 * np.log10((amplitude / 2) ** 2 / (2 * fit.Z_DIFF) / 1e-3)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------
def test_source_emf_of_zero_dbm():
    # 1 mW available from 100 ohm: 0.894 V peak EMF, half of it across a match
    assert fit.source_emf(0.0) == pytest.approx(0.8944, rel=1e-3)


def test_one_db_point_of_synthetic_sweep():
    v_sat, port_ratio = 0.05, 0.55
    levels = np.arange(-30, -5.9, 0.5)
    found = fit.one_db_point(levels, synthetic_sweep(v_sat, port_ratio, levels))
    assert found == pytest.approx(ideal_one_db(v_sat, port_ratio), abs=0.2)


def test_limit_fit_recovers_one_db_point():
    v_sat, port_ratio = 0.05, 0.55
    levels = np.array([-40.0, -17.0])
    gains = synthetic_sweep(v_sat, port_ratio, levels)
    fitted = fit.fit_limit(list(zip(levels, gains)), port_ratio)
    assert ideal_one_db(fitted, port_ratio) == pytest.approx(ideal_one_db(v_sat, port_ratio), abs=0.2)
    assert fitted == pytest.approx(v_sat, rel=0.01)


def test_limit_fit_takes_either_order():
    levels = np.array([-40.0, -16.0])
    gains = synthetic_sweep(0.04, 0.5, levels)
    forward = fit.fit_limit(list(zip(levels, gains)), 0.5)
    backward = fit.fit_limit(list(zip(levels[::-1], gains[::-1])), 0.5)
    assert forward == backward


def test_limit_fit_off_by_two_is_caught():
    # a v_sat twice too large moves the 1 dB point up by 6 dB, far outside
    # the 0.2 dB that the recovery test allows
    v_sat, port_ratio = 0.05, 0.55
    levels = np.array([-40.0, -17.0])
    gains = synthetic_sweep(v_sat, port_ratio, levels)
    fitted = fit.fit_limit(list(zip(levels, gains)), port_ratio)
    wrong = ideal_one_db(2 * fitted, port_ratio) - ideal_one_db(v_sat, port_ratio)
    assert abs(wrong) > 5
    assert abs(ideal_one_db(fitted, port_ratio) - ideal_one_db(v_sat, port_ratio)) < 0.2


def test_too_little_compression_stops_the_fit():
    with pytest.raises(fit.FitError, match="unfitted"):
        fit.fit_limit([(-40.0, 18.0), (-17.0, 17.9)], 0.5)


@pytest.mark.parametrize("drive", [[(-40.0, 18.0)], [(-40.0, 18.0), ("x", 16.0)],
                                   [(-40.0, 18.0), (-17.0, float("nan"))], None])
def test_garbled_drive_points_fail_clearly(drive):
    with pytest.raises(fit.FitError, match="drive points|two drive points"):
        fit.fit_limit(drive, 0.5)


# ----------------------------------------------------------------------------
# Ports, band shape, noise
# ----------------------------------------------------------------------------
def test_port_fit_recovers_parallel_gcl():
    frequency = np.linspace(71, 76, 21) * GHZ
    admittance = fit.port_model(frequency, 12e-3, 40e-15, 1 / 120e-12)
    g, c, k = fit.fit_port(frequency, admittance)
    assert (g, c, 1 / k) == pytest.approx((12e-3, 40e-15, 120e-12), rel=1e-6)


def test_band_fit_recovers_band_pass():
    frequency = np.linspace(66, 81, 61) * GHZ
    magnitude = fit.band_pass(frequency, 0.2, 72 * GHZ, 2.5)
    assert fit.fit_band(frequency, magnitude) == pytest.approx((0.2, 72 * GHZ, 2.5), rel=1e-4)


def test_unilateral_round_trip():
    y11, y22, s21 = 0.011 + 0.002j, 0.008 - 0.003j, 4.0 - 6.0j
    y21 = fit.transfer_admittance(s21, y11, y22)
    assert fit.s21_unilateral(y11, y21, y22) == pytest.approx(s21)


def test_port_fit_stops_on_a_falling_susceptance():
    # a susceptance that falls across the band asks for negative C and L
    frequency = np.linspace(71, 76, 21) * GHZ
    admittance = fit.port_model(frequency, 13e-3, -5e-15, -1 / 0.6e-9)
    with pytest.raises(fit.FitError, match="c_in .* lands on or outside"):
        fit.fit_port(frequency, admittance, "in")


def test_band_fit_stops_on_a_bound():
    # a flat |y21| drives q_band to its lower bound
    frequency = np.linspace(66, 81, 61) * GHZ
    with pytest.raises(fit.FitError, match="q_band .* lands on or outside"):
        fit.fit_band(frequency, np.full(len(frequency), 0.2))


NOISE = {"e_noise": 1.3e-9, "i_noise": 6.0e-12, "g_cor": 2.1e-3, "c_cor": 17e-15, "l_cor": 206e-12}
NOISE_GRID = np.linspace(71, 76, 21) * GHZ
OMEGA = 2 * np.pi * TONE


def nf_db(source, e_noise, i_noise, g_cor, c_cor, l_cor=np.inf, frequency=TONE):
    z_source = bench.source_impedance(source, frequency, TONE)
    return 10 * np.log10(fit.noise_factor(z_source, frequency, e_noise, i_noise, g_cor, c_cor, l_cor))


def synthetic_noise(sources, frequency=NOISE_GRID, **values):
    return [(bench.source_impedance(source, frequency, TONE), frequency, nf_db(source, frequency=frequency, **values))
            for source in sources]


@pytest.mark.parametrize("l_cor", [206e-12, 60e-12, np.inf])
@pytest.mark.parametrize("signs", [(1, 1), (1, -1), (-1, 1), (-1, -1)])
def test_noise_fit_recovers_complex_correlation(signs, l_cor):
    # 1/(w l_cor) is 10.5 mS at 206 pH, so 1 nS holds it to 1e-7, and with
    # no inductive term the fit must leave l_cor at 1 H
    truth = dict(NOISE, g_cor=signs[0] * NOISE["g_cor"], c_cor=signs[1] * NOISE["c_cor"], l_cor=l_cor)
    fitted = fit.fit_noise(synthetic_noise(bench.FIT_SOURCES, **truth))
    assert fitted[:4] == pytest.approx((truth["e_noise"], truth["i_noise"], truth["g_cor"], truth["c_cor"]), rel=1e-6)
    assert 1 / (OMEGA * fitted[4]) == pytest.approx(1 / (OMEGA * l_cor), abs=1e-9)
    assert 0 < fitted[4] <= fit.L_COR_NONE


def test_noise_fit_takes_sources_in_any_order():
    tables = synthetic_noise(bench.FIT_SOURCES, **NOISE)
    assert fit.fit_noise(tables) == pytest.approx(fit.fit_noise(tables[::-1]), rel=1e-9)


def test_noise_off_by_two_or_sign_is_caught():
    # the recovery test holds each term to 1e-6; each slip below moves NF at
    # a check source by more than the 0.3 dB that the model must hold
    for source in ((100, -60), (100, 60)):
        right = nf_db(source, **NOISE)
        assert abs(nf_db(source, **dict(NOISE, e_noise=2 * NOISE["e_noise"])) - right) > 0.5
        assert abs(nf_db(source, **dict(NOISE, i_noise=2 * NOISE["i_noise"])) - right) > 0.5
    for wrong in (dict(NOISE, c_cor=-NOISE["c_cor"]), dict(NOISE, l_cor=2 * NOISE["l_cor"]),
                  dict(NOISE, l_cor=np.inf)):
        assert abs(nf_db((100, 60), **wrong) - nf_db((100, 60), **NOISE)) > 0.5
        assert abs(nf_db((100, -60), **wrong) - nf_db((100, -60), **NOISE)) > 0.5


def test_noise_factor_known_answers():
    # 1.3 nV/rtHz against 100 ohm at 290 K (1.601e-18 V^2/Hz): F = 2.055
    assert nf_db((100, 0), 1.3e-9, 0, 0, 0) == pytest.approx(3.129, abs=0.001)
    # 10 pA/rtHz into 100 ohm is 1 nV/rtHz: F = 1.625
    assert nf_db((100, 0), 0, 10e-12, 0, 0) == pytest.approx(2.107, abs=0.001)
    # g_cor = -1/R cancels the series voltage at that source
    assert nf_db((100, 0), 1.3e-9, 0, -1e-2, 0) == pytest.approx(0, abs=1e-9)
    # Ycor = -1/Zs cancels it from 100 + j100 ohm: Ycor = -5 mS + j5 mS
    c_cor = 5e-3 / (2 * np.pi * TONE)
    assert nf_db((100, 100), 1.3e-9, 0, -5e-3, c_cor) == pytest.approx(0, abs=1e-9)
    # and not from 100 - j100 ohm: |1 + Zs Ycor|^2 = 2, so F - 1 = 2 x 1.055
    assert nf_db((100, -100), 1.3e-9, 0, -5e-3, c_cor) == pytest.approx(10 * np.log10(1 + 2 * 1.0551), abs=0.002)
    # the same Ycor from 20 fF (9.236 mS) beside 1/(w l_cor) = 4.236 mS
    l_cor = 1 / (OMEGA * (OMEGA * 20e-15 - 5e-3))
    assert nf_db((100, 100), 1.3e-9, 0, -5e-3, 20e-15, l_cor) == pytest.approx(0, abs=1e-9)
    assert nf_db((100, -100), 1.3e-9, 0, -5e-3, 20e-15, l_cor) == pytest.approx(10 * np.log10(1 + 2 * 1.0551),
                                                                               abs=0.002)


def test_noise_fit_needs_four_sources():
    with pytest.raises(fit.FitError, match="at least 4"):
        fit.fit_noise(synthetic_noise(((50, 0), (100, 0), (100, -100)), **NOISE))


def test_noise_fit_needs_a_reactive_source():
    with pytest.raises(fit.FitError, match="Bcor"):
        fit.fit_noise(synthetic_noise(((50, 0), (70, 0), (100, 0), (200, 0)), **NOISE))


def test_noise_fit_refuses_close_sources():
    with pytest.raises(fit.FitError, match="too close"):
        fit.fit_noise(synthetic_noise(((50, 0), (100, 0), (102, 0), (200, 0), (100, -100)), **NOISE))


def test_noise_fit_refuses_sources_on_one_circle():
    # four sources on one circle of the impedance plane leave one noise
    # term open, however far apart they are
    centre, radius = 125.0, np.hypot(25.0, 100.0)
    sources = [(round(centre + radius * np.cos(angle), 6), round(radius * np.sin(angle), 6))
               for angle in (-1.2, -0.5, 0.4, 1.1)]
    frequency = np.array([TONE])
    tables = [(complex(*source), frequency, nf_db(source, frequency=frequency, **NOISE)) for source in sources]
    with pytest.raises(fit.FitError, match="one circle"):
        fit.fit_noise(tables)


def test_noise_fit_needs_a_spread_of_frequency():
    # at one frequency c_cor and l_cor give the same susceptance
    frequency = np.array([TONE])
    with pytest.raises(fit.FitError, match="cannot tell c_cor from l_cor"):
        fit.fit_noise(synthetic_noise(bench.FIT_SOURCES, frequency=frequency, **NOISE))


def closed_form(source, r_noise, g_uncorrelated, correlation, frequency=NOISE_GRID):
    admittance = 1 / bench.source_impedance(source, frequency, TONE)
    return 10 * np.log10(1 + (g_uncorrelated + r_noise * np.abs(admittance + correlation) ** 2) / admittance.real)


def test_noise_fit_stops_where_a_source_is_not_positive():
    # Gu < 0 with F > 1 at every source: i_noise has no real value
    tables = [(bench.source_impedance(source, NOISE_GRID, TONE), NOISE_GRID,
               closed_form(source, 100, -1e-3, 6e-3 - 2e-3j)) for source in bench.FIT_SOURCES]
    with pytest.raises(fit.FitError, match="Gu .* lands on or outside"):
        fit.fit_noise(tables)


def test_noise_fit_stops_where_the_noise_resistance_is_not_positive():
    # Rn < 0 with F > 1 at every source: e_noise has no real value
    tables = [(bench.source_impedance(source, NOISE_GRID, TONE), NOISE_GRID,
               closed_form(source, -5, 8e-3, 2e-3 - 1e-3j)) for source in bench.FIT_SOURCES]
    with pytest.raises(fit.FitError, match="Rn .* lands on or outside"):
        fit.fit_noise(tables)


def test_noise_fit_refuses_a_form_it_cannot_hold():
    # a correlation susceptance that falls from +3 to -3 mS at the band
    # centre and rises back, as near a series resonance, which no parallel
    # LC follows (1.1 dB residual)
    across = np.linspace(-1, 1, len(NOISE_GRID))
    tables = [(bench.source_impedance(source, NOISE_GRID, TONE), NOISE_GRID,
               closed_form(source, 100, 3e-3, 2e-3 + 1j * (6e-3 * across ** 2 - 3e-3)))
              for source in bench.FIT_SOURCES]
    with pytest.raises(fit.FitError, match="form does not hold"):
        fit.fit_noise(tables)


def test_noise_fit_refuses_an_inconsistent_set():
    # 3 dB more from 100 + j100 ohm than the other sources allow (0.9 dB residual)
    tables = synthetic_noise(bench.FIT_SOURCES, **NOISE)
    impedance, frequency, figure = tables[4]
    tables[4] = (impedance, frequency, figure + 3.0)
    with pytest.raises(fit.FitError, match="form does not hold"):
        fit.fit_noise(tables)


@pytest.mark.parametrize("tables", [
    None, [(100, NOISE_GRID, "x")], [(100, NOISE_GRID, [4.0, 4.1])], [("z", NOISE_GRID, np.full(21, 4.0))]])
def test_garbled_noise_tables_fail_clearly(tables):
    with pytest.raises(fit.FitError, match="noise tables must be"):
        fit.fit_noise(tables)


@pytest.mark.parametrize("where, value, message", [
    ("nf", float("nan"), "nan or inf"), ("nf", 0.0, "at or below 0 dB"), ("nf", -1.0, "at or below 0 dB"),
    ("z", complex(float("inf"), 0), "nan or inf"), ("z", complex(-50, 10), "must be positive")])
def test_bad_noise_values_fail_clearly(where, value, message):
    tables = synthetic_noise(bench.FIT_SOURCES, **NOISE)
    impedance, frequency, figure = (np.array(part) for part in tables[2])
    if where == "nf":
        figure[4] = value
    else:
        impedance[4] = value
    tables[2] = (impedance, frequency, figure)
    with pytest.raises(fit.FitError, match=message):
        fit.fit_noise(tables)


def test_fit_and_check_sources_are_apart():
    assert not set(bench.FIT_SOURCES) & set(bench.CHECK_SOURCES)
    assert {(70, 0), (140, 0), (100, -60), (100, 60)} == set(bench.CHECK_SOURCES)


@pytest.mark.parametrize("judged", [LOW, HIGH], ids=["low", "high"])
def test_source_impedance_and_legs(tmp_path, judged):
    # X is exact at the band centre and follows an inductor above, a capacitor below
    tone, low, high = judged.centre, judged.low, judged.high
    grid = np.array([low, tone, high])
    assert bench.source_impedance((100, 60), grid, tone) == pytest.approx(
        [100 + 60j * low / tone, 100 + 60j, 100 + 60j * high / tone])
    assert bench.source_impedance((100, -60), grid, tone) == pytest.approx(
        [100 - 60j * tone / low, 100 - 60j, 100 - 60j * tone / high])
    omega = 2 * np.pi * tone
    inductive = open(bench.write_source(str(tmp_path), "x", (100, 60), tone)).read()
    capacitive = open(bench.write_source(str(tmp_path), "x", (100, -60), tone)).read()
    resistive = open(bench.write_source(str(tmp_path), "x", (70, 0), tone)).read()
    assert f"lsp   leg_p src_p  {30 / omega:.10g}" in inductive
    assert f"csn   leg_n in_n   {1 / (30 * omega):.10g}" in capacitive
    assert "rsp   in_p  src_p  35  noisy=0" in resistive and "leg_p" not in resistive


def test_noise_figure_from_input_noise():
    # input noise equal to the source's own doubles F
    r_ohm = 140.0
    inoise = np.sqrt(4 * fit.BOLTZMANN * fit.T_SOURCE * r_ohm)
    assert bench.noise_figure(inoise, r_ohm) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_reactive_error_is_the_worse_of_the_two():
    transistor = {"nf_70_db": 4.8, "nf_140_db": 4.1, "nf_xm60_db": 4.0, "nf_xp60_db": 5.0}
    model = {"nf_70_db": 4.82, "nf_140_db": 4.05, "nf_xm60_db": 4.25, "nf_xp60_db": 4.9}
    errors = bench.nf_errors(transistor, model)
    assert errors["nf_error_xm60_db"] == pytest.approx(0.25)
    assert errors["nf_error_xp60_db"] == pytest.approx(0.1)
    assert errors["nf_error_reactive_db"] == pytest.approx(0.25)
    assert errors["nf_error_140_db"] == pytest.approx(0.05)
    model.update(nf_xm60_db=4.1, nf_xp60_db=4.7)
    assert bench.nf_errors(transistor, model)["nf_error_reactive_db"] == pytest.approx(0.3)


def write_noise(folder, source, rows):
    name = f"transistor_noise_{bench.source_name(source)}.dat"
    (folder / name).write_text("".join(f"{f:.6e} {v:.6e}\n" for f, v in rows))


def test_noise_files_read_as_a_set(tmp_path):
    frequency = np.linspace(71, 76, 21) * GHZ
    for source in bench.NOISE_SOURCES:
        inoise = np.sqrt(4 * fit.BOLTZMANN * fit.T_SOURCE * source[0])
        write_noise(tmp_path, source, [(f, inoise) for f in frequency])
    grid, tables = bench.read_noise_set(str(tmp_path), "transistor_noise")
    assert np.allclose(grid, frequency)
    assert sorted(tables) == sorted(bench.NOISE_SOURCES)
    assert tables[(100, -60)][0] == pytest.approx(10 * np.log10(2), abs=1e-5)


def test_missing_garbled_or_unmatched_noise_files_fail(tmp_path):
    frequency = np.linspace(71, 76, 21) * GHZ
    for source in bench.NOISE_SOURCES[:-1]:
        write_noise(tmp_path, source, [(f, 1.5e-9) for f in frequency])
    with pytest.raises(bench.BenchError, match="no noise data"):
        bench.read_noise_set(str(tmp_path), "transistor_noise")
    last = bench.NOISE_SOURCES[-1]
    write_noise(tmp_path, last, [(f + 1e6, 1.5e-9) for f in frequency])
    with pytest.raises(bench.BenchError, match="frequencies differ"):
        bench.read_noise_set(str(tmp_path), "transistor_noise")
    write_noise(tmp_path, last, [(f, 0.0) for f in frequency])
    with pytest.raises(bench.BenchError, match="zero or negative"):
        bench.read_noise_set(str(tmp_path), "transistor_noise")
    path = tmp_path / f"transistor_noise_{bench.source_name(last)}.dat"
    path.write_text("7.1e10 1.5e-9\n7.2e10 nf\n7.3e10 1.5e-9\n")
    with pytest.raises(bench.BenchError, match="not a table"):
        bench.read_noise_set(str(tmp_path), "transistor_noise")


def test_missing_and_garbled_bench_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        bench.differential(str(tmp_path / "absent.dat"))
    garbled = tmp_path / "noise.dat"
    garbled.write_text("7.1e10 4.6 9\n7.2e10 4.6 9\n7.3e10 4.7 9\n")
    with pytest.raises(bench.BenchError, match="frequency and input noise"):
        bench.read_noise(str(garbled))
    with pytest.raises(bench.BenchError, match="sweep_count"):
        bench.read_sweep("sweep -30 18.0\nsweep -29.5 18.0\n")
    with pytest.raises(bench.BenchError, match="loop ran 3"):
        bench.read_sweep("sweep -30 18.0\nsweep -29.5 18.0\nsweep_count = 3\n")


# ----------------------------------------------------------------------------
# The compiled model against its equations
# ----------------------------------------------------------------------------
PARAMETERS = [("g_in", 12e-3), ("c_in", 40e-15), ("l_in", 120e-12), ("g_out", 8e-3),
              ("c_out", 100e-15), ("l_out", 45e-12), ("gm", 0.19), ("f_band", 70e9),
              ("q_band", 2.5), ("v_sat", 0.05), ("knee", fit.KNEE), ("e_noise", 1.3e-9),
              ("i_noise", 6.0e-12), ("g_cor", 2.1e-3), ("c_cor", 17e-15), ("l_cor", 206e-12),
              ("g_common", 20e-3)]

# one noise term changed in each noise run beside the nominal one
NOISE_VARIANTS = {"g_cor_swapped": {"g_cor": -2.1e-3}, "c_cor_swapped": {"c_cor": -17e-15},
                  "without_l_cor": {"l_cor": fit.L_COR_NONE}}


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    if not (shutil.which("openvaf") and shutil.which("ngspice")):
        pytest.fail("openvaf and ngspice are needed on PATH")
    folder = str(tmp_path_factory.mktemp("model"))
    osdi = os.path.join(folder, "sicboost.osdi")
    assert os.system(f"openvaf {ROOT}/model/sicboost.va -o {osdi} > /dev/null") == 0
    card = os.path.join(folder, "model_card.sp")
    with open(card, "w") as handle:
        handle.write(bench.model_card([(name, value, "", "") for name, value in PARAMETERS]))
    decks = os.path.join(ROOT, "benches", "model")
    bench.run_decks(folder, bench.model_decks(folder, decks, LOW, card, osdi))
    return folder


@pytest.fixture(scope="module", params=sorted(NOISE_VARIANTS))
def variant_run(request, tmp_path_factory):
    """Noise runs of the model with one noise term changed."""
    if not (shutil.which("openvaf") and shutil.which("ngspice")):
        pytest.fail("openvaf and ngspice are needed on PATH")
    folder = str(tmp_path_factory.mktemp(request.param))
    osdi = os.path.join(folder, "sicboost.osdi")
    assert os.system(f"openvaf {ROOT}/model/sicboost.va -o {osdi} > /dev/null") == 0
    card = os.path.join(folder, "model_card.sp")
    values = dict(PARAMETERS, **NOISE_VARIANTS[request.param])
    with open(card, "w") as handle:
        handle.write(bench.model_card([(name, value, "", "") for name, value in values.items()]))
    deck = os.path.join(ROOT, "benches", "model", "model_noise.sp")
    bench.run_decks(folder, bench.noise_decks(folder, "model_noise", [LOW.path, card], deck, TONE, osdi))
    return folder, values


def test_model_s_parameters_follow_equations(model_run):
    frequency, sdd = bench.differential(os.path.join(model_run, "model_sparam.dat"))
    values = dict(PARAMETERS)
    y11 = fit.port_model(frequency, values["g_in"], values["c_in"], 1 / values["l_in"])
    y22 = fit.port_model(frequency, values["g_out"], values["c_out"], 1 / values["l_out"])
    y21 = fit.band_pass(frequency, values["gm"], values["f_band"], values["q_band"])
    expected = band.db20(fit.s21_unilateral(y11, y21, y22))
    assert np.max(np.abs(band.db20(sdd[:, 1, 0]) - expected)) < 0.01
    assert np.max(np.abs(band.db20(sdd[:, 0, 0]) - band.db20((1 - 100 * y11) / (1 + 100 * y11)))) < 0.01
    assert np.max(np.abs(sdd[:, 0, 1])) < 1e-6


def closed_form_noise(frequency, source, values):
    z_source = bench.source_impedance(source, frequency, TONE)
    return 10 * np.log10(fit.noise_factor(z_source, frequency, values["e_noise"], values["i_noise"],
                                          values["g_cor"], values["c_cor"], values["l_cor"]))


def check_noise_runs(folder, values):
    frequency, tables = bench.read_noise_set(folder, "model_noise")
    assert {(100, -60), (100, 60), (100, -100), (100, 100)} <= set(tables)
    for source, figure in tables.items():
        assert np.max(np.abs(figure - closed_form_noise(frequency, source, values))) < 0.02, f"{source} ohm"
    return frequency, tables


def test_model_noise_follows_equations(model_run):
    check_noise_runs(model_run, dict(PARAMETERS))


def test_model_noise_follows_equations_with_a_term_changed(variant_run):
    # each change moves NF by over 0.3 dB from some source, so a model that
    # ignored the term or swapped its sign would miss the 0.02 dB above
    folder, values = variant_run
    frequency, tables = check_noise_runs(folder, values)
    moved = max(np.max(np.abs(closed_form_noise(frequency, source, values)
                              - closed_form_noise(frequency, source, dict(PARAMETERS)))) for source in tables)
    assert moved > 0.3


def test_model_sweep_follows_describing_function(model_run):
    levels, gains = bench.read_sweep(bench.read_log(model_run, "model_sweep"))
    values = dict(PARAMETERS)
    z_in = 1 / complex(fit.port_model(TONE, values["g_in"], values["c_in"], 1 / values["l_in"]))
    port_ratio = abs(z_in / (z_in + fit.Z_DIFF))
    assert fit.one_db_point(levels, gains) == pytest.approx(ideal_one_db(values["v_sat"], port_ratio), abs=0.2)
