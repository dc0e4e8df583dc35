# ============================================================================
# band.py            figures picked from a swept quantity
# ============================================================================
import numpy as np

from measure import MeasurementError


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
