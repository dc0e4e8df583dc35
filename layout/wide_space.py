#!/usr/bin/env python3
# ============================================================================
# wide_space.py        wide-line spacing rules M1.e to TM2.bR
# ============================================================================
# The kit's KLayout deck measures these rules as a separation between
# the metal and its own wide part. That check is shielded by default, and
# the wide part's own edge lies on the metal's edge and shields every pair,
# so the deck, and signoff's DRC that runs it, reports none of them. Here the
# same derivation is checked unshielded, and a pair counts only where the
# space between its edges holds no metal.

import argparse
import json
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import LAYERS  # noqa: E402

RULE_DECK = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                         "sg13g2_tech_default.json")
INDUCTOR = (27, 0)

# Rule, layer, and the kit's keys for space, width and parallel run: every
# rule that the kit's deck writes as the metal against its own wide part
RULES = ([("M1.e", "Metal1", "M1_e", "M1_e_w", "M1_e_cr"), ("M1.f", "Metal1", "M1_f", "M1_f_w", "M1_f_cr")]
         + [(f"M{n}.{k}", f"Metal{n}", f"Mn_{k}", f"Mn_{k}_w", f"Mn_{k}_cr") for k in "ef" for n in range(2, 6)]
         + [("TM2.bR", "TopMetal2", "TM2_bR", "TM2_bR_w", "TM2_bR_cr")])


class RuleError(Exception):
    pass


def kit_values(path):
    if not os.path.isfile(path):
        raise RuleError(f"no rule values at {path}")
    with open(path) as handle:
        values = json.load(handle)
    values = values.get("drc_rules", values)
    needed = {key for rule in RULES for key in rule[2:]}
    missing = sorted(needed - set(values))
    if missing:
        raise RuleError(f"{path} has no value for {', '.join(missing)}")
    return {key: float(values[key]) for key in needed}


# ----------------------------------------------------------------------------
# One rule on one top cell
# ----------------------------------------------------------------------------
def violations(layout, top, layer, space, width, run):
    """Edge pairs closer than space, run longer than run, one side wider than width."""
    def units(value):
        return int(round(value / layout.dbu))

    metal = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    if layer == "TopMetal2":
        metal -= db.Region(top.begin_shapes_rec(layout.layer(*INDUCTOR)))
    half = units(width / 2)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, units(space), False, db.Metrics.Euclidian, None,
                                   units(run) + 1, None, False)
    found = {}
    for pair in pairs.each():
        gap = db.Region(pair.polygon(0))
        if not (gap & metal).is_empty():
            continue
        box = pair.bbox()
        found[(box.left, box.bottom, box.right, box.top)] = pair
    return [found[key] for key in sorted(found)]


def check(path, top_name, values):
    layout = db.Layout()
    layout.read(path)
    tops = [cell for cell in layout.top_cells() if top_name in (None, cell.name)]
    if len(tops) != 1:
        raise RuleError(f"{path}: top cell {top_name or ''} not found once")
    top = tops[0]

    lines, count = [], 0
    for rule, layer, space, width, run in RULES:
        space, width, run = values[space], values[width], values[run]
        pairs = violations(layout, top, layer, space, width, run)
        count += len(pairs)
        for pair in pairs:
            centre = pair.bbox().center().to_dtype(layout.dbu)
            lines.append(f"{top.name}:drc:{top.name}/{rule}: space {pair.distance() * layout.dbu:.3f} um "
                         f"at ({centre.x:.3f}, {centre.y:.3f}), rule {space} um beside a line wider than "
                         f"{width} um over more than {run} um")
        lines.append(f"{rule:7s} {layer:9s} {len(pairs)} violations")
    return lines, count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--values", help="kit rule values (JSON); default from PDK_ROOT")
    arguments = parser.parse_args()

    values_path = arguments.values or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULE_DECK)
    try:
        lines, count = check(arguments.gds, arguments.top, kit_values(values_path))
    except (RuleError, OSError, RuntimeError, ValueError) as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"wide_space: {arguments.gds}: {count} violations of {', '.join(rule[0] for rule in RULES)}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
