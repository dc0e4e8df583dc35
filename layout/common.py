# ============================================================================
# common.py            SG13G2 kit set-up and shared drawing helpers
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

FIXED_CELLS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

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
    "Activ":     (1, 0),   "GatPoly": (5, 0),
    "Cont":      (6, 0),   "NWell":   (31, 0),
    "ThickGateOx": (44, 0),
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


def port(child, name):
    """Metal and pin box of a labelled port of a block, in the block's um."""
    layout = child.layout()
    for metal in METALS:
        for text in child.shapes(layer(layout, metal, 25)).each():
            if text.text_string != name:
                continue
            point = db.DPoint(text.dtext.x, text.dtext.y)
            for shape in child.shapes(layer(layout, metal, 2)).each():
                if shape.dbbox().contains(point):
                    return metal, shape.dbbox()
    raise KeyError(name)


# ----------------------------------------------------------------------------
# Placement of mirrored and turned devices
# ----------------------------------------------------------------------------
def place_side(cell, child, x_left, y, side):
    """child at x_left on the left half (side -1), or its mirror image on the right."""
    if side < 0:
        place(cell, child, x_left, y)
    else:
        place(cell, child, -x_left, y, mirror=True)


def place_turned(cell, child, x, y):
    """child turned a quarter left about its origin, then moved to (x, y)."""
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, x, y)))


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


def interleaved_row(units, pitch):
    """Centres of a row a b a b ... about x = 0, all, side a and side b."""
    count = 2 * units
    xs = [(i - (count - 1) / 2) * pitch for i in range(count)]
    return xs, xs[0::2], xs[1::2]


# ----------------------------------------------------------------------------
# Cuts, lines and MOS rows
# ----------------------------------------------------------------------------
GATE_BAR  = (-0.64, -0.18)     # poly bar joining the fingers below the channel
GATE_CONT = -0.45
GATE_M1   = (-0.58, -0.32)

# Cut: size, space, enclosure by the metal below and above. The spaces hold
# for arrays of any size.
CUTS = {
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
CUT_ABOVE = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def snap(value):
    return round(value / 0.005) * 0.005


def shapes(cell, name):
    """Merged shapes of one drawing layer in a device cell, left to right."""
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()),
                  key=lambda shape: (shape.left, shape.bottom))


def cuts(cell, name, x1, y1, x2, y2):
    """As many cuts as fit in a box that the metals on both sides cover."""
    size, space, below, above = CUTS[name]
    inset = max(below, above)
    pitch = size + space
    columns = max(1, int((abs(x2 - x1) - 2 * inset + space) / pitch))
    rows = max(1, int((abs(y2 - y1) - 2 * inset + space) / pitch))
    x0 = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            box(cell, name, x, y, x + size, y + size)


def tower(cell, x1, y1, x2, y2, bottom, top):
    """One box on every metal from bottom to top, with cuts between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for k in range(low, high + 1):
        box(cell, METALS[k], x1, y1, x2, y2)
        if k < high:
            cuts(cell, CUT_ABOVE[k], x1, y1, x2, y2)


def jog(cell, x, y, bottom, top):
    """Single-cut stack on 0.4 um pads."""
    low, high = METALS.index(bottom), METALS.index(top)
    for k in range(low, high + 1):
        box(cell, METALS[k], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if k < high:
            box(cell, CUT_ABOVE[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def land(cell, x, y):
    """Via1 from a 0.16 um source or drain strip up to Metal2."""
    box(cell, "Metal1", x - 0.105, y - 0.155, x + 0.105, y + 0.155)
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def hline(cell, metal, x1, x2, y, width):
    box(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vline(cell, metal, x, y1, y2, width):
    box(cell, metal, x - width / 2, y1, x + width / 2, y2)


def mos(cell, kind, size, x, y, ng=None):
    """MOS PCell at (x, y), its fingers joined by a contacted poly bar below.

    size is the (w, l, ng) of the whole device and ng picks a part of it.
    Returns the Metal1 strips, source first, and the gate's Metal1 pad.
    """
    width, length, total = size
    ng = ng or total
    device = pcell(cell.layout(), kind, w=round(width * ng / total, 12), l=length, ng=ng)
    place(cell, device, x, y)
    shift = db.DVector(x, y)
    terminals = [strip.moved(shift) for strip in shapes(device, "Metal1")]
    fingers = [finger.moved(shift) for finger in shapes(device, "GatPoly")]
    left, right = fingers[0].left - 0.1, fingers[-1].right + 0.1
    box(cell, "GatPoly", left, y + GATE_BAR[0], right, y + GATE_BAR[1])
    for finger in fingers:
        middle = finger.center().x
        box(cell, "Cont", middle - 0.08, y + GATE_CONT - 0.08, middle + 0.08, y + GATE_CONT + 0.08)
    gate = db.DBox(left, y + GATE_M1[0], right, y + GATE_M1[1])
    box(cell, "Metal1", gate.left, gate.bottom, gate.right, gate.top)
    return terminals, gate


def gate_down(cell, gate, y_line):
    """Metal1 drop from a gate pad to a Metal2 line below it."""
    x = snap(gate.center().x)
    box(cell, "Metal1", x - 0.15, y_line - 0.2, x + 0.15, gate.top)
    jog(cell, x, y_line, "Metal1", "Metal2")


def units(size):
    """Two-finger units of a device, and a single finger where ng is odd."""
    return [2] * (size[2] // 2) + [1] * (size[2] % 2)


def interleave(devices):
    """Units of several devices spread evenly through one sequence."""
    order = []
    for rank, (net, size) in enumerate(devices):
        parts = units(size)
        order += [((k + 0.5) / len(parts), rank, net, size, ng) for k, ng in enumerate(parts)]
    return [(net, size, ng) for _, _, net, size, ng in sorted(order, key=lambda item: item[:2])]


def mirror_rows(cell, kind, devices, x0, pitch, ys, tracks):
    """Interleaved PMOS units in rows at ys, sources and drains on Metal2 tracks.

    devices lists (drain net, size) and tracks maps each net, and the
    source, to (offset above the row, width). The sequence runs back along
    the second row, so that every device has its centroid near the middle.
    Returns the east end of the gate lines.
    """
    sequence = interleave(devices)
    per_row = -(-len(sequence) // len(ys))
    east = []
    for r, y in enumerate(ys):
        row = sequence[r * per_row:(r + 1) * per_row]
        gates = []
        for k, (net, size, ng) in enumerate(row[::-1] if r % 2 else row):
            terminals, gate = mos(cell, kind, size, x0 + k * pitch, y, ng)
            gates.append(gate)
            for index, strip in enumerate(terminals):
                offset = tracks[net if index % 2 else "source"][0]
                land(cell, snap(strip.center().x), y + offset)
        box(cell, "Metal1", gates[0].left, y + GATE_M1[0], gates[-1].right, y + GATE_M1[1])
        east.append(gates[-1].right)
    return max(east)
