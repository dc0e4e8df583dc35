# ============================================================================
# test_coils.py      coil models: passive inductance matrices, Q of 12
# ============================================================================
import os
import re

import numpy as np
import pytest

from conftest import ROOT
from measure import band

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![\w])", re.I)


def value(text, names):
    """A SPICE number or brace expression, with the names known so far."""
    text = text.strip().strip("{}'")
    python = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)),
                        text)
    return float(eval(python, {"__builtins__": {}}, dict(names)))


def logical_lines(path):
    lines = []
    for raw in open(path):
        line = re.split(r"[;$]", raw)[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def assignments(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def subcircuits(path):
    """Defaults, .param lines, inductors and K elements of each subcircuit."""
    found, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found[words[1]] = {"defaults": assignments(words[2:]), "params": [],
                                          "inductors": {}, "couplings": []}
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif keyword == ".param":
            name, expression = "".join(words[1:]).split("=", 1)
            current["params"].append((name, expression))
        elif keyword.startswith("l"):
            current["inductors"][keyword] = words[3]
        elif keyword.startswith("k"):
            current["couplings"].append((words[1].lower(), words[2].lower(), words[3]))
    return found


def instances(path, kinds):
    """Coil instances of the top level with their parameter overrides."""
    found = {}
    for line in logical_lines(path):
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if words[0].lower().startswith("x") and plain[-1] in kinds:
            found[words[0]] = (plain[-1], assignments(words))
    return found


def inductance_matrix(subcircuit, overrides):
    names = {"pi": np.pi}
    for key, text in {**subcircuit["defaults"], **overrides}.items():
        names[key] = value(text, names)
    for key, text in subcircuit["params"]:
        names[key] = value(text, names)
    order = sorted(subcircuit["inductors"])
    inductance = np.array([value(subcircuit["inductors"][name], names) for name in order])
    matrix = np.diag(inductance)
    for first, second, text in subcircuit["couplings"]:
        i, j = order.index(first), order.index(second)
        matrix[i, j] = matrix[j, i] = value(text, names) * np.sqrt(inductance[i] * inductance[j])
    return matrix, names


COILS = subcircuits(os.path.join(ROOT, "circuit", "coils.sp"))
BANDS = {name: os.path.join(ROOT, "circuit", f"band_{name}.sp") for name in ("low", "high")}
SETS = {name: instances(path, set(COILS)) for name, path in BANDS.items()}
PLACED = sorted((name, instance) for name, coils in SETS.items() for instance in coils)


@pytest.mark.parametrize("name", sorted(BANDS))
def test_band_uses_three_coils(name):
    assert sorted(kind for kind, _ in SETS[name].values()) == ["balun", "xfmr2", "xfmr2"]


@pytest.mark.parametrize("name, instance", PLACED)
def test_inductance_matrix_positive_definite(name, instance):
    kind, overrides = SETS[name][instance]
    matrix, _ = inductance_matrix(COILS[kind], overrides)
    assert np.linalg.eigvalsh(matrix).min() > 0


@pytest.mark.parametrize("name, instance", PLACED)
def test_quality_factor_twelve_at_band_centre(name, instance):
    kind, overrides = SETS[name][instance]
    _, names = inductance_matrix(COILS[kind], overrides)
    assert names["q"] == pytest.approx(12)
    assert names["f0"] == pytest.approx(band.read_band(BANDS[name]).centre)


def test_high_band_interstage_steps_down():
    _, overrides = SETS["high"]["xt1"]
    names = {}
    assert value(overrides["lp"], names) > value(overrides["ls"], names)


def test_unphysical_coupling_is_refused():
    matrix, _ = inductance_matrix(COILS["balun"], {"k12": "0.95", "k13": "0.95", "k23": "0.2"})
    assert np.linalg.eigvalsh(matrix).min() < 0
