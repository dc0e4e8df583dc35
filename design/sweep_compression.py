#!/usr/bin/env python3
# ============================================================================
# sweep_compression.py  transistor 1 dB compression point by corner
# ============================================================================
import argparse
import re
import subprocess
import sys

import numpy as np

LEVELS = [-21, -19, -17, -15, -13, -11, -9]
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]


def sweep(config, corner, levels=LEVELS, defines=()):
    """Gain drop against -40 dBm at each level, from one signoff sim run."""
    text = ",".join(str(level) for level in levels)
    command = ["signoff", "sim", config, "compress", "--corner", corner, "--samples", "0",
               "--at", f"level_high={text}"]
    for define in defines:
        command += ["-D", define]
    run = subprocess.run(command, capture_output=True, text=True)
    drops = {}
    for line in run.stdout.splitlines():
        match = re.match(rf"^compress {re.escape(corner)} level_high=(\S+): .*gain_drop_db=(\S+?),", line)
        if match:
            drops[float(match.group(1))] = float(match.group(2))
    # signoff sim exits non-zero where a level misses the compression row,
    # which the upper levels must, so the figures decide
    missing = [level for level in levels if level not in drops]
    if missing:
        raise RuntimeError(f"compress at {corner}: no figure at {missing} dBm\n{run.stdout[-800:]}{run.stderr[-800:]}")
    return [drops[level] for level in levels]


def one_db_point(levels, drops):
    """Input level where the gain drop first reaches 1 dB, linear between points."""
    levels, drops = np.asarray(levels, float), np.asarray(drops, float)
    above = np.nonzero(drops >= 1.0)[0]
    if len(above) == 0:
        return None
    k = above[0]
    if k == 0:
        raise RuntimeError(f"the drop is already {drops[0]:.2f} dB at {levels[0]:g} dBm, below the sweep")
    return float(np.interp(1.0, drops[k - 1:k + 1], levels[k - 1:k + 1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor 1 dB compression point at the band centre")
    parser.add_argument("--config", default="signoff/sicboost.toml")
    parser.add_argument("--define", "-D", action="append", default=[], metavar="NAME=VALUE",
                        help="a variable of the configuration, passed to signoff sim")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--levels", nargs="+", type=float, default=LEVELS, help="input levels in dBm, rising")
    args = parser.parse_args(argv)
    levels = sorted(args.levels)

    print(f"{'corner':<30}" + "".join(f"{level:>7g}" for level in levels) + "   IP1dB dBm")
    for corner in args.corners:
        drops = sweep(args.config, corner, levels, args.define)
        point = one_db_point(levels, drops)
        text = f"{point:.1f}" if point is not None else f"above {levels[-1]:g}"
        print(f"{corner:<30}" + "".join(f"{drop:7.2f}" for drop in drops) + f"   {text}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"sweep_compression: {error}", file=sys.stderr)
        sys.exit(1)
