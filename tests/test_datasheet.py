# ============================================================================
# test_datasheet.py  datasheet generator against known and broken runs
# ============================================================================
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import pytest  # noqa: E402

from conftest import ROOT  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "doc"))
import make_datasheet  # noqa: E402
from make_datasheet import (DatasheetError, bandwidth_3db, figure_of_merit, margin_in_sigma,  # noqa: E402
                            row_figures, sample_spread, three_sigma_spread)

# The case runs hold the tt data of an extracted-core run, thinned to a few
# frequencies and copied to every corner. The model fit is invented in the
# model bench's schema, since no model run exists to copy. The entries of
# model_corners.json (noise parameters and the NF from reactive sources) were
# written by hand for this test, not taken from a run. sparam_post.log is what
# measure.sparam_bench prints for the case's sparam.dat.
#
# The rows over 50 mismatch samples were added to the lower band's case by
# hand: two values.csv lines at each corner of input_match_yield (mean -10.18
# and sigma 0.769 dB at tt, -9.46 and 0.8 dB at slow_hot), sigma over mean for
# supply_power_spread, their report items, and one run.log a sample for the bias
# bench, thinned to the supply_mw line. Samples 1 to 10 hold the values of
# supply_power_mismatch, as a run of the same seeds would, and the 40 others
# were drawn so that the 50 have a mean of exactly 29.6 mW and a sample sigma
# of 1.7 mW.
#
# The row device_voltage_hot_high was added to the lower band's case by hand
# as well: its report item and three values.csv lines, one for each of its
# places, with the figures of a signoff sim run of the bias bench on the
# extracted core at commit 4363293.
#
# The high-band case (sicboost_high) is copied from signoff run
# signoff/sicboost_high.toml at commit fd19924, before the coils of the band
# were tuned: report.json, values.csv and every corner's model_fit.json as
# the run wrote them, sparam.dat thinned to 18 frequencies and noise.dat to 7.
# The rows that the thinned data give were computed again from it in
# values.csv, and each post.log is what measure.sparam_bench prints for the
# thinned sparam.dat. Its run record carries the commit of the other records.
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")


# ----------------------------------------------------------------------------
# Figures that the generator works out
# ----------------------------------------------------------------------------
def test_figure_of_merit_of_the_paper():
    # Table 1 of the OPDC E-band LNA paper: 17.1 dB, 14 GHz, -12.37 dBm,
    # 72.4 mW and 6.39 dB give 24.29 there (about 23.9 unrounded).
    assert figure_of_merit(17.1, 14000, -12.37, 72.4, 6.39) == pytest.approx(24.29, rel=0.03)


def test_bandwidth_uneven_edges():
    low, high, peak_frequency, peak = bandwidth_3db([60e9, 70e9, 80e9, 90e9, 100e9], [10, 18, 20, 14, 10])
    assert (low, high) == pytest.approx((68.75e9, 85e9))
    assert (peak_frequency, peak) == (80e9, 20)


def test_bandwidth_mirrored():
    # the same curve with its slopes swapped, so the peak and edges change sides
    low, high, peak_frequency, peak = bandwidth_3db([60e9, 70e9, 80e9, 90e9, 100e9], [10, 14, 20, 18, 10])
    assert (low, high) == pytest.approx((75e9, 91.25e9))
    assert (peak_frequency, peak) == (80e9, 20)


def test_bandwidth_without_edge_fails():
    with pytest.raises(DatasheetError, match="high end"):
        bandwidth_3db([60e9, 70e9, 80e9], [10, 18, 20])


@pytest.mark.parametrize("entries", [
    [("tt", 2.0), ("slow_hot", 1.0), ("fast_cold", 3.0)],
    [("fast_cold", 3.0), ("slow_hot", 1.0), ("tt", 2.0)],
])
def test_row_figures_both_orders(entries):
    assert row_figures(entries) == (1.0, 2.0, 3.0)


def test_row_figures_lone_value_and_no_tt():
    assert row_figures([("the bounding box of core", 25537.9)]) == (25537.9, 25537.9, 25537.9)
    assert row_figures([("slow_hot", -4.0), ("fast_cold", -6.0)]) == (-6.0, None, -4.0)


@pytest.mark.parametrize("values", [[-12.49, -7.8765], [-7.8765, -12.49]])
def test_three_sigma_spread_both_orders(values):
    # the mean minus and plus three sigma of input_match_yield at tt
    mean, sigma = three_sigma_spread(values)
    assert mean == pytest.approx(-10.18325, abs=1e-9)
    assert sigma == pytest.approx(0.76891667, abs=1e-7)


@pytest.mark.parametrize("values", [[1, 2, 3, 4, 5], [5, 4, 3, 2, 1]])
def test_sample_spread_is_the_sample_sigma(values):
    # sqrt(10 / 4); the population sigma would be sqrt(2)
    assert sample_spread(values) == pytest.approx((3.0, math.sqrt(2.5)), abs=1e-12)


@pytest.mark.parametrize("limit, mean, sigma, margin", [
    ({"max": -8.5}, -10.18325, 0.76891667, 2.18913),
    ({"max": -8.5}, -7.0, 0.5, -3.0),
    ({"min": 11}, 15.0, 2.0, 2.0),
    ({"min": 11}, 10.0, 0.5, -2.0),
    ({"min": 0, "max": 10}, 8.0, 1.0, 2.0),
    ({"min": 0, "max": 10}, 3.0, 1.0, 3.0),
])
def test_margin_in_sigma(limit, mean, sigma, margin):
    assert margin_in_sigma(limit, mean, sigma) == pytest.approx(margin, abs=1e-4)


# ----------------------------------------------------------------------------
# Case runs assembled in a temporary folder
# ----------------------------------------------------------------------------
def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def record_report(runs, name):
    """Write the run record as make signoff does, with the report's digest."""
    record = open(os.path.join(CASE, f"{name}.run")).read()
    (runs / f"{name}.run").write_text(record + f"report      = {digest(runs / name / 'report.json')}\n")


def merged(base, extra):
    result = dict(base)
    for key, value in extra.items():
        result[key] = merged(base[key], value) if isinstance(value, dict) and key in base else value
    return result


@pytest.fixture
def case(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    out.mkdir()
    for name in ("sicboost", "sicboost_high", "core"):
        shutil.copytree(os.path.join(CASE, name), runs / name)
        record_report(runs, name)

    with open(os.path.join(CASE, "model_fit.json")) as handle:
        fit = json.load(handle)
    with open(os.path.join(CASE, "model_corners.json")) as handle:
        by_corner = json.load(handle)
    for corner in CORNERS:
        for bench, data in (("sparam", "sparam.dat"), ("noise", "noise.dat")):
            folder = runs / "sicboost" / "spec" / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(os.path.join(CASE, data), folder)
        shutil.copy(os.path.join(CASE, "sparam_post.log"), runs / "sicboost" / "spec" / "sparam" / corner / "post.log")
        folder = runs / "sicboost" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_fit.json").write_text(json.dumps(merged(dict(fit, corner=corner), by_corner[corner])))

    figure = plt.figure(figsize=(1, 1))
    figure.savefig(out / "core_layout.png")
    plt.close(figure)
    return runs, out


def generate(runs, out, low="sicboost", high="sicboost_high"):
    return make_datasheet.main(["--run", str(runs / low), "--high-run", str(runs / high),
                                "--core-run", str(runs / "core"), "--out", str(out)])


def datasheet(case):
    runs, out = case
    assert generate(runs, out) == 0
    return (out / "datasheet.rst").read_text()


def table_rows(text, heading):
    """Rows of the first list-table under a heading, each a list of cells."""
    section = text[text.index(f"\n{heading}\n"):]
    body = section[section.index(".. list-table::"):].splitlines()[1:]
    # the table ends at the first line that is not indented
    end = next((index for index, line in enumerate(body) if line and not line.startswith("   ")), len(body))
    rows = []
    for line in body[:end]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        elif line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
    return rows


def rows_by_name(text, heading):
    return {row[0]: row[1:] for row in table_rows(text, heading)}


# ----------------------------------------------------------------------------
# The known case, end to end
# ----------------------------------------------------------------------------
def test_whole_generation(case):
    runs, out = case
    text = datasheet(case)
    assert text.startswith(".. Generated by doc/make_datasheet.py")
    headings = ["1. Description", "2. Block diagram", "3. Ports", "4. Electrical characteristics",
                "4.2 71 to 76 GHz band", "4.2.4 Mismatch", "4.2.5 Yield over mismatch", "4.2.6 Reverse isolation",
                "4.2.7 Noise parameters", "4.3 81 to 86 GHz band", "4.4 Drawn core", "5. Typical curves",
                "5.1 71 to 76 GHz band", "5.2 81 to 86 GHz band", "6. Model", "6.1 71 to 76 GHz band",
                "6.2 81 to 86 GHz band", "7. Layout", "8. Figure of merit", "9. Verification status"]
    places = [text.index(f"\n{heading}\n") for heading in headings]
    assert places == sorted(places)
    assert "signoff run signoff/sicboost.toml at commit 0d28f10, 2026-12-22 09:14 UTC" in text
    assert "signoff run signoff/sicboost_high.toml at commit 0d28f10, 2026-12-22 17:50 UTC" in text
    names = ["block_diagram"] + [f"curve_{curve}_{band}" for band in ("low", "high")
                                 for curve in ("sdd21", "sdd11", "sdd22", "nf", "compression")]
    for name in names:
        assert f".. figure:: {name}.png" in text
        with open(out / f"{name}.png", "rb") as handle:
            assert b"Generated by doc/make_datasheet.py" in handle.read(400)
    with open(out / "curve_nf_high.png", "rb") as handle:
        assert b"runs/sicboost_high. Do not edit." in handle.read(400)


def test_statuses_are_the_reports(case):
    text = datasheet(case)
    own = rows_by_name(text, "4.2.3 Rows of the project's own")
    # output_match fails in the report, with a pending reason
    assert own["output_match"][-1] == "missed, pending"
    assert own["common_mode_decay"][-1] == "met"
    stretch = rows_by_name(text, "4.2.2 Stretch rows")
    assert stretch["noise_figure_typical"][-1] == "met (stretch)"
    assert "input_match_yield" not in own and "supply_power_spread" not in own

    # values.csv of the case: gain 11.2406 at slow_hot, 15.628 at tt, 18.9886 at fast_cold
    high = rows_by_name(text, "4.3.1 Rows of the project's own")
    assert high["gain"] == ["Sdd21 at 83.5 GHz", "at least 11", "11.2", "15.6", "19.0", "dB", "every corner",
                            "extracted layout", "met"]
    assert high["ip1db"][7:] == ["model", "met"]
    assert high["supply_power"][6] == "tt"
    core = rows_by_name(text, "4.4 Drawn core")
    assert core["core_area"][2:6] == ["25,538", "25,538", "25,538", "um2"]
    assert core["core_power"][2:5] == ["26.2", "29.3", "31.7"]


def test_yield_table(case):
    text = datasheet(case)
    lines = table_rows(text, "4.2.5 Yield over mismatch")
    assert lines[0][:8] == ["Row", "Corner", "Samples", "Mean", "Sigma", "Unit", "Limit of the mean",
                            "Margin (sigma)"]
    by_place = {(line[0], line[1]): line[2:] for line in lines[1:]}
    # -12.49 and -7.8765 dB: mean -10.18, sigma 0.769, (-8.5 + 10.18) / 0.769 = 2.19 sigma
    assert by_place[("input_match_yield", "tt")] == [
        "50", "-10.2", "0.769", "dB", "at most -8.5 dB, row input_match_yield", "2.19",
        "mean minus and plus three sigma in values.csv", "missed, pending"]
    # -11.86 and -7.06 dB: mean -9.46, sigma 0.8, 1.2 sigma
    assert by_place[("input_match_yield", "slow_hot")][1:6] == ["-9.46", "0.800", "dB",
                                                                   "at most -8.5 dB, row input_match_yield", "1.20"]
    # bias run.log of 50 samples: mean 29.6 mW, sigma 1.7 mW, (45 - 29.6) / 1.7 = 9.06 sigma
    assert by_place[("supply_power_spread", "tt")] == [
        "50", "29.6", "1.70", "mW", "at most 45 mW, row supply_power", "9.06",
        "bias.supply_mw printed by the run of each sample", "missed, pending"]


def test_yield_of_three_sigma_lines_in_either_order(case):
    runs, out = case
    path = runs / "sicboost" / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    tt = [line for line in lines if line.startswith('input_match_yield,"tt,')]
    path.write_text("".join(line for line in lines if line not in tt) + "".join(reversed(tt)))
    record_report(runs, "sicboost")
    assert generate(runs, out) == 0
    by_place = {(line[0], line[1]): line[2:7] for line in table_rows((out / "datasheet.rst").read_text(),
                                                                     "4.2.5 Yield over mismatch")[1:]}
    assert by_place[("input_match_yield", "tt")] == ["50", "-10.2", "0.769", "dB",
                                                        "at most -8.5 dB, row input_match_yield"]


def test_least_and_greatest_in_either_order(case):
    """Min, max, least and greatest must not follow the order of values.csv."""
    runs, out = case
    text = datasheet(case)
    path = runs / "sicboost" / "spec" / "values.csv"
    header, *body = path.read_text().splitlines(keepends=True)
    path.write_text(header + "".join(reversed(body)))
    record_report(runs, "sicboost")
    assert generate(runs, out) == 0
    reversed_text = (out / "datasheet.rst").read_text()
    for heading in ("4.2.1 Specification", "4.2.3 Rows of the project's own"):
        assert rows_by_name(reversed_text, heading) == rows_by_name(text, heading)
    # the samples are listed in the order of values.csv, so only the picks are compared
    picks = {"least": ["17.3", "4.56", "26.9"], "greatest": ["18.7", "4.86", "33.7"]}
    for source in (text, reversed_text):
        mismatch = rows_by_name(source, "4.2.4 Mismatch")
        assert {key: mismatch[key] for key in picks} == picks
    assert rows_by_name(text, "4.2.4 Mismatch")["tt sample 4"] == ["18.7", "4.56", "33.7"]


def test_noise_parameters_and_isolation(case):
    text = datasheet(case)
    noise = rows_by_name(text, "4.2.7 Noise parameters")
    assert noise["Corner"][:4] == ["NF from 100 ohm (dB)", "NFmin (dB)", "Rn (ohm)", "Zopt (ohm)"]
    # 153 - j78 ohm on 100 ohm is 0.356 at -38.7 degrees, 141 - j101 ohm 0.417 at -45.2
    assert noise["tt"] == ["4.34", "3.82", "102", "153 - j78", "0.356", "-38.7", "0.00410"]
    assert noise["fast_cold"] == ["3.18", "2.58", "68.0", "141 - j101", "0.417", "-45.2", "0.00410"]
    assert noise["slow_hot"][:4] == ["6.02", "5.67", "157", "153 - j48"]
    flat = " ".join(text.split())
    assert "least squares on ``F = Fmin + Rn/Gs |Ys - Yopt|^2``" in flat
    assert "at 5 resistive (50, 70, 100, 140 and 200 ohm) and 4 reactive sources" in flat

    # the case's sparam.dat gives -38.26 dB, with Sdd21 at +17.8 dB
    assert rows_by_name(text, "4.2.6 Reverse isolation") == {
        "Corner": ["Sdd12, worst of 71 to 76 GHz (dB)"], "tt": ["-38.3"], "slow_hot": ["-38.3"],
        "slow_cold": ["-38.3"], "fast_cold": ["-38.3"]}

    model = table_rows(text, "6. Model")
    assert ["c_cor", "correlation capacitance of the noise sources", "F"] + ["1.90e-15"] * 4 in model
    comparison = "\nfigures\n" + text[text.index("The model's figures at"):]
    lines = {(row[0], row[1]): row[3:] for row in table_rows(comparison, "figures")}
    assert lines[("NF from 100 - j60 ohm", "transistors, extracted")] == ["4.01", "5.88", "4.22", "2.76"]
    assert lines[("NF from 100 + j60 ohm", "model")] == ["4.91", "6.45", "5.16", "3.94"]
    assert lines[("NF error from a reactive source, larger of the two", "model against transistors")] == \
        ["0.120", "0.150", "0.100", "0.180"]

    ports = {row[0]: row[2] for row in table_rows(text, "3. Ports")}
    assert "100 uA at 27 C, proportional to absolute temperature (84.3 uA at -20 C, 119.3 uA at 85 C)" \
        in ports["iref"]
    assert ports["vcc_cb"].endswith(", 1.2 V (1.14 to 1.26 V)")
    assert ports["vcc_cas"].endswith(", 1.8 V (1.71 to 1.89 V)")
    assert "Hold en low until iref is present." in ports["en"]
    assert "At iref the IP asks for 100 uA at 27 C, proportional" in flat


def test_figure_of_merit_of_the_case(case):
    text = datasheet(case)
    merit = rows_by_name(text, "8. Figure of merit")
    assert merit["Input"][:2] == ["71 to 76 GHz", "81 to 86 GHz"]
    assert merit["Pdc"][1] == "29.7 mW"
    assert merit["Pdc"][0] == "29.5 mW"
    assert merit["Pdc"][2] == "bias.supply_mw at tt, row supply_power"
    # the least NF of 71 to 76 GHz in the case's noise.dat, not the largest
    assert merit["F"][0].startswith("4.63 dB")
    assert merit["IP1dB"][0] == "-18.2 dBm, 0.0151 mW"


def test_fixed_reference_in_one_line(case, monkeypatch):
    monkeypatch.setattr(make_datasheet, "IREF_PTAT", False)
    text = datasheet(case)
    ports = {row[0]: row[2] for row in table_rows(text, "3. Ports")}
    assert ports["iref"].startswith("reference current into the pin, 100 uA. The testbenches")
    assert "proportional to absolute temperature" not in text
    assert "without the reference that the IP asks for" in " ".join(text.split())


def test_verification_lists_the_reports_items(case):
    text = datasheet(case)
    flat = " ".join(text.split())
    assert "25 of 28 items passed" in flat
    assert "input_match_yield: fail, -7.06 dB (at most -8.5) at slow_hot, 3sigma of 50 samples (pending)" in flat
    pending = rows_by_name(text, "9.4 Pending")
    assert pending["gain-window"][0].startswith("Sdd21 at 73.5 GHz")


def test_command_line_as_make_datasheet_calls_it(case):
    """The script itself, with the options of the Makefile's datasheet target."""
    runs, out = case
    result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "make_datasheet.py"),
                             "--run", str(runs / "sicboost"), "--high-run", str(runs / "sicboost_high"),
                             "--core-run", str(runs / "core"), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stderr
    assert f"make_datasheet: wrote {out / 'datasheet.rst'}" in result.stdout
    with open(os.path.join(ROOT, "Makefile")) as handle:
        makefile = handle.read()
    assert "doc/make_datasheet.py --run $(SICBOOST_RUN) --high-run $(HIGH_RUN) --core-run $(CORE_RUN)" in makefile


# ----------------------------------------------------------------------------
# Statistic rows of any configuration
# ----------------------------------------------------------------------------
HIGH_ROWS = """
[[spec]]
name      = "gain_yield"
about     = "Sdd21 at 83.5 GHz, three sigma about the mean of 50 samples"
figure    = "sparam.sdd21_db"
min       = 11
unit      = "dB"
corners   = ["tt"]
reason    = "the typical corner alone"
samples   = 50
statistic = "3sigma"

[[spec]]
name      = "input_match_spread"
about     = "Sdd11, worst of 81 to 86 GHz, sigma of 3 samples"
figure    = "sparam.sdd11_max_db"
max       = 2
unit      = "dB"
corners   = ["tt"]
reason    = "the typical corner alone"
samples   = 3
statistic = "sigma"
"""


@pytest.fixture
def high_statistics(case, tmp_path):
    """The high band with a 3sigma row held to a minimum and a sigma row read from the samples' post.log."""
    runs, out = case
    config = tmp_path / "sicboost_high.toml"
    config.write_text(open(os.path.join(ROOT, "signoff", "sicboost_high.toml")).read() + HIGH_ROWS)
    with open(runs / "sicboost_high" / "spec" / "values.csv", "a") as handle:
        handle.write('gain_yield,"tt, 3sigma of 50 samples",18,dB,configured\n'
                     'gain_yield,"tt, 3sigma of 50 samples",12,dB,configured\n'
                     'input_match_spread,"tt, sigma of 3 samples",2,dB,configured\n')
    for sample, value in enumerate((-10, -12, -14), 1):
        folder = runs / "sicboost_high" / "spec" / "sparam" / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "post.log").write_text(f"sdd21_db = 15.1\nsdd11_max_db = {value}\nsdd22_max_db = -16.1\n")
    path = runs / "sicboost_high" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] += [
        {"name": "gain_yield", "status": "pass", "text": "12 dB (at least 11) at tt, 3sigma of 50 samples"},
        {"name": "input_match_spread", "status": "fail", "text": "2 dB (at most 2) at tt, sigma of 3 samples"}]
    path.write_text(json.dumps(report))
    record = open(os.path.join(CASE, "sicboost_high.run")).read().replace("signoff/sicboost_high.toml", str(config))
    (runs / "sicboost_high.run").write_text(record + f"report      = {digest(path)}\n")
    return runs, out


def test_statistic_rows_of_another_configuration(high_statistics):
    text = datasheet(high_statistics)
    lines = {line[0]: line[1:] for line in table_rows(text, "4.3.3 Yield over mismatch")[1:]}
    # 12 and 18 dB: mean 15, sigma 1, (15 - 11) / 1 = 4 sigma above the minimum
    assert lines["gain_yield"][:7] == ["tt", "50", "15.0", "1.00", "dB", "at least 11 dB, row gain_yield", "4.00"]
    assert lines["gain_yield"][-1] == "met"
    # -10, -12 and -14 dB in the samples' post.log: mean -12, sample sigma 2,
    # held to row input_match, at most -8 dB, (-8 + 12) / 2 = 2 sigma
    assert lines["input_match_spread"] == [
        "tt", "3", "-12.0", "2.00", "dB", "at most -8 dB, row input_match", "2.00",
        "sparam.sdd11_max_db printed by the run of each sample", "missed"]
    assert "\n4.3.4 Reverse isolation\n" in text and "\n4.3.5 Noise parameters\n" in text


def test_statistic_row_with_a_sample_missing(high_statistics, capsys):
    runs, out = high_statistics
    shutil.rmtree(runs / "sicboost_high" / "spec" / "sparam" / "tt_sample_2")
    assert generate(runs, out) == 1
    assert "tt_sample_2: no such run folder or no log in it, so row input_match_spread lacks sample 2" \
        in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Missing and garbled inputs stop the generator
# ----------------------------------------------------------------------------
def edit(relative, change, record=None):
    """Damage one file of the runs; record names a run whose report digest is written again."""
    def damage(runs):
        path = runs / relative
        path.write_text(change(path.read_text()))
        if record:
            record_report(runs, record)
    return damage


def remove(relative):
    def damage(runs):
        path = runs / relative
        shutil.rmtree(path) if path.is_dir() else os.remove(path)
    return damage


def edit_fit(corner, change):
    def alter(text):
        fit = json.loads(text)
        change(fit)
        return json.dumps(fit)
    return edit(f"sicboost/spec/model/{corner}/model_fit.json", alter)


def edit_report(change, run="sicboost"):
    def alter(text):
        report = json.loads(text)
        change(report)
        return json.dumps(report)
    return edit(f"{run}/report.json", alter, run)


def drop_lines(relative, start, record=None):
    return edit(relative, lambda text: "".join(line for line in text.splitlines(keepends=True)
                                               if not line.startswith(start)), record)


def replace(relative, old, new, record=None):
    def alter(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit(relative, alter, record)


def drop_item(name):
    def change(report):
        report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                             if item["name"] != name]
    return change


def drop_status(report):
    del report["checks"]["spec"]["items"][3]["status"]


def partial(report):
    report["verdict"] = "PARTIAL"


def drop_stretch_notes(report):
    report["checks"]["spec"]["notes"] = []


def drop_noise_parameters(fit):
    del fit["noise_parameters"]


def drop_reactive_nf(fit):
    del fit["transistor"]["nf_xp60_db"]


def resistive_only(fit):
    table = fit["noise_parameters"]
    table["sources"] = [source for source in table["sources"] if source["x_ohm"] == 0]


def fit_of_tt(fit):
    fit["corner"] = "tt"


def three_drive_levels(fit):
    fit["transistor"]["drive"].append(fit["transistor"]["drive"][-1])


def text_for_rn(fit):
    fit["noise_parameters"]["rn_ohm"] = "102"


VALUES = "sicboost/spec/values.csv"
SAMPLE = "sicboost/spec/bias/tt_sample_37/run.log"


@pytest.mark.parametrize("damage, message", [
    # run records
    (remove("sicboost_high.run"), "sicboost_high.run: No such file"),
    (remove("sicboost_high"), "sicboost_high/report.json: No such file"),
    (drop_lines("sicboost.run", "commit"), "sicboost.run: no commit"),
    (replace("core.run", "commit      = 0d28f10", "commit 0d28f10"), "core.run: a line is not 'key = value'"),
    (drop_lines("sicboost.run", "report"), "sicboost.run: no report (the run did not finish)"),
    (replace("core.run", "2026-12-22T09:14:03Z", "22 Dec 2026"), "core.run: garbled, time data '22 Dec 2026'"),
    # reports
    (replace("core/report.json", '"PASS"', '"FAIL"'), "core/report.json is not the report that"),
    (edit("sicboost/report.json", lambda text: text[:300], "sicboost"), "sicboost/report.json: not readable JSON"),
    (edit_report(drop_status), "sicboost/report.json: no status"),
    (edit_report(drop_item("gain")), "sicboost/report.json: the spec check has no item gain"),
    (edit_report(drop_item("supply_power_spread")), "the spec check has no item supply_power_spread"),
    (edit_report(partial, "sicboost_high"), "sicboost_high/report.json: verdict PARTIAL, not of a whole run"),
    (edit_report(drop_stretch_notes), "no note on stretch row noise_figure_typical"),
    # values
    (remove(VALUES), "spec/values.csv: No such file"),
    (replace(VALUES, "row,where", "row,place"), "values.csv: header must be row,where,value,unit,netlist"),
    (replace(VALUES, "gain,slow_hot,17.7839", "gain,slow_hot,17.78x"),
     "values.csv: line 3: garbled, could not convert string to float: '17.78x'"),
    (replace(VALUES, "flatness,tt,0.521374", "flatness,tt,nan"), "values.csv: line 6: garbled, nan is not a finite"),
    (replace(VALUES, "gain,tt,17.7839,dB", "gain,tt,17.7839,mW"), "values.csv: line 2 is not a row of"),
    (replace(VALUES, "gain,tt,17.7839,dB,", "gain_low,tt,17.7839,dB,"), "values.csv: line 2 is not a row of"),
    (drop_lines(VALUES, 'input_match_yield,"slow_hot, 3sigma of 50 samples",-7.06'),
     "row input_match_yield holds 1 values at slow_hot, 3sigma of 50 samples"),
    (replace(VALUES, '"tt, 3sigma of 50 samples",-12.49', '"tt, three sigma of 50",-12.49'),
     "row input_match_yield at 'tt, three sigma of 50', not 'CORNER, 3sigma of N samples'"),
    # per-sample bench data
    (remove(SAMPLE), "tt_sample_37: no such run folder or no log in it, so row supply_power_spread lacks sample 37"),
    (edit(SAMPLE, lambda text: "supply_mw = 29.x1\n"), "run.log: could not convert string to float: '29.x1'"),
    (edit(SAMPLE, lambda text: "vb_settle_mv = 0.1\n"), "tt_sample_37/run.log: no figure supply_mw in the log"),
    # bench data of the corners
    (remove("sicboost/spec/noise/slow_hot/noise.dat"), "slow_hot/noise.dat: No such file"),
    (edit("sicboost/spec/noise/tt/noise.dat", lambda text: text.replace("e+10", "e+1O", 1)),
     "tt/noise.dat: garbled, could not convert"),
    (edit("sicboost_high/spec/noise/fast_cold/noise.dat", lambda text: text.replace("\n", " 1\n")),
     "fast_cold/noise.dat: expected two columns (frequency, NF in dB), found 3"),
    (edit("sicboost/spec/sparam/tt/sparam.dat", lambda text: text.replace("e+10", "e+1O", 1)),
     "tt/sparam.dat: unreadable number"),
    (remove("sicboost/spec/sparam/tt/post.log"), "tt/post.log: No such file"),
    (drop_lines("sicboost/spec/sparam/fast_cold/post.log", "sdd12_max_db"),
     "fast_cold/post.log: no figure sdd12_max_db in the log"),
    # model fits
    (edit("sicboost/spec/model/fast_cold/model_fit.json", lambda text: text[:200]),
     "fast_cold/model_fit.json: not readable JSON"),
    (edit_fit("slow_hot", drop_noise_parameters), "slow_hot/model_fit.json: no noise_parameters"),
    (edit_fit("tt", drop_reactive_nf), "tt/model_fit.json: no nf_xp60_db"),
    (edit_fit("tt", text_for_rn), "tt/model_fit.json: garbled, '102' is not a finite number"),
    (edit_fit("tt", resistive_only), "not both resistive and reactive sources"),
    (edit_fit("fast_cold", fit_of_tt), "fast_cold/model_fit.json: fit of corner 'tt', not fast_cold"),
    (edit_fit("slow_cold", three_drive_levels), "slow_cold/model_fit.json: needs parameters, two drive levels"),
])
def test_broken_input_fails(case, capsys, damage, message):
    runs, out = case
    damage(runs)
    assert generate(runs, out) == 1
    error = capsys.readouterr().err
    assert message in error
    assert "no datasheet written" in error
    assert not (out / "datasheet.rst").exists()


def test_missing_layout_image_fails(case, capsys):
    runs, out = case
    os.remove(out / "core_layout.png")
    assert generate(runs, out) == 1
    assert "core_layout.png: no such file; doc/layout_image.py writes it" in capsys.readouterr().err


@pytest.mark.parametrize("low, high", [("sicboost_high", "sicboost"), ("sicboost", "sicboost")])
def test_runs_in_the_wrong_places_fail(case, capsys, low, high):
    runs, out = case
    assert generate(runs, out, low, high) == 1
    assert "must judge a band each, from the lowest band up" in capsys.readouterr().err
    assert not (out / "datasheet.rst").exists()


# ----------------------------------------------------------------------------
# Blocks of both bands
# ----------------------------------------------------------------------------
def coil_value(path, instance, key):
    """A value of one coil as the band file sets it, e.g. 142 from lp=142p."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = [line.split(";")[0] for line in handle.read().splitlines()]
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{instance} "))
    statement = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        statement.append(line[1:])
    value = [word for word in " ".join(statement).split() if word.startswith(f"{key}=")][0].split("=")[1]
    return f"{float(value.rstrip('p')):.3g}"


def test_block_table_lists_both_coil_sets(case):
    runs, out = case
    text = datasheet(case)
    blocks = rows_by_name(text, "2. Block diagram")
    assert list(blocks)[1:] == ["input balun", "OPDC common-base stage Q1", "interstage transformer T1",
                                "cascode stage Q2/Q3", "output match", "output transformer T2", "bias mirror"]
    assert blocks["input balun"][0] == "xcoils.xbalun (balun)"
    assert blocks["output transformer T2"][0] == "xcoils.xt2 (xfmr2)"
    assert blocks["OPDC common-base stage Q1"] == [
        "xcore.xopdc (opdc_stage)", "opdc_stage of circuit/opdc_stage.sp, common to every band",
        "10 npn13G2, 3 rppd, 2 cap_cmim", "vcc_cb through interstage transformer T1"]
    # the coil values come from the band files as they stand, so the test
    # reads them there rather than holding the untuned values of the high band
    for block, instance, key in (("input balun", "xbalun", "lp"), ("interstage transformer T1", "xt1", "ls"),
                                 ("output transformer T2", "xt2", "lp")):
        defined, contents = blocks[block][1], blocks[block][2]
        assert "coil_set of circuit/band_low.sp" in defined and "coil_set of circuit/band_high.sp" in defined
        for band, path in (("71 to 76 GHz", "circuit/band_low.sp"), ("81 to 86 GHz", "circuit/band_high.sp")):
            part = contents[contents.index(f"{band}: "):]
            assert f"{key} {coil_value(path, instance, key)} pH" in part.split(" GHz: ")[1]
    with open(out / "block_diagram.png", "rb") as handle:
        assert b"circuit/band_low.sp and circuit/band_high.sp" in handle.read(600)


def test_high_band_known_case(case):
    text = datasheet(case)
    flat = " ".join(text.split())
    assert "sicboost is a differential low-noise amplifier for 71 to 76 GHz and 81 to 86 GHz" in flat
    runs_table = rows_by_name(text, "sicboost datasheet")
    assert runs_table["81 to 86 GHz"][:2] == ["signoff/sicboost_high.toml", "circuit/band_high.sp"]
    assert runs_table["71 to 76 GHz"][:2] == ["signoff/sicboost.toml", "circuit/band_low.sp"]
    assert runs_table["71 to 76 GHz"][3] == "SIGNOFF OPEN"

    assert rows_by_name(text, "4.3.4 Reverse isolation") == {
        "Corner": ["Sdd12, worst of 81 to 86 GHz (dB)"], "tt": ["-39.5"], "slow_hot": ["-40.1"],
        "slow_cold": ["-38.1"], "fast_cold": ["-39.5"]}
    # model_fit.json at tt: NFmin 4.329 dB, Rn 76.64 ohm, Zopt 122.5 - j15.15 ohm
    noise = rows_by_name(text, "4.3.5 Noise parameters")
    assert noise["tt"][:6] == ["4.39", "4.33", "76.6", "122 - j15.2", "0.122", "-30.1"]
    assert noise["fast_cold"][:4] == ["3.12", "2.97", "53.5", "134 - j37"]

    parameters = {row[0]: row[3:] for row in table_rows(text, "6.2 81 to 86 GHz band")}
    assert parameters["Parameter"] == ["tt", "slow_hot", "slow_cold", "fast_cold"]
    assert parameters["g_in"][0] == "0.0157" and parameters["g_in"][3] == "0.0145"
    model = "\nfigures\n" + text[text.index("The model's figures at 83.5 GHz"):]
    lines = {(row[0], row[1]): row[3:] for row in table_rows(model, "figures")}
    assert lines[("IP1dB", "model")] == ["-13.1", "-11.6", "-13.2", "-16.2"]
