# ============================================================================
# stability.py       Rollett K and |Delta| of a two-port
# ============================================================================
import argparse
import sys

import numpy as np

from measure import MeasurementError

# K = N / (2 |S12 S21|) with N = 1 - |S11|^2 - |S22|^2 + |Delta|^2. Where a
# port reflects with |S11| or |S22| of 1 or more, or where no point transmits
# at all, no K may stand for the two-port. A transformer-coupled amplifier is
# unilateral to the solver's precision at the bottom of the sweep, where
# |S12 S21| falls below 1e-12. There K is not resolved, but it is bounded
# below by N / (2e-12), and that bound stands in for it, so the least K
# printed is never larger than the true one.
COUPLING_FLOOR = 1e-12


def rollett(s, frequency=None):
    """K (or its lower bound where unilateral) and |Delta| at every point."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"Rollett K needs (n, 2, 2) S-parameters, got {s.shape}")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    coupling = np.abs(s12 * s21)

    def where(mask):
        index = int(np.flatnonzero(mask)[0])
        return f"{frequency[index] / 1e9:.3f} GHz" if frequency is not None else f"point {index}"

    for name, value in (("S11", s11), ("S22", s22)):
        reflecting = np.abs(value) >= 1
        if np.any(reflecting):
            raise MeasurementError(f"K undefined: |{name}| not below 1 at {where(reflecting)}")
    unilateral = coupling < COUPLING_FLOOR
    if np.all(unilateral):
        raise MeasurementError(f"K undefined: |S12 S21| below {COUPLING_FLOOR:g} at every point")
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    if np.any(unilateral & (numerator <= 0)):
        raise MeasurementError(
            f"K undefined: |S12 S21| below {COUPLING_FLOOR:g} with no margin in N "
            f"at {where(unilateral & (numerator <= 0))}")
    k = numerator / (2 * np.maximum(coupling, COUPLING_FLOOR))
    return k, np.abs(delta)


def unilateral_points(s):
    """How many points of an (n, 2, 2) S array carry a bound, not a K."""
    s = np.asarray(s, dtype=complex)
    return int(np.sum(np.abs(s[:, 0, 1] * s[:, 1, 0]) < COUPLING_FLOOR))


def main(argv=None):
    from measure import mixed_mode, touchstone

    parser = argparse.ArgumentParser(description="Least K and greatest |Delta| of a bench four-port")
    parser.add_argument("touchstone", help="four-port .s4p in bench port order")
    parser.add_argument("--mode", choices=["dd", "cc"], default="dd")
    args = parser.parse_args(argv)
    try:
        network = touchstone.read(args.touchstone, 4)
        sdd, scc = mixed_mode.split(network)
        pair = sdd if args.mode == "dd" else scc
        k, delta = rollett(pair.s, pair.f)
    except MeasurementError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 2
    print(f"k_{args.mode}_min = {k.min():.6g}")
    print(f"delta_{args.mode}_max = {delta.max():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
