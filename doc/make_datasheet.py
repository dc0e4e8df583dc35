#!/usr/bin/env python3
# ============================================================================
# make_datasheet.py    datasheet and curves from the signoff runs
# ============================================================================
import argparse
import contextlib
import csv
import datetime
import hashlib
import json
import math
import os
import re
import statistics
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
from measure import MeasurementError, band, mixed_mode, spice, touchstone  # noqa: E402
from measure.noise_parameters import REFERENCE_OHM, NoiseParameters  # noqa: E402
from measure.sparam_bench import STRETCH_BAND  # noqa: E402
from model import bench as model_bench  # noqa: E402

GENERATOR = "doc/make_datasheet.py"
GHZ = 1e9
VALUES_HEADER, LOGS = ["row", "where", "value", "unit", "netlist"], ("run.log", "post.log", "command.log")
ROW_HEADER = (["Row", "Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Judged at", "Source", "Status"],
              [12, 24, 9, 7, 7, 7, 6, 10, 8, 10])
YIELD_HEADER = (["Row", "Corner", "Samples", "Mean", "Sigma", "Unit", "Limit of the mean", "Margin (sigma)",
                 "Mean and sigma from", "Status"], [12, 8, 7, 7, 7, 5, 15, 8, 19, 12])
NF_FIGURES = (("NF", "nf_db"), ("NF from 70 ohm", "nf_70_db"), ("NF from 100 - j60 ohm", "nf_xm60_db"),
              ("NF from 100 + j60 ohm", "nf_xp60_db"))
ERROR_FIGURES = (("Gain error, magnitude", "gain_error_db"), ("NF error from 70 ohm, magnitude", "nf_error_70_db"),
                 ("NF error from 100 - j60 ohm, magnitude", "nf_error_xm60_db"),
                 ("NF error from 100 + j60 ohm, magnitude", "nf_error_xp60_db"),
                 ("NF error from a reactive source, larger of the two", "nf_error_reactive_db"))

# Reference current that the IP asks for at iref, at 27 C. With IREF_PTAT it
# follows absolute temperature; set it False for a fixed reference.
IREF_UA = 100.0
IREF_PTAT = True

# The locked limits name the 1.8 V cascode supply vdd and the 1.2 V supply vdd_cb.
SUPPLY_OF_CORNER = {"vcc_cas": "vdd", "vcc_cb": "vdd_cb"}
SUPPLIES = ("vcc_cb", "vcc_cas")

TOP_PORTS = {
    "in_p":    ("input", "RF input, positive side"),
    "in_n":    ("input", "RF input, negative side"),
    "out_p":   ("output", "RF output, positive side"),
    "out_n":   ("output", "RF output, negative side"),
    "vcc_cb":  ("supply", "common-base stage, bias mirror and T1 centre tap"),
    "vcc_cas": ("supply", "cascode stage and T2 centre tap"),
    "gnd":     ("supply", "ground and substrate"),
    "iref":    ("input", "reference current into the pin"),
    "en":      ("input", "enable, high turns the bias on"),
}

# The top level holds the band's coil set (xcoils) and the drawn core (xcore),
# and the blocks sit one level down in either, in the order of the signal.
BLOCKS = {
    "xbalun": ("input balun", "Input balun"),
    "xopdc":  ("OPDC common-base stage Q1", "OPDC CB stage"),
    "xt1":    ("interstage transformer T1", "T1"),
    "xcas":   ("cascode stage Q2/Q3", "Cascode stage"),
    "xout":   ("output match", "Output match"),
    "xt2":    ("output transformer T2", "T2"),
    "xbias":  ("bias mirror", "Bias mirror"),
}
WINDINGS, COUPLINGS = ("lp", "lb", "le", "ls"), ("k12", "k13", "k23", "k")

class DatasheetError(Exception):
    """An input that is missing, garbled or at odds with another."""

# ============================================================================
# Reading the runs
# ============================================================================
def need(condition, message):
    if not condition:
        raise DatasheetError(message)

def read_data(path, what):
    kind, parse = ("JSON", json.loads) if path.endswith(".json") else ("TOML", tomllib.loads)
    try:
        return parse(band.read_text(path, what))
    except ValueError as error:
        raise DatasheetError(f"{path}: not readable {kind} ({error})") from None

@contextlib.contextmanager
def reading(path):
    """A missing key or a value of the wrong kind in the file is a garbled input."""
    try:
        yield
    except KeyError as error:
        raise DatasheetError(f"{path}: no {error.args[0]}") from None
    except (TypeError, ValueError, IndexError, AttributeError, MeasurementError) as error:
        raise DatasheetError(f"{path}: garbled, {error}") from None

def finite(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    return float(value)

def printed(text, name, where):
    try:
        return model_bench.figure_from_log(text, name)
    except (model_bench.BenchError, ValueError) as error:
        raise DatasheetError(f"{where}: {error}") from None

def project_path(path):
    absolute = os.path.abspath(path)
    return os.path.relpath(absolute, ROOT) if absolute.startswith(ROOT + os.sep) else path

def row_kind(row):
    return "yield" if row["statistic"] != "worst" else "mismatch" if "samples" in row else "plain"

def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}" if "max" in row else "no limit"

class Run:
    def __init__(self, folder):
        self.folder = folder.rstrip("/")
        self.label, record = project_path(self.folder), self.folder + ".run"
        lines = [line.partition("=") for line in band.read_text(record, "run record").splitlines() if line.strip()]
        need(all(sign for _, sign, _ in lines), f"{record}: a line is not 'key = value'")
        self.record = {key.strip(): value.strip() for key, sign, value in lines}
        for key in ("config", "commit", "uncommitted", "date", "report"):
            need(self.record.get(key), f"{record}: no {key}" + " (the run did not finish)" * (key == "report"))
        with reading(record):
            self.when = datetime.datetime.strptime(self.record["date"], "%Y-%m-%dT%H:%M:%SZ")
        self.read_configuration(self.record["config"])

        # report, as the record names it
        path = self.report_path = os.path.join(self.folder, "report.json")
        self.report = read_data(path, "signoff report")
        with open(path, "rb") as handle:
            need(hashlib.sha256(handle.read()).hexdigest() == self.record["report"],
                 f"{path} is not the report that {record} names; run make signoff again")
        with reading(path):
            verdict, self.checks = self.report["verdict"], self.report["checks"]
            self.notes = [str(note) for note in self.checks["spec"].get("notes", [])]
            self.items = {str(item["name"]): dict(item, status=str(item["status"]))
                          for item in self.checks["spec"]["items"]}
        need(verdict in ("PASS", "OPEN", "FAIL"), f"{path}: verdict {verdict}, not of a whole run; make signoff")

        # values of the rows, in the order of values.csv
        self.values_path = os.path.join(self.folder, "spec", "values.csv")
        table = list(csv.reader(band.read_text(self.values_path, "row values").splitlines()))
        need(table and table[0] == VALUES_HEADER, f"{self.values_path}: header must be {','.join(VALUES_HEADER)}")
        units, self.values = {row["name"]: row["unit"] for row in self.rows}, {}
        for line_number, entry in enumerate(table[1:], 2):
            where = f"{self.values_path}: line {line_number}"
            need(len(entry) == 5 and units.get(entry[0]) == entry[3], f"{where} is not a row of {self.config} "
                 "as 'row,where,value,unit,netlist' in the row's unit")
            with reading(where):
                self.values.setdefault(entry[0], []).append((entry[1], finite(float(entry[2])), entry[4]))

    def read_configuration(self, path):
        self.config = path
        own = read_data(os.path.join(ROOT, path), "signoff configuration")
        with reading(path):
            locked = read_data(os.path.join(ROOT, own["include"]), "signoff limits") if "include" in own else {}
            self.name = own.get("name", os.path.splitext(os.path.basename(path))[0])
            self.library, self.corners = own.get("library", {}), locked.get("corner", []) + own.get("corner", [])
            self.corner_names = [str(corner["name"]) for corner in self.corners]
            self.rows = [dict(row, origin=origin, figure=str(row["figure"]), unit=row.get("unit", ""),
                              about=row.get("about", row["name"]), statistic=row.get("statistic", "worst"))
                         for origin, part in (("specification", locked), ("own", own)) for row in part.get("spec", [])]
            includes = list(own.get("spice", {}).get("include", []))
        need("tt" in self.corner_names, f"{path}: no corner named tt, so no typical figure")

        # the one band file among the [spice] includes, or none for a run without coils
        self.band_file, self.band = None, None
        for relative in includes:
            if band.is_band_text(band.read_text(os.path.join(ROOT, relative), f"[spice] include of {path}")):
                need(self.band is None, f"{path}: [spice] include names more than one band file")
                self.band_file, self.band = relative, band.read_band(os.path.join(ROOT, relative))

    def rows_of_figure(self, figure):
        return [row for row in self.rows if row["figure"] == figure]

    def status(self, row):
        if row.get("stretch"):
            said = [note.split(", ", 1)[1].split(":")[0] for note in self.notes
                    if note.startswith(f"stretch row {row['name']}, ")]
            need(said, f"{self.report_path}: no note on stretch row {row['name']}")
            return f"{said[0]} (stretch)"
        item = self.items.get(row["name"])
        need(item, f"{self.report_path}: the spec check has no item {row['name']}")
        word = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        return f"{word}, pending" if item.get("pending") else word

    def source(self, rows):
        figures = {row["figure"].split(".")[0] for row in rows}
        netlists = {entry[2] for row in rows for entry in self.values.get(row["name"], [])}
        need(netlists <= {"schematic", "configured", "layout"} and len(netlists) < 2,
             f"{self.values_path}: rows {', '.join(row['name'] for row in rows)} ran on netlists {sorted(netlists)}")
        if figures <= {"model"} or figures <= set(self.library.get("cells", [])):
            return "model" if figures <= {"model"} else "layout"
        return ("extracted layout" if self.library.get("layout") and netlists != {"schematic"} else "schematic") \
            if netlists else "not measured"

    def folder_of(self, bench, place):
        return os.path.join(self.folder, "spec", bench, re.sub(r"[^\w.+-]", "_", place))

    def describe(self):
        changes = " with uncommitted changes" if self.record["uncommitted"] == "yes" else ""
        return f"signoff run {self.config} at commit {self.record['commit']}{changes}, {self.when:%Y-%m-%d %H:%M} UTC"

# ============================================================================
# Figures that the datasheet works out
# ============================================================================
def row_figures(entries):
    """Least, typical (tt, or a lone value) and greatest of a row's (where, value) entries."""
    values = [value for _, value in entries]
    return min(values), dict(entries).get("tt", values[0] if len(values) == 1 else None), max(values)

def three_sigma_spread(values):
    """Mean and sigma from the mean minus and the mean plus three sigma, in either order."""
    low, high = sorted(values)
    return (low + high) / 2, (high - low) / 6

def sample_spread(values):
    """Mean and sample standard deviation, the sigma that signoff takes."""
    return statistics.fmean(values), statistics.stdev(values)

def margin_in_sigma(limit_row, mean, sigma):
    """Sigmas from the mean to the nearer limit, negative where the mean lies beyond it."""
    return min(sign * (mean - limit_row[key]) for key, sign in (("min", 1), ("max", -1)) if key in limit_row) / sigma

def yield_lines(run, row, status):
    statistic, limit_row, unit = row["statistic"], row, row["unit"]
    if statistic not in ("3sigma", "mean"):
        # the row limits a spread, so the mean is set against the binding row of the figure
        binding = [other for other in run.rows_of_figure(row["figure"]) if row_kind(other) == "plain"]
        limit_row = min(binding, key=lambda other: (bool(other.get("stretch")), other["origin"] != "specification"),
                        default=None)
        unit = limit_row["unit"] if limit_row and statistic == "sigma/mean" else unit
    entries, lines = run.values.get(row["name"], []), []
    places = {place: [value for where, value, _ in entries if where == place] for place, _, _ in entries}
    for place, values in places.items():
        match = re.fullmatch(rf"(.+), {re.escape(statistic)} of (\d+) samples", place)
        need(match, f"{run.values_path}: row {row['name']} at {place!r}, not 'CORNER, {statistic} of N samples'")
        if statistic == "3sigma":
            need(len(values) == 2, f"{run.values_path}: row {row['name']} holds {len(values)} values at {place}, "
                                   "not the mean minus and the mean plus three sigma")
            (mean, sigma), origin = three_sigma_spread(values), "mean minus and plus three sigma in values.csv"
        else:
            bench, quantity = row["figure"].split(".", 1)
            found = []
            for sample in range(1, int(match.group(2)) + 1):
                folder = run.folder_of(bench, f"{match.group(1)} sample {sample}")
                logs = [os.path.join(folder, log) for log in LOGS if os.path.isfile(os.path.join(folder, log))]
                need(logs, f"{folder}: no such run folder or no log in it, so row {row['name']} lacks sample {sample}")
                found.append(printed("\n".join(band.read_text(log, "bench log") for log in logs), quantity,
                                     " and ".join(logs)))
            (mean, sigma), origin = sample_spread(found), f"{row['figure']} printed by the run of each sample"
        need(sigma > 0, f"{run.values_path}: row {row['name']} at {place} has no spread")
        limit = f"{limit_text(limit_row)} {unit}, row {limit_row['name']}" if limit_row else "no binding row"
        lines.append([escape(row["name"]), match.group(1), match.group(2), fmt(mean), fmt(sigma), unit or "-",
                      escape(limit), fmt(margin_in_sigma(limit_row, mean, sigma)) if limit_row else "-",
                      escape(origin), status])
    return lines or [[escape(row["name"]), "-", str(row["samples"]), "no value", "no value", unit or "-", "-", "-",
                      "not measured", status]]

def bandwidth_3db(frequency, gain_db):
    """Edges where the gain falls 3 dB below its peak, interpolated linearly."""
    frequency, gain_db = np.asarray(frequency, dtype=float), np.asarray(gain_db, dtype=float)
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0

    def edge(step):
        index = peak
        while 0 <= index + step < len(gain_db) and gain_db[index + step] >= level:
            index += step
        outer = index + step
        need(0 <= outer < len(gain_db),
             f"Sdd21 does not fall 3 dB below its peak at the {'low' if step < 0 else 'high'} end of the sweep")
        fraction = (gain_db[index] - level) / (gain_db[index] - gain_db[outer])
        return frequency[index] + fraction * (frequency[outer] - frequency[index])

    return edge(-1), edge(+1), float(frequency[peak]), float(gain_db[peak])

def figure_of_merit(gain_db, bandwidth_mhz, ip1db_dbm, power_mw, nf_db):
    """Equation (5) of the OPDC E-band LNA paper, gain as a voltage ratio."""
    return 10 ** (gain_db / 20) * bandwidth_mhz * 10 ** (ip1db_dbm / 10) / (power_mw * (10 ** (nf_db / 10) - 1))

def asked_reference(temperatures):
    if not IREF_PTAT:
        return f"{plain(IREF_UA)} uA"
    ends = [f"{IREF_UA * (temperature + 273.15) / (27 + 273.15):.1f} uA at {plain(temperature)} C"
            for temperature in (min(temperatures), max(temperatures))]
    return f"{plain(IREF_UA)} uA at 27 C, proportional to absolute temperature ({', '.join(ends)})"

# ============================================================================
# Netlists of the top level, the core and the coil sets
# ============================================================================
def parse_subcircuits(relative):
    # comments go line by line before the continuations are joined, as a ';' may end any line of a statement
    text = band.read_text(os.path.join(ROOT, relative), "circuit")
    lines = [line.split(";", 1)[0].strip() for line in text.splitlines()]
    text = "\n".join(line for line in lines if line and not line.startswith(("*", "$"))).replace("\n+", " ")
    subcircuits, current = {}, None
    for words in map(str.split, text.splitlines()):
        head, bare = words[0].lower(), [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if head == ".subckt":
            current = subcircuits[bare[0].lower()] = {"file": relative, "ports": bare[1:], "params": params,
                                                      "instances": []}
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            current["instances"].append({"name": head, "nodes": bare[:-1], "of": bare[-1], "params": params})
    return subcircuits

def describe_blocks(subcircuits):
    """Blocks inside the coil set and the drawn core, with their devices and supplies."""
    blocks = {}
    for container in subcircuits["sicboost"]["instances"]:
        outer = subcircuits.get(container["of"].lower())
        need(outer, f"{container['name']}: subcircuit {container['of']} is not defined")
        nodes = dict(zip(outer["ports"], container["nodes"]))
        for instance in outer["instances"]:
            name, inner = instance["name"], subcircuits.get(instance["of"].lower())
            need(name in BLOCKS and inner, f"instance {name} of {outer['file']} is not a block of the diagram")
            devices = [device["of"] for device in inner["instances"]]
            block = blocks[name] = {
                "title": BLOCKS[name][0], "of": instance["of"], "file": inner["file"], "ports": inner["ports"],
                "container": container["name"], "placed": outer["file"], "coil": instance["of"] in ("balun", "xfmr2"),
                "nodes": [nodes.get(node, node) for node in instance["nodes"]],
                "devices": ", ".join(f"{devices.count(model)} {model}" for model in
                                     sorted(dict.fromkeys(devices), key=lambda model: -devices.count(model))),
                "params": dict(inner["params"], **instance["params"])}
            block["supplies"] = [net for net in SUPPLIES if net in block["nodes"]]
    need(len(blocks) == len(BLOCKS), f"the top level holds no {', '.join(set(BLOCKS) - set(blocks))}")

    # Collectors reach their supply through a winding's centre tap.
    fed = {}
    for block in (block for block in blocks.values() if block["coil"]):
        node_of = dict(zip(block["ports"], block["nodes"]))
        for letter in sorted(port[0] for port in block["ports"] if re.fullmatch(r"[a-z]c", port)):
            if node_of[letter + "c"] in SUPPLIES:
                fed.update({node_of[letter + end]: f"{node_of[letter + 'c']} through {block['title']}"
                            for end in "12"})
    for block in blocks.values():
        through = [] if block["coil"] else sorted({fed[node] for node in block["nodes"] if node in fed})
        block["feeds"] = block["supplies"] + [text for text in through if text.split()[0] not in block["supplies"]]
    return blocks

def coil_values(block, where):
    params = block["params"]
    need("q" in params and "f0" in params, f"{where}: {block['of']} gives no q or no f0")
    windings = [f"{key} {short(spice.number(params[key]) * 1e12)} pH" for key in WINDINGS if key in params]
    return windings, [f"{key} {params[key]}" for key in COUPLINGS if key in params], \
        f"Q {params['q']} at {plain(spice.number(params['f0']) / GHZ)} GHz"

# ============================================================================
# Text and curves
# ============================================================================
def fmt(value):
    return "0" if value == 0 else f"{value:,.0f}" if abs(value) >= 1000 else f"{value:#.3g}".rstrip(".")

def short(value):
    return fmt(value) if abs(value) >= 1000 else f"{value:.3g}"

def plain(value):
    return f"{value:g}"

def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]

def impedance(resistance, reactance, unit=" ohm"):
    imaginary = f" {'+' if reactance > 0 else '-'} j{short(abs(reactance))}" if reactance else ""
    return f"{short(resistance)}{imaginary}{unit}"

def escape(text):
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", re.sub(r"([\\*`|])", r"\\\1", str(text)))

def wrap(text, indent=""):
    return textwrap.wrap(text, 78 - len(indent), break_long_words=False, break_on_hyphens=False) or [""]

class Document(list):
    def add(self, *paragraphs):
        for paragraph in paragraphs:
            self.extend(wrap(paragraph) + [""])

    def heading(self, title, mark):
        self.extend([title, mark * len(title), ""])

    def table(self, intro, header, rows, widths):
        self.add(intro)
        self.extend([".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""])
        for row in [header] + rows:
            for index, cell in enumerate(row):
                for count, paragraph in enumerate(cell if isinstance(cell, list) else [cell]):
                    lead = ("   * - " if index == 0 else "     - ") if count == 0 else " " * 7
                    self.extend([""] * bool(count) + [(" " * 7 if number_ else lead) + line for number_, line
                                                            in enumerate(wrap(str(paragraph), " " * 7))])
        self.append("")

    def figure(self, name, caption):
        self.extend([f".. figure:: {name}", "   :align: center", ""])
        self.extend(["   " + line for line in wrap(caption, "   ")] + [""])

def save(figure, path, runs, comment, source="extracted layout"):
    footer = "; ".join(run.describe() for run in runs)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(f"{footer}, {source}", 150)), fontsize=6, color="0.35")
    figure.savefig(path, dpi=100, bbox_inches="tight", pad_inches=0.05, metadata={
        "Software": None, "Description": comment,
        "Comment": f"Generated by {GENERATOR} from {' and '.join(run.label for run in runs)}. Do not edit."})
    plt.close(figure)

def plot_blocks(path, sheets, common):
    figure, axis = plt.subplots(figsize=(11, 4.6))
    axis.set(xlim=(0, 13.2), ylim=(-0.8, 4.9))
    axis.axis("off")
    colours = {False: "#dbe8f5", True: "#f5e6cc"}
    blocks, ports = sheets[0].blocks, common["sicboost"]["ports"]

    def box(x, y, width, height, title, detail, coil=False):
        axis.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.03", fc=colours[coil], ec="0.2"))
        axis.text(x + width / 2, y + height - 0.2, title, ha="center", va="center", fontsize=8, weight="bold")
        lines = [part for line in detail.split("\n") for part in textwrap.wrap(line, int(width * 17))]
        axis.text(x + width / 2, y + (height - 0.35) / 2, "\n".join(lines), ha="center", va="center", fontsize=6.5,
                  linespacing=1.3)

    def arrow(x0, y0, x1, y1, label=None, side="right"):
        axis.annotate("", xy=(x1, y1), xytext=(x0, y0), arrowprops={"arrowstyle": "->", "color": "0.2", "linewidth": 1})
        if label:
            axis.text((x0 + x1) / 2 + (0.06 if side == "right" else -0.06), (y0 + y1) / 2, label, fontsize=7,
                      va="center", ha="left" if side == "right" else "right")

    def spread(names, centre, pitch):
        return zip(centre + pitch * (np.arange(len(names)) - (len(names) - 1) / 2), names)

    # a coil's windings in each band, from the band's own coil set
    def coil_detail(name):
        windings = [[winding.split() for winding in coil_values(sheet.blocks[name], sheet.run.band_file)[0]]
                    for sheet in sheets]
        return "\n".join([" / ".join(key for key, _, _ in windings[0]) + " (pH)"] + [
            f"{sheet.name.removesuffix(' GHz')}: " + " / ".join(value for _, value, _ in found)
            for sheet, found in zip(sheets, windings)])

    # signal path
    row_y, height, width = 2.5, 1.65, 1.72
    order = list(BLOCKS)[:-1]
    # units of one side of each pair, xq1a_1 to xq1a_5 for five
    units = {prefix: sum(device["name"].startswith(f"{prefix}a_") for device in common[block]["instances"])
             for block, prefix in (("opdc_stage", "xq1"), ("cascode_stage", "xq2"), ("cascode_stage", "xq3"))}
    details = {"xopdc": f"Q1: 2 x {units['xq1']}\nnpn13G2", "xout": blocks["xout"]["devices"],
               "xcas": f"Q2: 2 x {units['xq2']}, Q3: 2 x {units['xq3']}\nnpn13G2"}
    left = {name: 0.75 + index * (width + 0.28) for index, name in enumerate(order)}
    centre = {name: x + width / 2 for name, x in left.items()}
    for name in order:
        coil = blocks[name]["coil"]
        box(left[name], row_y, width, height, BLOCKS[name][1], coil_detail(name) if coil else details[name], coil)
        for offset, net in spread(blocks[name]["supplies"], centre[name], 0.3):
            axis.text(offset, 4.7, net, ha="center", fontsize=7)
            arrow(offset, 4.65, offset, row_y + height + 0.05)
    for name, next_name in zip(order, order[1:]):
        arrow(left[name] + width + 0.05, row_y + height / 2, left[next_name] - 0.05, row_y + height / 2)

    # ports
    middle, end = row_y + height / 2, left["xt2"] + width
    for x, start, stop, prefix in ((0.05, 0.45, 0.7, "in_"), (end + 0.35, end + 0.05, end + 0.3, "out_")):
        axis.text(x, middle, "\n".join(port for port in ports if port.startswith(prefix)), ha="left", va="center",
                  fontsize=8)
        arrow(start, middle, stop, middle)

    # bias mirror, its feeds and its pins
    bias = blocks["xbias"]
    bias_left, bias_right = left["xopdc"], left["xcas"] + width
    box(bias_left, 0.75, bias_right - bias_left, 0.95, "Bias mirror", "\n".join(textwrap.wrap(bias["devices"], 60)))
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

    coil_files, core_file = listing(sheet.run.band_file for sheet in sheets), blocks["xopdc"]["placed"]
    axis.legend(handles=[Patch(facecolor=colours[coil], edgecolor="0.2", label=label) for coil, label in (
        (False, f"common to every band: drawn core (xcore, {core_file})"),
        (True, f"changes with the band: coil models outside the core (xcoils, coil_set of {coil_files})"))],
        loc="lower right", bbox_to_anchor=(1.0, 0.0), fontsize=6.5, frameon=False)
    axis.text(13.15, 0.45, "gnd reaches every block", ha="right", fontsize=7)
    save(figure, path, [sheet.run for sheet in sheets],
         f"block diagram from {common['sicboost']['file']}, {core_file} and {coil_files}", "schematic netlists")

class BandSheet:
    def __init__(self, run):
        self.run, self.band, self.blocks = run, run.band, None
        self.name = f"{plain(run.band.low / GHZ)} to {plain(run.band.high / GHZ)} GHz"
        self.key = os.path.splitext(os.path.basename(run.band_file))[0].removeprefix("band_")
        corners, rows = run.corner_names, run.rows
        self.sparam = {corner: self.read_sparam(corner) for corner in corners}
        self.noise = {corner: self.read_noise(corner) for corner in corners}
        self.model = {corner: self.read_model(corner) for corner in corners}
        self.differential = 2 * self.sparam["tt"]["z0"]

        self.statuses = {row["name"]: run.status(row) for row in rows}
        self.yields = [line for row in rows if row_kind(row) == "yield"
                       for line in yield_lines(run, row, self.statuses[row["name"]])]

        # figure of merit at tt, from the first binding row of each figure
        sparam = self.sparam["tt"]
        low, high, peak_ghz, peak_db = bandwidth_3db(sparam["frequency"] / GHZ, sparam["sdd21_db"])
        self.typical = []
        for count, figure in enumerate(("model.ip1db_dbm", "bias.supply_mw"), 1):
            self.typical += [(row["name"], value) for row in run.rows_of_figure(figure) if row_kind(row) == "plain"
                             and not row.get("stretch") for place, value, _ in run.values.get(row["name"], [])
                             if place == "tt"][:1]
            need(len(self.typical) == count, f"{run.values_path}: no binding row of {figure} has a value at tt")
        (_, ip1db), (_, power), nf = *self.typical, self.noise["tt"]["nf_min_db"]
        self.merit = [f"{fmt(peak_db)} dB at {plain(peak_ghz)} GHz, {fmt(10 ** (peak_db / 20))} as a voltage ratio",
                      f"{fmt((high - low) * 1e3)} MHz ({fmt(low)} to {fmt(high)} GHz)",
                      f"{fmt(ip1db)} dBm, {fmt(10 ** (ip1db / 10))} mW", f"{fmt(power)} mW",
                      f"{fmt(nf)} dB, {fmt(10 ** (nf / 10))} as a ratio",
                      fmt(figure_of_merit(peak_db, (high - low) * 1e3, ip1db, power, nf))]

    def read_sparam(self, corner):
        folder = self.run.folder_of("sparam", corner)
        network = touchstone.from_wrdata(os.path.join(folder, "sparam.dat"), 4)
        log = os.path.join(folder, "post.log")
        sdd, _ = mixed_mode.split(network)
        return {"frequency": sdd.f, "sdd21_db": band.db20(sdd.s[:, 1, 0]), "sdd11_db": band.db20(sdd.s[:, 0, 0]),
                "sdd22_db": band.db20(sdd.s[:, 1, 1]), "z0": float(np.real(network.z0[0, 0])),
                "sdd12_max_db": printed(band.read_text(log, "sparam figures"), "sdd12_max_db", log)}

    def read_noise(self, corner):
        path = os.path.join(self.run.folder_of("noise", corner), "noise.dat")
        text = band.read_text(path, "NF of the noise bench")
        with reading(path):
            table = np.loadtxt(text.splitlines(), ndmin=2)
            need(table.shape[1] == 2, f"{path}: expected two columns (frequency, NF in dB), found {table.shape[1]}")
            least = band.least(table[:, 0], table[:, 1], self.band.low, self.band.high)
        return {"frequency": table[:, 0], "nf_db": table[:, 1], "nf_min_db": least}

    def read_model(self, corner):
        path = os.path.join(self.run.folder_of("model", corner), "model_fit.json")
        data = read_data(path, "model fit of the model bench")
        keys = [key for _, key in NF_FIGURES] + ["sdd21_db", "sdd11_db"]
        with reading(path):
            need(data["corner"] == corner, f"{path}: fit of corner {data['corner']!r}, not {corner}")
            parameters = [{"name": str(one["name"]), "about": str(one["about"]), "unit": str(one["unit"]),
                           "value": finite(one["value"])} for one in data["parameters"]]
            fit = {part: {key: finite(data[part][key]) for key in wanted}
                   for part, wanted in (("transistor", keys),
                                        ("model", keys + [key for _, key in ERROR_FIGURES] + ["ip1db_dbm"]))}
            drive, sweep = (np.array([[finite(point["pin_dbm"]), finite(point["gain_db"])] for point in points])
                            for points in (data["transistor"]["drive"], data["sweep"]))
            table = data["noise_parameters"]
            found = {key: finite(table[key]) for key in ("nfmin_db", "rn_ohm", "reference_ohm", "residual_db")}
            zopt = complex(*map(finite, table["zopt_ohm"]))
            sources = [(finite(one["r_ohm"]), finite(one["x_ohm"])) for one in table["sources"]]
        need(parameters and len(drive) == 2 and len(sweep) > 2 and np.all(np.diff(sweep[:, 0]) > 0),
             f"{path}: needs parameters, two drive levels and a sweep of rising input power")
        need(zopt and found["reference_ohm"] == REFERENCE_OHM and len({x == 0 for _, x in sources}) == 2,
             f"{path}: noise_parameters: Zopt zero, another reference or not both resistive and reactive sources")
        optimum = NoiseParameters(1.0, found["rn_ohm"], 1 / zopt, found["residual_db"])
        found.update(zopt=zopt, gamma=(optimum.gamma_opt_mag, optimum.gamma_opt_deg), sources=sources)
        return dict(fit, parameters=parameters, drive=drive, sweep=sweep, noise_parameters=found)

    def curve(self, path, title, ylabel, data=None, key=None, limits=(), xlim=None):
        """Every corner of data[corner][key] against frequency, or the model's compression at tt without data."""
        figure, axis = plt.subplots(figsize=(6.4, 2.9))
        fit, shown = self.model["tt"], []
        if data is None:
            axis.plot(*fit["sweep"].T, color="C0", linewidth=1.0, label="model, transient sweep")
            axis.plot(*fit["drive"].T, "o", color="C3", markersize=4, label="transistors, extracted layout")
            axis.axvline(fit["model"]["ip1db_dbm"], color="C0", linestyle=":", linewidth=1.0,
                         label=f"model IP1dB, {fmt(fit['model']['ip1db_dbm'])} dBm")
            for row in self.run.rows_of_figure("model.ip1db_dbm"):
                axis.axvline(row["min"], color="0.2", linestyle="--", linewidth=1.0,
                             label=f"limit, IP1dB {limit_text(row)} {row['unit']}")
        for index, (corner, values) in enumerate((data or {}).items()):
            axis.plot(values["frequency"] / GHZ, values[key], color=plt.get_cmap("tab10")(index), linewidth=1.0,
                      label=corner)
            shown.append(values[key][(values["frequency"] >= xlim[0] * GHZ) & (values["frequency"] <= xlim[1] * GHZ)])
        for name, low, high in limits:
            for row in (row for row in self.run.rows_of_figure(name) if "samples" not in row):
                word, style = ("stretch", ":") if row.get("stretch") else ("limit", "--")
                narrow = high - low < 2.5 * GHZ
                span = f"at {plain(low / GHZ)} GHz" if narrow else f"over {plain(low / GHZ)} to {plain(high / GHZ)} GHz"
                ends = ((low + high) / 2 - GHZ, (low + high) / 2 + GHZ) if narrow else (low, high)
                only = f" ({', '.join(row['corners'])})" if row.get("corners") else ""
                value = row.get("max", row.get("min"))
                axis.plot([ends[0] / GHZ, ends[1] / GHZ], [value, value], style, color="0.2", linewidth=1.0,
                          label=f"{word} {span}, {limit_text(row)} {row['unit']}".rstrip() + only)
                shown.append(np.array([value]))
        if data:
            axis.axvspan(self.band.low / GHZ, self.band.high / GHZ, color="0.9", zorder=0, label=f"band, {self.name}")
            axis.set_xlim(*xlim)
        if data is self.sparam:
            axis.set_ylim(max(np.concatenate(shown).min(), -40) - 2, np.concatenate(shown).max() + 2)
        for dress, text in ((axis.set_xlabel, "frequency (GHz)" if data else "input power (dBm)"),
                            (axis.set_ylabel, ylabel), (axis.set_title, title)):
            dress(text, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        save(figure, path, [self.run], *([f"{ylabel.split()[0]} against frequency, {self.name} band"] if data else [
            f"compression of the model with the transistor drive levels, {self.name} band",
            "model, drive levels on the extracted layout"]))

    def plot(self, paths):
        edges, span = (self.band.low, self.band.high), (40, 110)
        for key, limits in (("sdd21", [("sparam.sdd21_db", self.band.centre, self.band.centre),
                                       ("sparam.sdd21_min_86_db", *STRETCH_BAND)]),
                            ("sdd11", [("sparam.sdd11_max_db", *edges)]), ("sdd22", [("sparam.sdd22_max_db", *edges)])):
            self.curve(paths[key], f"{key.capitalize()} at every corner, {self.name} band, extracted layout",
                       f"{key.capitalize()} (dB)", self.sparam, f"{key}_db", limits, span)
        self.curve(paths["nf"], f"NF from .noise at every corner, {self.name} band, extracted layout", "NF (dB)",
                   self.noise, "nf_db", [("noise.nf_max_db", *edges)], (edges[0] / GHZ - 1, edges[1] / GHZ + 1))
        self.curve(paths["compression"], f"Gain at {plain(self.band.centre / GHZ)} GHz against input power, tt, "
                   f"{self.name} band", "Sdd21 (dB)")

# ============================================================================
# Datasheet
# ============================================================================
class Datasheet:
    def __init__(self, runs, core, out):
        need(all(run.band for run in runs) and all(low.band.high < high.band.low for low, high in zip(runs, runs[1:])),
             f"{listing(run.label for run in runs)} must judge a band each, from the lowest band up")
        self.core, self.out, self.sheets = core, out, [BandSheet(run) for run in runs]
        with reading(listing(run.config for run in runs)):
            self.temperatures = [finite(corner["temp"]) for run in runs for corner in run.corners]

        # netlists; the diagram shows the first band's wiring, with the coil values of every band
        self.common = {}
        for name in sorted(os.listdir(os.path.join(ROOT, "circuit"))):
            if name.endswith(".sp") and f"circuit/{name}" not in [run.band_file for run in runs]:
                self.common.update(parse_subcircuits(f"circuit/{name}"))
        need("sicboost" in self.common and set(self.common["sicboost"]["ports"]) <= set(TOP_PORTS),
             "circuit/*.sp: no .subckt sicboost, or a port of it that the datasheet does not describe")
        self.top = self.common["sicboost"]
        for sheet in self.sheets:
            sheet.blocks = describe_blocks(dict(self.common, **parse_subcircuits(sheet.run.band_file)))

        # reference current of the testbenches
        match = re.search(r"^bsource\s+\S+\s+\S+\s+i\s*=\s*([0-9.]+)u\b.*$", band.read_text(
            os.path.join(ROOT, "benches", "fixtures.sp"), "bench fixtures"), re.MULTILINE | re.IGNORECASE)
        need(match, "benches/fixtures.sp: no reference current source (bsource ... i = N u)")
        iref, follows = float(match.group(1)), "temper" in match.group(0).lower()
        self.iref_bench = f"{plain(iref)} uA at 27 C, following temperature" if follows else f"a fixed {plain(iref)} uA"
        self.iref_agrees = follows == IREF_PTAT and math.isclose(iref, IREF_UA)

        self.core_statuses = {row["name"]: core.status(row) for row in core.rows}
        self.pending = [line.split(None, 1) for line in band.read_text(os.path.join(ROOT, "signoff", "pending"),
                                                                        "pending list").splitlines() if line.strip()]
        need(all(len(words) == 2 for words in self.pending), "signoff/pending: a row gives no reason")

        path, self.layout = os.path.join(out, "core_layout.png"), core.library.get("layout", "")
        need(os.path.isfile(path), f"{path}: no such file; doc/layout_image.py writes it (make datasheet)")

    def supply(self, net):
        key, found, typical = SUPPLY_OF_CORNER[net], [], set()
        for sheet in self.sheets:
            with reading(sheet.run.config):
                levels = {corner["name"]: finite(dict(corner.get("params", {}), **corner)[key])
                          for corner in sheet.run.corners}
            found, typical = found + list(levels.values()), typical | {levels["tt"]}
        need(len(typical) == 1, f"the bands set {key} at tt to {sorted(typical)} V")
        return f"{plain(typical.pop())} V", f"{plain(min(found))} to {plain(max(found))} V"

    def write(self):
        names = [{key: f"curve_{key}_{sheet.key}.png" for key in ("sdd21", "sdd11", "sdd22", "nf", "compression")}
                 for sheet in self.sheets]
        plot_blocks(os.path.join(self.out, "block_diagram.png"), self.sheets, self.common)
        for sheet, files in zip(self.sheets, names):
            sheet.plot({curve: os.path.join(self.out, name) for curve, name in files.items()})
        labels = listing([sheet.run.label for sheet in self.sheets] + [self.core.label])
        doc = Document([f".. Generated by {GENERATOR} from {labels}.", ".. Do not edit. Run make datasheet.", "",
                        "=" * 18, "sicboost datasheet", "=" * 18, ""])
        rows = [[sheet.name, sheet.run.config, sheet.run.band_file, f"{sheet.run.describe()}, extracted core between "
                 f"the band's coil models", f"SIGNOFF {sheet.run.report['verdict']}"] for sheet in self.sheets]
        doc.table("Every figure below names the signoff run that made it. The runs, one for each band and one for the "
                  "drawn core alone, are listed below.", ["Band", "Configuration", "Band file", "Run", "Verdict"], rows
                  + [["drawn core alone", self.core.config, "none", self.core.describe(),
                      f"SIGNOFF {self.core.report['verdict']}"]], [14, 20, 18, 34, 14])
        for section in (self.description, self.blocks_and_ports, self.electrical, self.curves, self.models,
                        self.layout_and_merit, self.verification):
            section(doc, names)
        with open(os.path.join(self.out, "datasheet.rst"), "w", encoding="utf-8") as handle:
            handle.write("\n".join(doc).rstrip() + "\n")
        return ["datasheet.rst", "block_diagram.png"] + [name for files in names for name in files.values()]

    def description(self, doc, _):
        (cb, cb_range), (cas, cas_range) = self.supply("vcc_cb"), self.supply("vcc_cas")
        qualities = sorted({block["params"]["q"] for sheet in self.sheets for block in sheet.blocks.values()
                            if block["coil"]})
        caveat = "" if self.iref_agrees else (
            f" The testbenches of {listing(sheet.run.describe() for sheet in self.sheets)} fed {self.iref_bench} "
            "instead, so their figures were simulated without the reference that the IP asks for.")
        doc.heading("1. Description", "=")
        doc.add(
            f"sicboost is a differential low-noise amplifier for {listing(sheet.name for sheet in self.sheets)}, "
            "for the receive path of an E-band point-to-point backhaul radio on IHP SG13G2. Its input stage is an "
            "npn13G2 common-base pair whose three-winding balun drives each emitter and, in antiphase, the base of the "
            "same device, raising the effective transconductance (out-of-phase dual coupling, OPDC, after \"A "
            "74.8-88.8 GHz Wideband CMOS LNA Achieving +4.73 dBm OP1dB and 6.39 dB Minimum NF\", Section II.C). An "
            "interstage transformer T1 feeds an npn13G2 cascode pair, and an output transformer T2 drives the "
            f"{plain(self.sheets[0].differential)} ohm differential output.",
            "One drawn core serves every band. The band is set by the coil set around the core, the balun, T1 and "
            f"T2, which the band files hold ({listing(f'{s.run.band_file} for {s.name}' for s in self.sheets)}).",
            f"The common-base stage runs from vcc_cb at {cb} and the cascode stage from vcc_cas at {cas}. The corners "
            f"take vcc_cb from {cb_range}, vcc_cas from {cas_range} and the temperature from "
            f"{plain(min(self.temperatures))} to {plain(max(self.temperatures))} C. A current mirror fed from the "
            "reference current at iref biases both stages, and the en pin turns the bias off. At iref the IP asks "
            f"for {asked_reference(self.temperatures)}." + caveat,
            f"The balun, T1 and T2 are lumped coupled-inductor models with a Q of {listing(qualities)} at the centre "
            "of their band, outside the drawn core because extraction carries capacitance but no inductance. The core "
            "holds every transistor, resistor and MIM capacitor.")

    def blocks_and_ports(self, doc, _):
        blocks, band_files = self.sheets[0].blocks, [sheet.run.band_file for sheet in self.sheets]
        doc.heading("2. Block diagram", "=")
        doc.figure("block_diagram.png", "Block diagram from the schematic netlists "
                   f"{listing([self.top['file'], blocks['xopdc']['placed']] + band_files)}, the coils from the band's "
                   f"coil set ({'; '.join(sheet.run.describe() for sheet in self.sheets)}, schematic netlists).")
        rows = []
        for name, block in ((name, blocks[name]) for name in BLOCKS):
            placed, contents = [f"{block['of']} of {block['file']}, common to every band"], block["devices"]
            if block["coil"]:
                placed = [f"coil_set of {path}" for path in band_files] + [f"{block['of']} of {block['file']}"]
                found = [coil_values(sheet.blocks[name], sheet.run.band_file) for sheet in self.sheets]
                contents = [f"{sheet.name}: {', '.join(wound + coupled)}, {q}" for sheet, (wound, coupled, q) in
                            zip(self.sheets, found)]
            rows.append([block["title"], f"{block['container']}.{name} ({block['of']})", placed, contents,
                         ", ".join(block["feeds"]) or "none"])
        doc.table("The blocks of the top level are listed below as the netlists hold them, the coil set (xcoils) from "
                  f"the band file of each band ({listing(band_files)}) and the drawn core (xcore) common to all.",
                  ["Block", "Instance", "Defined in", "Contents", "Supply"], rows, [16, 14, 20, 38, 12])

        differential = f", {plain(self.sheets[0].differential)} ohm differential"
        extra = {"in_p": f"{differential}, balun primary with its centre tap at ground", "in_n": differential,
                 "out_p": f"{differential}, T2 secondary with its centre tap at ground", "out_n": differential, "gnd": "",
                 "en": " (vcc_cb level), low turns it off. Hold en low until iref is present. With en high and no "
                       "reference current, the cascode devices see more than 1.6 V DC.",
                 "iref": f", {asked_reference(self.temperatures)}. The testbenches of these runs feed "
                         f"{self.iref_bench} from a source on vcc_cb.",
                 **{net: ", {} ({})".format(*self.supply(net)) for net in SUPPLIES}}
        doc.heading("3. Ports", "=")
        doc.table(f"The ports of the top level (subcircuit sicboost in {self.top['file']}) are the same in every band "
                  "and are listed below.", ["Port", "Direction", "Description"],
                  [[port, TOP_PORTS[port][0], TOP_PORTS[port][1] + extra[port]] for port in self.top["ports"]],
                  [14, 14, 72])

    def row_line(self, run, row, statuses):
        entries = [(place, value) for place, value, _ in run.values.get(row["name"], [])]
        cells, judged = ["no value"] * 3, "not measured"
        if entries:
            least, typical, greatest = row_figures(entries)
            cells = [fmt(least), "not at tt" if typical is None else fmt(typical), fmt(greatest)]
            # places in the order of the corners, whatever the order of values.csv
            order = {name: index for index, name in enumerate(run.corner_names)}
            places = sorted(dict.fromkeys(place for place, _ in entries),
                            key=lambda place: (order.get(place.split()[0], len(order)), place))
            judged = "every corner" if sorted(places) == sorted(run.corner_names) else ", ".join(places)
        return [escape(row["name"]), escape(row["about"]), limit_text(row), *cells, row["unit"] or "-", judged,
                run.source([row]), statuses[row["name"]]]

    def electrical(self, doc, _):
        doc.heading("4. Electrical characteristics", "=")
        doc.add("Each band is judged in its own run. Min and max are over the corners at which a row is judged, typ is "
                "tt, Source names what was simulated, and every status is the one that signoff reported.")
        doc.heading("4.1 Corners", "-")
        tables = [(sheet, [[corner["name"], corner.get("process", "-"),
                            ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
                            or "typical", ", ".join(f"{net} {plain(dict(corner.get('params', {}), **corner)[key])} V"
                                                    for net, key in SUPPLY_OF_CORNER.items()), plain(corner["temp"])]
                           for corner in sheet.run.corners]) for sheet in self.sheets]
        for sheet, rows in [(None, tables[0][1])] if all(rows == tables[0][1] for _, rows in tables) else tables:
            doc.table(f"The rows of {sheet.name} are simulated at the corners of {sheet.run.config} listed below."
                      if sheet else "Every row of every band is simulated at the corners listed below, which "
                      f"{listing(sheet.run.config for sheet in self.sheets)} share.",
                      ["Corner", "Process", "Devices", "Supplies", "Temperature (C)"], rows, [14, 10, 26, 34, 16])
        for number_, sheet in enumerate(self.sheets, 2):
            self.band_rows(doc, f"4.{number_}", sheet)
        doc.heading(f"4.{len(self.sheets) + 2} Drawn core", "-")
        doc.table(f"The rows of the drawn core alone come from {self.core.describe()}, at the corners "
                  f"{', '.join(self.core.corner_names)}, and are listed below.", ROW_HEADER[0],
                  [self.row_line(self.core, row, self.core_statuses) for row in self.core.rows], ROW_HEADER[1])

    def band_rows(self, doc, number_, sheet):
        run, parts = sheet.run, []

        def part(title, intro, header, rows, widths):
            parts.append(title)
            doc.heading(f"{number_}.{len(parts)} {title}", "~")
            doc.table(intro, header, rows, widths)

        doc.heading(f"{number_} {sheet.name} band", "-")
        doc.add(f"The rows of {sheet.name} were judged in {run.describe()}, on the extracted core between the coil "
                f"set of {run.band_file}, at {plain(sheet.band.centre / GHZ)} GHz or across the band as each row says.")
        locked = any(row["origin"] == "specification" for row in run.rows)
        own = "The rows of the project's own are listed below." + (
            "" if locked else f" {run.config} does not include the locked limits, so every row of the band is one.")
        for title, intro, origin, stretch in (
                ("Specification", "The binding rows of the specification are listed below.", "specification", False),
                ("Stretch rows", "The specification's stretch rows, which gate nothing, are listed below.",
                 "specification", True), ("Rows of the project's own", own, "own", None)):
            rows = [self.row_line(run, row, sheet.statuses) for row in run.rows if row_kind(row) == "plain" and
                    row["origin"] == origin and stretch in (None, bool(row.get("stretch")))]
            if rows:
                part(title, intro, ROW_HEADER[0], rows, ROW_HEADER[1])

        mismatch = [row for row in run.rows if row_kind(row) == "mismatch"]
        if mismatch:
            found = [{place: value for place, value, _ in run.values.get(row["name"], [])} for row in mismatch]
            lines = [[place] + [fmt(values[place]) if place in values else "no value" for values in found]
                     for place in dict.fromkeys(place for values in found for place in values)]
            lines += [[label] + [fmt(pick(values.values())) if values else "no value" for values in found]
                      for label, pick in (("least", min), ("greatest", max))]
            lines += [["limit"] + [f"{limit_text(row)} {row['unit']}".rstrip() for row in mismatch],
                      ["status"] + [sheet.statuses[row["name"]] for row in mismatch]]
            part("Mismatch", "Each mismatch row is judged on every one of its fixed-seed samples, listed below "
                 f"({', '.join(escape(row['name']) + ': ' + escape(row['about']) for row in mismatch)}).",
                 ["Sample"] + [escape(row["name"]) for row in mismatch], lines,
                 [16] + [84 // len(mismatch)] * len(mismatch))
        if sheet.yields:
            part("Yield over mismatch", "The rows that signoff judges by a statistic of their fixed-seed samples are "
                 "listed below, with mean and sigma from the mean minus and plus three sigma that signoff reported "
                 "for a 3sigma row and otherwise from the figure that each sample's run printed (sample standard "
                 "deviation). The margin, the distance of the mean from the limit in sigmas, negative beyond it, is a "
                 "figure of this datasheet. A row on a spread takes the limit of the binding row of its figure.",
                 YIELD_HEADER[0], sheet.yields, YIELD_HEADER[1])

        part("Reverse isolation", f"The reverse isolation, the largest Sdd12 of {sheet.name} (sdd12_max_db of the "
             f"sparam bench in {run.describe()}, {self.core_of(run, 'sparam')}), is listed below at every corner.",
             ["Corner", f"Sdd12, worst of {sheet.name.removesuffix(' GHz')} GHz (dB)"],
             [[corner, fmt(sheet.sparam[corner]["sdd12_max_db"])] for corner in run.corner_names], [30, 70])

        typical = sheet.model["tt"]["noise_parameters"]
        resistive = [short(r) for r, x in typical["sources"] if x == 0]
        reactive = [impedance(r, x) for r, x in typical["sources"] if x != 0]
        reference = plain(typical["reference_ohm"])
        rows = [[corner, fmt(fit["transistor"]["nf_db"]), fmt(found["nfmin_db"]), fmt(found["rn_ohm"]),
                 impedance(found["zopt"].real, found["zopt"].imag, ""), *map(fmt, found["gamma"]),
                 fmt(found["residual_db"])]
                for corner, fit in sheet.model.items() for found in [fit["noise_parameters"]]]
        part("Noise parameters", f"The amplifier's noise parameters at {plain(sheet.band.centre / GHZ)} GHz were found "
             "by least squares on ``F = Fmin + Rn/Gs |Ys - Yopt|^2``, Ys = Gs + jBs the differential source "
             f"admittance, from .noise of the {self.core_of(run, 'model')} between the coil models of {run.band_file} "
             f"at {len(resistive)} resistive ({listing(resistive)} ohm) and {len(reactive)} reactive sources "
             f"({listing(reactive)}), by the model bench of {run.describe()}. The optimum reflection is Zopt referred "
             f"to {reference} ohm, and the fit residual the largest gap between the NF of the parameters and of .noise "
             "at the sources. The parameters at every corner are listed below.",
             ["Corner", f"NF from {reference} ohm (dB)", "NFmin (dB)", "Rn (ohm)", "Zopt (ohm)",
              "Optimum reflection, magnitude", "Optimum reflection, angle (degrees)", "Fit residual (dB)"], rows,
             [14, 12, 10, 10, 16, 12, 14, 12])

    def core_of(self, run, bench):
        source = run.source([row for row in run.rows if row["figure"].startswith(f"{bench}.") and "samples" not in row])
        need(source != "not measured", f"{run.values_path}: no value of the {bench} bench, so its netlist is unknown")
        return source.replace("layout", "core").replace("schematic", "schematic core")

    def curves(self, doc, names):
        doc.heading("5. Typical curves", "=")
        doc.add(f"The curves of each band are drawn from the bench data of its run. The S-parameters are "
                f"mixed-mode with {plain(self.sheets[0].differential)} ohm differential ports, and the band is shaded.")
        for number_, (sheet, files) in enumerate(zip(self.sheets, names), 1):
            made = f"{sheet.run.describe()}, extracted core between the coil set of {sheet.run.band_file}"
            doc.heading(f"5.{number_} {sheet.name} band", "-")
            for key, what in (("sdd21", "Sdd21"), ("sdd11", "Sdd11"), ("sdd22", "Sdd22"), ("nf", "NF from .noise")):
                doc.figure(files[key], f"{what} against frequency at every corner, {sheet.name} band ({made}).")
            doc.figure(files["compression"], f"Gain at {plain(sheet.band.centre / GHZ)} GHz against input power at "
                       "tt, the model's transient sweep with the two transistor drive levels that it was fitted to "
                       f"({made}).")

    def models(self, doc, _):
        sources = [listing(impedance(r, x, "") for r, x in group)
                   for group in (model_bench.FIT_SOURCES, model_bench.CHECK_SOURCES)]
        doc.heading("6. Model", "=")
        doc.add("The behavioural model is a differential two-port fitted, for each band at each corner, to transistor "
                "runs of the extracted core between the band's coil models. Compression is fitted from two drive "
                "levels and swept on the model, as ngspice has no harmonic balance, so IP1dB is the model's. Its "
                "noise, a series voltage, a shunt current and their correlation admittance (a conductance beside a "
                f"parallel LC), is fitted to the transistors' .noise NF from {sources[0]} ohm and checked from "
                f"{sources[1]} ohm.")
        for number_, sheet in enumerate(self.sheets, 1):
            run, corners, model = sheet.run, sheet.run.corner_names, sheet.model
            drive, widths = model["tt"]["drive"], [48 // len(corners)] * len(corners)
            doc.heading(f"6.{number_} {sheet.name} band", "-")
            doc.add(f"The model of {sheet.name} was fitted by the model bench of {run.describe()} on the coil set of "
                    f"{run.band_file}, at {plain(sheet.band.centre / GHZ)} GHz and, for noise, across the band. The "
                    f"drive levels are {plain(drive[0, 0])} and {plain(drive[1, 0])} dBm at tt.")
            doc.table(f"The fitted parameters of {sheet.name} at each corner are listed below.",
                      ["Parameter", "About", "Unit"] + corners,
                      [[escape(parameter["name"]), escape(parameter["about"]), parameter["unit"] or "-"]
                       + [fmt(model[corner]["parameters"][index]["value"]) for corner in corners]
                       for index, parameter in enumerate(model["tt"]["parameters"])], [14, 30, 8] + widths)

            def line(label, source, unit, pick):
                return [label, source, unit] + [fmt(pick(model[corner])) for corner in corners]

            lines = [line(label, source, "dB", lambda fit, part=part, key=key: fit[part][key])
                     for label, key in (("Sdd21", "sdd21_db"), ("Sdd11", "sdd11_db")) + NF_FIGURES
                     for part, source in (("transistor", "transistors, extracted"), ("model", "model"))]
            lines += [line(f"Sdd21 at {plain(drive[index, 0])} dBm", "transistors, extracted", "dB",
                           lambda fit, index=index: fit["drive"][index, 1]) for index in range(2)]
            lines += [line(label, "model against transistors", "dB", lambda fit, key=key: abs(fit["model"][key]))
                      for label, key in ERROR_FIGURES]
            lines.append(line("IP1dB", "model", "dBm", lambda fit: fit["model"]["ip1db_dbm"]))
            doc.table(f"The model's figures at {plain(sheet.band.centre / GHZ)} GHz are set against the transistors' "
                      "below.", ["Figure", "Source", "Unit"] + corners, lines, [20, 24, 8] + widths)

    def layout_and_merit(self, doc, _):
        core = self.core
        area = next((row for row in core.rows if row["figure"].endswith(".area_um2") and core.values.get(row["name"])),
                    None)
        need(area, f"{core.values_path}: no value of an area row of {core.config}")
        lines = [["area", f"{fmt(core.values[area['name']][0][1])} {area['unit']}", self.core_statuses[area["name"]]]]
        for check, title in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction")):
            result = core.checks.get(check, {"status": "not run"})
            lines.append([title, "; ".join(f"{escape(item.get('name', '?'))}: {escape(item.get('text', ''))}"
                                           for item in result.get("items", [])) or "no item",
                          result.get("status", "no status")])
        doc.heading("7. Layout", "=")
        doc.figure("core_layout.png", f"Drawn core without the coils, common to every band, from the layout "
                   f"{self.layout} ({core.describe()}, layout).")
        doc.table(f"The drawn core's area and checks, from {core.describe()}, are listed below.",
                  ["Check", "Result", "Status"], lines, [16, 68, 16])
        doc.add("The DRC item is signoff's run of the kit's deck, which does not report the wide-line spacing rules "
                "M2.e to M5.e and TM2.bR. Those are checked by make wide-space, which make check runs and which fails "
                "on any violation (sicboost, section 5.1).")

        rows = [listing(sorted({escape(sheet.typical[index][0]) for sheet in self.sheets})) for index in range(2)]
        sources = ["tt sparam.dat, extracted layout", "tt sparam.dat, 3 dB below the peak, interpolated between points",
                   f"model at tt, row {rows[0]}", f"bias.supply_mw at tt, row {rows[1]}",
                   "least NF in the band, tt noise.dat, extracted layout", "equation (5)"]
        lines = [[label] + [sheet.merit[index] for sheet in self.sheets] + [sources[index]]
                 for index, label in enumerate(("Gain, peak Sdd21", "BW-3dB", "IP1dB", "Pdc", "F", "FOM"))]
        share = 60 // len(self.sheets)
        doc.heading("8. Figure of merit", "=")
        doc.add("The figure of merit is equation (5) of \"A 74.8-88.8 GHz Wideband CMOS LNA Achieving +4.73 dBm OP1dB "
                "and 6.39 dB Minimum NF\" (Table 1), FOM = Gain[lin] BW-3dB[MHz] IP1dB[lin] / (Pdc[mW] (F[lin] - 1)), "
                "with the gain as a voltage ratio as in that table and IP1dB in mW, at tt for each band.")
        doc.table(f"The inputs of each band, from "
                  f"{listing(f'{sheet.run.describe()} for {sheet.name}' for sheet in self.sheets)}, are listed below.",
                  ["Input"] + [sheet.name for sheet in self.sheets] + ["Source"], lines,
                  [16] + [share] * len(self.sheets) + [84 - share * len(self.sheets)])

    def verification(self, doc, _):
        doc.heading("9. Verification status", "=")
        runs = [sheet.run for sheet in self.sheets] + [self.core]
        for number_, run in enumerate(runs, 1):
            doc.heading(f"9.{number_} {run.config}", "-")
            left_out = ", ".join(escape(name) for name in run.report.get("not_run", []))
            doc.add(f"{run.describe()} gave the verdict SIGNOFF {run.report['verdict']}."
                    + f" These checks were not run: {left_out}." * bool(left_out))
            lines = []
            for check, result in run.checks.items():
                items = result.get("items", [])
                detail = [f"{sum(item.get('status') == 'pass' for item in items)} of {len(items)} items passed"] * \
                    (check == "spec")
                detail += [f"{escape(item.get('name', '?'))}: {item.get('status')}, {escape(item.get('text', ''))}"
                           + " (pending)" * bool(item.get("pending")) for item in items
                           if check != "spec" or item.get("status") != "pass"]
                detail += [f"note: {escape(note)}" for note in result.get("notes", [])]
                lines.append([check, result.get("status", "no status"), detail or ["nothing to report"]])
            doc.table(f"Each check of {run.config} gave the result below.",
                      ["Check", "Status", "Result"], lines, [12, 10, 78])
        doc.heading(f"9.{len(runs) + 1} Pending", "-")
        doc.table("Each row of signoff/pending, printed as it stands, is listed below.",
                  ["Key", "Reason"], [[escape(key), escape(reason.strip())] for key, reason in self.pending], [24, 76])

# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet from the signoff runs of both bands and the core")
    for option, name in (("--run", "sicboost"), ("--high-run", "sicboost_high"), ("--core-run", "core")):
        parser.add_argument(option, default=os.path.join(ROOT, "build", "signoff", name), help=f"run folder ({name})")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for datasheet.rst and the PNGs")
    args = parser.parse_args(argv)
    try:
        need(os.path.isdir(args.out), f"{args.out}: no such folder")
        written = Datasheet([Run(args.run), Run(args.high_run)], Run(args.core_run), args.out).write()
    except (DatasheetError, MeasurementError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        print("make_datasheet: no datasheet written", file=sys.stderr)
        return 1
    for name in written:
        print(f"make_datasheet: wrote {project_path(os.path.join(args.out, name))}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
