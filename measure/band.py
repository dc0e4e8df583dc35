# ============================================================================
# band.py            figures picked from a swept quantity
# ============================================================================
import os
import re
from typing import NamedTuple

import numpy as np

from measure import MeasurementError, spice

# .param lines of a band file (circuit/band_low.sp, circuit/band_high.sp)
BAND_PARAMETERS = ("f_low", "f_high", "f_centre")


class Band(NamedTuple):
    """Edges and centre of a band in Hz, and the file that gave them."""
    low: float
    high: float
    centre: float
    path: str


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"{what} {path}: {error.strerror}") from None


def is_band_text(text):
    """A band file is one that sets the band centre."""
    return re.search(r"^\.param\s+f_centre\b", text, re.M | re.I) is not None


def read_band(path):
    """Band edges and centre from the .param lines of a band file."""
    text = read_text(path, "band file")
    values = {}
    for name in BAND_PARAMETERS:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise MeasurementError(f"band file {path}: {len(found)} lines set {name}, expected one")
        try:
            values[name] = spice.number(found[0])
        except MeasurementError as error:
            raise MeasurementError(f"band file {path}: {name}: {error}") from None
    if not 0 < values["f_low"] < values["f_centre"] < values["f_high"]:
        raise MeasurementError(f"band file {path}: expected 0 < f_low < f_centre < f_high")
    return Band(values["f_low"], values["f_high"], values["f_centre"], os.path.abspath(path))


def band_of_deck(path):
    """The band of the one band file that a deck or header includes."""
    text = read_text(path, "deck")
    folder = os.path.dirname(os.path.abspath(path))
    bands = []
    for name in re.findall(r"^\.include\s+\"?([^\"\s]+)\"?", text, re.M | re.I):
        included = name if os.path.isabs(name) else os.path.join(folder, name)
        if not os.path.isfile(included):
            continue
        if is_band_text(read_text(included, "include")):
            bands.append(read_band(included))
    if len(bands) != 1:
        raise MeasurementError(f"deck {path} includes {len(bands)} band files, expected one")
    return bands[0]


def window(frequency, values, low, high):
    """Points with low <= f <= high; the band edges must lie on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape:
        raise MeasurementError("frequency and values differ in length")
    tolerance = 1e-6 * max(abs(low), abs(high), 1.0)
    for edge in (low, high):
        if not np.any(np.abs(frequency - edge) <= tolerance):
            raise MeasurementError(f"band edge {edge:g} Hz is not a swept point")
    inside = (frequency >= low - tolerance) & (frequency <= high + tolerance)
    if not np.all(np.isfinite(values[inside])):
        raise MeasurementError("non-finite value inside the band")
    return values[inside]


def at(frequency, values, point):
    """Value at one swept frequency."""
    return float(window(frequency, values, point, point)[0])


def largest(frequency, values, low, high):
    return float(np.max(window(frequency, values, low, high)))


def least(frequency, values, low, high):
    return float(np.min(window(frequency, values, low, high)))


def droop(frequency, gain_db, low, high):
    """How far the gain falls below its in-band peak, anywhere in the band."""
    inside = window(frequency, gain_db, low, high)
    return float(np.max(inside) - np.min(inside))


def db20(values):
    return 20 * np.log10(np.abs(values))
