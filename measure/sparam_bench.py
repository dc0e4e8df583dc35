# ============================================================================
# sparam_bench.py    figures of the four-port sparam bench
# ============================================================================
import argparse
import os
import sys

from measure import MeasurementError, band, mixed_mode, stability, touchstone

GHZ = 1e9
# the specification's stretch row reads 71 to 86 GHz whichever band is judged
STRETCH_BAND = (71 * GHZ, 86 * GHZ)


def figures(network, judged):
    """Figures of the sparam bench in the band judged, undefined K left out, and notes."""
    sdd, scc = mixed_mode.split(network)
    frequency = sdd.f
    gain_db = band.db20(sdd.s[:, 1, 0])
    match_db = band.db20(sdd.s[:, 0, 0])
    output_db = band.db20(sdd.s[:, 1, 1])
    reverse_db = band.db20(sdd.s[:, 0, 1])
    edges = (judged.low, judged.high)
    result = {
        "sdd21_db": band.at(frequency, gain_db, judged.centre),
        "sdd21_droop_db": band.droop(frequency, gain_db, *edges),
        "sdd11_max_db": band.largest(frequency, match_db, *edges),
        "sdd22_max_db": band.largest(frequency, output_db, *edges),
        "sdd12_max_db": band.largest(frequency, reverse_db, *edges),
        "sdd21_peak_ghz": float(frequency[gain_db.argmax()] / GHZ),
        "sdd21_min_86_db": band.least(frequency, gain_db, *STRETCH_BAND),
    }
    problems, notes = [], []
    for mode, pair in (("dd", sdd), ("cc", scc)):
        try:
            k, delta = stability.rollett(pair.s, frequency)
        except MeasurementError as error:
            problems.append(f"{mode}: {error}")
            continue
        result[f"k_{mode}_min"] = float(k.min())
        result[f"delta_{mode}_max"] = float(delta.max())
        bounded = stability.unilateral_points(pair.s)
        if bounded:
            notes.append(f"{mode}: {bounded} unilateral points carry the lower bound of K")
    return result, problems, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sparam bench")
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/sparam.dat)")
    parser.add_argument("--band", help="band file (default: the one that $SIGNOFF_DIR/run.sp includes)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = args.data or os.path.join(folder, "sparam.dat")
    try:
        judged = band.read_band(args.band) if args.band else band.band_of_deck(os.path.join(folder, "run.sp"))
        network = touchstone.from_wrdata(data, 4)
        touchstone.write(network, os.path.join(os.path.dirname(data) or ".", "sicboost"))
        result, problems, notes = figures(network, judged)
    except MeasurementError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 2

    # Undefined K is reported and left unprinted, so its rows are not measured
    # and fail, while the other figures of the run still stand.
    for problem in problems:
        print(f"sparam: stability {problem}", file=sys.stderr)
    for note in notes:
        print(f"sparam: note: stability {note}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"band_centre_ghz = {judged.centre / GHZ:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
