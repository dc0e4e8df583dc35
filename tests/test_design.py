# ============================================================================
# test_design.py     OPDC design script against ngspice
# ============================================================================
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "design"))
import opdc_design  # noqa: E402


@pytest.fixture(scope="module")
def report():
    run = subprocess.run([sys.executable, os.path.join("design", "opdc_design.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


@pytest.fixture(scope="module")
def circuit():
    return opdc_design.check_circuit()


def row(report, name, form=""):
    pattern = rf"^\s*{re.escape(name)}\s+(\S+)\s+(\S+)\s+(\S+)\s*{re.escape(form)}\s*$"
    match = re.search(pattern, report, re.M)
    assert match, f"no row {name} {form} in the design report"
    return float(match.group(1)), float(match.group(2))


def test_drive_agrees(report):
    relation, simulated = row(report, "A, drive")
    assert simulated == pytest.approx(relation, rel=0.10)


def test_gain_agrees(circuit):
    relation = opdc_design.gain_relation(circuit)
    assert opdc_design.gain_agrees(relation, circuit["gain_primary"]), \
        f"{opdc_design.gain_difference(relation, circuit['gain_primary']):.2f} dB"


@pytest.mark.parametrize("key, scale", [("gm_effective", 2.0), ("load", 0.5)])
def test_gain_check_catches_factor_of_two(circuit, key, scale):
    altered = dict(circuit, **{key: scale * circuit[key]})
    relation = opdc_design.gain_relation(altered)
    assert not opdc_design.gain_agrees(relation, circuit["gain_primary"])


def test_gain_row_printed(report):
    relation, simulated = row(report, "gain, dB")
    assert abs(simulated - relation) <= opdc_design.GAIN_TOLERANCE


def test_noise_figure_above_relations(report):
    # the relations hold no primary loss and no rb, so ngspice must read higher
    for form in ("specification", "with loop"):
        relation, simulated = row(report, "NF, dB", form)
        assert relation < simulated < relation + 3


def test_top_level_balun_mismatch_is_refused(tmp_path):
    source = open(os.path.join(ROOT, "circuit", "band_low.sp")).read()
    altered = tmp_path / "band_low.sp"
    altered.write_text(re.sub(r"\blb=\S+", "lb=140p", source, count=1))
    with pytest.raises(RuntimeError, match="balun lb"):
        opdc_design.check_top_level(str(altered))
