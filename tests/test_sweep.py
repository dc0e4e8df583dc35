# ============================================================================
# test_sweep.py      1 dB point of the transistor drive sweep
# ============================================================================
import os
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "design"))
import sweep_compression  # noqa: E402


def tanh_drop(levels_dbm, point_dbm):
    """Gain drop of a tanh limiter whose 1 dB point is point_dbm."""
    # the 1 dB point of tanh lies at a normalised drive amplitude of 0.7127
    scale = 0.7127 / np.sqrt(10 ** (point_dbm / 10))
    drops = []
    for level in levels_dbm:
        amplitude = scale * np.sqrt(10 ** (level / 10))
        phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
        fundamental = 2 * np.mean(np.tanh(amplitude * np.sin(phase)) * np.sin(phase))
        drops.append(-20 * np.log10(fundamental / amplitude))
    return np.array(drops)


def test_known_point_recovered():
    levels = sweep_compression.LEVELS
    for point in (-19.0, -15.3, -11.6):
        found = sweep_compression.one_db_point(levels, tanh_drop(levels, point))
        assert found == pytest.approx(point, abs=0.2)


def test_point_off_by_factor_two_is_caught():
    levels = sweep_compression.LEVELS
    found = sweep_compression.one_db_point(levels, tanh_drop(levels, -17.0))
    assert abs(found - (-17.0 + 10 * np.log10(2))) > 2


def test_first_crossing_is_taken():
    # an expansion bump after compression must not move the point later
    levels = [-24, -22, -20, -18, -16]
    assert sweep_compression.one_db_point(levels, [0.2, 0.6, 1.4, 0.8, 2.0]) == pytest.approx(-21.0)
    assert sweep_compression.one_db_point(levels, [0.2, 0.8, 0.9, 1.5, 0.5]) == pytest.approx(-20 + 2 / 6)


def test_no_crossing_gives_none():
    assert sweep_compression.one_db_point([-24, -20, -16], [0.1, 0.3, 0.6]) is None


def test_compressed_below_sweep_fails():
    with pytest.raises(RuntimeError, match="below the sweep"):
        sweep_compression.one_db_point([-24, -20, -16], [1.2, 2.0, 3.0])
