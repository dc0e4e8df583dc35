# ============================================================================
# test_datasheet.py  datasheet generator against known and broken runs
# ============================================================================
import hashlib
import json
import os
import shutil
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import pytest  # noqa: E402

from conftest import ROOT  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "doc"))
import make_datasheet  # noqa: E402
from make_datasheet import DatasheetError, bandwidth_3db, figure_of_merit  # noqa: E402

# The case runs hold the tt data of an extracted-core run, thinned to a few
# frequencies and copied to every corner. The model fit is invented in the
# model bench's schema, since no model run exists to copy. The entries of
# model_corners.json (noise parameters and the NF from reactive sources) were
# written by hand for this test, not taken from a run: the noise parameters
# are set, and each NF there is computed from them, the source NFs with a few
# mdB of deviation added. sparam_post.log is what measure.sparam_bench prints
# for the case's sparam.dat.
#
# The high-band case (sicboost_high) is copied from signoff run
# signoff/sicboost_high.toml at commit fd19924, before the coils of the band
# were tuned: report.json, values.csv and every corner's model_fit.json as
# the run wrote them, sparam.dat thinned to 18 frequencies and noise.dat to 7.
# The rows that the thinned data give (the sparam figures and the largest NF)
# were computed again from it in values.csv, and each post.log is what
# measure.sparam_bench prints for the thinned sparam.dat. Its run record
# carries the commit of the other case records, because the generator takes
# the three runs of one tree.
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
GDS_DIGEST = "0" * 64


# ----------------------------------------------------------------------------
# Figure of merit and bandwidth
# ----------------------------------------------------------------------------
def test_figure_of_merit_of_the_paper():
    # Table 1 of the OPDC E-band LNA paper: 17.1 dB, 14 GHz, -12.37 dBm,
    # 72.4 mW and 6.39 dB give 24.29 there (about 23.9 unrounded).
    assert figure_of_merit(17.1, 14000, -12.37, 72.4, 6.39) == pytest.approx(24.29, rel=0.03)


def test_bandwidth_uneven_edges():
    low, high, peak_frequency, peak = bandwidth_3db([60e9, 70e9, 80e9, 90e9, 100e9], [10, 18, 20, 14, 10])
    assert (low, high) == pytest.approx((68.75e9, 85e9))
    assert (peak_frequency, peak) == (80e9, 20)


def test_bandwidth_without_edge_fails():
    with pytest.raises(DatasheetError, match="high end"):
        bandwidth_3db([60e9, 70e9, 80e9], [10, 18, 20])


# ----------------------------------------------------------------------------
# Case runs assembled in a temporary folder
# ----------------------------------------------------------------------------
def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def merged(base, extra):
    result = dict(base)
    for key, value in extra.items():
        result[key] = merged(base[key], value) if isinstance(value, dict) and key in base else value
    return result


@pytest.fixture
def case(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    out.mkdir()
    corners = make_datasheet.Configuration("signoff/sicboost.toml").corner_names
    project_inputs = {f"circuit/{name}": digest(os.path.join(ROOT, "circuit", name))
                      for name in os.listdir(os.path.join(ROOT, "circuit")) if name.endswith(".sp")}
    project_inputs["benches/fixtures.sp"] = digest(os.path.join(ROOT, "benches", "fixtures.sp"))
    project_inputs["build/layout/core.gds"] = GDS_DIGEST

    for name in ("sicboost", "sicboost_high", "core"):
        shutil.copytree(os.path.join(CASE, name), runs / name)
        report_path = runs / name / "report.json"
        report = json.loads(report_path.read_text())
        report["inputs"] = project_inputs
        report_path.write_text(json.dumps(report, indent=1))
        record = open(os.path.join(CASE, f"{name}.run")).read()
        (runs / f"{name}.run").write_text(record + f"report      = {digest(report_path)}\n")

    with open(os.path.join(CASE, "model_fit.json")) as handle:
        fit = json.load(handle)
    with open(os.path.join(CASE, "model_corners.json")) as handle:
        by_corner = json.load(handle)
    for corner in corners:
        for bench, data in (("sparam", "sparam.dat"), ("noise", "noise.dat")):
            folder = runs / "sicboost" / "spec" / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(os.path.join(CASE, data), folder)
        shutil.copy(os.path.join(CASE, "sparam_post.log"), runs / "sicboost" / "spec" / "sparam" / corner / "post.log")
        folder = runs / "sicboost" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_fit.json").write_text(json.dumps(merged(dict(fit, corner=corner), by_corner[corner])))

    figure = plt.figure(figsize=(1, 1))
    figure.savefig(out / "core_layout.png", metadata={"Source": f"build/layout/core.gds sha256 {GDS_DIGEST}"})
    plt.close(figure)
    return runs, out


def generate(runs, out):
    return make_datasheet.main(["--run", str(runs / "sicboost"), "--high-run", str(runs / "sicboost_high"),
                                "--core-run", str(runs / "core"), "--out", str(out)])


def test_whole_generation(case):
    runs, out = case
    assert generate(runs, out) == 0
    text = (out / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by doc/make_datasheet.py")
    headings = ["1. Description", "2. Block diagram", "3. Ports", "4. Electrical characteristics",
                "5. Typical curves", "6. Model", "7. Layout", "8. Figure of merit", "9. Verification status"]
    places = [text.index(f"\n{heading}\n") for heading in headings]
    assert places == sorted(places)
    assert "signoff run signoff/sicboost.toml at commit 0d28f10, 2026-12-22 09:14 UTC" in text
    assert "signoff run signoff/sicboost_high.toml at commit 0d28f10, 2026-12-22 17:50 UTC" in text
    assert "missed, pending" in text
    bands = ["4.2 71 to 76 GHz band", "4.3 81 to 86 GHz band", "4.4 Drawn core",
             "5.1 71 to 76 GHz band", "5.2 81 to 86 GHz band", "6.1 71 to 76 GHz band", "6.2 81 to 86 GHz band"]
    places = [text.index(f"\n{heading}\n") for heading in bands]
    assert places == sorted(places)
    names = ["block_diagram"] + [f"curve_{curve}_{band}" for band in ("low", "high")
                                 for curve in ("sdd21", "sdd11", "sdd22", "nf", "compression")]
    for name in names:
        assert f".. figure:: {name}.png" in text
        with open(out / f"{name}.png", "rb") as handle:
            assert b"Generated by doc/make_datasheet.py" in handle.read(400)
    with open(out / "curve_nf_high.png", "rb") as handle:
        assert b"runs/sicboost_high. Do not edit." in handle.read(400)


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


def test_noise_parameters_and_isolation(case):
    runs, out = case
    assert generate(runs, out) == 0
    text = (out / "datasheet.rst").read_text()

    noise = {row[0]: row[1:] for row in table_rows(text, "4.2.6 Noise parameters")}
    assert noise["Corner"][:4] == ["NF from 100 ohm (dB)", "NFmin (dB)", "Rn (ohm)", "Zopt (ohm)"]
    # 153 - j78 ohm on 100 ohm is 0.356 at -38.7 degrees, 141 - j101 ohm 0.417 at -45.2
    assert noise["tt"] == ["4.34", "3.82", "102", "153 - j78", "0.356", "-38.7", "0.00410"]
    assert noise["fast_cold"] == ["3.18", "2.58", "68.0", "141 - j101", "0.417", "-45.2", "0.00410"]
    assert noise["slow_hot"][:4] == ["6.02", "5.67", "157", "153 - j48"]
    flat = " ".join(text.split())
    assert "least squares on ``F = Fmin + Rn/Gs |Ys - Yopt|^2``" in flat
    assert "9 sources, 5 resistive (50, 70, 100, 140 and 200 ohm) and 4 reactive" in flat

    # the case's sparam.dat gives -38.26 dB, with Sdd21 at +17.8 dB
    isolation = {row[0]: row[1] for row in table_rows(text, "4.2.5 Reverse isolation")}
    assert isolation == {"Corner": "Sdd12, worst of 71 to 76 GHz (dB)", "tt": "-38.3", "slow_hot": "-38.3",
                         "slow_cold": "-38.3", "fast_cold": "-38.3"}

    model = table_rows(text, "6. Model")
    assert ["c_cor", "correlation capacitance of the noise sources", "F"] + ["1.90e-15"] * 4 in model
    comparison = "\nfigures\n" + text[text.index("The model's figures at"):]
    lines = {(row[0], row[1]): row[3:] for row in table_rows(comparison, "figures")}
    assert lines[("NF from 100 - j60 ohm", "transistors, extracted")] == ["4.01", "5.88", "4.22", "2.76"]
    assert lines[("NF from 100 + j60 ohm", "model")] == ["4.91", "6.45", "5.16", "3.94"]
    assert lines[("NF error from a reactive source, larger of the two", "model against transistors")] == \
        ["0.120", "0.150", "0.100", "0.180"]

    own = [row[0] for row in table_rows(text, "4.2.3 Rows of the project's own")]
    assert "model_noise_reactive" in own
    assert "Row model_noise_reactive (Model against transistors, larger magnitude" in flat

    ports = {row[0]: row[2] for row in table_rows(text, "3. Ports")}
    assert "100 uA at 27 C, proportional to absolute temperature (84.3 uA at -20 C, 119.3 uA at 85 C)" \
        in ports["iref"]
    assert "At iref the IP asks for 100 uA at 27 C, proportional" in flat


def test_fixed_reference_in_one_line(case, monkeypatch):
    runs, out = case
    monkeypatch.setattr(make_datasheet, "IREF_PTAT", False)
    assert generate(runs, out) == 0
    text = (out / "datasheet.rst").read_text()
    ports = {row[0]: row[2] for row in table_rows(text, "3. Ports")}
    assert ports["iref"].startswith("reference current into the pin, 100 uA. The testbenches")
    assert "proportional to absolute temperature" not in text
    assert "without the reference that the IP asks for" not in text


# ----------------------------------------------------------------------------
# Missing and garbled inputs stop the generator
# ----------------------------------------------------------------------------
def drop_value(runs):
    path = runs / "sicboost" / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("gain,slow_cold,")))


def truncate_model(runs):
    path = runs / "sicboost" / "spec" / "model" / "fast_cold" / "model_fit.json"
    path.write_text(path.read_text()[:200])


def misstate_noise_error(runs):
    path = runs / "sicboost" / "spec" / "model" / "slow_cold" / "model_fit.json"
    fit = json.loads(path.read_text())
    fit["model"]["nf_70_db"] += 0.5
    path.write_text(json.dumps(fit))


def edit_fit(corner, change, run="sicboost"):
    def damage(runs):
        path = runs / run / "spec" / "model" / corner / "model_fit.json"
        fit = json.loads(path.read_text())
        change(fit)
        path.write_text(json.dumps(fit))
    return damage


def drop_noise_parameters(fit):
    del fit["noise_parameters"]


def drop_reactive_nf(fit):
    del fit["transistor"]["nf_xp60_db"]


def misstate_reactive_error(fit):
    fit["model"]["nf_error_reactive_db"] = 0.05


def mirror_zopt(fit):
    # Zopt above the axis, Gamma opt with it: only the reactive sources tell
    fit["noise_parameters"]["zopt_ohm"][1] *= -1
    fit["noise_parameters"]["gamma_opt"][1] *= -1


def double_rn(fit):
    fit["noise_parameters"]["rn_ohm"] *= 2


def garble_gamma(fit):
    fit["noise_parameters"]["gamma_opt"][1] *= -1


def resistive_only(fit):
    table = fit["noise_parameters"]
    table["sources"] = [source for source in table["sources"] if source["x_ohm"] == 0]


def edit_post_log(corner, change):
    def damage(runs):
        path = runs / "sicboost" / "spec" / "sparam" / corner / "post.log"
        path.write_text(change(path.read_text()))
    return damage


def drop_sdd12(text):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith("sdd12_max_db"))


def misprint_sdd12(text):
    return text.replace("sdd12_max_db = -38.2642", "sdd12_max_db = -32.2642")


def remove_post_log(runs):
    os.remove(runs / "sicboost" / "spec" / "sparam" / "tt" / "post.log")


def misreport_reactive_row(runs):
    path = runs / "sicboost" / "spec" / "values.csv"
    text = path.read_text()
    path.write_text(text.replace("model_noise_reactive,slow_cold,0.1,", "model_noise_reactive,slow_cold,0.2,"))


def remove_noise(runs):
    os.remove(runs / "sicboost" / "spec" / "noise" / "slow_hot" / "noise.dat")


def edit_report(runs):
    path = runs / "core" / "report.json"
    path.write_text(path.read_text().replace('"PASS"', '"FAIL"'))


def strip_commit(runs):
    path = runs / "sicboost.run"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("commit")))


def garble_sparam(runs):
    path = runs / "sicboost" / "spec" / "sparam" / "tt" / "sparam.dat"
    path.write_text(path.read_text().replace("e+10", "e+1O", 1))


def assert_refused(case, capsys, damage, message):
    """The damaged runs stop the generator with message, and nothing is written."""
    runs, out = case
    damage(runs)
    assert generate(runs, out) == 1
    error = capsys.readouterr().err
    assert message in error
    assert "no datasheet written" in error
    assert not (out / "datasheet.rst").exists()


@pytest.mark.parametrize("damage, message", [
    (drop_value, "row gain has no value at slow_cold"),
    (truncate_model, "fast_cold/model_fit.json: not readable JSON"),
    (misstate_noise_error, "slow_cold/model_fit.json: nf_error_70_db 0.02 is not the NF difference"),
    (remove_noise, "slow_hot/noise.dat: no such file"),
    (edit_report, "is not the report that"),
    (strip_commit, "sicboost.run: no commit"),
    (garble_sparam, "tt/sparam.dat: unreadable number"),
    (edit_fit("slow_hot", drop_noise_parameters), "slow_hot/model_fit.json: no noise_parameters"),
    (edit_fit("tt", drop_reactive_nf), "tt/model_fit.json: transistor: no nf_xp60_db"),
    (edit_fit("slow_hot", misstate_reactive_error), "nf_error_reactive_db 0.05 is not the larger"),
    (edit_fit("tt", mirror_zopt), "so they are not a fit to these runs"),
    (edit_fit("fast_cold", double_rn), "so they are not a fit to these runs"),
    (edit_fit("slow_cold", garble_gamma), "is not Zopt 154 - j63 ohm referred to 100 ohm"),
    (edit_fit("tt", resistive_only), "the fit needs resistive and reactive sources"),
    (edit_post_log("fast_cold", drop_sdd12), "fast_cold/post.log: the sparam bench printed no sdd12_max_db"),
    (edit_post_log("slow_hot", misprint_sdd12), "not of one run"),
    (remove_post_log, "tt/post.log: no such file"),
    (misreport_reactive_row, "for row model_noise_reactive, so the data and the table are not of one run"),
])
def test_broken_input_fails(case, capsys, damage, message):
    assert_refused(case, capsys, damage, message)


# ----------------------------------------------------------------------------
# The 81 to 86 GHz band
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


def test_high_band_known_case(case):
    runs, out = case
    assert generate(runs, out) == 0
    text = (out / "datasheet.rst").read_text()
    flat = " ".join(text.split())
    assert "sicboost is a differential low-noise amplifier for 71 to 76 GHz and 81 to 86 GHz" in flat
    assert ("The rows of 81 to 86 GHz were judged in signoff run signoff/sicboost_high.toml at commit 0d28f10, "
            "2026-12-22 17:50 UTC, on the extracted layout of the core between the coil set of "
            "circuit/band_high.sp") in flat

    runs_table = {row[0]: row[1:] for row in table_rows(text, "sicboost datasheet")}
    assert runs_table["81 to 86 GHz"][:2] == ["signoff/sicboost_high.toml", "circuit/band_high.sp"]
    assert runs_table["71 to 76 GHz"][:2] == ["signoff/sicboost.toml", "circuit/band_low.sp"]

    # values.csv of the case: gain 11.2406 at slow_hot, 15.628 at tt, 18.9886 at fast_cold
    rows = {row[0]: row[1:] for row in table_rows(text, "4.3.1 Rows of the project's own")}
    assert rows["gain"] == ["Sdd21 at 83.5 GHz", "at least 11", "11.2", "15.6", "19.0", "dB", "every corner",
                            "extracted layout", "met"]
    assert rows["ip1db"][7:] == ["model", "met"]
    assert rows["supply_power"][6] == "tt"

    isolation = {row[0]: row[1] for row in table_rows(text, "4.3.3 Reverse isolation")}
    assert isolation == {"Corner": "Sdd12, worst of 81 to 86 GHz (dB)", "tt": "-39.5", "slow_hot": "-40.1",
                         "slow_cold": "-38.1", "fast_cold": "-39.5"}

    # model_fit.json at tt: NFmin 4.329 dB, Rn 76.64 ohm, Zopt 122.5 - j15.15 ohm
    noise = {row[0]: row[1:] for row in table_rows(text, "4.3.4 Noise parameters")}
    assert noise["tt"][:6] == ["4.39", "4.33", "76.6", "122 - j15.2", "0.122", "-30.1"]
    assert noise["fast_cold"][:4] == ["3.12", "2.97", "53.5", "134 - j37"]
    assert "The amplifier's noise parameters at 83.5 GHz" in flat

    parameters = {row[0]: row[3:] for row in table_rows(text, "6.2 81 to 86 GHz band")}
    assert parameters["Parameter"] == ["tt", "slow_hot", "slow_cold", "fast_cold"]
    assert parameters["g_in"][0] == "0.0157" and parameters["g_in"][3] == "0.0145"
    model = "\nfigures\n" + text[text.index("The model's figures at 83.5 GHz"):]
    lines = {(row[0], row[1]): row[3:] for row in table_rows(model, "figures")}
    assert lines[("IP1dB", "model")] == ["-13.1", "-11.6", "-13.2", "-16.2"]
    assert "Row ip1db (Input 1 dB compression at 83.5 GHz, from the model fitted at 83.5 GHz)" in flat

    merit = {row[0]: row[1:] for row in table_rows(text, "8. Figure of merit")}
    assert merit["Input"][:2] == ["71 to 76 GHz", "81 to 86 GHz"]
    assert merit["Pdc"][1] == "29.7 mW"


def test_block_table_lists_both_coil_sets(case):
    runs, out = case
    assert generate(runs, out) == 0
    text = (out / "datasheet.rst").read_text()
    blocks = {row[0]: row[1:] for row in table_rows(text, "2. Block diagram")}
    assert blocks["input balun"][0] == "xcoils.xbalun (balun)"
    assert blocks["output transformer T2"][0] == "xcoils.xt2 (xfmr2)"
    assert blocks["OPDC common-base stage Q1"][:2] == ["xcore.xopdc (opdc_stage)",
                                                      "opdc_stage of circuit/opdc_stage.sp, common to every band"]
    # the coil values come from the band files as they stand, so the test
    # reads them there rather than holding the untuned values of the high band
    for block, instance, key in (("input balun", "xbalun", "lp"), ("interstage transformer T1", "xt1", "ls"),
                                 ("output transformer T2", "xt2", "lp")):
        defined, contents = blocks[block][1], blocks[block][2]
        assert "coil_set of circuit/band_low.sp" in defined and "coil_set of circuit/band_high.sp" in defined
        for band, path in (("71 to 76 GHz", "circuit/band_low.sp"), ("81 to 86 GHz", "circuit/band_high.sp")):
            assert f"{band}: " in contents
            part = contents[contents.index(f"{band}: "):]
            assert f"{key} {coil_value(path, instance, key)} pH" in part.split(" GHz: ")[1]
    with open(out / "block_diagram.png", "rb") as handle:
        assert b"circuit/band_low.sp and circuit/band_high.sp" in handle.read(600)


# ----------------------------------------------------------------------------
# Broken inputs of the high band
# ----------------------------------------------------------------------------
def remove_high_run(runs):
    shutil.rmtree(runs / "sicboost_high")
    os.remove(runs / "sicboost_high.run")


def remove_high_record(runs):
    os.remove(runs / "sicboost_high.run")


def edit_high_fit(corner, change):
    return edit_fit(corner, change, "sicboost_high")


def fit_of_low_band_file(fit):
    fit["band_file"] = "circuit/band_low.sp"


def fit_of_low_edges(fit):
    fit["band_ghz"] = [71.0, 76.0]


def fit_at_low_centre(fit):
    fit["ftone_ghz"] = 73.5


def noise_parameters_at_low_centre(fit):
    fit["noise_parameters"]["frequency_ghz"] = 73.5


def drop_band_file(fit):
    del fit["band_file"]


def post_log_of_low_band(runs):
    path = runs / "sicboost_high" / "spec" / "sparam" / "slow_cold" / "post.log"
    path.write_text(path.read_text().replace("band_centre_ghz = 83.5", "band_centre_ghz = 73.5"))


def post_log_without_centre(runs):
    path = runs / "sicboost_high" / "spec" / "sparam" / "tt" / "post.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("band_centre_ghz")))


def rewrite_high_report(change):
    """Edit the high run's report and record its new digest, as a rerun would."""
    def damage(runs):
        path = runs / "sicboost_high" / "report.json"
        report = json.loads(path.read_text())
        change(report)
        path.write_text(json.dumps(report, indent=1))
        record = runs / "sicboost_high.run"
        lines = [line for line in record.read_text().splitlines(keepends=True) if not line.startswith("report")]
        record.write_text("".join(lines) + f"report      = {digest(path)}\n")
    return damage


def band_file_edited_after_run(report):
    report["inputs"]["circuit/band_high.sp"] = "1" * 64


def band_file_not_simulated(report):
    del report["inputs"]["circuit/band_high.sp"]


def high_run_of_another_commit(runs):
    path = runs / "sicboost_high.run"
    path.write_text(path.read_text().replace("commit      = 0d28f10", "commit      = fd19924"))


def remove_high_noise(runs):
    os.remove(runs / "sicboost_high" / "spec" / "noise" / "fast_cold" / "noise.dat")


@pytest.mark.parametrize("damage, message", [
    (remove_high_run, "sicboost_high: no such run folder (--high-run)"),
    (remove_high_record, "sicboost_high.run: no such file (run record from make signoff)"),
    (edit_high_fit("slow_hot", fit_of_low_band_file),
     "slow_hot/model_fit.json: fitted in the band of circuit/band_low.sp, but signoff/sicboost_high.toml "
     "includes circuit/band_high.sp, so the run and its band file disagree"),
    (edit_high_fit("tt", fit_of_low_edges),
     "tt/model_fit.json: band 71 to 76 GHz, but circuit/band_high.sp gives 81 to 86 GHz"),
    (edit_high_fit("fast_cold", fit_at_low_centre),
     "fast_cold/model_fit.json: figures at 73.5 GHz, but the rows of signoff/sicboost_high.toml are judged "
     "at the centre of circuit/band_high.sp, 83.5 GHz"),
    (edit_high_fit("slow_cold", noise_parameters_at_low_centre),
     "noise_parameters: fitted at 73.5 GHz, not at the band centre 83.5 GHz"),
    (edit_high_fit("tt", drop_band_file), "tt/model_fit.json: no band_file"),
    (post_log_of_low_band, "slow_cold/post.log: band_centre_ghz is 73.5 GHz, but signoff/sicboost_high.toml "
                           "takes the band of circuit/band_high.sp, centred on 83.5 GHz"),
    (post_log_without_centre, "tt/post.log: the sparam bench printed no band_centre_ghz"),
    (rewrite_high_report(band_file_edited_after_run),
     "circuit/band_high.sp differs from the file that"),
    (rewrite_high_report(band_file_not_simulated), "circuit/band_high.sp is not among the inputs of"),
    (high_run_of_another_commit, "name different trees"),
    (remove_high_noise, "sicboost_high/spec/noise/fast_cold/noise.dat: no such file"),
])
def test_broken_high_band_fails(case, capsys, damage, message):
    assert_refused(case, capsys, damage, message)


@pytest.mark.parametrize("low, high, message", [
    ("sicboost_high", "sicboost", "judges 71 to 76 GHz, which does not lie above the 81 to 86 GHz"),
    ("sicboost", "sicboost", "both judge the band of circuit/band_low.sp"),
])
def test_runs_in_the_wrong_places_fail(case, capsys, low, high, message):
    runs, out = case
    assert make_datasheet.main(["--run", str(runs / low), "--high-run", str(runs / high),
                                "--core-run", str(runs / "core"), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not (out / "datasheet.rst").exists()
