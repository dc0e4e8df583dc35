#!/usr/bin/env python3
# ============================================================================
# core.py              sicboost core layout on SG13G2
# ============================================================================

import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db

# The kit's PCell code imports pya, which the standalone module calls klayout.db.
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
FIXED_CELLS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# ----------------------------------------------------------------------------
# OPDC stage sizes, as in circuit/opdc_stage.sp
# ----------------------------------------------------------------------------
Q1_UNITS = 5                      # units on each side
Q1_PITCH = 6.3                    # npn13G2 cell pitch, substrate rings abut
CTUNE    = ("7.6u", "7.6u")       # xctune w, l
CDEC     = ("20u", "20u")         # xcdec w, l
RTAIL    = (40e-6, 0.5e-6)        # xrtail w, l
RSNUB    = (10e-6, 0.5e-6)        # xrsnub w, l
RDAMP    = (2e-6, 0.5e-6)         # xrdamp w, l

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
LAYERS = {
    "Metal1":    (8, 0),   "Via1":    (19, 0),
    "Metal2":    (10, 0),  "Via2":    (29, 0),
    "Metal3":    (30, 0),  "Via3":    (49, 0),
    "Metal4":    (50, 0),  "Via4":    (66, 0),
    "Metal5":    (67, 0),  "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Via between METALS[k] and METALS[k + 1]: layer, size, gap, count along x.
# The counts carry one side's 1.5 mA at 0.4 mA a via and 1.4 mA a TopVia1.
VIAS = [
    ("Via1",    0.19, 0.22, 4),
    ("Via2",    0.19, 0.22, 4),
    ("Via3",    0.19, 0.22, 4),
    ("Via4",    0.19, 0.22, 4),
    ("TopVia1", 0.42, 0.42, 2),
    ("TopVia2", 0.90, 1.06, 1),
]

# Taps of one unit, 0.3 mA each
UNIT_VIA1 = ("Via1", 0.19, 0.22, 2)
UNIT_VIA2 = ("Via2", 0.19, 0.22, 3)

# Landing pad of a via stack on each metal (x, y)
PADS = {
    "Metal1":    (1.52, 0.30),
    "Metal2":    (1.52, 0.50),
    "Metal3":    (1.52, 0.50),
    "Metal4":    (1.52, 0.50),
    "Metal5":    (1.52, 0.62),
    "TopMetal1": (2.20, 2.00),
    "TopMetal2": (2.00, 2.00),
}


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def layer(layout, name, datatype=None):
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_row(cell, via, x, y):
    name, size, gap, count = via
    start = x - (count - 1) * (size + gap) / 2
    for k in range(count):
        cx = start + k * (size + gap)
        box(cell, name, cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top):
    """Vias and landing pads from metal bottom up to metal top at (x, y)."""
    low, high = METALS.index(bottom), METALS.index(top)
    for k in range(low, high + 1):
        width, height = PADS[METALS[k]]
        box(cell, METALS[k], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if k < high:
            via_row(cell, VIAS[k], x, y)


def via_line(cell, name, x1, x2, y):
    """As many vias as fit along a strip from x1 to x2."""
    via = next(v for v in VIAS if v[0] == name)
    count = int((x2 - x1 - via[1]) / (via[1] + via[2])) + 1
    via_row(cell, (name, via[1], via[2], count), (x1 + x2) / 2, y)


def climb(cell, x, y, bottom, top, width):
    """Two-via stack inside a track of the given width."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    for k in range(low, high):
        via_row(cell, VIAS[k][:3] + (2,), x, y)
        if k > low:
            box(cell, METALS[k], x - RISER / 2, y - width / 2, x + RISER / 2, y + width / 2)


def pin(cell, metal, name, x1, y1, x2, y2):
    layout = cell.layout()
    box(cell, metal, x1, y1, x2, y2)
    cell.shapes(layer(layout, metal, 2)).insert(db.DBox(x1, y1, x2, y2))
    cell.shapes(layer(layout, metal, 25)).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def place(cell, child, x, y, mirror=False):
    """Instance of child at (x, y), mirrored about its own y axis if asked."""
    orientation = db.DTrans.M90 if mirror else db.DTrans.R0
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(orientation, x, y)))


def pcell(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def plate(cell, metal):
    """Extent of one metal in a device cell, in the cell's own um."""
    return cell.dbbox_per_layer(layer(cell.layout(), metal))


def strips(cell):
    """Metal1 terminals of a resistor cell, lower one first."""
    pins = db.Region(cell.begin_shapes_rec(layer(cell.layout(), "Metal1", 2)))
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in pins.merged().each()),
                  key=lambda strip: strip.bottom)


def kit_cell(layout, name):
    """Copy a fixed cell of sg13g2_pr.gds into layout, once."""
    if layout.has_cell(name):
        return layout.cell(name)
    library = db.Layout()
    library.read(FIXED_CELLS)
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    return cell


# ----------------------------------------------------------------------------
# Interleaved differential pair of tracks
# ----------------------------------------------------------------------------
RISER = 0.7        # crossover risers, wide enough for two vias
TWIST = 0.6        # crossover half-width about the mirror axis


def track_pair(cell, pair, xs_p, xs_n):
    """Two tracks, p on y_p left of the axis and on y_n right of it.

    Each side is the other's mirror image about x = 0, except at the
    crossover, where p moves to metal cross_p and n to metal cross_n.
    xs_p and xs_n are the x of the units that each net reaches.
    Returns {(net, side): y} for the taps.
    """
    metal, y_p, y_n, width, cross_p, cross_n = pair
    half, riser = width / 2, RISER / 2
    y_mid = (y_p + y_n) / 2
    rows = {("p", -1): y_p, ("n", -1): y_n, ("p", 1): y_n, ("n", 1): y_p}
    for (net, side), y in rows.items():
        xs = [x for x in (xs_p if net == "p" else xs_n) if x * side > 0]
        outer = max(abs(x) for x in xs) + 0.6
        box(cell, metal, side * outer, y - half, side * (TWIST - riser), y + half)

    for level, y_start, y_end in ((cross_p, y_p, y_n), (cross_n, y_n, y_p)):
        box(cell, level, -TWIST - riser, min(y_start, y_mid) - half, -TWIST + riser, max(y_start, y_mid) + half)
        box(cell, level, -TWIST, y_mid - half, TWIST, y_mid + half)
        box(cell, level, TWIST - riser, min(y_end, y_mid) - half, TWIST + riser, max(y_end, y_mid) + half)
        climb(cell, -TWIST, y_start, metal, level, width)
        climb(cell, TWIST, y_end, metal, level, width)
    return rows


# ----------------------------------------------------------------------------
# OPDC common-base stage
# ----------------------------------------------------------------------------
# Tracks inside the transistor row: metal, y of p and n on the left, width,
# crossover metals of p and n. A 0.3 um track carries two units (0.6 mA). The
# emitter crossover puts e_p on the lower metal to offset the bottom plate of
# xctune on e_n.
EMITTER   = ("Metal3",  0.6, -0.6, 0.3, "Metal2", "Metal4")
BASE      = ("Metal2", -1.5, -3.5, 0.3, "Metal3", "Metal4")
COLLECTOR = ("Metal2",  1.5,  3.5, 0.3, "Metal3", "Metal4")

# Port lines, mirrored about x = 0. Each lands between two units of its net,
# so that no 0.3 um track carries more than two units. The emitter feed from
# the e line to the innermost unit carries three and is 0.5 um wide. These
# positions suit five units a side.
X_E, X_B, X_C    = 6.6, 10.65, 2.5
Y_CTUNE          = -8.6               # centre of xctune
Y_RTAIL          = -15.2              # body of xrtail
Y_GND            = -13.8              # top of the gnd straps, below xctune
Y_BOTTOM, Y_TOP  = -17.0, 5.7         # cell edges that carry the RF ports
X_TAP            = 32.1               # inner edge of the substrate ties


def draw_opdc_stage(layout):
    cell = layout.create_cell("opdc_stage")
    npn = kit_cell(layout, "npn13G2")

    # Q1 row, a b a b ..., right half mirrored
    count = 2 * Q1_UNITS
    xs = [(i - (count - 1) / 2) * Q1_PITCH for i in range(count)]
    xs_p, xs_n = xs[0::2], xs[1::2]
    for x in xs:
        place(cell, npn, x, 0.0, mirror=x > 0)

    # Emitter, base and collector tracks
    emitter = track_pair(cell, EMITTER, xs_p, xs_n)
    base = track_pair(cell, BASE, xs_p, xs_n)
    collector = track_pair(cell, COLLECTOR, xs_p, xs_n)

    # Unit taps: emitter pad up to Metal3, base and collector strips on Metal1
    for x in xs:
        net = "p" if x in xs_p else "n"
        side = 1 if x > 0 else -1
        via_row(cell, UNIT_VIA2, x, emitter[net, side])
        y_base = base[net, side]
        box(cell, "Metal1", x - 0.35, y_base - BASE[3] / 2, x + 0.35, -1.1)
        via_row(cell, UNIT_VIA1, x, y_base)
        y_collector = collector[net, side]
        box(cell, "Metal1", x - 0.35, 1.1, x + 0.35, y_collector + COLLECTOR[3] / 2)
        via_row(cell, UNIT_VIA1, x, y_collector)

    # Port lines on TopMetal2, e and b down to the input edge, c1 up
    for net, side in (("p", -1), ("n", 1)):
        x = side * X_E
        y = emitter[net, side]
        stack(cell, x, y, "Metal3", "TopMetal2")
        box(cell, "Metal3", x, y - 0.25, side * Q1_PITCH / 2, y + 0.25)
        box(cell, "TopMetal2", x - 1, Y_BOTTOM, x + 1, y)
        pin(cell, "TopMetal2", "e_" + net, x - 1, Y_BOTTOM, x + 1, Y_BOTTOM + 1)

        x = side * X_B
        stack(cell, x, base[net, side], "Metal2", "TopMetal2")
        box(cell, "TopMetal2", x - 1, Y_BOTTOM, x + 1, base[net, side])
        pin(cell, "TopMetal2", "b_" + net, x - 1, Y_BOTTOM, x + 1, Y_BOTTOM + 1)

        x = side * X_C
        stack(cell, x, collector[net, side], "Metal2", "TopMetal2")
        box(cell, "TopMetal2", x - 1, collector[net, side], x + 1, Y_TOP)
        pin(cell, "TopMetal2", "c1_" + net, x - 1, Y_TOP - 1, x + 1, Y_TOP)

    # Emitter tuning capacitor between the emitter lines, top plate on e_p
    ctune = pcell(layout, "cmim", w=CTUNE[0], l=CTUNE[1])
    top = plate(ctune, "TopMetal1")
    x0, y0 = -top.center().x, Y_CTUNE - top.center().y
    place(cell, ctune, x0, y0)
    top, bottom = top.moved(db.DVector(x0, y0)), plate(ctune, "Metal5").moved(db.DVector(x0, y0))
    box(cell, "TopMetal1", -X_E - 1.1, Y_CTUNE - 1, top.left + 0.5, Y_CTUNE + 1)
    box(cell, "TopVia2", -X_E - 0.45, Y_CTUNE - 0.45, -X_E + 0.45, Y_CTUNE + 0.45)
    stack(cell, X_E, Y_CTUNE, "Metal5", "TopMetal2")
    box(cell, "Metal5", bottom.right - 0.5, Y_CTUNE - 1, X_E + 0.76, Y_CTUNE + 1)

    # Tail resistor across the bottom, ect strap below it, gnd straps above
    rtail = pcell(layout, "rppd", w=RTAIL[0], l=RTAIL[1])
    place(cell, rtail, -RTAIL[0] * 1e6 / 2, Y_RTAIL)
    ect, gnd = (strip.moved(db.DVector(-RTAIL[0] * 1e6 / 2, Y_RTAIL)) for strip in strips(rtail))
    box(cell, "Metal2", ect.left, Y_BOTTOM, ect.right, ect.top)
    via_line(cell, "Via1", ect.left + 0.2, ect.right - 0.2, ect.center().y)
    pin(cell, "Metal2", "ect", -1, Y_BOTTOM, 1, Y_BOTTOM + 1)

    # The tail current (3 mA) leaves through gnd, on Metal1 to Metal3
    y_rail = gnd.center().y
    x_rail = X_TAP + 3.1
    box(cell, "Metal1", -X_TAP - 0.78, gnd.bottom, x_rail, gnd.top)
    for metal in ("Metal2", "Metal3"):
        box(cell, metal, -X_TAP - 0.78, gnd.bottom, x_rail, Y_GND)
    via_line(cell, "Via1", -X_TAP - 0.5, x_rail - 1.8, y_rail)
    via_line(cell, "Via2", -X_TAP - 0.5, x_rail - 1.8, y_rail)
    pin(cell, "Metal3", "gnd", -X_TAP - 0.78, gnd.bottom, -X_TAP + 0.22, Y_GND)

    # Substrate ties at both row ends
    tap = pcell(layout, "ptap1", w=0.78e-6, l=6e-6)
    for x in (-X_TAP - 0.78, X_TAP):
        place(cell, tap, x, -3.0)
        box(cell, "Metal1", x, gnd.bottom, x + 0.78, -2.6)

    # Base feed beside the row: decoupling capacitor and its two resistors
    cdec = pcell(layout, "cmim", w=CDEC[0], l=CDEC[1])
    frame = plate(cdec, "Metal5")
    x0, y0 = X_TAP + 3.3 - frame.left, Y_BOTTOM - frame.bottom
    place(cell, cdec, x0, y0)
    stack(cell, x_rail - 0.76, y_rail, "Metal1", "Metal5")
    box(cell, "Metal5", x_rail - 1.52, y_rail - 0.4, frame.left + x0 + 0.5, y_rail + 0.4)

    x_res = frame.right + x0 + 1.5
    rsnub = pcell(layout, "rppd", w=RSNUB[0], l=RSNUB[1])
    rdamp = pcell(layout, "rppd", w=RDAMP[0], l=RDAMP[1])
    place(cell, rsnub, x_res, -2.0)
    place(cell, rdamp, x_res, 2.0)
    dcb, snub_top = (strip.moved(db.DVector(x_res, -2.0)) for strip in strips(rsnub))
    damp_bottom, vb = (strip.moved(db.DVector(x_res, 2.0)) for strip in strips(rdamp))
    box(cell, "Metal1", snub_top.left, snub_top.bottom, snub_top.left + 0.6, damp_bottom.top)
    pin(cell, "Metal1", "bct_cb", snub_top.left, 0.0, snub_top.left + 0.6, 0.6)
    pin(cell, "Metal1", "vb_cb", vb.left, vb.bottom, vb.right, vb.top)

    top = plate(cdec, "TopMetal1").moved(db.DVector(x0, y0))
    x_dcb = dcb.left + 2.0
    stack(cell, x_dcb, dcb.center().y, "Metal1", "TopMetal1")
    box(cell, "TopMetal1", top.right - 0.5, dcb.center().y - 1, x_dcb + 1.1, dcb.center().y + 1)
    return cell


# ----------------------------------------------------------------------------
# Blocks and output
# ----------------------------------------------------------------------------
BLOCKS = {
    "opdc_stage": draw_opdc_stage,
}


def main(names):
    os.makedirs(OUT, exist_ok=True)
    for name in names or BLOCKS:
        layout = db.Layout()
        layout.dbu = 0.001
        BLOCKS[name](layout)
        path = os.path.join(OUT, name + ".gds")
        layout.cell(name).write(path)
        print(f"wrote {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
