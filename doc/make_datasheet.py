#!/usr/bin/env python3
# ============================================================================
# make_datasheet.py    datasheet and curves from the signoff runs
# ============================================================================
import argparse
import cmath
import csv
import datetime
import hashlib
import json
import math
import os
import re
import struct
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import FancyBboxPatch, Patch  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import MeasurementError, band, mixed_mode, sparam_bench, spice, touchstone  # noqa: E402
from model import bench as model_bench  # noqa: E402

GENERATOR = "doc/make_datasheet.py"
DPI = 100
GHZ = 1e9
CURVE_SIZE = (6.4, 2.9)
STRETCH_BAND = sparam_bench.STRETCH_BAND
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CURVES = ("sdd21", "sdd11", "sdd22", "nf", "compression")
ROW_HEADER = (["Row", "Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Judged at", "Source", "Status"],
              [12, 24, 9, 7, 7, 7, 6, 10, 8, 10])
RECORD_KEYS = ("config", "commit", "uncommitted", "date", "report")
WHOLE_RUN_VERDICTS = ("PASS", "OPEN", "FAIL")

# NF of the model bench from 100 ohm differential with a series reactance
REACTIVE_SOURCES = {"nf_xm60_db": (100.0, -60.0), "nf_xp60_db": (100.0, 60.0)}
REACTIVE_KEYS = tuple(REACTIVE_SOURCES)
REACTIVE_ERRORS = {"nf_xm60_db": "nf_error_xm60_db", "nf_xp60_db": "nf_error_xp60_db"}

# Reference current that the IP asks for at iref, at 27 C. With IREF_PTAT it
# follows absolute temperature; set it False for a fixed reference.
IREF_UA = 100.0
IREF_PTAT = True
KELVIN = 273.15

# Largest gap between the NF that the noise parameters give and the NF that
# .noise gave from the same source, before the parameters are taken as garbled
NOISE_PARAMETER_TOLERANCE_DB = 0.1

# The locked limits name the 1.8 V cascode supply vdd and the 1.2 V supply vdd_cb.
SUPPLY_OF_CORNER = (("vcc_cas", "vdd"), ("vcc_cb", "vdd_cb"))
SUPPLIES = ("vcc_cb", "vcc_cas")

TOP_PORTS = {
    "in_p": ("input", "RF input, positive side"),
    "in_n": ("input", "RF input, negative side"),
    "out_p": ("output", "RF output, positive side"),
    "out_n": ("output", "RF output, negative side"),
    "vcc_cb": ("supply", "common-base stage, bias mirror and T1 centre tap"),
    "vcc_cas": ("supply", "cascode stage and T2 centre tap"),
    "gnd": ("supply", "ground and substrate"),
    "iref": ("input", "reference current into the pin"),
    "en": ("input", "enable, high turns the bias on"),
}

# The top level holds the band's coil set and the drawn core, and the blocks
# sit one level down in either.
CONTAINERS = {
    "xcoils": "coil set of the band",
    "xcore": "drawn core",
}
BLOCKS = {
    "xbalun": "input balun",
    "xt1": "interstage transformer T1",
    "xt2": "output transformer T2",
    "xopdc": "OPDC common-base stage Q1",
    "xcas": "cascode stage Q2/Q3",
    "xout": "output match",
    "xbias": "bias mirror",
}


class DatasheetError(Exception):
    """An input that is missing, garbled or at odds with another."""


# ============================================================================
# Reading
# ============================================================================
def read_text(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file ({what})")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not readable JSON ({error})") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "signoff configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not readable TOML ({error})") from None


def sha256(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: expected a finite number, found {value!r}")
    return float(value)


def field(mapping, key, where):
    if not isinstance(mapping, dict):
        raise DatasheetError(f"{where}: expected a table, found {type(mapping).__name__}")
    if key not in mapping:
        raise DatasheetError(f"{where}: no {key}")
    return mapping[key]


def text_field(mapping, key, where):
    value = field(mapping, key, where)
    if not isinstance(value, str) or not value.strip():
        raise DatasheetError(f"{where}: {key} must be non-empty text")
    return value


def project_path(path):
    absolute = os.path.abspath(path)
    if absolute.startswith(ROOT + os.sep):
        return os.path.relpath(absolute, ROOT)
    return path


# ----------------------------------------------------------------------------
# Configuration with its included limits
# ----------------------------------------------------------------------------
class Configuration:
    def __init__(self, path):
        self.path = path
        own = read_toml(os.path.join(ROOT, path))
        included = {}
        if "include" in own:
            included = read_toml(os.path.join(ROOT, own["include"]))
        self.name = own.get("name", os.path.splitext(os.path.basename(path))[0])
        self.kind = own.get("kind", included.get("kind"))
        self.library = own.get("library", {})
        self.corners = included.get("corner", []) + own.get("corner", [])
        if not self.corners:
            raise DatasheetError(f"{path}: no [[corner]]")
        self.corner_names = [text_field(corner, "name", f"{path}: [[corner]]") for corner in self.corners]
        if "tt" not in self.corner_names:
            raise DatasheetError(f"{path}: no corner named tt, so no typical figure")

        self.band_file, self.band = self.read_band(own.get("spice", {}).get("include", []))

        self.rows = []
        for origin, table in (("specification", included), ("own", own)):
            for row in table.get("spec", []):
                self.rows.append(self.checked_row(row, origin))
        names = [row["name"] for row in self.rows]
        if len(set(names)) != len(names):
            raise DatasheetError(f"{path}: a [[spec]] name is used twice")

    def read_band(self, includes):
        """The one band file among the [spice] includes, or none for a run without coils."""
        if isinstance(includes, str) or not isinstance(includes, list):
            raise DatasheetError(f"{self.path}: [spice] include must be a list of files")
        found = []
        for relative in includes:
            text = read_text(os.path.join(ROOT, relative), f"[spice] include of {self.path}")
            if band.is_band_text(text):
                try:
                    found.append((relative, band.read_band(os.path.join(ROOT, relative))))
                except MeasurementError as error:
                    raise DatasheetError(f"{self.path}: {error}") from None
        if len(found) > 1:
            raise DatasheetError(f"{self.path}: [spice] include names {len(found)} band files "
                                 f"({', '.join(name for name, _ in found)}), expected one")
        return found[0] if found else (None, None)

    def checked_row(self, row, origin):
        where = f"{self.path}: [[spec]] {row.get('name', '?')}"
        text_field(row, "name", where)
        text_field(row, "figure", where)
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{where}: neither min nor max")
        for key in ("min", "max"):
            if key in row:
                number(row[key], f"{where}: {key}")
        for corner in row.get("corners", []):
            if corner not in self.corner_names:
                raise DatasheetError(f"{where}: corner {corner} is not a [[corner]]")
        return dict(row, origin=origin, unit=row.get("unit", ""), about=row.get("about", row["name"]))

    def cell_figure(self, row):
        return row["figure"].split(".")[0] in self.library.get("cells", [])

    def expected_places(self, row):
        if self.cell_figure(row):
            return None
        corners = row.get("corners") or (["tt"] if "samples" in row else self.corner_names)
        if "samples" in row:
            return [f"{corner} sample {index}" for corner in corners for index in range(1, row["samples"] + 1)]
        return list(corners)

    def rows_of_figure(self, figure):
        return [row for row in self.rows if row["figure"] == figure]


# ----------------------------------------------------------------------------
# One signoff run: record, report and values
# ----------------------------------------------------------------------------
class Run:
    def __init__(self, folder, option):
        self.folder = folder.rstrip("/")
        self.label = project_path(self.folder)
        if not os.path.isdir(self.folder):
            raise DatasheetError(f"{self.folder}: no such run folder ({option}); make signoff runs every "
                                 "configuration and writes it")
        self.record = self.read_record(self.folder + ".run")
        self.config = Configuration(self.record["config"])

        report_path = os.path.join(self.folder, "report.json")
        self.report = read_json(report_path, "signoff report")
        if sha256(report_path) != self.record["report"]:
            raise DatasheetError(
                f"{report_path} is not the report that {self.folder}.run recorded, "
                "so the run record names another run; run make signoff again")
        verdict = text_field(self.report, "verdict", report_path)
        if verdict not in WHOLE_RUN_VERDICTS:
            raise DatasheetError(
                f"{report_path}: verdict {verdict}, but the datasheet needs a whole signoff run "
                f"(one of {', '.join(WHOLE_RUN_VERDICTS)}); run make signoff")
        if self.report.get("name") != self.config.name:
            raise DatasheetError(
                f"{report_path}: the run is named {self.report.get('name')!r}, "
                f"but {self.config.path} is {self.config.name!r}")
        self.checks = field(self.report, "checks", report_path)
        self.inputs = field(self.report, "inputs", report_path)
        if not isinstance(self.inputs, dict):
            raise DatasheetError(f"{report_path}: inputs is not a table")
        self.values = self.read_values()
        self.band, self.band_file = self.config.band, self.config.band_file
        if self.band_file is not None:
            self.check_input(self.band_file)

    def check_input(self, relative):
        """A project file must be the one that the run simulated."""
        recorded = self.inputs.get(relative)
        if recorded is None:
            raise DatasheetError(f"{relative} is not among the inputs of {self.label}")
        if sha256(os.path.join(ROOT, relative)) != recorded:
            raise DatasheetError(f"{relative} differs from the file that {self.label} simulated "
                                 f"at commit {self.record['commit']}; make the datasheet from that tree")

    def read_record(self, path):
        record = {}
        for number_, line in enumerate(read_text(path, "run record from make signoff").splitlines(), 1):
            if not line.strip():
                continue
            key, sign, value = line.partition("=")
            if not sign or not value.strip():
                raise DatasheetError(f"{path}: line {number_} is not 'key = value': {line!r}")
            record[key.strip()] = value.strip()
        for key in RECORD_KEYS:
            if key not in record:
                reason = " (the run did not finish)" if key == "report" else ""
                raise DatasheetError(f"{path}: no {key}{reason}")
        if not re.fullmatch(r"[0-9a-f]{4,40}", record["commit"]):
            raise DatasheetError(f"{path}: commit {record['commit']!r} is not a git commit")
        if record["uncommitted"] not in ("yes", "no"):
            raise DatasheetError(f"{path}: uncommitted must be yes or no, found {record['uncommitted']!r}")
        try:
            record["when"] = datetime.datetime.strptime(record["date"], "%Y-%m-%dT%H:%M:%SZ")
        except ValueError:
            raise DatasheetError(f"{path}: date {record['date']!r} is not YYYY-MM-DDTHH:MM:SSZ") from None
        if not re.fullmatch(r"[0-9a-f]{64}", record["report"]):
            raise DatasheetError(f"{path}: report {record['report']!r} is not a sha256 digest")
        return record

    def read_values(self):
        path = os.path.join(self.folder, "spec", "values.csv")
        lines = read_text(path, "row values of the run").splitlines()
        table = list(csv.reader(lines))
        if not table or table[0] != VALUES_HEADER:
            raise DatasheetError(f"{path}: header must be {','.join(VALUES_HEADER)}")
        rows = {row["name"]: row for row in self.config.rows}
        values = {}
        for line_number, entry in enumerate(table[1:], 2):
            if len(entry) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}: line {line_number} has {len(entry)} fields, not 5")
            name, place, text, unit, netlist = entry
            if name not in rows:
                raise DatasheetError(f"{path}: line {line_number}: row {name} is not in {self.config.path}")
            if unit != rows[name]["unit"]:
                raise DatasheetError(
                    f"{path}: line {line_number}: row {name} in {unit!r}, but the configuration says "
                    f"{rows[name]['unit']!r}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: line {line_number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {line_number}: row {name} is {text}")
            if place in values.setdefault(name, {}):
                raise DatasheetError(f"{path}: row {name} at {place} is given twice")
            values[name][place] = (value, netlist)

        for row in self.config.rows:
            found = values.get(row["name"], {})
            expected = self.config.expected_places(row)
            if expected is None:
                if len(found) != 1:
                    raise DatasheetError(f"{path}: row {row['name']} needs exactly one value, found {len(found)}")
                continue
            missing = [place for place in expected if place not in found]
            if missing:
                raise DatasheetError(f"{path}: row {row['name']} has no value at {', '.join(missing)}")
            extra = [place for place in found if place not in expected]
            if extra:
                raise DatasheetError(f"{path}: row {row['name']} has values at {', '.join(extra)}, "
                                     "which its configuration does not name")
        return values

    # run figures
    def value(self, row, place):
        return self.values[row["name"]][place][0]

    def row_values(self, row):
        return [entry[0] for entry in self.values[row["name"]].values()]

    def source(self, row):
        if row["figure"].startswith("model."):
            return "model"
        if self.config.cell_figure(row):
            return "layout"
        netlists = {entry[1] for entry in self.values[row["name"]].values()}
        if len(netlists) != 1:
            raise DatasheetError(f"{self.folder}: row {row['name']} mixes netlists {sorted(netlists)}")
        netlist = netlists.pop()
        if netlist == "schematic":
            return "schematic"
        if netlist in ("configured", "layout") and self.config.library.get("layout"):
            return "extracted layout"
        if netlist == "configured":
            return "schematic"
        raise DatasheetError(f"{self.folder}: row {row['name']} on netlist {netlist!r}, which is not known here")

    def spec_item(self, name):
        for item in field(self.checks, "spec", f"{self.folder}/report.json: checks").get("items", []):
            if item.get("name") == name:
                return item
        return None

    def stretch_note(self, name):
        notes = field(self.checks, "spec", f"{self.folder}/report.json: checks").get("notes", [])
        for note in notes:
            match = re.match(rf"stretch row {re.escape(name)}, (met|missed)", note)
            if match:
                return match.group(1), note
        return None

    def describe(self):
        record = self.record
        changes = " with uncommitted changes" if record["uncommitted"] == "yes" else ""
        return (f"signoff run {self.config.path} at commit {record['commit']}{changes}, "
                f"{record['when']:%Y-%m-%d %H:%M} UTC")


# ============================================================================
# Judging rows against the configuration and the report
# ============================================================================
LIMIT_IN_TEXT = re.compile(r"\((at least|at most) (-?[0-9.]+(?:e[-+]?[0-9]+)?)\)")


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def status(run, row):
    """met or missed, checked against what signoff said of the row."""
    met = all(within(row, value) for value in run.row_values(row))
    where = f"{run.folder}/report.json"
    if row.get("stretch"):
        note = run.stretch_note(row["name"])
        if note is None:
            raise DatasheetError(f"{where}: no note on stretch row {row['name']}")
        said, text = note
        check_limit_text(run, row, text)
        if (said == "met") != met:
            raise DatasheetError(f"{where}: signoff says stretch row {row['name']} {said}, its values say otherwise")
        return ("met" if met else "missed") + " (stretch)"

    item = run.spec_item(row["name"])
    if item is None:
        raise DatasheetError(f"{where}: the spec check has no item {row['name']}")
    check_limit_text(run, row, item.get("text", ""))
    passed = item.get("status") == "pass"
    if passed != met:
        raise DatasheetError(
            f"{where}: signoff says row {row['name']} {item.get('status')}, but its values in "
            f"values.csv are {'within' if met else 'outside'} {limit_text(row)}")
    if met:
        return "met"
    return "missed, pending" if item.get("pending") else "missed"


def check_limit_text(run, row, text):
    for word, limit in LIMIT_IN_TEXT.findall(text):
        key = "min" if word == "at least" else "max"
        if key not in row or not math.isclose(float(limit), row[key], rel_tol=1e-9, abs_tol=1e-12):
            raise DatasheetError(
                f"{run.folder}/report.json: row {row['name']} was judged {word} {limit}, "
                f"but {run.config.path} gives {limit_text(row)}")


# ============================================================================
# Bench data of the run
# ============================================================================
def same(a, b):
    return math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-6)


def cross_check(run, figure, corner, value, source):
    for row in run.config.rows_of_figure(figure):
        places = run.config.expected_places(row)
        if "samples" in row or places is None or corner not in places:
            continue
        recorded = run.value(row, corner)
        if not same(value, recorded):
            raise DatasheetError(
                f"{source} gives {figure} = {value:.6g} at {corner}, but values.csv holds "
                f"{recorded:.6g} for row {row['name']}, so the data and the table are not of one run")


def read_sparam(run, corner):
    path = os.path.join(run.folder, "spec", "sparam", corner, "sparam.dat")
    try:
        network = touchstone.from_wrdata(path, 4)
        figures, problems, _ = sparam_bench.figures(network, run.band)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if problems:
        raise DatasheetError(f"{path}: {'; '.join(problems)}")
    for name, value in figures.items():
        cross_check(run, f"sparam.{name}", corner, value, path)
    log, printed = read_printed(run, "sparam", corner, ("sdd12_max_db", "band_centre_ghz"))
    check_centre(run, printed["band_centre_ghz"], f"{log}: band_centre_ghz")
    for name, value in printed.items():
        if name in figures and not same(value, figures[name]):
            raise DatasheetError(
                f"{log} gives {name} = {value:.6g} at {corner}, but {path} gives "
                f"{figures[name]:.6g}, so the data and the printed figures are not of one run")
    sdd, _ = mixed_mode.split(network)
    return {
        "frequency": sdd.f,
        "sdd21_db": band.db20(sdd.s[:, 1, 0]),
        "sdd11_db": band.db20(sdd.s[:, 0, 0]),
        "sdd22_db": band.db20(sdd.s[:, 1, 1]),
        "sdd12_max_db": printed["sdd12_max_db"],
        "z0": float(np.real(network.z0[0, 0])),
    }


def check_centre(run, centre_ghz, where):
    if not math.isclose(centre_ghz * GHZ, run.band.centre, rel_tol=1e-6):
        raise DatasheetError(
            f"{where} is {centre_ghz:g} GHz, but {run.config.path} takes the band of {run.band_file}, "
            f"centred on {plain(run.band.centre / GHZ)} GHz, so the run and its band file disagree")


def read_printed(run, bench, corner, needed):
    """Figures that a bench's post script printed at one corner, 'name = number'."""
    path = os.path.join(run.folder, "spec", bench, corner, "post.log")
    printed = {}
    for line in read_text(path, f"figures printed by the {bench} bench").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: {match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {match.group(1)} is {match.group(2)}")
        printed[match.group(1)] = value
    for name in needed:
        if name not in printed:
            raise DatasheetError(f"{path}: the {bench} bench printed no {name}, so the run is older than "
                                 f"that figure; run make signoff again")
    return path, printed


def read_noise(run, corner):
    path = os.path.join(run.folder, "spec", "noise", corner, "noise.dat")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file (NF of the noise bench)")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: unreadable number ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise DatasheetError(f"{path}: expected two columns (frequency, NF in dB), found {table.shape}")
    frequency, nf_db = table[:, 0], table[:, 1]
    if not np.all(np.diff(frequency) > 0):
        raise DatasheetError(f"{path}: frequencies are not increasing")
    try:
        inside = band.window(frequency, nf_db, run.band.low, run.band.high)
    except MeasurementError as error:
        raise DatasheetError(f"{path}: {error}") from None
    cross_check(run, "noise.nf_max_db", corner, float(inside.max()), path)
    return {"frequency": frequency, "nf_db": nf_db, "nf_min_db": float(inside.min())}


def read_model(run, corner):
    path = os.path.join(run.folder, "spec", "model", corner, "model_fit.json")
    data = read_json(path, "model fit of the model bench")
    if field(data, "corner", path) != corner:
        raise DatasheetError(f"{path}: fit of corner {data['corner']!r}, found in the folder of {corner}")
    check_model_band(run, data, path)

    parameters = field(data, "parameters", path)
    if not isinstance(parameters, list) or not parameters:
        raise DatasheetError(f"{path}: parameters must be a non-empty list")
    checked = []
    for index, parameter in enumerate(parameters):
        where = f"{path}: parameters[{index}]"
        checked.append({
            "name": text_field(parameter, "name", where),
            "value": number(field(parameter, "value", where), f"{where}: value"),
            "unit": field(parameter, "unit", where),
            "about": text_field(parameter, "about", where),
        })
        if not isinstance(checked[-1]["unit"], str):
            raise DatasheetError(f"{where}: unit must be text")
    if len({parameter["name"] for parameter in checked}) != len(checked):
        raise DatasheetError(f"{path}: a parameter name is used twice")

    figures = {}
    for part, keys in (("transistor", ("sdd21_db", "sdd11_db", "nf_db", "nf_70_db") + REACTIVE_KEYS),
                       ("model", ("sdd21_db", "sdd11_db", "nf_db", "nf_70_db", "ip1db_dbm", "gain_error_db",
                                  "nf_error_70_db") + REACTIVE_KEYS + tuple(REACTIVE_ERRORS.values())
                        + ("nf_error_reactive_db",))):
        table = field(data, part, path)
        figures[part] = {key: number(field(table, key, f"{path}: {part}"), f"{path}: {part}.{key}") for key in keys}

    def levels(entries, where, least):
        if not isinstance(entries, list) or len(entries) < least:
            raise DatasheetError(f"{where}: needs at least {least} points")
        points = [(number(field(entry, "pin_dbm", where), f"{where}: pin_dbm"),
                   number(field(entry, "gain_db", where), f"{where}: gain_db")) for entry in entries]
        if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise DatasheetError(f"{where}: input powers are not increasing")
        return np.array(points)

    drive = levels(field(data["transistor"], "drive", f"{path}: transistor"), f"{path}: transistor.drive", 2)
    if len(drive) != 2:
        raise DatasheetError(f"{path}: transistor.drive must hold exactly two levels, found {len(drive)}")
    sweep = levels(field(data, "sweep", path), f"{path}: sweep", 3)

    model = figures["model"]
    if not sweep[0, 0] <= model["ip1db_dbm"] <= sweep[-1, 0]:
        raise DatasheetError(f"{path}: IP1dB {model['ip1db_dbm']:g} dBm lies outside the model's sweep")
    difference = abs(model["sdd21_db"] - figures["transistor"]["sdd21_db"])
    if not math.isclose(difference, abs(model["gain_error_db"]), abs_tol=0.01):
        raise DatasheetError(
            f"{path}: gain_error_db {model['gain_error_db']:g} is not the Sdd21 difference "
            f"of model and transistors ({difference:.3f} dB)")
    noise_difference = abs(model["nf_70_db"] - figures["transistor"]["nf_70_db"])
    if not math.isclose(noise_difference, abs(model["nf_error_70_db"]), abs_tol=0.01):
        raise DatasheetError(
            f"{path}: nf_error_70_db {model['nf_error_70_db']:g} is not the NF difference "
            f"of model and transistors from 70 ohm ({noise_difference:.3f} dB)")
    for key, error_key in REACTIVE_ERRORS.items():
        reactive_difference = abs(model[key] - figures["transistor"][key])
        if not math.isclose(reactive_difference, abs(model[error_key]), abs_tol=0.01):
            raise DatasheetError(
                f"{path}: {error_key} {model[error_key]:g} is not the NF difference of model and "
                f"transistors from {impedance(*REACTIVE_SOURCES[key])} ({reactive_difference:.3f} dB)")
    larger = max(abs(model[error_key]) for error_key in REACTIVE_ERRORS.values())
    if not math.isclose(larger, abs(model["nf_error_reactive_db"]), abs_tol=1e-6):
        raise DatasheetError(f"{path}: nf_error_reactive_db {model['nf_error_reactive_db']:g} is not the larger "
                             f"of the two reactive-source errors ({larger:g} dB)")
    cross_check(run, "model.ip1db_dbm", corner, model["ip1db_dbm"], path)
    cross_check(run, "model.gain_error_db", corner, abs(model["gain_error_db"]), path)
    cross_check(run, "model.nf_error_70_db", corner, abs(model["nf_error_70_db"]), path)
    for figure in tuple(REACTIVE_ERRORS.values()) + ("nf_error_reactive_db",):
        cross_check(run, f"model.{figure}", corner, abs(model[figure]), path)
    noise_parameters = read_noise_parameters(data, path, figures["transistor"], run.band)
    return {"parameters": checked, "transistor": figures["transistor"], "model": model,
            "drive": drive, "sweep": sweep, "noise_parameters": noise_parameters}


def check_model_band(run, data, path):
    """The fit must be of the run's band file, at its centre."""
    judged = run.band
    named = text_field(data, "band_file", path)
    if os.path.normpath(named) != os.path.normpath(run.band_file):
        raise DatasheetError(f"{path}: fitted in the band of {named}, but {run.config.path} "
                             f"includes {run.band_file}, so the run and its band file disagree")
    edges = field(data, "band_ghz", path)
    if not isinstance(edges, list) or len(edges) != 2:
        raise DatasheetError(f"{path}: band_ghz must be a list of two numbers")
    edges = [number(edge, f"{path}: band_ghz") for edge in edges]
    if not all(math.isclose(edge * GHZ, expected, rel_tol=1e-6)
               for edge, expected in zip(edges, (judged.low, judged.high))):
        raise DatasheetError(f"{path}: band {plain(edges[0])} to {plain(edges[1])} GHz, but {run.band_file} "
                             f"gives {band_name(judged)}, so the run and its band file disagree")
    tone = number(field(data, "ftone_ghz", path), f"{path}: ftone_ghz")
    if not math.isclose(tone * GHZ, judged.centre, rel_tol=1e-6):
        raise DatasheetError(f"{path}: figures at {plain(tone)} GHz, but the rows of {run.config.path} "
                             f"are judged at the centre of {run.band_file}, {plain(judged.centre / GHZ)} GHz")


def noise_figure_db(nfmin_db, rn_ohm, zopt_ohm, source_ohm):
    """F = Fmin + Rn/Gs |Ys - Yopt|^2, every quantity differential."""
    admittance = 1 / complex(source_ohm)
    factor = 10 ** (nfmin_db / 10) + rn_ohm / admittance.real * abs(admittance - 1 / complex(zopt_ohm)) ** 2
    return 10 * math.log10(factor)


def read_noise_parameters(data, path, transistor, judged):
    where = f"{path}: noise_parameters"
    table = field(data, "noise_parameters", path)
    frequency = number(field(table, "frequency_ghz", where), f"{where}: frequency_ghz")
    if not math.isclose(frequency * GHZ, judged.centre, rel_tol=1e-6):
        raise DatasheetError(f"{where}: fitted at {plain(frequency)} GHz, not at the band centre "
                             f"{plain(judged.centre / GHZ)} GHz")

    def pair(key):
        value = field(table, key, where)
        if not isinstance(value, list) or len(value) != 2:
            raise DatasheetError(f"{where}: {key} must be a list of two numbers")
        return [number(entry, f"{where}: {key}") for entry in value]

    result = {key: number(field(table, key, where), f"{where}: {key}")
              for key in ("nfmin_db", "rn_ohm", "reference_ohm", "residual_db")}
    zopt = complex(*pair("zopt_ohm"))
    magnitude, degrees = pair("gamma_opt")
    if result["rn_ohm"] <= 0 or zopt.real <= 0 or result["reference_ohm"] <= 0 or result["residual_db"] < 0:
        raise DatasheetError(f"{where}: Rn, Re(Zopt) and the reference must be positive, "
                             "and the residual not negative")

    # Gamma opt must be Zopt referred to the reference
    reference = result["reference_ohm"]
    gamma = (zopt - reference) / (zopt + reference)
    given = magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))
    if abs(given - gamma) > 0.005:
        raise DatasheetError(
            f"{where}: gamma_opt {magnitude:g} at {degrees:g} degrees is not Zopt {impedance(zopt.real, zopt.imag)} "
            f"referred to {plain(reference)} ohm ({abs(gamma):.3f} at {math.degrees(cmath.phase(gamma)):.1f} degrees)")

    sources = field(table, "sources", where)
    if not isinstance(sources, list) or not sources:
        raise DatasheetError(f"{where}: sources must be a non-empty list")
    checked = []
    for index, source in enumerate(sources):
        place = f"{where}: sources[{index}]"
        checked.append(tuple(number(field(source, key, place), f"{place}: {key}")
                             for key in ("r_ohm", "x_ohm", "nf_db")))
        if checked[-1][0] <= 0:
            raise DatasheetError(f"{place}: r_ohm must be positive")
    if not any(x == 0 for _, x, _ in checked) or not any(x != 0 for _, x, _ in checked):
        raise DatasheetError(f"{where}: the fit needs resistive and reactive sources, found "
                             + ", ".join(impedance(r, x) for r, x, _ in checked))

    # the parameters must give back the NF that .noise gave
    measured = [(r, x, nf, f"{where}: source {impedance(r, x)}") for r, x, nf in checked]
    measured.append((100.0, 0.0, transistor["nf_db"], f"{path}: transistor.nf_db"))
    measured.append((70.0, 0.0, transistor["nf_70_db"], f"{path}: transistor.nf_70_db"))
    for key, (r, x) in REACTIVE_SOURCES.items():
        measured.append((r, x, transistor[key], f"{path}: transistor.{key}"))
    for r, x, nf, origin in measured:
        predicted = noise_figure_db(result["nfmin_db"], result["rn_ohm"], zopt, complex(r, x))
        if abs(predicted - nf) > NOISE_PARAMETER_TOLERANCE_DB:
            raise DatasheetError(
                f"{origin} is NF {nf:.3f} dB, but the noise parameters give {predicted:.3f} dB from "
                f"{impedance(r, x)}, so they are not a fit to these runs")
    return dict(result, zopt=zopt, gamma_magnitude=magnitude, gamma_degrees=degrees,
                sources=[(r, x) for r, x, _ in checked])


def impedance(resistance, reactance):
    """A differential source or optimum, e.g. 153 - j78 ohm."""
    if reactance == 0:
        return f"{short(resistance)} ohm"
    sign = "+" if reactance > 0 else "-"
    return f"{short(resistance)} {sign} j{short(abs(reactance))} ohm"


def band_name(judged):
    return f"{plain(judged.low / GHZ)} to {plain(judged.high / GHZ)} GHz"


def band_key(relative):
    """Short name of a band for file names, low for circuit/band_low.sp."""
    return os.path.splitext(os.path.basename(relative))[0].removeprefix("band_")


def png_text(path):
    """tEXt chunks of a PNG file."""
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path}: not a PNG file")
    texts, offset = {}, 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt" and b"\0" in body:
            keyword, _, text = body.partition(b"\0")
            texts[keyword.decode("latin-1")] = text.decode("latin-1")
        if kind in (b"IDAT", b"IEND"):
            break
        offset += 12 + length
    return texts


# ============================================================================
# Netlists of the top level and the core
# ============================================================================
def spice_statements(path):
    statements = []
    for line in read_text(path, "circuit").splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith(("*", "$")):
            continue
        if line.startswith("+"):
            if not statements:
                raise DatasheetError(f"{path}: continuation before any statement")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def is_band_file(relative):
    text = read_text(os.path.join(ROOT, relative), "circuit")
    return re.search(r"^\.param\s+f_centre\b", text, re.MULTILINE | re.IGNORECASE) is not None


def parse_subcircuits(relative):
    """Subcircuits of one netlist file, each with its ports, defaults and instances."""
    subcircuits = {}
    current = None
    for statement in spice_statements(os.path.join(ROOT, relative)):
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1].lower() in subcircuits:
                raise DatasheetError(f"{relative}: .subckt {words[1]} is defined twice")
            current = {
                "file": relative,
                "ports": [word for word in words[2:] if "=" not in word],
                "params": dict(word.split("=", 1) for word in words[2:] if "=" in word),
                "instances": [],
            }
            subcircuits[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            plain_words = [word for word in words[1:] if "=" not in word]
            current["instances"].append({
                "name": words[0].lower(),
                "nodes": plain_words[:-1],
                "of": plain_words[-1],
                "params": dict(word.split("=", 1) for word in words[1:] if "=" in word),
            })
    return subcircuits


def read_circuits(runs):
    """Subcircuits common to every band, and those of each run's band file.

    Every file must be the one that each run simulated, and every band file
    in circuit/ must be the band of one of the runs."""
    folder = os.path.join(ROOT, "circuit")
    band_files = [run.band_file for run in runs]
    common = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".sp"):
            continue
        relative = f"circuit/{name}"
        if is_band_file(relative):
            if relative not in band_files:
                raise DatasheetError(
                    f"{relative} is a band file, but none of {listing(run.label for run in runs)} "
                    "includes it, so the datasheet would leave its band out")
            continue
        for run in runs:
            run.check_input(relative)
        for key, definition in parse_subcircuits(relative).items():
            if key in common:
                raise DatasheetError(f"{relative}: .subckt {key} is also defined in {common[key]['file']}")
            common[key] = definition
    for needed in ("sicboost", "core"):
        if needed not in common:
            raise DatasheetError(f"circuit/*.sp: no .subckt {needed}")

    banded = {}
    for relative in band_files:
        found = parse_subcircuits(relative)
        if "coil_set" not in found:
            raise DatasheetError(f"{relative}: no .subckt coil_set")
        for key in found:
            if key in common:
                raise DatasheetError(f"{relative}: .subckt {key} is also defined in {common[key]['file']}")
        banded[relative] = found
    return common, banded


def describe_blocks(common, banded):
    """Blocks inside the coil set of one band and inside the drawn core, with their devices."""
    subcircuits = dict(common, **banded)
    top = subcircuits["sicboost"]
    names = [instance["name"] for instance in top["instances"]]
    for name in names:
        if name not in CONTAINERS:
            raise DatasheetError(f"instance {name} of the top level has no place in the block diagram")
    for name in CONTAINERS:
        if name not in names:
            raise DatasheetError(f"the top level holds no instance {name}")

    # one level down, nodes named as the top level names them
    instances = {}
    for container in top["instances"]:
        definition = subcircuits.get(container["of"].lower())
        if definition is None:
            raise DatasheetError(f"{container['name']}: subcircuit {container['of']} is defined neither in "
                                 f"circuit/*.sp nor in the band file")
        if len(definition["ports"]) != len(container["nodes"]):
            raise DatasheetError(f"{container['name']}: {len(container['nodes'])} nodes on "
                                 f"{len(definition['ports'])} ports of {container['of']}")
        outer = dict(zip(definition["ports"], container["nodes"]))
        for instance in definition["instances"]:
            if instance["name"] not in BLOCKS:
                raise DatasheetError(f"instance {instance['name']} of {container['of']} ({definition['file']}) "
                                     "has no place in the block diagram")
            if instance["name"] in instances:
                raise DatasheetError(f"instance {instance['name']} is in more than one block of the top level")
            instances[instance["name"]] = dict(instance, nodes=[outer.get(node, node) for node in instance["nodes"]],
                                               container=container["name"], placed=definition["file"])
    for name in BLOCKS:
        if name not in instances:
            raise DatasheetError(f"the top level holds no instance {name} in {' or '.join(CONTAINERS)}")

    blocks = {}
    for name, instance in instances.items():
        definition = subcircuits.get(instance["of"].lower())
        if definition is None:
            raise DatasheetError(f"{name}: subcircuit {instance['of']} is not defined in circuit/*.sp")
        params = dict(definition["params"], **instance["params"])
        devices = {}
        for device in definition["instances"]:
            devices[device["of"]] = devices.get(device["of"], 0) + 1
        blocks[name] = {
            "title": BLOCKS[name],
            "of": instance["of"],
            "file": definition["file"],
            "container": instance["container"],
            "placed": instance["placed"],
            "nodes": instance["nodes"],
            "params": params,
            "devices": devices,
            "ports": definition["ports"],
            "supplies": [net for net in SUPPLIES if net in instance["nodes"]],
        }
        if len(definition["ports"]) != len(instance["nodes"]):
            raise DatasheetError(f"{name}: {len(instance['nodes'])} nodes on {len(definition['ports'])} ports "
                                 f"of {instance['of']}")

    # Collectors reach their supply through a winding's centre tap.
    fed = {}
    for name, block in blocks.items():
        if not is_coil(block):
            continue
        node_of = dict(zip(block["ports"], block["nodes"]))
        for letter in sorted({port[0] for port in block["ports"] if re.fullmatch(r"[a-z][1c2]", port)}):
            tap = node_of.get(letter + "c")
            if tap in SUPPLIES:
                for end in (letter + "1", letter + "2"):
                    fed[node_of[end]] = f"{tap} through {block['title']}"
    for name, block in blocks.items():
        through = sorted({fed[node] for node in block["nodes"] if node in fed})
        block["feeds"] = block["supplies"] + [text for text in through
                                              if not is_coil(block) and text.split()[0] not in block["supplies"]]
    return blocks


def is_coil(block):
    return block["of"] in ("balun", "xfmr2")


def spread(names, centre, pitch):
    offsets = centre + pitch * (np.arange(len(names)) - (len(names) - 1) / 2)
    return list(zip(offsets, names))


def spice_number(text, where):
    try:
        return spice.number(text)
    except MeasurementError as error:
        raise DatasheetError(f"{where}: {error}") from None


# inductances and couplings of a coil, in the order of the netlists
WINDINGS = ("lp", "lb", "le", "ls")
COUPLINGS = ("k12", "k13", "k23", "k")


def coil_values(block, where):
    """Windings in pH, couplings, and Q at its frequency, as the band file sets them."""
    params = block["params"]
    for key in ("q", "f0"):
        if key not in params:
            raise DatasheetError(f"{where}: {block['of']} gives no {key}")
    windings = [f"{key} {short(spice_number(params[key], where) * 1e12)} pH" for key in WINDINGS if key in params]
    couplings = [f"{key} {params[key]}" for key in COUPLINGS if key in params]
    if not windings or not couplings:
        raise DatasheetError(f"{where}: {block['of']} gives no winding or no coupling")
    quality = f"Q {params['q']} at {plain(spice_number(params['f0'], where) / GHZ)} GHz"
    return windings, couplings, quality


def device_summary(block):
    return ", ".join(f"{count} {model}" for model, count in sorted(block["devices"].items(), key=lambda item: -item[1]))


def unit_pairs(subcircuits, block_name, prefixes):
    """Units of each side of a pair, e.g. xq1a_1 to xq1a_5 give 5."""
    instances = subcircuits[block_name]["instances"]
    counts = []
    for prefix in prefixes:
        side_a = sum(1 for device in instances if device["name"].startswith(prefix + "a_"))
        side_b = sum(1 for device in instances if device["name"].startswith(prefix + "b_"))
        if side_a == 0 or side_a != side_b:
            raise DatasheetError(f"{block_name}: {prefix}a and {prefix}b units do not pair up ({side_a}, {side_b})")
        counts.append(side_a)
    return counts


def reference_current():
    """Reference of the testbenches, in uA at 27 C, and whether it follows temperature."""
    path = os.path.join(ROOT, "benches", "fixtures.sp")
    text = read_text(path, "bench fixtures")
    match = re.search(r"^bsource\s+\S+\s+\S+\s+i\s*=\s*([0-9.]+)u\b.*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no reference current source (bsource ... i = N u)")
    return float(match.group(1)), "temper" in match.group(0).lower()


def asked_reference(temperatures):
    """The reference current that the IP asks for, from IREF_UA and IREF_PTAT."""
    if not IREF_PTAT:
        return f"{plain(IREF_UA)} uA"
    ends = [f"{IREF_UA * (temperature + KELVIN) / (27 + KELVIN):.1f} uA at {plain(temperature)} C"
            for temperature in (min(temperatures), max(temperatures))]
    return f"{plain(IREF_UA)} uA at 27 C, proportional to absolute temperature ({', '.join(ends)})"


# ============================================================================
# Figure of merit
# ============================================================================
def bandwidth_3db(frequency, gain_db):
    """Edges where the gain falls 3 dB below its peak, interpolated linearly."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0

    def edge(step):
        index = peak
        while 0 <= index + step < len(gain_db) and gain_db[index + step] >= level:
            index += step
        outer = index + step
        if not 0 <= outer < len(gain_db):
            side = "low" if step < 0 else "high"
            raise DatasheetError(f"Sdd21 does not fall 3 dB below its peak at the {side} end of the sweep")
        fraction = (gain_db[index] - level) / (gain_db[index] - gain_db[outer])
        return frequency[index] + fraction * (frequency[outer] - frequency[index])

    return edge(-1), edge(+1), float(frequency[peak]), float(gain_db[peak])


def figure_of_merit(gain_db, bandwidth_mhz, ip1db_dbm, power_mw, nf_db):
    """Equation (5) of the OPDC E-band LNA paper, gain as a voltage ratio."""
    gain = 10 ** (gain_db / 20)
    ip1db_mw = 10 ** (ip1db_dbm / 10)
    factor = 10 ** (nf_db / 10)
    return gain * bandwidth_mhz * ip1db_mw / (power_mw * (factor - 1))


# ============================================================================
# Text
# ============================================================================
def fmt(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    text = f"{value:#.3g}"
    return text.rstrip(".")


def short(value):
    """Three figures without trailing zeros, e.g. 153, 78, 78.4."""
    return fmt(value) if abs(value) >= 1000 else f"{value:.3g}"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def source_list(sources):
    """Source impedances (R, X) in ohm as words, for example 100 - j60 ohm."""
    names = [f"{r_ohm:g}" if x_ohm == 0 else f"{r_ohm:g} {'+' if x_ohm > 0 else '-'} j{abs(x_ohm):g}"
             for r_ohm, x_ohm in sources]
    return ", ".join(names[:-1]) + f" and {names[-1]} ohm"


def plain(value):
    """A value set by the configuration or a netlist, as given."""
    return f"{value:g}"


def escape(text):
    text = str(text).replace("\\", "\\\\")
    for mark in ("*", "`", "|"):
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def wrap(text, indent):
    return textwrap.wrap(text, 78 - len(indent), break_long_words=False, break_on_hyphens=False) or [""]


class Document:
    def __init__(self):
        self.lines = []

    def add(self, *paragraphs):
        for paragraph in paragraphs:
            self.lines.extend(wrap(paragraph, ""))
            self.lines.append("")

    def heading(self, title, mark):
        self.lines.extend([title, mark * len(title), ""])

    def table(self, intro, header, rows, widths):
        self.add(intro)
        self.lines.extend([".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""])
        for row in [header] + rows:
            if len(row) != len(header):
                raise DatasheetError(f"table row of {len(row)} cells under {len(header)} columns")
            for index, cell in enumerate(row):
                paragraphs = cell if isinstance(cell, list) else [cell]
                lead = "   * - " if index == 0 else "     - "
                for number_, paragraph in enumerate(paragraphs):
                    if not str(paragraph).strip():
                        raise DatasheetError("a table cell came out empty")
                    if number_:
                        self.lines.append("")
                    for line_number, line in enumerate(wrap(str(paragraph), " " * 7)):
                        prefix = lead if number_ == 0 and line_number == 0 else " " * 7
                        self.lines.append(prefix + line)
        self.lines.append("")

    def figure(self, name, caption):
        self.lines.extend([f".. figure:: {name}", "   :align: center", ""])
        self.lines.extend("   " + line for line in wrap(caption, "   "))
        self.lines.append("")

    def text(self):
        return "\n".join(self.lines).rstrip() + "\n"


# ============================================================================
# Curves
# ============================================================================
def corner_colours(names):
    palette = plt.get_cmap("tab10")
    return {name: palette(index) for index, name in enumerate(names)}


def save(figure, path, runs, comment, source="extracted layout"):
    footer = "; ".join(run.describe() for run in runs)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(f"{footer}, {source}", 150)), fontsize=6, color="0.35")
    figure.savefig(path, dpi=DPI, bbox_inches="tight", pad_inches=0.05, metadata={
        "Software": None,
        "Comment": f"Generated by {GENERATOR} from {' and '.join(run.label for run in runs)}. Do not edit.",
        "Description": comment,
    })
    plt.close(figure)


def limit_segment(axis, config, figure, low, high):
    values = []
    for row in config.rows_of_figure(figure):
        if "samples" in row:
            continue
        value = row.get("max", row.get("min"))
        style = ":" if row.get("stretch") else "--"
        word = "stretch" if row.get("stretch") else "limit"
        span = f"at {plain(low / GHZ)} GHz" if high - low < 2.5 * GHZ else \
            f"over {plain(low / GHZ)} to {plain(high / GHZ)} GHz"
        if high - low < 2.5 * GHZ:
            middle = (low + high) / 2
            low, high = middle - GHZ, middle + GHZ
        only = f" ({', '.join(row['corners'])})" if row.get("corners") else ""
        axis.plot([low / GHZ, high / GHZ], [value, value], style, color="0.2", linewidth=1.0,
                  label=f"{word} {span}, {limit_text(row)} {row['unit']}".rstrip() + only)
        values.append(value)
    return values


def finish(figure, axis, title, ylabel, xlabel="frequency (GHz)"):
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_title(title, fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))


def shade(axis, sheet):
    axis.axvspan(sheet.band.low / GHZ, sheet.band.high / GHZ, color="0.9", zorder=0,
                 label=f"band, {sheet.name}")


def plot_sparam(path, sheet, key, title, limits):
    config = sheet.run.config
    colours = corner_colours(config.corner_names)
    figure, axis = plt.subplots(figsize=CURVE_SIZE)
    low, high = 40, 110
    shown = []
    for corner in config.corner_names:
        data = sheet.sparam[corner]
        ghz = data["frequency"] / GHZ
        axis.plot(ghz, data[key], color=colours[corner], linewidth=1.0, label=corner)
        shown.append(data[key][(ghz >= low) & (ghz <= high)])
    for figure_name, start, stop in limits:
        shown.append(np.array(limit_segment(axis, config, figure_name, start, stop)))
    shown = np.concatenate(shown)
    shade(axis, sheet)
    axis.set_xlim(low, high)
    axis.set_ylim(max(shown.min(), -40) - 2, shown.max() + 2)
    finish(figure, axis, f"{title} at every corner, {sheet.name} band, extracted layout", f"{title} (dB)")
    save(figure, path, [sheet.run], f"{title} against frequency, {sheet.name} band")


def plot_noise(path, sheet):
    config = sheet.run.config
    colours = corner_colours(config.corner_names)
    figure, axis = plt.subplots(figsize=CURVE_SIZE)
    for corner in config.corner_names:
        axis.plot(sheet.noise[corner]["frequency"] / GHZ, sheet.noise[corner]["nf_db"], color=colours[corner],
                  linewidth=1.0, label=corner)
    limit_segment(axis, config, "noise.nf_max_db", sheet.band.low, sheet.band.high)
    shade(axis, sheet)
    axis.set_xlim(sheet.band.low / GHZ - 1, sheet.band.high / GHZ + 1)
    finish(figure, axis, f"NF from .noise at every corner, {sheet.name} band, extracted layout", "NF (dB)")
    save(figure, path, [sheet.run], f"NF against frequency, {sheet.name} band")


def plot_compression(path, sheet):
    fit = sheet.model["tt"]
    figure, axis = plt.subplots(figsize=CURVE_SIZE)
    sweep, drive, model = fit["sweep"], fit["drive"], fit["model"]
    axis.plot(sweep[:, 0], sweep[:, 1], color="C0", linewidth=1.0, label="model, transient sweep")
    axis.plot(drive[:, 0], drive[:, 1], "o", color="C3", markersize=4, label="transistors, extracted layout")
    axis.axvline(model["ip1db_dbm"], color="C0", linestyle=":", linewidth=1.0,
                 label=f"model IP1dB, {fmt(model['ip1db_dbm'])} dBm")
    for row in sheet.run.config.rows_of_figure("model.ip1db_dbm"):
        axis.axvline(row["min"], color="0.2", linestyle="--", linewidth=1.0,
                     label=f"limit, IP1dB {limit_text(row)} {row['unit']}")
    finish(figure, axis, f"Gain at {plain(sheet.band.centre / GHZ)} GHz against input power, tt, "
           f"{sheet.name} band", "Sdd21 (dB)", "input power (dBm)")
    save(figure, path, [sheet.run], f"compression of the model with the transistor drive levels, {sheet.name} band",
         "model, drive levels on the extracted layout")


def plot_blocks(path, sheets, common):
    figure, axis = plt.subplots(figsize=(11, 4.6))
    axis.set_xlim(0, 13.2)
    axis.set_ylim(-0.8, 4.9)
    axis.axis("off")
    core_colour, coil_colour = "#dbe8f5", "#f5e6cc"
    blocks = sheets[0].blocks
    q1_units, = unit_pairs(common, "opdc_stage", ["xq1"])
    q2_units, q3_units = unit_pairs(common, "cascode_stage", ["xq2", "xq3"])
    ports = common["sicboost"]["ports"]

    def box(x, y, width, height, title, detail, colour):
        axis.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.03",
                                      facecolor=colour, edgecolor="0.2", linewidth=1.0))
        axis.text(x + width / 2, y + height - 0.2, title, ha="center", va="center", fontsize=8, weight="bold")
        lines = [part for line in detail.split("\n") for part in textwrap.wrap(line, int(width * 17))]
        axis.text(x + width / 2, y + (height - 0.35) / 2, "\n".join(lines), ha="center", va="center",
                  fontsize=6.5, linespacing=1.3)

    def arrow(x0, y0, x1, y1, label=None, side="right"):
        axis.annotate("", xy=(x1, y1), xytext=(x0, y0),
                      arrowprops={"arrowstyle": "->", "color": "0.2", "linewidth": 1.0})
        if label:
            axis.text((x0 + x1) / 2 + (0.06 if side == "right" else -0.06), (y0 + y1) / 2, label,
                      fontsize=7, va="center", ha="left" if side == "right" else "right")

    # a coil's windings in each band, from the band's own coil set
    def coil_detail(name):
        lines = []
        for sheet in sheets:
            windings, _, _ = coil_values(sheet.blocks[name], sheet.run.band_file)
            keys = [winding.split()[0] for winding in windings]
            if not lines:
                lines.append(" / ".join(keys) + " (pH)")
            values = " / ".join(winding.split()[1] for winding in windings)
            lines.append(f"{sheet.name.removesuffix(' GHz')}: {values}")
        return "\n".join(lines)

    # signal path
    row_y, height, width = 2.5, 1.65, 1.72
    order = ["xbalun", "xopdc", "xt1", "xcas", "xout", "xt2"]
    titles = {"xbalun": "Input balun", "xopdc": "OPDC CB stage", "xt1": "T1", "xcas": "Cascode stage",
              "xout": "Output match", "xt2": "T2"}
    details = {
        "xopdc": f"Q1: 2 x {q1_units}\nnpn13G2",
        "xcas": f"Q2: 2 x {q2_units}, Q3: 2 x {q3_units}\nnpn13G2",
        "xout": device_summary(blocks["xout"]),
    }
    left = {name: 0.75 + index * (width + 0.28) for index, name in enumerate(order)}
    centre = {name: x + width / 2 for name, x in left.items()}
    for name in order:
        coil = is_coil(blocks[name])
        box(left[name], row_y, width, height, titles[name], coil_detail(name) if coil else details[name],
            coil_colour if coil else core_colour)
        for offset, net in spread(blocks[name]["supplies"], centre[name], 0.3):
            axis.text(offset, 4.7, net, ha="center", fontsize=7)
            arrow(offset, 4.65, offset, row_y + height + 0.05)
    for name, next_name in zip(order, order[1:]):
        arrow(left[name] + width + 0.05, row_y + height / 2, left[next_name] - 0.05, row_y + height / 2)

    # ports
    inputs = [port for port in ports if port.startswith("in_")]
    outputs = [port for port in ports if port.startswith("out_")]
    axis.text(0.05, row_y + height / 2, "\n".join(inputs), ha="left", va="center", fontsize=8)
    arrow(0.45, row_y + height / 2, 0.7, row_y + height / 2)
    end = left["xt2"] + width
    arrow(end + 0.05, row_y + height / 2, end + 0.3, row_y + height / 2)
    axis.text(end + 0.35, row_y + height / 2, "\n".join(outputs), ha="left", va="center", fontsize=8)

    # bias mirror, its feeds and its pins
    bias = blocks["xbias"]
    bias_left, bias_right = left["xopdc"], left["xcas"] + width
    box(bias_left, 0.75, bias_right - bias_left, 0.95, "Bias mirror", "\n".join(textwrap.wrap(device_summary(bias), 60)),
        core_colour)
    for name in ("xopdc", "xcas"):
        nets = [net for net in bias["nodes"] if net in blocks[name]["nodes"] and net not in ports]
        for index, (offset, net) in enumerate(spread(nets, centre[name], 0.5)):
            arrow(offset, 1.74, offset, row_y - 0.05, net, "left" if index == 0 and len(nets) > 1 else "right")
    pins = [port for port in ports if port in bias["nodes"] and port not in bias["supplies"] and port != "gnd"]
    for offset, pin in spread(pins, (bias_left + bias_right) / 2, 1.4):
        axis.text(offset, 0.15, pin, ha="center", fontsize=8)
        arrow(offset, 0.35, offset, 0.71)
    axis.text(bias_right + 0.45, 1.22, "\n".join(bias["supplies"]), ha="left", va="center", fontsize=7)
    arrow(bias_right + 0.42, 1.22, bias_right + 0.07, 1.22)

    coil_files = listing(sheet.run.band_file for sheet in sheets)
    core_file = blocks["xopdc"]["placed"]
    axis.legend(handles=[
        Patch(facecolor=core_colour, edgecolor="0.2",
              label=f"common to every band: drawn core (xcore, {core_file})"),
        Patch(facecolor=coil_colour, edgecolor="0.2",
              label=f"changes with the band: coil models outside the core (xcoils, coil_set of {coil_files})"),
    ], loc="lower right", bbox_to_anchor=(1.0, 0.0), fontsize=6.5, frameon=False)
    axis.text(13.15, 0.45, "gnd reaches every block", ha="right", fontsize=7)
    save(figure, path, [sheet.run for sheet in sheets],
         f"block diagram from {common['sicboost']['file']}, {core_file} and {coil_files}", "schematic netlists")


# ============================================================================
# Datasheet
# ============================================================================
class BandSheet:
    """One band: its run, bench data, model fits, row statuses and blocks."""

    def __init__(self, run):
        self.run = run
        self.band = run.band
        self.key = band_key(run.band_file)
        self.name = band_name(run.band)
        self.blocks = None
        config = run.config

        self.sparam = {corner: read_sparam(run, corner) for corner in config.corner_names}
        self.noise = {corner: read_noise(run, corner) for corner in config.corner_names}
        self.model = {corner: read_model(run, corner) for corner in config.corner_names}
        first = [(parameter["name"], parameter["unit"]) for parameter in self.model["tt"]["parameters"]]
        for corner, fit in self.model.items():
            if [(parameter["name"], parameter["unit"]) for parameter in fit["parameters"]] != first:
                raise DatasheetError(f"{run.folder}: the model's parameters at {corner} differ from those at tt")

        self.differential = 2 * self.sparam["tt"]["z0"]
        sources = self.model["tt"]["noise_parameters"]["sources"]
        for corner, fit in self.model.items():
            found = fit["noise_parameters"]
            if not math.isclose(found["reference_ohm"], self.differential):
                raise DatasheetError(f"{run.folder}: noise parameters at {corner} are referred to "
                                     f"{plain(found['reference_ohm'])} ohm, the ports to "
                                     f"{plain(self.differential)} ohm")
            if found["sources"] != sources:
                raise DatasheetError(f"{run.folder}: noise parameters at {corner} were fitted at other "
                                     "source impedances than at tt")

        self.statuses = {row["name"]: status(run, row) for row in config.rows}
        self.fom = self.figure_of_merit()

    def figure_of_merit(self):
        config = self.run.config
        sparam = self.sparam["tt"]
        low, high, peak_frequency, peak_db = bandwidth_3db(sparam["frequency"], sparam["sdd21_db"])
        bandwidth_mhz = (high - low) / 1e6

        def typical(figure):
            rows = [row for row in config.rows_of_figure(figure) if "samples" not in row and not row.get("stretch")]
            if not rows:
                raise DatasheetError(f"{config.path}: no row of figure {figure}")
            return rows[0], self.run.value(rows[0], "tt")

        ip1db_row, ip1db = typical("model.ip1db_dbm")
        power_row, power = typical("bias.supply_mw")
        nf = self.noise["tt"]["nf_min_db"]
        return {
            "peak_db": peak_db, "peak_ghz": peak_frequency / GHZ,
            "low_ghz": low / GHZ, "high_ghz": high / GHZ, "bandwidth_mhz": bandwidth_mhz,
            "ip1db_dbm": ip1db, "ip1db_row": ip1db_row["name"],
            "power_mw": power, "power_row": power_row["name"],
            "nf_db": nf,
            "value": figure_of_merit(peak_db, bandwidth_mhz, ip1db, power, nf),
        }

    def bench_core(self, bench):
        """Which core the transistors of a bench were, from the netlists of its rows."""
        run = self.run
        rows = [row for row in run.config.rows if row["figure"].startswith(f"{bench}.") and "samples" not in row]
        if not rows:
            raise DatasheetError(f"{run.config.path}: no row of the {bench} bench, so its netlist is unknown")
        netlists = {entry[1] for row in rows for entry in run.values[row["name"]].values()}
        if len(netlists) != 1:
            raise DatasheetError(f"{run.folder}: the {bench} rows mix netlists {sorted(netlists)}")
        netlist = netlists.pop()
        if netlist in ("configured", "layout") and run.config.library.get("layout"):
            return "extracted core"
        if netlist in ("configured", "schematic"):
            return "schematic core"
        raise DatasheetError(f"{run.folder}: the {bench} rows ran on netlist {netlist!r}, which is not known here")


class Datasheet:
    def __init__(self, runs, core_run, out):
        self.core = core_run
        self.out = out
        self.check_bands(runs)
        self.check_runs_agree(runs)
        self.sheets = [BandSheet(run) for run in runs]

        self.common, banded = read_circuits(runs)
        for sheet in self.sheets:
            sheet.blocks = describe_blocks(self.common, banded[sheet.run.band_file])
        self.check_coil_sets()
        top = self.common["sicboost"]
        for port in top["ports"]:
            if port not in TOP_PORTS:
                raise DatasheetError(f"{top['file']}: port {port} has no description here")
        for port in TOP_PORTS:
            if port not in top["ports"]:
                raise DatasheetError(f"{top['file']}: no port {port}")

        for run in runs:
            run.check_input("benches/fixtures.sp")
        self.iref_ua, self.iref_follows = reference_current()
        self.iref_asked = asked_reference(self.temperatures())
        self.iref_bench = (f"{plain(self.iref_ua)} uA at 27 C that follows temperature" if self.iref_follows
                           else f"a fixed {plain(self.iref_ua)} uA")
        self.iref_agrees = self.iref_follows == IREF_PTAT and math.isclose(self.iref_ua, IREF_UA)

        self.differential = self.sheets[0].differential
        for sheet in self.sheets[1:]:
            if not math.isclose(sheet.differential, self.differential):
                raise DatasheetError(f"{sheet.run.label} has {plain(sheet.differential)} ohm ports, "
                                     f"{self.sheets[0].run.label} {plain(self.differential)} ohm")

        self.core_statuses = {row["name"]: status(core_run, row) for row in core_run.config.rows}
        self.pending = self.read_pending()
        self.layout = self.check_layout_image()

    # cross-checks
    def check_bands(self, runs):
        for run in runs:
            if run.band is None:
                raise DatasheetError(f"{run.config.path} includes no band file in its [spice] include, "
                                     f"so {run.label} judged no band")
        for lower, upper in zip(runs, runs[1:]):
            if lower.band_file == upper.band_file:
                raise DatasheetError(f"{lower.label} and {upper.label} both judge the band of {lower.band_file}")
            if upper.band.low <= lower.band.high:
                raise DatasheetError(
                    f"{upper.label} judges {band_name(upper.band)}, which does not lie above the "
                    f"{band_name(lower.band)} of {lower.label}; give the runs from the lowest band up")

    def check_runs_agree(self, runs):
        first = runs[0]
        for other in runs[1:] + [self.core]:
            for key in ("commit", "uncommitted"):
                if first.record[key] != other.record[key]:
                    raise DatasheetError(
                        f"{first.folder}.run and {other.folder}.run name different trees "
                        f"({key} {first.record[key]} and {other.record[key]}); the datasheet takes one make signoff")
        everyone = runs + [self.core]
        for index, run in enumerate(everyone):
            for other in everyone[index + 1:]:
                for path in sorted(set(run.inputs) & set(other.inputs)):
                    if run.inputs[path] != other.inputs[path]:
                        raise DatasheetError(f"{run.label} and {other.label} judged different versions of {path}")
        core = self.core
        if core.config.kind != "analog":
            raise DatasheetError(f"{core.config.path} is of kind {core.config.kind}, not a drawn block")
        for check in ("drc", "lvs", "pex"):
            field(core.checks, check, f"{core.folder}/report.json: checks")

    def check_coil_sets(self):
        """One diagram serves every band, so the coil sets must be wired alike."""
        first = self.sheets[0]
        for sheet in self.sheets[1:]:
            for name, block in sheet.blocks.items():
                reference = first.blocks[name]
                if (block["of"], block["nodes"]) != (reference["of"], reference["nodes"]):
                    raise DatasheetError(
                        f"{name} ({block['of']}) of {block['placed']} is connected otherwise than in "
                        f"{reference['placed']}; the bands may differ in coil values alone")
                if not is_coil(block) and block["params"] != reference["params"]:
                    raise DatasheetError(f"{name} of the drawn core differs between the bands")

    def check_layout_image(self):
        path = os.path.join(self.out, "core_layout.png")
        gds = self.core.config.library.get("layout", "")
        if not gds:
            raise DatasheetError(f"{self.core.config.path}: no layout")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such file; doc/layout_image.py writes it (make datasheet)")
        recorded = self.core.inputs.get(gds)
        if recorded is None:
            raise DatasheetError(f"{gds} is not among the inputs of {self.core.label}")
        source = png_text(path).get("Source", "")
        if source != f"{gds} sha256 {recorded}":
            raise DatasheetError(
                f"{path} does not show the layout that {self.core.label} judged "
                f"({gds} sha256 {recorded[:12]}, image from {source or 'an unknown layout'}); "
                "the layout was rewritten after the run, so run make signoff again")
        return gds

    def read_pending(self):
        path = os.path.join(ROOT, "signoff", "pending")
        rows = []
        for line_number, line in enumerate(read_text(path, "pending list").splitlines(), 1):
            if not line.strip():
                continue
            words = line.split(None, 1)
            if len(words) != 2:
                raise DatasheetError(f"{path}: line {line_number} gives {words[0]} no reason")
            rows.append((words[0], words[1].strip()))
        return rows

    def temperatures(self):
        return [number(corner["temp"], f"{sheet.run.config.path}: temp")
                for sheet in self.sheets for corner in sheet.run.config.corners]

    # writing
    def curve_names(self, sheet):
        return {curve: f"curve_{curve}_{sheet.key}.png" for curve in CURVES}

    def write(self):
        written = [os.path.join(self.out, "block_diagram.png")]
        plot_blocks(written[0], self.sheets, self.common)
        for sheet in self.sheets:
            paths = {curve: os.path.join(self.out, name) for curve, name in self.curve_names(sheet).items()}
            plot_sparam(paths["sdd21"], sheet, "sdd21_db", "Sdd21",
                        [("sparam.sdd21_db", sheet.band.centre, sheet.band.centre),
                         ("sparam.sdd21_min_86_db", *STRETCH_BAND)])
            plot_sparam(paths["sdd11"], sheet, "sdd11_db", "Sdd11",
                        [("sparam.sdd11_max_db", sheet.band.low, sheet.band.high)])
            plot_sparam(paths["sdd22"], sheet, "sdd22_db", "Sdd22",
                        [("sparam.sdd22_max_db", sheet.band.low, sheet.band.high)])
            plot_noise(paths["nf"], sheet)
            plot_compression(paths["compression"], sheet)
            written += list(paths.values())
        text = self.document()
        with open(os.path.join(self.out, "datasheet.rst"), "w", encoding="utf-8") as handle:
            handle.write(text)
        return [os.path.join(self.out, "datasheet.rst")] + written

    def document(self):
        core = self.core
        doc = Document()
        labels = [sheet.run.label for sheet in self.sheets] + [core.label]
        doc.lines.extend([
            f".. Generated by {GENERATOR} from {listing(labels)}.",
            ".. Do not edit. Run make datasheet.",
            "",
        ])
        title = "sicboost datasheet"
        doc.lines.extend(["=" * len(title), title, "=" * len(title), ""])
        rows = [[f"{sheet.name}", sheet.run.config.path, sheet.run.band_file,
                 f"{sheet.run.describe()}, extracted core between the band's coil models",
                 f"SIGNOFF {sheet.run.report['verdict']}"] for sheet in self.sheets]
        rows.append(["drawn core alone", core.config.path, "none", core.describe(),
                     f"SIGNOFF {core.report['verdict']}"])
        doc.table("Every figure below names the signoff run that made it. The runs, one for each band and one "
                  "for the drawn core alone, were made from one tree and are listed below.",
                  ["Band", "Configuration", "Band file", "Run", "Verdict"], rows, [14, 20, 18, 34, 14])
        self.description(doc)
        self.block_section(doc)
        self.port_section(doc)
        self.electrical_section(doc)
        self.curve_section(doc)
        self.model_section(doc)
        self.layout_section(doc)
        self.merit_section(doc)
        self.status_section(doc)
        return doc.text()

    def supply_range(self, net):
        key = dict(SUPPLY_OF_CORNER)[net]
        levels, typical = [], set()
        for sheet in self.sheets:
            config = sheet.run.config
            for corner in config.corners:
                value = corner.get(key, corner.get("params", {}).get(key))
                if value is None:
                    raise DatasheetError(f"{config.path}: corner {corner['name']} gives no {key}")
                levels.append(number(value, f"{config.path}: {corner['name']}.{key}"))
                if corner["name"] == "tt":
                    typical.add(levels[-1])
        if len(typical) != 1:
            raise DatasheetError(f"the configurations of the bands set {key} at tt to "
                                 f"{listing(plain(value) for value in sorted(typical))} V")
        return typical.pop(), min(levels), max(levels)

    def description(self, doc):
        cb, cb_low, cb_high = self.supply_range("vcc_cb")
        cas, cas_low, cas_high = self.supply_range("vcc_cas")
        temperatures = self.temperatures()
        names = listing(sheet.name for sheet in self.sheets)
        files = listing(f"{sheet.run.band_file} for {sheet.name}" for sheet in self.sheets)
        qualities = sorted({sheet.blocks[name]["params"]["q"] for sheet in self.sheets
                            for name in sheet.blocks if is_coil(sheet.blocks[name])})
        doc.heading("1. Description", "=")
        doc.add(
            f"sicboost is a differential low-noise amplifier for {names}, for the receive path of an E-band "
            "point-to-point backhaul radio on IHP SG13G2. Its input stage is an npn13G2 common-base pair "
            "driven by a three-winding balun. The balun drives each emitter and, in antiphase, the base of the "
            "same device, which raises the effective transconductance (out-of-phase dual coupling, OPDC, after "
            "\"A 74.8-88.8 GHz Wideband CMOS LNA Achieving +4.73 dBm OP1dB and 6.39 dB Minimum NF\", "
            "Section II.C). An interstage transformer T1 feeds an npn13G2 cascode pair, and an output "
            f"transformer T2 drives the {plain(self.differential)} ohm differential output.",
            f"One drawn core serves every band. The band is set by the coil set around the core, the balun, T1 "
            f"and T2, which the band files hold ({files}). The core is the same in every band.",
            f"The common-base stage runs from vcc_cb at {plain(cb)} V and the cascode stage from vcc_cas "
            f"at {plain(cas)} V. The corners take vcc_cb from {plain(cb_low)} to {plain(cb_high)} V, vcc_cas "
            f"from {plain(cas_low)} to {plain(cas_high)} V and the temperature from {plain(min(temperatures))} "
            f"to {plain(max(temperatures))} C. A current mirror fed from the reference current at iref "
            "biases both stages, and the en pin turns the bias off. The IP holds no logic, and the "
            f"enable is a pin. At iref the IP asks for {self.iref_asked}." + self.reference_caveat(),
            f"The balun, T1 and T2 are lumped coupled-inductor models with a Q of {listing(qualities)} at the "
            "centre of their band, placed outside the drawn core because extraction carries capacitance but no "
            "inductance. The core holds every transistor, the bias resistors and the coupling and decoupling "
            "MIM capacitors.",
        )

    def block_section(self, doc):
        first = self.sheets[0]
        core_file = first.blocks["xopdc"]["placed"]
        band_files = listing(sheet.run.band_file for sheet in self.sheets)
        doc.heading("2. Block diagram", "=")
        netlists = listing([self.common["sicboost"]["file"], core_file] + [sheet.run.band_file for sheet in self.sheets])
        doc.figure("block_diagram.png",
                   f"Block diagram, from the schematic netlists {netlists}. The balun, T1 and T2 come from the coil set of the band, and the drawn "
                   f"core is common to every band ({'; '.join(sheet.run.describe() for sheet in self.sheets)}, "
                   "schematic netlists).")
        rows = []
        for name in ("xbalun", "xopdc", "xt1", "xcas", "xout", "xt2", "xbias"):
            block = first.blocks[name]
            instance = f"{block['container']}.{name} ({block['of']})"
            if is_coil(block):
                placed = [f"coil_set of {sheet.run.band_file}" for sheet in self.sheets] + [f"{block['of']} of {block['file']}"]
                contents = []
                for sheet in self.sheets:
                    windings, couplings, quality = coil_values(sheet.blocks[name], sheet.run.band_file)
                    contents.append(f"{sheet.name}: " + ", ".join(windings + couplings) + f", {quality}")
            else:
                placed = [f"{block['of']} of {block['file']}, common to every band"]
                contents = device_summary(block)
            rows.append([block["title"], instance, placed, contents, ", ".join(block["feeds"]) or "none"])
        doc.table(f"The blocks of the top level are listed below, as the netlists hold them. The coil set "
                  f"(xcoils, subcircuit coil_set) comes from the band file of each band ({band_files}), with the "
                  "coil values of each band, and the drawn core (xcore) is common to every band.",
                  ["Block", "Instance", "Defined in", "Contents", "Supply"], rows, [16, 14, 20, 38, 12])

    def port_section(self, doc):
        cb, cb_low, cb_high = self.supply_range("vcc_cb")
        cas, cas_low, cas_high = self.supply_range("vcc_cas")
        differential = plain(self.differential)
        extra = {
            "in_p": f", {differential} ohm differential, balun primary with its centre tap at ground",
            "in_n": f", {differential} ohm differential",
            "out_p": f", {differential} ohm differential, T2 secondary with its centre tap at ground",
            "out_n": f", {differential} ohm differential",
            "vcc_cb": f", {plain(cb)} V ({plain(cb_low)} to {plain(cb_high)} V)",
            "vcc_cas": f", {plain(cas)} V ({plain(cas_low)} to {plain(cas_high)} V)",
            "gnd": "",
            "iref": f", {self.iref_asked}. The testbenches of these runs feed {self.iref_bench} from a source "
                    "on vcc_cb.",
            "en": " (vcc_cb level), low turns it off",
        }
        top = self.common["sicboost"]
        rows = [[port, TOP_PORTS[port][0], TOP_PORTS[port][1] + extra[port]] for port in top["ports"]]
        doc.heading("3. Ports", "=")
        doc.table(f"The ports of the top level (subcircuit sicboost in {top['file']}) are the same in every band "
                  "and are listed below.", ["Port", "Direction", "Description"], rows, [14, 14, 72])

    def reference_caveat(self):
        if self.iref_agrees:
            return ""
        runs = listing(sheet.run.describe() for sheet in self.sheets)
        return (f" The testbenches of {runs} fed {self.iref_bench} instead, so their figures "
                "were simulated without the reference that the IP asks for.")

    def corner_rows(self, config):
        rows = []
        for corner in config.corners:
            devices = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
            supplies = []
            for net, key in SUPPLY_OF_CORNER:
                value = corner.get(key, corner.get("params", {}).get(key))
                if value is not None:
                    supplies.append(f"{net} {plain(value)} V")
            rows.append([corner["name"], corner.get("process", "-"), devices, ", ".join(supplies),
                         plain(corner["temp"])])
        return rows

    def row_line(self, run, row, statuses):
        places = run.config.expected_places(row)
        if places is None:
            values = run.row_values(row)
            least = typical = greatest = values[0]
        else:
            values = [run.value(row, place) for place in places]
            least, greatest = min(values), max(values)
            typical = run.value(row, "tt") if "tt" in places else None
        judged = "one value" if places is None else ("every corner" if len(places) == len(run.config.corner_names)
                                                      else ", ".join(places))
        return [escape(row["name"]), escape(row["about"]), limit_text(row), fmt(least),
                fmt(typical) if typical is not None else "not at tt", fmt(greatest), row["unit"] or "-",
                judged, run.source(row), statuses[row["name"]]]

    def electrical_section(self, doc):
        core = self.core
        doc.heading("4. Electrical characteristics", "=")
        doc.add("Each band is judged in its own run, on its own rows, and its figures are listed in its own "
                "subsection. Min and max are taken over the corners at which a row is judged, and typ is the tt "
                "corner. Source names what was simulated, the extracted layout of the core between the band's "
                "coil models, or the behavioural model fitted to it.")
        doc.heading("4.1 Corners", "-")
        tables = [(sheet.run.config.path, self.corner_rows(sheet.run.config)) for sheet in self.sheets]
        header = ["Corner", "Process", "Devices", "Supplies", "Temperature (C)"]
        if all(rows == tables[0][1] for _, rows in tables):
            doc.table(f"Every row of every band is simulated at the corners listed below, which "
                      f"{listing(path for path, _ in tables)} share.", header, tables[0][1], [14, 10, 26, 34, 16])
        else:
            for sheet, (path, rows) in zip(self.sheets, tables):
                doc.table(f"The rows of {sheet.name} are simulated at the corners of {path} listed below.",
                          header, rows, [14, 10, 26, 34, 16])

        for number_, sheet in enumerate(self.sheets, 2):
            self.band_rows(doc, f"4.{number_}", sheet)

        header, widths = ROW_HEADER
        doc.heading(f"4.{len(self.sheets) + 2} Drawn core", "-")
        doc.table(f"The rows of the drawn core alone come from {core.describe()}, at the corners "
                  f"{', '.join(core.config.corner_names)}, and are listed below.",
                  header, [self.row_line(core, row, self.core_statuses) for row in core.config.rows], widths)

    def band_rows(self, doc, number_, sheet):
        run, config = sheet.run, sheet.run.config
        doc.heading(f"{number_} {sheet.name} band", "-")
        doc.add(f"The rows of {sheet.name} were judged in {run.describe()}, on the extracted layout of the "
                f"core between the coil set of {run.band_file}, at the band centre of "
                f"{plain(sheet.band.centre / GHZ)} GHz or across the band as each row says.")
        own_intro = "The rows that the project added to the specification's are listed below."
        if not any(row["origin"] == "specification" for row in config.rows):
            doc.add(f"{config.path} does not include the locked limits, so every row of this band is one of "
                    "the project's own.")
            own_intro = f"The rows of {config.path} are listed below."
        header, widths = ROW_HEADER
        parts = []
        groups = [
            ("Specification", "The binding rows of the specification are listed below.",
             lambda row: row["origin"] == "specification" and not row.get("stretch")),
            ("Stretch rows", "The specification's stretch rows, which gate nothing, are listed below.",
             lambda row: row["origin"] == "specification" and row.get("stretch")),
            ("Rows of the project's own", own_intro, lambda row: row["origin"] == "own"),
        ]
        for heading, intro, chosen in groups:
            rows = [self.row_line(run, row, sheet.statuses) for row in config.rows
                    if chosen(row) and "samples" not in row]
            if rows:
                parts.append(heading)
                doc.heading(f"{number_}.{len(parts)} {heading}", "~")
                doc.table(intro, header, rows, widths)

        mismatch = [row for row in config.rows if "samples" in row]
        if mismatch:
            places = config.expected_places(mismatch[0])
            for row in mismatch[1:]:
                if config.expected_places(row) != places:
                    raise DatasheetError(f"{config.path}: mismatch rows differ in their samples")
            lines = [[place] + [fmt(run.value(row, place)) for row in mismatch] for place in places]
            lines.append(["least"] + [fmt(min(run.row_values(row))) for row in mismatch])
            lines.append(["greatest"] + [fmt(max(run.row_values(row))) for row in mismatch])
            lines.append(["limit"] + [f"{limit_text(row)} {row['unit']}".rstrip() for row in mismatch])
            lines.append(["status"] + [sheet.statuses[row["name"]] for row in mismatch])
            parts.append("Mismatch")
            doc.heading(f"{number_}.{len(parts)} Mismatch", "~")
            doc.table(f"Each mismatch row is judged on {len(places)} fixed-seed samples at tt, listed below "
                      f"({', '.join(escape(row['name']) + ': ' + escape(row['about']) for row in mismatch)}).",
                      ["Sample"] + [escape(row["name"]) for row in mismatch], lines,
                      [16] + [84 // len(mismatch)] * len(mismatch))

        parts.append("Reverse isolation")
        self.isolation_section(doc, f"{number_}.{len(parts)}", sheet)
        parts.append("Noise parameters")
        self.noise_parameter_section(doc, f"{number_}.{len(parts)}", sheet)

    def isolation_section(self, doc, number_, sheet):
        run, config = sheet.run, sheet.run.config
        band = sheet.name.removesuffix(" GHz")
        doc.heading(f"{number_} Reverse isolation", "~")
        rows = [[corner, fmt(sheet.sparam[corner]["sdd12_max_db"])] for corner in config.corner_names]
        doc.table(f"The reverse isolation is the largest Sdd12 of {sheet.name}, the figure sdd12_max_db "
                  f"that the sparam bench printed in {run.describe()}, from the transistors of the "
                  f"{sheet.bench_core('sparam')} between the coil models. It is listed below at every corner.",
                  ["Corner", f"Sdd12, worst of {band} GHz (dB)"], rows, [30, 70])
        judged = config.rows_of_figure("sparam.sdd12_max_db")
        if not judged:
            doc.add("No row of the specification or of the project judges it.")
        for row in judged:
            doc.add(f"Row {escape(row['name'])} ({escape(row['about'])}) asks {limit_text(row)} {row['unit']} "
                    f"and is {sheet.statuses[row['name']]}.")

    def noise_parameter_section(self, doc, number_, sheet):
        run, config = sheet.run, sheet.run.config
        typical = sheet.model["tt"]["noise_parameters"]
        sources = typical["sources"]
        resistive = [short(r) for r, x in sources if x == 0]
        reactive = [impedance(r, x) for r, x in sources if x != 0]
        doc.heading(f"{number_} Noise parameters", "~")
        doc.add(f"The amplifier's noise parameters at {plain(sheet.band.centre / GHZ)} GHz were found by least "
                "squares on ``F = Fmin + Rn/Gs |Ys - Yopt|^2``, where Ys = Gs + jBs is the differential source "
                f"admittance, from .noise of the transistors of the {sheet.bench_core('model')} between the coil "
                f"models of {run.band_file} at {len(sources)} sources, {len(resistive)} resistive "
                f"({listing(resistive)} ohm) and {len(reactive)} reactive ({listing(reactive)}). They come from "
                f"the model bench of {run.describe()}. Zopt is a differential impedance, and the optimum "
                f"reflection is Zopt referred to {plain(typical['reference_ohm'])} ohm differential. NF from "
                f"{plain(typical['reference_ohm'])} ohm is the transistors' own .noise figure from that source, "
                f"which the noise parameters give back within {plain(NOISE_PARAMETER_TOLERANCE_DB)} dB, as they "
                "do for every source of the fit.")
        rows = []
        for corner in config.corner_names:
            found = sheet.model[corner]["noise_parameters"]
            zopt = found["zopt"]
            rows.append([corner, fmt(sheet.model[corner]["transistor"]["nf_db"]), fmt(found["nfmin_db"]),
                         fmt(found["rn_ohm"]), impedance(zopt.real, zopt.imag).removesuffix(" ohm"),
                         fmt(found["gamma_magnitude"]), fmt(found["gamma_degrees"]), fmt(found["residual_db"])])
        reference = plain(typical["reference_ohm"])
        doc.table(f"The noise parameters of {sheet.name} at every corner are listed below.",
                  ["Corner", f"NF from {reference} ohm (dB)", "NFmin (dB)", "Rn (ohm)", "Zopt (ohm)",
                   "Optimum reflection, magnitude", "Optimum reflection, angle (degrees)", "Fit residual (dB)"],
                  rows, [14, 12, 10, 10, 16, 12, 14, 12])

    def curve_section(self, doc):
        doc.heading("5. Typical curves", "=")
        doc.add(f"The curves of each band are drawn from the bench data of its run. The S-parameters are "
                f"mixed-mode with {plain(self.differential)} ohm differential ports, and the band is shaded.")
        for number_, sheet in enumerate(self.sheets, 1):
            run, names = sheet.run, self.curve_names(sheet)
            made = f"{run.describe()}, extracted core between the coil set of {run.band_file}"
            doc.heading(f"5.{number_} {sheet.name} band", "-")
            for key, what in (("sdd21", "Sdd21"), ("sdd11", "Sdd11"), ("sdd22", "Sdd22")):
                doc.figure(names[key], f"{what} against frequency at every corner, {sheet.name} band, from the "
                           f"extracted layout ({made}).")
            doc.figure(names["nf"], f"NF from .noise against frequency at every corner, {sheet.name} band, from "
                       f"the extracted layout ({made}).")
            doc.figure(names["compression"],
                       f"Gain at {plain(sheet.band.centre / GHZ)} GHz against input power at tt, from the model's "
                       "transient sweep, with the two transistor drive levels of the extracted layout that the "
                       f"model was fitted to ({run.describe()}, model fitted to the extracted core between the "
                       f"coil set of {run.band_file}).")

    def model_section(self, doc):
        doc.heading("6. Model", "=")
        doc.add("The behavioural model is a differential two-port whose parameters are fitted, for each band at "
                "each corner, to transistor runs of the extracted core between the band's coil models. "
                "Compression is fitted from two transistor drive levels and then swept on the model, because "
                "ngspice has no harmonic balance. IP1dB is therefore a figure of the model. Every NF comes from "
                ".noise. The noise is held by a series voltage, a shunt current and their complex correlation "
                "admittance, a conductance beside the susceptance of a capacitance and an inductance in parallel, "
                "fitted across the band to the transistors' NF from "
                f"{source_list(model_bench.FIT_SOURCES)} differential. The model's NF is checked against "
                f"the transistors' from {source_list(model_bench.CHECK_SOURCES)}, which the fit does not see.")
        for number_, sheet in enumerate(self.sheets, 1):
            self.band_model(doc, f"6.{number_}", sheet)

    def band_model(self, doc, number_, sheet):
        run, config = sheet.run, sheet.run.config
        corners = config.corner_names
        model = sheet.model
        drive = model["tt"]["drive"]
        doc.heading(f"{number_} {sheet.name} band", "-")
        doc.add(f"The model of {sheet.name} was fitted by the model bench of {run.describe()}, on the coil set "
                f"of {run.band_file}, with its figures taken at {plain(sheet.band.centre / GHZ)} GHz and its "
                f"noise fitted across {sheet.name}. The drive levels are {plain(drive[0, 0])} and "
                f"{plain(drive[1, 0])} dBm at tt.")
        rows = [[escape(parameter["name"]), escape(parameter["about"]), parameter["unit"] or "-"]
                + [fmt(model[corner]["parameters"][index]["value"]) for corner in corners]
                for index, parameter in enumerate(model["tt"]["parameters"])]
        doc.table(f"The fitted parameters of {sheet.name} at each corner are listed below.",
                  ["Parameter", "About", "Unit"] + corners, rows, [14, 30, 8] + [48 // len(corners)] * len(corners))

        lines = []
        for label, part, key, unit in (("Sdd21", "transistor", "sdd21_db", "dB"), ("Sdd21", "model", "sdd21_db", "dB"),
                                        ("Sdd11", "transistor", "sdd11_db", "dB"), ("Sdd11", "model", "sdd11_db", "dB"),
                                        ("NF", "transistor", "nf_db", "dB"), ("NF", "model", "nf_db", "dB"),
                                        ("NF from 70 ohm", "transistor", "nf_70_db", "dB"),
                                        ("NF from 70 ohm", "model", "nf_70_db", "dB"),
                                        ("NF from 100 - j60 ohm", "transistor", "nf_xm60_db", "dB"),
                                        ("NF from 100 - j60 ohm", "model", "nf_xm60_db", "dB"),
                                        ("NF from 100 + j60 ohm", "transistor", "nf_xp60_db", "dB"),
                                        ("NF from 100 + j60 ohm", "model", "nf_xp60_db", "dB")):
            source = "transistors, extracted" if part == "transistor" else "model"
            lines.append([label, source, unit] + [fmt(model[corner][part][key]) for corner in corners])
        for index in range(2):
            level = plain(drive[index, 0])
            lines.append([f"Sdd21 at {level} dBm", "transistors, extracted", "dB"]
                         + [fmt(model[corner]["drive"][index, 1]) for corner in corners])
        lines.append(["Gain error, magnitude", "model against transistors", "dB"]
                     + [fmt(abs(model[corner]["model"]["gain_error_db"])) for corner in corners])
        for label, key in (("NF error from 70 ohm, magnitude", "nf_error_70_db"),
                           ("NF error from 100 - j60 ohm, magnitude", "nf_error_xm60_db"),
                           ("NF error from 100 + j60 ohm, magnitude", "nf_error_xp60_db"),
                           ("NF error from a reactive source, larger of the two", "nf_error_reactive_db")):
            lines.append([label, "model against transistors", "dB"]
                         + [fmt(abs(model[corner]["model"][key])) for corner in corners])
        lines.append(["IP1dB", "model", "dBm"] + [fmt(model[corner]["model"]["ip1db_dbm"]) for corner in corners])
        doc.table(f"The model's figures at {plain(sheet.band.centre / GHZ)} GHz are set against the transistors' "
                  "below.", ["Figure", "Source", "Unit"] + corners, lines,
                  [20, 24, 8] + [48 // len(corners)] * len(corners))
        for figure in ("model.ip1db_dbm", "model.gain_error_db", "model.nf_error_70_db",
                       "model.nf_error_reactive_db"):
            for row in config.rows_of_figure(figure):
                doc.add(f"Row {escape(row['name'])} ({escape(row['about'])}) asks {limit_text(row)} {row['unit']} "
                        f"and is {sheet.statuses[row['name']]}.")

    def layout_section(self, doc):
        core = self.core
        area_rows = [row for row in core.config.rows if row["figure"].endswith(".area_um2")]
        if not area_rows:
            raise DatasheetError(f"{core.config.path}: no area row")
        area = core.row_values(area_rows[0])[0]
        doc.heading("7. Layout", "=")
        doc.figure("core_layout.png", f"Drawn core without the coils, common to every band, from the layout "
                   f"{self.layout} ({core.describe()}, layout).")
        lines = [["area", f"{fmt(area)} {area_rows[0]['unit']}", self.core_statuses[area_rows[0]["name"]]]]
        for check in ("drc", "lvs", "pex"):
            result = core.checks[check]
            texts = [f"{escape(item.get('name', '?'))}: {escape(item.get('text', ''))}" for item in result.get("items", [])]
            lines.append([check.upper() if check != "pex" else "extraction", "; ".join(texts) or "no item",
                          result.get("status", "no status")])
        doc.table(f"The drawn core's area and checks, from {core.describe()}, are listed below.",
                  ["Check", "Result", "Status"], lines, [16, 68, 16])

    def merit_section(self, doc):
        doc.heading("8. Figure of merit", "=")
        doc.add("The figure of merit is equation (5) of \"A 74.8-88.8 GHz Wideband CMOS LNA Achieving +4.73 dBm "
                "OP1dB and 6.39 dB Minimum NF\" (Table 1), FOM = Gain[lin] BW-3dB[MHz] IP1dB[lin] / "
                "(Pdc[mW] (F[lin] - 1)), with the gain taken as a voltage ratio as in that table and IP1dB "
                "in mW. It is evaluated at tt for each band.")
        merits = [sheet.fom for sheet in self.sheets]
        lines = [
            ["Gain, peak Sdd21"] + [f"{fmt(fom['peak_db'])} dB at {plain(fom['peak_ghz'])} GHz, "
                                    f"{fmt(10 ** (fom['peak_db'] / 20))} as a voltage ratio" for fom in merits]
            + ["tt sparam.dat, extracted layout"],
            ["BW-3dB"] + [f"{fmt(fom['bandwidth_mhz'])} MHz ({fmt(fom['low_ghz'])} to {fmt(fom['high_ghz'])} GHz)"
                          for fom in merits] + ["tt sparam.dat, 3 dB below the peak, interpolated between points"],
            ["IP1dB"] + [f"{fmt(fom['ip1db_dbm'])} dBm, {fmt(10 ** (fom['ip1db_dbm'] / 10))} mW" for fom in merits]
            + [f"model at tt, row {listing(sorted({escape(fom['ip1db_row']) for fom in merits}))}"],
            ["Pdc"] + [f"{fmt(fom['power_mw'])} mW" for fom in merits]
            + [f"bias.supply_mw at tt, row {listing(sorted({escape(fom['power_row']) for fom in merits}))}"],
            ["F"] + [f"{fmt(fom['nf_db'])} dB, {fmt(10 ** (fom['nf_db'] / 10))} as a ratio" for fom in merits]
            + ["least NF in the band, tt noise.dat, extracted layout"],
            ["FOM"] + [fmt(fom["value"]) for fom in merits] + ["equation (5)"],
        ]
        runs = listing(f"{sheet.run.describe()} for {sheet.name}" for sheet in self.sheets)
        share = 60 // len(self.sheets)
        doc.table(f"The inputs of each band, from {runs}, are listed below.",
                  ["Input"] + [sheet.name for sheet in self.sheets] + ["Source"], lines,
                  [16] + [share] * len(self.sheets) + [84 - share * len(self.sheets)])

    def status_section(self, doc):
        doc.heading("9. Verification status", "=")
        runs = [sheet.run for sheet in self.sheets] + [self.core]
        for number_, run in enumerate(runs, 1):
            doc.heading(f"9.{number_} {run.config.path}", "-")
            doc.add(f"{run.describe()} gave the verdict SIGNOFF {run.report['verdict']}.")
            not_run = run.report.get("not_run", [])
            if not_run:
                doc.add("These checks were not run: " + ", ".join(escape(name) for name in not_run) + ".")
            lines = []
            for check, result in run.checks.items():
                items = result.get("items", [])
                notes = [f"note: {escape(note)}" for note in result.get("notes", [])]
                if check == "spec":
                    passed = sum(1 for item in items if item.get("status") == "pass")
                    failed = [item for item in items if item.get("status") != "pass"]
                    detail = [f"{passed} of {len(items)} items passed"]
                    detail += [f"{escape(item.get('name', '?'))}: {item.get('status')}, {escape(item.get('text', ''))}"
                               + (" (pending)" if item.get("pending") else "") for item in failed]
                else:
                    detail = [f"{escape(item.get('name', '?'))}: {item.get('status')}, {escape(item.get('text', ''))}"
                              for item in items]
                detail += notes
                lines.append([check, result.get("status", "no status"), detail or ["nothing to report"]])
            doc.table(f"Each check of {run.config.path} gave the result below.",
                      ["Check", "Status", "Result"], lines, [12, 10, 78])
        doc.heading(f"9.{len(runs) + 1} Pending", "-")
        doc.table("Each row of signoff/pending, printed as it stands, is listed below.",
                  ["Key", "Reason"], [[escape(key), escape(reason)] for key, reason in self.pending], [24, 76])


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet from the signoff runs of both bands and the core")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "sicboost"),
                        help="run folder of the whole amplifier in the lower band")
    parser.add_argument("--high-run", default=os.path.join(ROOT, "build", "signoff", "sicboost_high"),
                        help="run folder of the whole amplifier in the higher band")
    parser.add_argument("--core-run", default=os.path.join(ROOT, "build", "signoff", "core"),
                        help="run folder of the drawn core")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for datasheet.rst and the PNGs")
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.out):
            raise DatasheetError(f"{args.out}: no such folder")
        runs = [Run(args.run, "--run"), Run(args.high_run, "--high-run")]
        sheet = Datasheet(runs, Run(args.core_run, "--core-run"), args.out)
        written = sheet.write()
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        print("make_datasheet: no datasheet written", file=sys.stderr)
        return 1
    for path in written:
        print(f"make_datasheet: wrote {project_path(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
