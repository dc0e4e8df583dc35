# ============================================================================
# test_wide_space.py   known answers of the wide-line spacing check
# ============================================================================
import json
import os
import subprocess

import pytest

from test_layout_xor import klayout_python

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "layout", "wide_space.py")

# Boxes (layer, datatype, left, bottom, right, top) in um under one top cell
DRAW = """
import sys, json
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, *box in json.loads(sys.argv[2]):
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def python():
    return klayout_python()


def run(python, tmp_path, boxes, *flags):
    path = str(tmp_path / "case.gds")
    subprocess.run([python, "-c", DRAW, path, json.dumps(boxes)], check=True)
    return subprocess.run([python, CHECK, path, *flags], capture_output=True, text=True)


def markers(result, rule):
    return [line for line in result.stdout.splitlines() if line.startswith(f"top:drc:top/{rule}:")]


# ----------------------------------------------------------------------------
# Mn.e on Metal2 and Metal4
# ----------------------------------------------------------------------------
def test_wide_pair_too_close_is_one_violation(python, tmp_path):
    result = run(python, tmp_path, [[10, 0, 0, 0, 1.6, 5.0], [10, 0, 0, 5.23, 1.6, 7.0]])
    assert result.returncode == 1
    assert len(markers(result, "M2.e")) == 1
    assert "space 0.230 um at (0.800, 5.115)" in markers(result, "M2.e")[0]


def test_wide_pair_at_the_rule_passes(python, tmp_path):
    result = run(python, tmp_path, [[10, 0, 0, 0, 1.6, 5.0], [10, 0, 0, 5.24, 1.6, 7.0]])
    assert result.returncode == 0, result.stdout
    assert "M2.e    Metal2    0 violations" in result.stdout


def test_wide_line_beside_narrow_line(python, tmp_path):
    result = run(python, tmp_path, [[50, 0, 0, 0, 0.3, 4.0], [50, 0, 0.53, 0, 2.0, 4.0]])
    assert result.returncode == 1
    assert len(markers(result, "M4.e")) == 1


def test_lines_of_exactly_the_width_are_not_wide(python, tmp_path):
    result = run(python, tmp_path, [[10, 0, 0, 0, 0.39, 4.0], [10, 0, 0.62, 0, 1.01, 4.0]])
    assert result.returncode == 0, result.stdout


def test_run_of_exactly_one_um_passes(python, tmp_path):
    result = run(python, tmp_path, [[10, 0, 0, 0, 1.0, 1.0], [10, 0, 0, 1.23, 1.0, 3.0]])
    assert result.returncode == 0, result.stdout


def test_one_shape_with_a_narrow_arm_passes(python, tmp_path):
    # a T of a wide bar and a narrow stem has no space inside it
    result = run(python, tmp_path, [[10, 0, 0, 4.0, 3.0, 5.6], [10, 0, 1.35, 0, 1.65, 4.0]])
    assert result.returncode == 0, result.stdout


# ----------------------------------------------------------------------------
# TM2.bR
# ----------------------------------------------------------------------------
def test_top_metal_straps_too_close(python, tmp_path):
    result = run(python, tmp_path, [[134, 0, 0, 0, 280, 8.2], [134, 0, 0, 11.6, 280, 41.5]])
    assert result.returncode == 1
    assert len(markers(result, "TM2.bR")) == 1
    assert "space 3.400 um" in markers(result, "TM2.bR")[0]


def test_top_metal_straps_apart_with_a_short_tab(python, tmp_path):
    # a 2 um tab reaching 3.45 um from the other strap runs only 2 um beside it
    result = run(python, tmp_path, [[134, 0, 0, 0, 280, 8.2], [134, 0, 0, 13.2, 280, 41.5],
                                    [134, 0, 100, 11.65, 102, 13.65]])
    assert result.returncode == 0, result.stdout


def test_top_metal_under_an_inductor_is_left_out(python, tmp_path):
    result = run(python, tmp_path, [[134, 0, 0, 0, 280, 8.2], [134, 0, 0, 11.6, 280, 41.5],
                                    [27, 0, -1, -1, 281, 42]])
    assert result.returncode == 0, result.stdout


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_missing_rule_values_fail(python, tmp_path):
    result = run(python, tmp_path, [[10, 0, 0, 0, 1, 1]], "--values", str(tmp_path / "none.json"))
    assert result.returncode == 2
    assert "no rule values" in result.stderr


def test_rule_values_without_a_key_fail(python, tmp_path):
    values = tmp_path / "values.json"
    values.write_text(json.dumps({"drc_rules": {"Mn_e": 0.24}}))
    result = run(python, tmp_path, [[10, 0, 0, 0, 1, 1]], "--values", str(values))
    assert result.returncode == 2
    assert "TM2_bR" in result.stderr


def test_unknown_top_cell_fails(python, tmp_path):
    result = run(python, tmp_path, [[10, 0, 0, 0, 1, 1]], "--top", "nocell")
    assert result.returncode == 2
