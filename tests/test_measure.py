# ============================================================================
# test_measure.py    measurement code against known answers
# ============================================================================
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT
from measure import MeasurementError, band, mixed_mode, sparam_bench, spice, stability, touchstone

CASES = os.path.join(ROOT, "tests", "cases")
LOW = band.read_band(os.path.join(ROOT, "circuit", "band_low.sp"))
HIGH = band.read_band(os.path.join(ROOT, "circuit", "band_high.sp"))


# ----------------------------------------------------------------------------
# Known RLC four-port through ngspice
# ----------------------------------------------------------------------------
def half_circuit(frequency, shunt_c, r_series, l_series, z0=50.0):
    """S of a shunt C followed by a series R-L, from its ABCD matrix."""
    omega = 2 * np.pi * frequency
    y = 1j * omega * shunt_c
    z = r_series + 1j * omega * l_series
    a, b, c, d = 1.0, z, y, 1.0 + y * z
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    s21 = 2.0 / denominator
    return s11, s21, s22


@pytest.fixture(scope="module")
def rlc_network(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rlc")
    shutil.copy(os.path.join(CASES, "rlc_four_port.sp"), folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "rlc_four_port.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return touchstone.from_wrdata(str(folder / "sparam.dat"), 4)


def test_rlc_differential_mode(rlc_network):
    sdd, _ = mixed_mode.split(rlc_network)
    s11, s21, s22 = half_circuit(sdd.f, 30e-15 + 2 * 20e-15, 10.0, 50e-12)
    np.testing.assert_allclose(sdd.s[:, 0, 0], s11, rtol=1e-4, atol=1e-6)
    np.testing.assert_allclose(sdd.s[:, 1, 0], s21, rtol=1e-4, atol=1e-6)
    np.testing.assert_allclose(sdd.s[:, 1, 1], s22, rtol=1e-4, atol=1e-6)


def test_rlc_common_mode(rlc_network):
    _, scc = mixed_mode.split(rlc_network)
    s11, s21, s22 = half_circuit(scc.f, 30e-15, 10.0, 50e-12)
    np.testing.assert_allclose(scc.s[:, 0, 0], s11, rtol=1e-4, atol=1e-6)
    np.testing.assert_allclose(scc.s[:, 1, 0], s21, rtol=1e-4, atol=1e-6)
    np.testing.assert_allclose(scc.s[:, 1, 1], s22, rtol=1e-4, atol=1e-6)


def test_rlc_touchstone_round_trip(rlc_network, tmp_path):
    path = touchstone.write(rlc_network, str(tmp_path / "rlc"))
    again = touchstone.read(path, 4)
    np.testing.assert_allclose(again.s, rlc_network.s, rtol=1e-9, atol=1e-12)


def test_rlc_bench_figures(rlc_network):
    result, problems, _ = sparam_bench.figures(rlc_network, LOW)
    _, s21, _ = half_circuit(np.array([73.5e9]), 30e-15 + 2 * 20e-15, 10.0, 50e-12)
    assert result["sdd21_db"] == pytest.approx(20 * np.log10(abs(s21[0])), abs=1e-4)
    assert problems == []

    # the network is not symmetric, so a swapped port moves Sdd22 off its own answer
    inside = (rlc_network.f >= 71e9) & (rlc_network.f <= 76e9)
    s11, _, s22 = half_circuit(rlc_network.f[inside], 30e-15 + 2 * 20e-15, 10.0, 50e-12)
    assert result["sdd22_max_db"] == pytest.approx(20 * np.log10(np.abs(s22).max()), abs=1e-4)
    assert abs(np.abs(s22).max() - np.abs(s11).max()) > 0.01
    # a passive network sits at K >= 1, up to rounding where it is near lossless
    assert result["k_dd_min"] > 1 - 1e-6

    # the network is reciprocal, so Sdd12 is the half circuit's S21
    _, s21_band, _ = half_circuit(rlc_network.f[inside], 30e-15 + 2 * 20e-15, 10.0, 50e-12)
    assert result["sdd12_max_db"] == pytest.approx(20 * np.log10(np.abs(s21_band).max()), abs=1e-4)


# ----------------------------------------------------------------------------
# Rollett K
# ----------------------------------------------------------------------------
def test_rollett_known_unstable():
    s = np.array([[[0.5, 0.5], [2.0, 0.5]]])
    k, delta = stability.rollett(s)
    # Delta = 0.25 - 1 = -0.75, K = (1 - 0.25 - 0.25 + 0.5625) / (2 * 1)
    assert delta[0] == pytest.approx(0.75)
    assert k[0] == pytest.approx(0.53125)


def test_rollett_known_stable_attenuator():
    s = np.array([[[0.0, 0.5], [0.5, 0.0]]])
    k, delta = stability.rollett(s)
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_rollett_refuses_reflecting_port():
    s = np.array([[[0.2, 0.1], [3.0, 0.2]], [[1.2, 0.1], [3.0, 0.2]]])
    with pytest.raises(MeasurementError, match="S11"):
        stability.rollett(s)


def test_rollett_unilateral_point_gives_lower_bound():
    # first point transmits nothing back (S12 = 0), second is an ordinary stable amplifier
    s = np.array([[[0.5, 0.0], [3.0, 0.4]], [[0.5, 0.01], [3.0, 0.4]]], dtype=complex)
    k, delta = stability.rollett(s)
    numerator = 1 - 0.25 - 0.16 + 0.2 ** 2
    assert k[0] == pytest.approx(numerator / 2e-12)
    delta_second = abs(0.5 * 0.4 - 0.03)
    assert k[1] == pytest.approx((1 - 0.25 - 0.16 + delta_second ** 2) / (2 * 0.03))
    assert delta[0] == pytest.approx(0.2)
    assert stability.unilateral_points(s) == 1


def test_rollett_refuses_no_transmission_anywhere():
    s = np.array([[[0.5, 0.0], [0.0, 0.4]], [[0.3, 0.0], [1e-14, 0.4]]], dtype=complex)
    with pytest.raises(MeasurementError, match="every point"):
        stability.rollett(s)


def common_mode_open_network():
    """Four-port whose common mode reflects fully and transmits nothing."""
    frequency = skrf.Frequency(1, 200, 797, unit="GHz")
    mixed = np.zeros((len(frequency), 4, 4), dtype=complex)
    mixed[:, 0, 0] = mixed[:, 1, 1] = 0.1
    mixed[:, 1, 0] = 3.0
    mixed[:, 0, 1] = 0.05
    mixed[:, 2, 2] = mixed[:, 3, 3] = 1.0
    network = skrf.Network(frequency=frequency, s=mixed, z0=[100, 100, 25, 25])
    network.gmm2se(p=2, z0_se=50)
    return network


def amplifier_network(reverse_db):
    """Four-port with Sdd21 = 3, Sdd12 set in the band and -10 dB outside it."""
    frequency = skrf.Frequency(1, 200, 797, unit="GHz")
    ghz = frequency.f / 1e9
    reverse = np.full(len(ghz), 10 ** (-10 / 20), dtype=complex)
    inside = (ghz >= 71 - 1e-6) & (ghz <= 76 + 1e-6)
    reverse[inside] = 10 ** (np.interp(ghz[inside], [71, 76], reverse_db) / 20) * np.exp(0.7j)
    mixed = np.zeros((len(frequency), 4, 4), dtype=complex)
    mixed[:, 0, 0], mixed[:, 1, 1] = 0.2, 0.3
    mixed[:, 1, 0] = 3.0
    mixed[:, 0, 1] = reverse
    mixed[:, 2, 2] = mixed[:, 3, 3] = 0.4
    mixed[:, 3, 2], mixed[:, 2, 3] = 0.1, 0.05
    network = skrf.Network(frequency=frequency, s=mixed, z0=[100, 100, 25, 25])
    network.gmm2se(p=2, z0_se=50)
    return network


@pytest.mark.parametrize("reverse_db", [[-42.0, -31.5], [-31.5, -42.0]])
def test_reverse_isolation_worst_both_orders(reverse_db):
    # Sdd21 is +9.5 dB and the out-of-band Sdd12 -10 dB, so a swapped pair or
    # a pick outside 71 to 76 GHz lands far from -31.5 dB
    result, problems, _ = sparam_bench.figures(amplifier_network(reverse_db), LOW)
    assert problems == []
    assert result["sdd12_max_db"] == pytest.approx(-31.5, abs=1e-6)
    assert result["sdd21_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-6)


def test_common_mode_open_fails_cli(tmp_path):
    path = touchstone.write(common_mode_open_network(), str(tmp_path / "open_cm"))
    run = subprocess.run([sys.executable, "-m", "measure.stability", path, "--mode", "cc"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "K undefined" in run.stderr
    assert "k_cc_min" not in run.stdout


def test_common_mode_open_leaves_k_unprinted():
    result, problems, _ = sparam_bench.figures(common_mode_open_network(), LOW)
    assert "k_cc_min" not in result and "delta_cc_max" not in result
    assert any(problem.startswith("cc:") for problem in problems)


# ----------------------------------------------------------------------------
# Worst-case picks, unequal values in both orders
# ----------------------------------------------------------------------------
FREQUENCY = np.array([70, 71, 72, 73.5, 75, 76, 77]) * 1e9


@pytest.mark.parametrize("values, expected", [
    ([9, 1, 2, 3, 4, 5, 9], 5),
    ([9, 5, 4, 3, 2, 1, 9], 5),
])
def test_largest_both_orders(values, expected):
    assert band.largest(FREQUENCY, values, 71e9, 76e9) == expected


@pytest.mark.parametrize("values, expected", [
    ([0, 1, 2, 3, 4, 5, 0], 1),
    ([0, 5, 4, 3, 2, 1, 0], 1),
])
def test_least_both_orders(values, expected):
    assert band.least(FREQUENCY, values, 71e9, 76e9) == expected


@pytest.mark.parametrize("values", [
    [30, 17, 16, 15, 14, 13.5, 30],
    [30, 13.5, 14, 15, 16, 17, 30],
])
def test_droop_both_orders(values):
    assert band.droop(FREQUENCY, values, 71e9, 76e9) == pytest.approx(3.5)


@pytest.mark.parametrize("coupling", [[0.5, 0.9, 1.2], [1.2, 0.9, 0.5], [0.9, 1.2, 0.5]])
def test_least_k_both_orders(coupling):
    # matched ports with S12 = S21 = a give K = (1 + a^4) / (2 a^2)
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = coupling
    k, _ = stability.rollett(s)
    assert k.min() == pytest.approx((1 + 0.9 ** 4) / (2 * 0.9 ** 2))
    assert coupling[int(np.argmin(k))] == 0.9


def test_band_edge_off_grid():
    with pytest.raises(MeasurementError, match="band edge"):
        band.largest(FREQUENCY, np.zeros(7), 71.2e9, 76e9)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_touchstone(tmp_path):
    with pytest.raises(MeasurementError, match="no such Touchstone file"):
        touchstone.read(str(tmp_path / "absent.s4p"), 4)


def test_garbled_touchstone():
    with pytest.raises(MeasurementError, match="not a readable Touchstone file"):
        touchstone.read(os.path.join(CASES, "garbled.s4p"), 4)


def test_truncated_wrdata():
    with pytest.raises(MeasurementError, match="columns"):
        touchstone.from_wrdata(os.path.join(CASES, "truncated_sparam.dat"), 4)


def test_missing_wrdata(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        touchstone.from_wrdata(str(tmp_path / "absent.dat"), 4)


def test_bench_post_fails_on_missing_data(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.sparam_bench", str(tmp_path / "absent.dat"),
                          "--band", LOW.path],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "no such" in run.stderr


# ----------------------------------------------------------------------------
# Band files and the band a deck includes
# ----------------------------------------------------------------------------
def test_band_files():
    assert (LOW.low, LOW.centre, LOW.high) == (71e9, 73.5e9, 76e9)
    assert (HIGH.low, HIGH.centre, HIGH.high) == (81e9, 83.5e9, 86e9)


def test_rlc_bench_figures_high_band(rlc_network):
    # the same network read in the upper band gives its own centre and edges
    result, _, _ = sparam_bench.figures(rlc_network, HIGH)
    _, s21, _ = half_circuit(np.array([83.5e9]), 30e-15 + 2 * 20e-15, 10.0, 50e-12)
    assert result["sdd21_db"] == pytest.approx(20 * np.log10(abs(s21[0])), abs=1e-4)
    inside = (rlc_network.f >= 81e9) & (rlc_network.f <= 86e9)
    _, _, s22 = half_circuit(rlc_network.f[inside], 30e-15 + 2 * 20e-15, 10.0, 50e-12)
    assert result["sdd22_max_db"] == pytest.approx(20 * np.log10(np.abs(s22).max()), abs=1e-4)


def write_deck(folder, includes):
    deck = folder / "run.sp"
    deck.write_text("* deck\n" + "".join(f'.include "{path}"\n' for path in includes) + ".end\n")
    return str(deck)


def test_band_of_deck_finds_its_band(tmp_path):
    other = tmp_path / "cells.spice"
    other.write_text(".subckt core a b\n.ends core\n")
    deck = write_deck(tmp_path, [HIGH.path, str(other)])
    assert band.band_of_deck(deck) == HIGH


@pytest.mark.parametrize("count", [0, 2])
def test_band_of_deck_refuses_none_or_two(tmp_path, count):
    deck = write_deck(tmp_path, [LOW.path, HIGH.path][:count])
    with pytest.raises(MeasurementError, match=f"includes {count} band files"):
        band.band_of_deck(deck)


def test_band_file_refuses_missing_edge(tmp_path):
    broken = tmp_path / "band_broken.sp"
    broken.write_text(open(LOW.path).read().replace(".param f_high", "* .param f_high"))
    with pytest.raises(MeasurementError, match="0 lines set f_high"):
        band.read_band(str(broken))


def test_band_file_refuses_centre_outside(tmp_path):
    broken = tmp_path / "band_broken.sp"
    broken.write_text(open(LOW.path).read().replace("f_centre = 73.5e9", "f_centre = 77e9"))
    with pytest.raises(MeasurementError, match="f_low < f_centre < f_high"):
        band.read_band(str(broken))


def test_bench_post_fails_without_band(tmp_path, rlc_network):
    # data but no deck that names a band: the figures must not stand
    data = tmp_path / "sparam.dat"
    shutil.copy(os.path.join(CASES, "truncated_sparam.dat"), data)
    run = subprocess.run([sys.executable, "-m", "measure.sparam_bench", str(data)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert "run.sp" in run.stderr
    assert "sdd21_db" not in run.stdout


@pytest.mark.parametrize("text, value", [
    ("142p", 142e-12), ("73.5g", 73.5e9), ("71e9", 71e9), ("1meg", 1e6), ("1m", 1e-3),
    ("10fF", 10e-15), ("-0.5", -0.5), ("2.5e-3u", 2.5e-9),
])
def test_spice_numbers(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "1.2.3", "{f_centre}", "7x", "1 p"])
def test_spice_number_refuses_garble(text):
    with pytest.raises(MeasurementError, match="not a plain SPICE value"):
        spice.number(text)


def test_band_file_takes_scale_letters(tmp_path):
    scaled = tmp_path / "band_scaled.sp"
    scaled.write_text(open(LOW.path).read().replace("= 71e9", "= 71g").replace("= 73.5e9", "= 73500meg"))
    found = band.read_band(str(scaled))
    assert (found.low, found.centre, found.high) == pytest.approx((71e9, 73.5e9, 76e9))
