# ============================================================================
# touchstone.py      bench S-parameter files in and out
# ============================================================================
import os

import numpy as np
import skrf

from measure import MeasurementError


def from_wrdata(path, nports):
    """Network from ngspice wrdata of S_i_j, written row by row."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such S-parameter data file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    count = nports * nports
    if table.shape[0] < 2 or table.shape[1] != 3 * count:
        raise MeasurementError(
            f"{path}: expected {3 * count} columns for {nports} ports, "
            f"found {table.shape[1]} in {table.shape[0]} rows")
    frequency = table[:, 0]
    for index in range(count):
        if not np.array_equal(table[:, 3 * index], frequency):
            raise MeasurementError(f"{path}: frequency column {index} differs")
    if not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{path}: frequencies are not increasing")
    values = table[:, 1::3] + 1j * table[:, 2::3]
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: S-parameters hold nan or inf")
    network = skrf.Network()
    network.frequency = skrf.Frequency.from_f(frequency, unit="Hz")
    network.s = values.reshape(len(frequency), nports, nports)
    network.z0 = 50
    return network


def write(network, path):
    """Touchstone file of a network, path without its .sNp ending."""
    folder, name = os.path.split(path)
    network.write_touchstone(filename=name, dir=folder or ".", form="ri")
    return f"{path}.s{network.nports}p"


def read(path, nports):
    """Network from a Touchstone file, checked for its port count."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != nports:
        raise MeasurementError(f"{path}: {network.nports} ports, expected {nports}")
    if len(network.f) < 2 or not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: too few points or non-finite values")
    return network
