# ============================================================================
# test_noise_parameters.py   NFmin, Rn and Zopt fit against known networks
# ============================================================================
import math
import os
import shutil

import numpy as np
import pytest

from measure import MeasurementError, noise_parameters
from model import bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the case's inductors give X = +40 ohm at 73.5 GHz
TONE = 73.5e9
SOURCES = [(50, 0), (100, 0), (200, 0), (100, -100), (100, 100), (150, -50), (70, 0), (100, -60), (100, 60)]

# series r + jX, then shunt g: the passive network of the ngspice case
SERIES_R, SERIES_X, SHUNT_G = 20.0, 40.0, 2e-3
R_OPT = math.sqrt(SERIES_R ** 2 + SERIES_R / SHUNT_G)
Z_OPT = complex(R_OPT, -SERIES_X)
RN = SHUNT_G * abs(Z_OPT) ** 2
FMIN = 1 + 2 * SHUNT_G * (R_OPT + SERIES_R)


def passive_nf_db(z_source):
    """1 / available gain of the network at 290 K."""
    z_source = np.asarray(z_source, complex)
    series = complex(SERIES_R, SERIES_X)
    return 10 * np.log10(1 + (SERIES_R + SHUNT_G * np.abs(z_source + series) ** 2) / z_source.real)


def impedances(sources=SOURCES):
    return [complex(*source) for source in sources]


def test_closed_form_network_gives_its_noise_parameters():
    found = noise_parameters.fit(impedances(), passive_nf_db(impedances()))
    assert found.rn_ohm == pytest.approx(RN, rel=1e-9)
    assert found.fmin == pytest.approx(FMIN, rel=1e-9)
    assert found.zopt_ohm == pytest.approx(Z_OPT, rel=1e-9)
    assert found.residual_db < 1e-9


def test_reflection_referred_to_100_ohm():
    # Zopt = 100 - j100 ohm: Gamma = -j100/(200 - j100) = 0.2 - j0.4
    found = noise_parameters.NoiseParameters(1.5, 50.0, 1 / complex(100, -100), 0.0)
    assert found.gamma_opt_mag == pytest.approx(math.hypot(0.2, 0.4), rel=1e-12)
    assert found.gamma_opt_deg == pytest.approx(math.degrees(math.atan2(-0.4, 0.2)), rel=1e-12)
    assert found.nfmin_db == pytest.approx(10 * math.log10(1.5))


def test_sources_in_any_order():
    z_source = impedances()
    forward = noise_parameters.fit(z_source, passive_nf_db(z_source))
    backward = noise_parameters.fit(z_source[::-1], passive_nf_db(z_source[::-1]))
    assert backward.zopt_ohm == pytest.approx(forward.zopt_ohm, rel=1e-9)
    assert backward.rn_ohm == pytest.approx(forward.rn_ohm, rel=1e-9)


@pytest.fixture(scope="module")
def passive_run(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed on PATH")
    folder = str(tmp_path_factory.mktemp("passive"))
    deck = os.path.join(ROOT, "tests", "cases", "passive_noise.sp")
    bench.run_decks(folder, bench.noise_decks(folder, "passive", [], deck, TONE, sources=SOURCES))
    frequency, tables = bench.read_noise_set(folder, "passive", SOURCES)
    return [bench.at_tone(frequency, tables[source], TONE) for source in SOURCES]


def test_ngspice_network_matches_its_available_gain(passive_run):
    assert passive_run == pytest.approx(list(passive_nf_db(impedances())), abs=2e-4)


def test_ngspice_network_gives_its_noise_parameters(passive_run):
    # a factor of 2 in Rn, or Xopt of the other sign, is far outside these
    found = noise_parameters.fit(impedances(), passive_run)
    assert found.rn_ohm == pytest.approx(RN, rel=2e-3)
    assert found.fmin == pytest.approx(FMIN, rel=1e-4)
    assert found.zopt_ohm.real == pytest.approx(Z_OPT.real, rel=2e-3)
    assert found.zopt_ohm.imag == pytest.approx(Z_OPT.imag, rel=2e-3)
    assert found.residual_db < 1e-3


def test_fewer_than_five_sources_are_refused():
    z_source = impedances()[:4]
    with pytest.raises(MeasurementError, match="at least 5"):
        noise_parameters.fit(z_source, passive_nf_db(z_source))


def test_resistive_sources_leave_bopt_unset():
    z_source = [50, 70, 100, 140, 200]
    with pytest.raises(MeasurementError, match="Bopt is unset"):
        noise_parameters.fit(z_source, passive_nf_db(z_source))


def linear_figures(constant, linear, crossed, r_noise, z_source):
    """NF from the coefficients of F Gs = A + B Gs + C Bs + Rn |Ys|^2."""
    admittance = 1 / np.asarray(z_source, complex)
    product = constant + linear * admittance.real + crossed * admittance.imag + r_noise * np.abs(admittance) ** 2
    return 10 * np.log10(product / admittance.real)


def coefficients(fmin, rn_ohm, g_squared, b_opt):
    return rn_ohm * (g_squared + b_opt ** 2), fmin - 2 * rn_ohm * math.sqrt(abs(g_squared)), -2 * rn_ohm * b_opt, rn_ohm


@pytest.mark.parametrize("fmin, rn_ohm, g_squared, message", [
    (3.0, -20.0, 36e-6, "Rn .* not positive"),
    (0.8, 60.0, 36e-6, "Fmin .* below 1"),
    (2.5, 60.0, -4e-6, "Gopt"),
])
def test_nonphysical_results_are_refused(fmin, rn_ohm, g_squared, message):
    figures = linear_figures(*coefficients(fmin, rn_ohm, g_squared, 2e-3), impedances())
    assert np.all(np.isfinite(figures))
    with pytest.raises(MeasurementError, match=message):
        noise_parameters.fit(impedances(), figures)


@pytest.mark.parametrize("z_source, nf_db, message", [
    (SOURCES, [4.0] * len(SOURCES), "against"),
    (impedances(), [4.0] * (len(SOURCES) - 1), "against"),
    (impedances(), [4.0] * (len(SOURCES) - 1) + [float("nan")], "nan or inf"),
    (impedances()[:-1] + [complex(float("inf"), 1)], [4.0] * len(SOURCES), "nan or inf"),
    (impedances()[:-1] + [complex(-100, 60)], [4.0] * len(SOURCES), "positive resistance"),
    (impedances(), ["4.0"] * (len(SOURCES) - 1) + ["garbled"], "numbers"),
    (None, None, "against|numbers"),
])
def test_missing_or_garbled_input_fails(z_source, nf_db, message):
    with pytest.raises(MeasurementError, match=message):
        noise_parameters.fit(z_source, nf_db)
