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


NOISE = {"e_noise": 1.3e-9, "i_noise": 7.5e-12, "g_cor": 2.1e-3}


def synthetic_noise(sources, e_noise, i_noise, g_cor, points=21):
    return [(source, np.full(points, 10 * np.log10(fit.noise_factor(source, e_noise, i_noise, g_cor))))
            for source in sources]


def nf_db(source, e_noise, i_noise, g_cor):
    return 10 * np.log10(fit.noise_factor(source, e_noise, i_noise, g_cor))


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_fit_recovers_sources(sign):
    truth = dict(NOISE, g_cor=sign * NOISE["g_cor"])
    fitted = fit.fit_noise(synthetic_noise(bench.FIT_SOURCES, **truth))
    assert fitted == pytest.approx((truth["e_noise"], truth["i_noise"], truth["g_cor"]), rel=1e-6)


def test_noise_fit_takes_sources_in_any_order():
    tables = synthetic_noise((200, 50, 100), **NOISE)
    assert fit.fit_noise(tables) == pytest.approx(fit.fit_noise(tables[::-1]), rel=1e-9)


def test_noise_off_by_two_or_sign_is_caught():
    # the recovery test holds each source to 1e-6; these slips move NF at
    # 70 ohm by more than the 0.3 dB that the model must hold
    right = nf_db(70, **NOISE)
    assert abs(nf_db(70, **dict(NOISE, e_noise=2 * NOISE["e_noise"])) - right) > 0.5
    assert abs(nf_db(70, **dict(NOISE, i_noise=2 * NOISE["i_noise"])) - right) > 0.5
    assert abs(nf_db(70, **dict(NOISE, g_cor=-NOISE["g_cor"])) - right) > 0.5


def test_noise_factor_known_answers():
    # 1.3 nV/rtHz against 100 ohm at 290 K (1.601e-18 V^2/Hz): F = 2.055
    assert nf_db(100, 1.3e-9, 0, 0) == pytest.approx(3.129, abs=0.001)
    # 10 pA/rtHz into 100 ohm is 1 nV/rtHz: F = 1.625
    assert nf_db(100, 0, 10e-12, 0) == pytest.approx(2.107, abs=0.001)
    # g_cor = -1/R cancels the series voltage at that source
    assert nf_db(100, 1.3e-9, 0, -1e-2) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sources", [(100,), (70, 100)])
def test_noise_fit_needs_three_sources(sources):
    with pytest.raises(fit.FitError, match="at least three"):
        fit.fit_noise(synthetic_noise(sources, **NOISE))


def test_noise_fit_refuses_close_sources():
    with pytest.raises(fit.FitError, match="too close"):
        fit.fit_noise(synthetic_noise((100, 102, 200), **NOISE))


def test_noise_fit_stops_where_a_source_is_not_positive():
    # F - 1 = 2 + 100/R gives Rn = 100 ohm and g_cor = 10 mS, so Gu = -10 mS
    tables = [(source, np.full(5, 10 * np.log10(3 + 100 / source))) for source in (50, 100, 200)]
    with pytest.raises(fit.FitError, match="Gu .* lands on or outside"):
        fit.fit_noise(tables)


@pytest.mark.parametrize("tables", [None, [(100, "x")], [(50, [4.0]), (100, [float("nan")]), (200, [3.0])],
                                    [(50, [4.0]), (100, [-1.0]), (200, [3.0])]])
def test_garbled_noise_tables_fail_clearly(tables):
    with pytest.raises(fit.FitError):
        fit.fit_noise(tables)


def write_noise(folder, source, rows):
    (folder / f"transistor_noise_{source}.dat").write_text("".join(f"{f:.6e} {v:.6f}\n" for f, v in rows))


def test_noise_files_read_as_a_set(tmp_path):
    frequency = np.linspace(71, 76, 21) * GHZ
    for source in bench.NOISE_SOURCES:
        write_noise(tmp_path, source, [(f, 4 + source / 1000) for f in frequency])
    grid, tables = bench.read_noise_set(str(tmp_path), "transistor_noise")
    assert np.allclose(grid, frequency)
    assert sorted(tables) == sorted(bench.NOISE_SOURCES)
    assert tables[140][0] == pytest.approx(4.14)


def test_missing_garbled_or_unmatched_noise_files_fail(tmp_path):
    frequency = np.linspace(71, 76, 21) * GHZ
    for source in bench.NOISE_SOURCES[:-1]:
        write_noise(tmp_path, source, [(f, 4.0) for f in frequency])
    with pytest.raises(bench.BenchError, match="no noise data"):
        bench.read_noise_set(str(tmp_path), "transistor_noise")
    write_noise(tmp_path, bench.NOISE_SOURCES[-1], [(f + 1e6, 4.0) for f in frequency])
    with pytest.raises(bench.BenchError, match="frequencies differ"):
        bench.read_noise_set(str(tmp_path), "transistor_noise")
    (tmp_path / f"transistor_noise_{bench.NOISE_SOURCES[-1]}.dat").write_text("7.1e10 4.6\n7.2e10 nf\n7.3e10 4.7\n")
    with pytest.raises(bench.BenchError, match="not a table"):
        bench.read_noise_set(str(tmp_path), "transistor_noise")


def test_missing_and_garbled_bench_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        bench.differential(str(tmp_path / "absent.dat"))
    garbled = tmp_path / "noise.dat"
    garbled.write_text("7.1e10 4.6 9\n7.2e10 4.6 9\n7.3e10 4.7 9\n")
    with pytest.raises(bench.BenchError, match="frequency and NF"):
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
              ("i_noise", 7.5e-12), ("g_cor", 2.1e-3), ("g_common", 20e-3)]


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
    bench.run_decks(folder, {name: bench.write_deck(folder, name, [card, os.path.join(decks, f"{name}.sp")], osdi)
                             for name in bench.MODEL_DECKS})
    return folder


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


def test_model_noise_follows_equations(model_run):
    # g_cor with the wrong sign in the model would miss by over 1 dB at 50 ohm
    frequency, tables = bench.read_noise_set(model_run, "model_noise")
    values = dict(PARAMETERS)
    for source, nf_db in tables.items():
        expected = 10 * np.log10(fit.noise_factor(source, values["e_noise"], values["i_noise"], values["g_cor"]))
        assert np.max(np.abs(nf_db - expected)) < 0.02, f"{source} ohm"


def test_model_sweep_follows_describing_function(model_run):
    levels, gains = bench.read_sweep(bench.read_log(model_run, "model_sweep"))
    values = dict(PARAMETERS)
    z_in = 1 / complex(fit.port_model(bench.TONE, values["g_in"], values["c_in"], 1 / values["l_in"]))
    port_ratio = abs(z_in / (z_in + fit.Z_DIFF))
    assert fit.one_db_point(levels, gains) == pytest.approx(ideal_one_db(values["v_sat"], port_ratio), abs=0.2)
