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
# Bias mirror sizes, as in circuit/bias_mirror.sp
# ----------------------------------------------------------------------------
# MOS (w, l, ng) and rppd (w, l) in metres
MP_REF       = (50e-6, 0.25e-6, 10)    # xmp_ref
MP_CB        = (75e-6, 0.25e-6, 15)    # xmp_cb
MP_CE        = (430e-6, 0.25e-6, 86)   # xmp_ce
MP_OFF       = (2e-6, 0.13e-6, 1)      # xmp_off
MINV_P       = (2e-6, 0.13e-6, 1)      # xminv_p
MINV_N       = (1e-6, 0.13e-6, 1)      # xminv_n
MPH_REF      = (80e-6, 0.5e-6, 16)     # xmph_ref
MPH_CAS      = (240e-6, 0.5e-6, 48)    # xmph_cas
M_SWITCH     = (10e-6, 0.13e-6, 2)     # xmref, xmdummy
M_SINK       = (20e-6, 0.13e-6, 4)     # xmsink_cb, xmsink_cas, drawn in two halves
M_SWITCH_CAS = (20e-6, 0.13e-6, 4)     # xmsw_cas
M_OFF        = (2e-6, 0.13e-6, 1)      # xmoff_cb, xmoff_ce
R_SWITCH     = (1e-6, 1.67e-6)         # xrref, xrdummy, xrsink_*
R_LEVEL      = (1e-6, 4.57e-6)         # xrlevel_cb
R_EMITTER_CB = (8e-6, 1.27e-6)         # xre_cb
R_EMITTER_CE = (8e-6, 0.8e-6)          # xre_ce
R_CAS        = (2e-6, 7.1e-6)          # xr_cas
R_DIV_TOP    = (0.5e-6, 258.6e-6)      # xrdiv_top
R_DIV_BOT    = (0.5e-6, 324.7e-6)      # xrdiv_bot
C_SUPPLY     = ("30u", "30u")          # xcdec_cb1/2, xcdec_cas1/2
DIV_SEGMENT  = 10e-6                   # longest divider segment

# ----------------------------------------------------------------------------
# Cascode stage and output match sizes, as in circuit/cascode_stage.sp and
# circuit/output_match.sp
# ----------------------------------------------------------------------------
Q2_UNITS = 4                      # units on each side, Q3 the same
Q2_PITCH = Q1_PITCH               # same npn13G2 cell
Q3_RISE  = 6.71                   # Q3 row above Q2, substrate rings abut
RTAIL2   = (45e-6, 0.5e-6)        # xrtail2 w, l
CTAIL2   = ("26u", "26u")         # xctail2 w, l
RF       = (1e-6, 1.46e-6)        # xrf_p, xrf_n w, l
CF       = ("14.1u", "4.7u")      # xcf_p, xcf_n w, l
RCE      = (2e-6, 0.5e-6)         # xrce w, l
RDCE     = (10e-6, 0.5e-6)        # xrdce w, l
CCE      = ("13u", "26u")        # xcce w, l
RCAS     = (2e-6, 0.5e-6)         # xrcas w, l
RDCAS    = (10e-6, 0.5e-6)        # xrdcas w, l
CCAS     = ("26u", "26u")         # xccas w, l
CTUNE2   = ("2.07u", "2.07u")     # output_match xctune w, l
RDQ      = (2e-6, 27.9e-6)        # output_match xrdq w, l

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


def interleaved_row(units, pitch):
    """Centres of a row a b a b ... about x = 0, all, side a and side b."""
    count = 2 * units
    xs = [(i - (count - 1) / 2) * pitch for i in range(count)]
    return xs, xs[0::2], xs[1::2]


def draw_opdc_stage(layout):
    cell = layout.create_cell("opdc_stage")
    npn = kit_cell(layout, "npn13G2")

    # Q1 row, a b a b ..., right half mirrored
    xs, xs_p, xs_n = interleaved_row(Q1_UNITS, Q1_PITCH)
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
# Bias mirror helpers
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


def divide(length):
    """Equal series segments of a long resistor, none over DIV_SEGMENT.

    Segment lengths stay on the 5 nm grid. Where no count up to 20 more
    divides the length exactly, the last segment takes the remainder.
    """
    total, longest = round(length * 1e9), round(DIV_SEGMENT * 1e9)
    count = -(-total // longest)
    for trial in range(count, count + 21):
        if total % (5 * trial) == 0:
            return [total // trial * 1e-9] * trial
    part = round(total / count / 5) * 5
    return [part * 1e-9] * (count - 1) + [(total - part * (count - 1)) * 1e-9]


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


# ----------------------------------------------------------------------------
# Bias mirror floorplan (um)
# ----------------------------------------------------------------------------
# npn13G2 slots, left to right: the six units on iref in the middle, the
# three diode references at the ends.
SLOTS = ["qr_cb", "sink_cas1", "sink_cb1", "ref", "dummy", "sink_cb2", "sink_cas2", "qr_ce", "qr_cas"]
SLOT_PITCH = 6.3
X_EDGE     = -7.6                 # west edge, every signal pin
X_ROWS     = 1.0                  # first PMOS unit and divider segment
X_CAPS     = 63.0                 # decoupling capacitors, 2 x 2
Y_PTAP     = -3.9
Y_EN_B     = -2.25
Y_EN       = -1.35
Y_GROUND   = 2.5                  # gnd line across the switch sources
Y_SINK_CB  = 5.6
Y_SINK_CAS = 6.4
Y_RES      = 7.3                  # emitter resistors
Y_NPN      = 13.4
Y_LV       = (23.0, 29.4)         # lv PMOS rows on vcc_cb
Y_HV       = (40.8, 47.4)         # hv PMOS rows on vcc_cas
Y_DIVIDER  = 56.2
Y_CAPS     = (5.6, 37.0)

# Collector nets, and their lines above the npn row: y, width
COLLECTORS = {"qr_cb": "vb_cb", "sink_cas1": "gate_cas", "sink_cb1": "gate_cb", "sink_cb2": "gate_cb",
              "sink_cas2": "gate_cas", "qr_ce": "vb_ce", "qr_cas": "stack_cas"}
BAND = {
    "gate_cas":  (17.9, 0.4),
    "stack_cas": (17.9, 0.4),
    "gate_cb":   (18.7, 0.4),
    "vb_cb":     (19.5, 0.6),
    "vb_ce":     (20.7, 1.0),
}

# Metal3 risers west of the rows (x, width) and east of them (x)
WEST = {"gate_cas": (-1.2, 0.5), "gate_cb": (-2.1, 0.5), "vb_cb": (-3.2, 1.0),
        "vb_ce": (-5.0, 1.6), "vb_cas": (-6.8, 0.8)}
EAST = {"drain_cb": 55.9, "en": 58.4, "en_b": 59.4, "stack_cas": 60.4}

# Tracks over the PMOS rows: offset above the row, width
LV_TRACKS = {"source": (0.55, 0.7), "vb_cb": (1.8, 0.6), "vb_ce": (3.05, 0.7), "drain_cb": (4.3, 0.6)}
HV_TRACKS = {"source": (0.55, 0.7), "gate_cas": (1.8, 0.6), "vb_cas": (3.05, 0.7)}
LV_PITCH, HV_PITCH = 1.8, 2.3
DIV_PITCH = 0.85                   # rppd segments, implant and salicide blocks overlap
DIV_GAP   = 1.5                    # between the two divider resistors

# Supply straps on TopMetal2: y bottom, top
STRAPS = {"gnd": (-4.6, 3.6), "vcc_cb": (7.0, 36.9), "vcc_cas": (39.6, 67.6)}


def draw_bias_mirror(layout):
    cell = layout.create_cell("bias_mirror")
    npn = kit_cell(layout, "npn13G2")
    xs = {name: 3.35 + k * SLOT_PITCH for k, name in enumerate(SLOTS)}
    x_east = xs["qr_cas"] + 3.4

    # npn13G2 row and diode straps
    for name in SLOTS:
        place(cell, npn, xs[name], Y_NPN)
    for name in ("qr_cb", "ref", "dummy", "qr_ce", "qr_cas"):
        x = xs[name]
        box(cell, "Metal1", x + 0.9, Y_NPN - 1.26, x + 1.9, Y_NPN - 1.02)
        box(cell, "Metal1", x + 0.9, Y_NPN + 1.01, x + 1.9, Y_NPN + 1.25)
        box(cell, "Metal1", x + 1.5, Y_NPN - 1.26, x + 1.9, Y_NPN + 1.25)

    # iref line on Metal3
    for name in SLOTS[1:7]:
        x = xs[name]
        box(cell, "Metal1", x + 0.9, Y_NPN - 1.26, x + 1.75, Y_NPN - 1.02)
        jog(cell, x + 1.55, Y_NPN - 1.14, "Metal1", "Metal3")
    hline(cell, "Metal3", X_EDGE, xs["sink_cas2"] + 1.75, Y_NPN - 1.14, 0.5)
    pin(cell, "Metal3", "iref", X_EDGE, Y_NPN - 1.39, X_EDGE + 1, Y_NPN - 0.89)

    # Enable, gnd and substrate lines
    hline(cell, "Metal2", X_EDGE, EAST["en"] + 0.25, Y_EN, 0.5)
    hline(cell, "Metal2", xs["qr_cb"], EAST["en_b"] + 0.25, Y_EN_B, 0.5)
    pin(cell, "Metal2", "en", X_EDGE, Y_EN - 0.25, X_EDGE + 1, Y_EN + 0.25)
    hline(cell, "Metal2", 0.35, x_east, Y_GROUND, 1.0)
    ptap = pcell(layout, "ptap1", w=round((x_east - 0.35) * 1e-6, 12), l=0.78e-6)
    place(cell, ptap, 0.35, Y_PTAP)
    for k in range(len(SLOTS) + 1):
        x = 0.2 + k * SLOT_PITCH
        stack(cell, x, Y_PTAP + 0.39, "Metal1", "TopMetal2")
        stack(cell, x, Y_GROUND, "Metal2", "TopMetal2")

    # Reference and sink units
    switch_gates = {"ref": Y_EN, "dummy": Y_EN_B}
    resistor = pcell(layout, "rppd", w=R_SWITCH[0], l=R_SWITCH[1])
    low, high = strips(resistor)
    for name in SLOTS[1:7]:
        x = xs[name]
        size = M_SWITCH if name in ("ref", "dummy") else M_SINK
        terminals, gate = mos(cell, "nmos", size, x - 0.66, 0.0, ng=2)
        gate_down(cell, gate, switch_gates.get(name, Y_EN))
        for strip in terminals[0::2]:
            box(cell, "Metal1", strip.left, 4.0, strip.right, strip.top)
            land(cell, snap(strip.center().x), Y_GROUND)
        box(cell, "Metal1", x - 0.15, 4.5, x + 0.15, Y_RES + low.top)
        place(cell, resistor, x - 0.5, Y_RES)
        top = high.moved(db.DVector(x - 0.5, Y_RES))
        box(cell, "Metal2", x - 0.5, top.bottom, x + 0.5, Y_NPN - 0.7)
        cuts(cell, "Via1", x - 0.45, top.bottom, x + 0.45, top.top)
    for name, y in (("sink_cb", Y_SINK_CB), ("sink_cas", Y_SINK_CAS)):
        left, right = xs[name + "1"], xs[name + "2"]
        land(cell, left, y)
        land(cell, right, y)
        hline(cell, "Metal2", left - 0.145, right + 0.145, y, 0.4)

    # vb_cb and vb_ce diodes, emitter resistors upright
    for name, size in (("qr_cb", R_EMITTER_CB), ("qr_ce", R_EMITTER_CE)):
        emitter = pcell(layout, "rppd", w=size[0], l=size[1])
        low, high = strips(emitter)
        x = xs[name]
        origin = db.DTrans(db.DTrans.R90, x - 0.95, 1.2)
        cell.insert(db.DCellInstArray(emitter.cell_index(), origin))
        to_emitter, to_gnd = origin * low, origin * high
        box(cell, "Metal2", x - 0.95, 5.2, x + 0.45, Y_NPN - 0.7)
        cuts(cell, "Via1", to_emitter.left, 5.3, to_emitter.right, to_emitter.top - 0.1)
        box(cell, "Metal2", to_gnd.left - 0.1, to_gnd.bottom, to_gnd.right + 0.1, to_gnd.top)
        cuts(cell, "Via1", to_gnd.left, to_gnd.bottom, to_gnd.right, to_gnd.top)

        terminals, gate = mos(cell, "nmos", M_OFF, x + 0.95, 0.0)
        gate_down(cell, gate, Y_EN_B)
        source, drain = terminals
        box(cell, "Metal1", source.left, 1.5, source.right, 2.8)
        land(cell, snap(source.center().x), Y_GROUND)
        box(cell, "Metal1", drain.left - 0.08, 1.5, drain.right + 0.06, Y_NPN - 1.02)

    # stack_cas diode and switch
    x = xs["qr_cas"]
    terminals, gate = mos(cell, "nmos", M_SWITCH_CAS, x - 1.17, 0.0)
    gate_down(cell, gate, Y_EN)
    for strip in terminals[0::2]:
        land(cell, snap(strip.center().x), Y_GROUND)
    box(cell, "Metal2", x - 0.75, 3.4, x + 0.75, Y_NPN - 0.7)
    for strip in terminals[1::2]:
        for y in (3.7, 4.4):
            land(cell, snap(strip.center().x), y)

    # Inverter nmos
    terminals, gate = mos(cell, "nmos", MINV_N, x + 2.0, 0.0)
    gate_down(cell, gate, Y_EN)
    source, drain = terminals
    box(cell, "Metal1", source.left, 0.5, source.right, 2.8)
    land(cell, snap(source.center().x), Y_GROUND)
    box(cell, "Metal1", drain.left, 0.5, drain.right, 4.2)
    jog(cell, snap(drain.center().x), 4.0, "Metal1", "Metal2")
    hline(cell, "Metal2", snap(drain.center().x), EAST["en_b"] + 0.25, 4.0, 0.4)

    # Collector lines above the row
    for name, net in COLLECTORS.items():
        x = xs[name]
        half = 0.9 if net == "vb_ce" else 0.4
        y, width = BAND[net]
        box(cell, "Metal1", x - half, Y_NPN + 1.01, x + half, y + width / 2)
        cuts(cell, "Via1", x - half, y - width / 2, x + half, y + width / 2)
    for net in ("gate_cas", "gate_cb", "vb_cb", "vb_ce"):
        y, width = BAND[net]
        reach = max(xs[name] for name, line in COLLECTORS.items() if line == net)
        x_riser, riser = WEST[net]
        hline(cell, "Metal2", x_riser - riser / 2, reach + 0.9, y, width)
        cuts(cell, "Via2", x_riser - riser / 2, y - width / 2, x_riser + riser / 2, y + width / 2)
    y, width = BAND["stack_cas"]
    hline(cell, "Metal2", xs["qr_cas"] - 0.4, EAST["stack_cas"] + 0.25, y, width)
    jog(cell, EAST["stack_cas"], y, "Metal2", "Metal3")

    # lv PMOS mirror on vcc_cb
    x_lv = mirror_rows(cell, "pmos", [("drain_cb", MP_REF), ("vb_cb", MP_CB), ("vb_ce", MP_CE)],
                       X_ROWS, LV_PITCH, Y_LV, LV_TRACKS)

    # xmp_off and inverter pmos
    y = Y_LV[0]
    x_off = x_lv + 1.0
    terminals, off_gate = mos(cell, "pmos", MP_OFF, x_off, y)
    source, drain = terminals
    land(cell, snap(source.center().x), y + LV_TRACKS["source"][0])
    box(cell, "Metal1", drain.left, y + 1.5, drain.right + 0.1, Y_LV[1] + GATE_M1[1])
    terminals, inverter_gate = mos(cell, "pmos", MINV_P, x_off + 1.6, y)
    source, drain = terminals
    land(cell, snap(source.center().x), y + LV_TRACKS["source"][0])
    box(cell, "Metal1", drain.left, y + 1.5, drain.right, y + 5.6)
    jog(cell, snap(drain.center().x), y + 5.4, "Metal1", "Metal2")
    hline(cell, "Metal2", snap(drain.center().x), EAST["en_b"] + 0.25, y + 5.4, 0.4)
    box(cell, "Metal1", off_gate.left, y + GATE_M1[0], EAST["en"] + 0.2, y + GATE_M1[1])
    jog(cell, EAST["en"], y + GATE_M1[0] + 0.13, "Metal1", "Metal3")
    x_nwell = inverter_gate.right + 0.8

    for y in Y_LV:
        hline(cell, "Metal2", X_ROWS - 0.3, x_nwell - 0.5, y + LV_TRACKS["source"][0], LV_TRACKS["source"][1])
        for net in ("vb_cb", "vb_ce"):
            offset, width = LV_TRACKS[net]
            x_riser, riser = WEST[net]
            hline(cell, "Metal2", x_riser - riser / 2, x_lv, y + offset, width)
            cuts(cell, "Via2", x_riser - riser / 2, y + offset - width / 2, x_riser + riser / 2, y + offset + width / 2)
        offset, width = LV_TRACKS["drain_cb"]
        hline(cell, "Metal2", X_ROWS - 0.3, EAST["drain_cb"] + 0.3, y + offset, width)
        cuts(cell, "Via2", EAST["drain_cb"] - 0.3, y + offset - width / 2, EAST["drain_cb"] + 0.3, y + offset + width / 2)
        box(cell, "Metal1", WEST["gate_cb"][0] - 0.2, y + GATE_M1[0], X_ROWS + 0.5, y + GATE_M1[1])
        jog(cell, WEST["gate_cb"][0], y + GATE_M1[0] + 0.13, "Metal1", "Metal3")
        for x in (X_ROWS + 6.0, X_ROWS + 18.6, X_ROWS + 31.2, X_ROWS + 43.8):
            stack(cell, x, y + LV_TRACKS["source"][0], "Metal2", "TopMetal2")
    vline(cell, "Metal3", EAST["drain_cb"], Y_LV[0] + 3.9, Y_LV[1] + 4.7, 0.6)

    # Level shift resistor
    y = Y_LV[1]
    level = pcell(layout, "rppd", w=R_LEVEL[0], l=R_LEVEL[1])
    low, high = strips(level)
    x_level = EAST["drain_cb"] + 0.9
    place(cell, level, x_level, y - 0.2)
    top = high.moved(db.DVector(x_level, y - 0.2))
    box(cell, "Metal1", x_lv, y + GATE_M1[0], x_level + 0.5, y + GATE_M1[1])
    box(cell, "Metal2", EAST["drain_cb"], y + 4.0, top.right, top.top + 0.05)
    cuts(cell, "Via1", top.left, top.bottom, top.right, top.top)

    # lv n-well and tie
    ntap = pcell(layout, "ntap1", w=round((x_nwell - X_ROWS - 0.6) * 1e-6, 12), l=1e-6)
    place(cell, ntap, X_ROWS, Y_LV[1] + 5.8)
    for x in (X_ROWS + 6.0, X_ROWS + 24.9, X_ROWS + 43.8):
        stack(cell, x, Y_LV[1] + 6.3, "Metal1", "TopMetal2")
    box(cell, "NWell", X_ROWS - 1.0, Y_LV[0] - 0.9, x_nwell, Y_LV[1] + 7.3)

    # hv PMOS mirror on vcc_cas
    x_hv = mirror_rows(cell, "pmosHV", [("gate_cas", MPH_REF), ("vb_cas", MPH_CAS)],
                       X_ROWS, HV_PITCH, Y_HV, HV_TRACKS)
    for y in Y_HV:
        hline(cell, "Metal2", X_ROWS - 0.3, x_hv, y + HV_TRACKS["source"][0], HV_TRACKS["source"][1])
        for net in ("gate_cas", "vb_cas"):
            offset, width = HV_TRACKS[net]
            x_riser, riser = WEST[net]
            hline(cell, "Metal2", x_riser - riser / 2, x_hv, y + offset, width)
            cuts(cell, "Via2", x_riser - riser / 2, y + offset - width / 2, x_riser + riser / 2, y + offset + width / 2)
        box(cell, "Metal1", WEST["gate_cas"][0] - 0.2, y + GATE_M1[0], X_ROWS + 0.5, y + GATE_M1[1])
        jog(cell, WEST["gate_cas"][0], y + GATE_M1[0] + 0.13, "Metal1", "Metal3")
        for x in (X_ROWS + 6.0, X_ROWS + 18.6, X_ROWS + 31.2):
            stack(cell, x, y + HV_TRACKS["source"][0], "Metal2", "TopMetal2")
    ntap = pcell(layout, "ntap1", w=round((x_hv - X_ROWS) * 1e-6, 12), l=1e-6)
    place(cell, ntap, X_ROWS, Y_HV[1] + 6.0)
    for x in (X_ROWS + 6.0, X_ROWS + 18.6, X_ROWS + 31.2):
        stack(cell, x, Y_HV[1] + 6.5, "Metal1", "TopMetal2")
    oxide = cell.dbbox_per_layer(layer(layout, "ThickGateOx"))
    box(cell, "ThickGateOx", oxide.left, Y_HV[0] - 1.0, oxide.right, oxide.top)
    box(cell, "NWell", X_ROWS - 1.2, Y_HV[0] - 1.6, x_hv + 1.2, Y_HV[1] + 7.5)

    # Stack resistor and stack_cas riser
    y_track = Y_HV[1] + HV_TRACKS["vb_cas"][0]
    stack_resistor = pcell(layout, "rppd", w=R_CAS[0], l=R_CAS[1])
    low, high = strips(stack_resistor)
    x_cas = x_hv + 3.0
    y_cas = y_track - high.center().y
    place(cell, stack_resistor, x_cas, y_cas)
    bottom, top = low.moved(db.DVector(x_cas, y_cas)), high.moved(db.DVector(x_cas, y_cas))
    hline(cell, "Metal2", x_hv, top.right, y_track, HV_TRACKS["vb_cas"][1])
    cuts(cell, "Via1", top.left, top.bottom, top.right, top.top)
    vline(cell, "Metal3", EAST["stack_cas"], BAND["stack_cas"][0], bottom.center().y + 0.2, 0.4)
    jog(cell, EAST["stack_cas"], bottom.center().y, "Metal2", "Metal3")
    hline(cell, "Metal2", bottom.left, EAST["stack_cas"], bottom.center().y, 0.4)
    cuts(cell, "Via1", bottom.left, bottom.bottom, bottom.right, bottom.top)

    # East risers for en and en_b
    vline(cell, "Metal3", EAST["en"], Y_EN - 0.2, Y_LV[0] + GATE_M1[1], 0.4)
    jog(cell, EAST["en"], Y_EN, "Metal2", "Metal3")
    vline(cell, "Metal3", EAST["en_b"], Y_EN_B - 0.2, Y_LV[0] + 5.6, 0.4)
    for y in (Y_EN_B, 4.0, Y_LV[0] + 5.4):
        jog(cell, EAST["en_b"], y, "Metal2", "Metal3")

    # West risers and output pins
    tops = {"gate_cas": Y_HV[1] + HV_TRACKS["gate_cas"][0], "gate_cb": Y_LV[1] + GATE_M1[1],
            "vb_cb": Y_LV[1] + LV_TRACKS["vb_cb"][0], "vb_ce": Y_LV[1] + LV_TRACKS["vb_ce"][0],
            "vb_cas": Y_HV[1] + HV_TRACKS["vb_cas"][0]}
    bottoms = {"gate_cas": BAND["gate_cas"][0], "gate_cb": BAND["gate_cb"][0], "vb_cb": BAND["vb_cb"][0],
               "vb_ce": BAND["vb_ce"][0], "vb_cas": Y_HV[0] + HV_TRACKS["vb_cas"][0]}
    for net, (x, width) in WEST.items():
        vline(cell, "Metal3", x, bottoms[net] - 0.5, tops[net] + 0.5, width)
    for net, y, width in (("vb_cb", Y_LV[0] + 2.45, 1.0), ("vb_ce", Y_LV[1] + 2.45, 1.2),
                          ("vb_cas", Y_HV[0] + 4.4, 1.0)):
        x, riser = WEST[net]
        hline(cell, "Metal4", X_EDGE, x + riser / 2, y, width)
        cuts(cell, "Via3", x - riser / 2, y - width / 2, x + riser / 2, y + width / 2)
        pin(cell, "Metal4", net, X_EDGE, y - width / 2, X_EDGE + 1, y + width / 2)

    # Divider as series segments, vcc_cas to vb_cas to gnd. A segment of
    # another length stands apart, because steps in the implant edges of
    # abutting segments break the spacing rules.
    chain, heads, x = [], [], X_ROWS
    for index, (width, length) in enumerate((R_DIV_TOP, R_DIV_BOT)):
        if index:
            junction = len(chain) - 1
        for part in divide(length):
            if chain and part != chain[-1]:
                x += DIV_GAP - DIV_PITCH
            segment = pcell(layout, "rppd", w=width, l=part)
            place(cell, segment, x, Y_DIVIDER)
            heads.append([strip.moved(db.DVector(x, Y_DIVIDER)) for strip in strips(segment)])
            chain.append(part)
            x += DIV_PITCH
    for k in range(len(chain) - 1):
        end = 1 - k % 2
        a, b = heads[k][end], heads[k + 1][end]
        box(cell, "Metal1", a.left, min(a.bottom, b.bottom), b.right, max(a.top, b.top))
        if k == junction:
            x = snap((a.right + b.left) / 2)
            y = snap(a.center().y)
            jog(cell, x, y, "Metal1", "Metal3")
            vline(cell, "Metal3", x, y_track, y, 0.4)
            jog(cell, x, y_track, "Metal2", "Metal3")
    first = heads[0][0]
    box(cell, "Metal1", X_ROWS - 2.6, first.bottom, first.right, first.top)
    stack(cell, X_ROWS - 1.8, first.center().y, "Metal1", "TopMetal2")
    last = heads[-1][1 - (len(chain) - 1) % 2]
    box(cell, "Metal1", last.left, last.bottom, last.right + 2.6, last.top)
    x_gnd = last.right + 1.8
    stack(cell, x_gnd, last.center().y, "Metal1", "Metal5")
    hline(cell, "Metal5", x_gnd, X_CAPS, last.center().y, 1.0)

    # Decoupling capacitors
    capacitor = pcell(layout, "cmim", w=C_SUPPLY[0], l=C_SUPPLY[1])
    mim = plate(capacitor, "TopMetal1")
    frame = plate(capacitor, "Metal5")
    step = frame.width() + 0.8
    for y, net in zip(Y_CAPS, ("vcc_cb", "vcc_cas")):
        for column in range(2):
            x = X_CAPS + column * step
            place(cell, capacitor, x, y)
            top = mim.moved(db.DVector(x, y)) & db.DBox(x, STRAPS[net][0], x + step, STRAPS[net][1])
            cuts(cell, "TopVia2", top.left, top.bottom, top.right, top.top)
    x_right = X_CAPS + step + frame.right
    box(cell, "Metal5", X_CAPS + frame.left, Y_CAPS[0] + frame.top - 0.2, x_right, Y_CAPS[1] + frame.bottom + 0.2)
    box(cell, "Metal5", X_CAPS + frame.right - 0.2, Y_CAPS[0] + frame.bottom,
        X_CAPS + step + frame.left + 0.2, Y_CAPS[1] + frame.top)
    box(cell, "Metal5", X_CAPS + frame.left, 0.6, x_right, Y_CAPS[0] + frame.bottom + 0.2)
    tower(cell, X_CAPS + frame.left, 0.6, x_right, STRAPS["gnd"][1] - 0.4, "Metal5", "TopMetal2")

    # Supply straps and pins
    for net, (y1, y2) in STRAPS.items():
        box(cell, "TopMetal2", X_EDGE, y1, x_right, y2)
        pin(cell, "TopMetal2", net, X_EDGE, y1, X_EDGE + 2, y2)
    return cell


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
# Cascode gain stage
# ----------------------------------------------------------------------------
# Each Q3 unit sits on top of its Q2 unit, so that the Q2 collector reaches
# the Q3 emitter through one Metal2 link. Tracks as for the OPDC stage.
B2_TRACKS = ("Metal2", -3.4, -1.6, 0.4, "Metal3", "Metal4")
E3_TRACKS = ("Metal3",  2.4,  4.2, 0.3, "Metal2", "Metal4")
LINK_VIA  = ("Via1", 0.19, 0.22, 4)      # 1.5 mA from each Q2 collector

# The tail2 strap and the b2 stub of a unit are moved apart, so that the
# strap does not run over the stub.
STRAP_OFFSET = 0.5

# Rows: Q2 emitter stacks, Q3 base line, Q3 collector stacks
Y_EMITTER   = 0.3
Y_BASE3     = Q3_RISE - 1.14
Y_COLLECTOR = Q3_RISE + 1.64

# Collector comb on the top metals: TopMetal1 spine, crossover and TopMetal2
# spine heights, port lines, far TopVia2 of the crossover, and the outward
# offset of the TopMetal2 teeth that keeps them 2 um from the crossover.
C3_LOW, C3_MID, C3_HIGH = 12.1, 15.8, 20.0
C3_PORT  = 2.2
C3_JOG   = 5.8
C3_SHIFT = 0.5
C3_TOP   = C3_HIGH + 2.0

# Below the rows: tail2 bar, ctail2 top, bcas line on Metal5, feed capacitor
# top and feed resistor strips. The b2 ports drop from a stack on the track
# at X_B2 to a line at X_B2_LINE, outside ctail2.
Y_TAIL     = -5.3
Y_CTAIL    = -6.2
Y_BCAS     = -4.5
Y_FEED     = -7.7
Y_FEED_MID = -6.0
X_B2, X_B2_LINE = 12.6, 14.9

# Distances from the axis: substrate ties, feedback capacitor, feedback
# resistor, feed capacitor, feed resistors and their taps
X_TAP2        = 25.8
X_CF          = 27.5
X_RF          = 30.5
X_FEED        = 20.0
X_PLATE_EDGE  = 47.2
X_RDAMP       = 28.2
X_RFEED       = 40.0
X_DAMP_TAP    = 28.8
X_CENTRE      = 33.0
X_CENTRE_LINE = 23.0


def collector_comb(cell, xs_p, xs_n, reach):
    """Q3 collectors gathered on the top metals, mirrored about x = 0.

    On the left, p units rise to a TopMetal2 spine at C3_HIGH and n units to
    a TopMetal1 spine at C3_LOW. The right half has p and n exchanged. At the
    axis p steps down to TopMetal1 and n up to TopMetal2, so only the
    crossover's metals are not mirrored. The upper spines run out to reach.
    """
    for x in xs_p + xs_n:
        net = "p" if x in xs_p else "n"
        side = 1 if x > 0 else -1
        box(cell, "Metal1", x - 0.9, Q3_RISE + 1.01, x + 0.9, Y_COLLECTOR + 0.15)
        if (net == "p") == (side < 0):
            stack(cell, x, Y_COLLECTOR, "Metal1", "TopMetal2")
            tooth = x + side * C3_SHIFT
            box(cell, "TopMetal2", tooth - 1, Y_COLLECTOR - 1, tooth + 1, C3_HIGH + 1)
        else:
            stack(cell, x, Y_COLLECTOR, "Metal1", "TopMetal1")
            box(cell, "TopMetal1", x - 1.1, Y_COLLECTOR - 1, x + 1.1, C3_LOW)

    for side in (-1, 1):
        lower = [abs(x) for x in (xs_n if side < 0 else xs_p) if x * side > 0]
        box(cell, "TopMetal1", side * (min(lower) - 1.1), C3_LOW - 1, side * (max(lower) + 1.1), C3_LOW + 1)
        box(cell, "TopMetal2", side * (C3_PORT - 1), C3_HIGH - 1, side * reach, C3_HIGH + 1)

    # p crossover: down on TopMetal2, across, TopVia2, down to the right spine
    half = 0.95
    box(cell, "TopMetal2", -C3_PORT - 1, C3_MID - 1, -C3_PORT + 1, C3_HIGH)
    box(cell, "TopMetal2", -C3_PORT - 1, C3_MID - 1, C3_JOG + 1, C3_MID + 1)
    box(cell, "TopVia2", C3_JOG - 0.45, C3_MID - 0.45, C3_JOG + 0.45, C3_MID + 0.45)
    box(cell, "TopMetal1", C3_JOG - half, C3_LOW, C3_JOG + half, C3_MID + half)

    # n crossover: up on TopMetal1 from the left spine, across, up, TopVia2
    box(cell, "TopMetal1", -C3_JOG - half, C3_LOW, -C3_JOG + half, C3_MID + half)
    box(cell, "TopMetal1", -C3_JOG - half, C3_MID - half, C3_PORT + half, C3_MID + half)
    box(cell, "TopMetal1", C3_PORT - half, C3_MID - half, C3_PORT + half, C3_HIGH + half)
    box(cell, "TopVia2", C3_PORT - 0.45, C3_HIGH - 0.45, C3_PORT + 0.45, C3_HIGH + 0.45)

    # Port lines up to the top edge
    for net, side in (("p", -1), ("n", 1)):
        x = side * C3_PORT
        box(cell, "TopMetal2", x - 1, C3_HIGH, x + 1, C3_TOP)
        pin(cell, "TopMetal2", "c3_" + net, x - 1, C3_TOP - 1, x + 1, C3_TOP)


def draw_cascode_stage(layout):
    cell = layout.create_cell("cascode_stage")
    npn = kit_cell(layout, "npn13G2")

    # Q2 row and Q3 row, a b a b ..., right half mirrored
    xs, xs_p, xs_n = interleaved_row(Q2_UNITS, Q2_PITCH)
    for x in xs:
        place(cell, npn, x, 0.0, mirror=x > 0)
        place(cell, npn, x, Q3_RISE, mirror=x > 0)

    base = track_pair(cell, B2_TRACKS, xs_p, xs_n)
    link = track_pair(cell, E3_TRACKS, xs_p, xs_n)

    for x in xs:
        net = "p" if x in xs_p else "n"
        side = 1 if x > 0 else -1

        # Q2 base down to its b2 track, beside the tail2 strap
        y = base[net, side]
        x_base = x - side * STRAP_OFFSET
        box(cell, "Metal1", x_base - 0.35, y - B2_TRACKS[3] / 2, x_base + 0.35, -1.1)
        via_row(cell, UNIT_VIA1, x_base, y)

        # Q2 collector up to the Q3 emitter, tapped by the e3 track
        via_row(cell, LINK_VIA, x, 1.13)
        box(cell, "Metal2", x - 0.8, 1.0, x + 0.8, Q3_RISE - 0.7)
        via_row(cell, UNIT_VIA2, x, link[net, side])

        # Q2 emitter up to the tail2 bus, and down to the tail resistor
        stack(cell, x, Y_EMITTER, "Metal2", "TopMetal1")
        x_strap = x + side * STRAP_OFFSET
        box(cell, "Metal3", x_strap - 0.4, Y_TAIL, x_strap + 0.4, Y_EMITTER)

    # Q3 bases on one Metal1 line, fed from the axis on Metal5
    box(cell, "Metal1", xs[0] - 0.975, Y_BASE3 - 0.12, xs[-1] + 0.975, Y_BASE3 + 0.12)
    stack(cell, 0.0, Y_BASE3, "Metal1", "Metal5")
    box(cell, "Metal5", -0.25, Y_BCAS - 0.25, 0.25, Y_BASE3)
    box(cell, "Metal5", -X_DAMP_TAP - 0.25, Y_BCAS - 0.25, 0.25, Y_BCAS + 0.25)
    box(cell, "Metal5", -X_DAMP_TAP - 0.25, Y_FEED_MID, -X_DAMP_TAP + 0.25, Y_BCAS + 0.25)

    collector_comb(cell, xs_p, xs_n, X_RF - 1.0)

    # Tail resistor under the b2 tracks, tail2 bar on its upper strip
    rtail = pcell(layout, "rppd", w=RTAIL2[0], l=RTAIL2[1])
    x0 = -RTAIL2[0] * 1e6 / 2
    y0 = Y_TAIL - strips(rtail)[1].center().y
    place(cell, rtail, x0, y0)
    gnd, tail = (strip.moved(db.DVector(x0, y0)) for strip in strips(rtail))
    box(cell, "Metal2", tail.left, Y_TAIL - 0.25, tail.right, Y_TAIL + 0.25)
    box(cell, "Metal3", xs[0] - 0.5, Y_TAIL - 0.45, xs[-1] + 0.5, Y_TAIL + 0.45)
    via_line(cell, "Via1", tail.left + 0.2, tail.right - 0.2, Y_TAIL)
    via_line(cell, "Via2", tail.left + 0.2, tail.right - 0.2, Y_TAIL)

    # Tail capacitor on the axis, top plate on a TopMetal1 bus over the emitters
    ctail = pcell(layout, "cmim", w=CTAIL2[0], l=CTAIL2[1])
    ctail_frame = plate(ctail, "Metal5")
    x0, y0 = -ctail_frame.center().x, Y_CTAIL - ctail_frame.top
    place(cell, ctail, x0, y0)
    ctail_frame = ctail_frame.moved(db.DVector(x0, y0))
    top = plate(ctail, "TopMetal1").moved(db.DVector(x0, y0))
    box(cell, "TopMetal1", xs[0] - 1.1, Y_EMITTER - 1, xs[-1] + 1.1, Y_EMITTER + 1)
    box(cell, "TopMetal1", -1, top.top - 0.5, 1, Y_EMITTER)

    # The 12 mA of the tail leave through gnd: strip, Metal2 to Metal4, bottom plate
    y_gnd = gnd.center().y
    box(cell, "Metal2", gnd.left, y_gnd - 0.25, gnd.right, y_gnd + 0.25)
    box(cell, "Metal3", gnd.left, Y_CTAIL - 1.3, gnd.right, y_gnd + 0.25)
    box(cell, "Metal4", ctail_frame.left + 0.6, Y_CTAIL - 1.3, ctail_frame.right - 0.6, Y_CTAIL - 0.5)
    via_line(cell, "Via1", gnd.left + 0.2, gnd.right - 0.2, y_gnd)
    via_line(cell, "Via2", gnd.left + 0.2, gnd.right - 0.2, y_gnd)
    via_line(cell, "Via3", ctail_frame.left + 0.8, ctail_frame.right - 0.8, Y_CTAIL - 1.05)
    via_line(cell, "Via4", ctail_frame.left + 0.8, ctail_frame.right - 0.8, Y_CTAIL - 0.75)
    pin(cell, "Metal5", "gnd", -1, ctail_frame.bottom, 1, ctail_frame.bottom + 1)

    # b2 ports: a stack on each lower track, then a line past ctail2
    feed_caps = {"cas": pcell(layout, "cmim", w=CCAS[0], l=CCAS[1]),
                 "ce": pcell(layout, "cmim", w=CCE[0], l=CCE[1])}
    y_bottom = Y_FEED - max(plate(cap, "Metal5").height() for cap in feed_caps.values())
    for net, side in (("p", -1), ("n", 1)):
        y = base[net, side]
        stack(cell, side * X_B2, y, "Metal2", "TopMetal2")
        box(cell, "TopMetal2", side * X_B2, y - 1, side * (X_B2_LINE + 1), y + 1)
        box(cell, "TopMetal2", side * (X_B2_LINE - 1), y_bottom, side * (X_B2_LINE + 1), y + 1)
        pin(cell, "TopMetal2", "b2_" + net, side * (X_B2_LINE - 1), y_bottom, side * (X_B2_LINE + 1), y_bottom + 1)

    # Feedback branches, c3 spine to xrf to xcf to the b2 track, mirrored
    rf = pcell(layout, "rppd", w=RF[0], l=RF[1])
    cf = pcell(layout, "cmim", w=CF[0], l=CF[1])
    low, high = strips(rf)
    cf_frame, cf_top = plate(cf, "Metal5"), plate(cf, "TopMetal1")
    y_rf = C3_HIGH - 1.5
    for net, side in (("p", -1), ("n", 1)):
        x_left = -X_CF - cf_frame.right
        y0 = B2_TRACKS[1] - 0.6 - cf_frame.bottom
        place_side(cell, cf, x_left, y0, side)
        top_edge = cf_top.top + y0

        y = base[net, side]
        outer = max(abs(x) for x in (xs_p if net == "p" else xs_n) if x * side > 0) + 0.6
        box(cell, "Metal2", side * outer, y - B2_TRACKS[3] / 2, side * (X_CF + 1.86), y + B2_TRACKS[3] / 2)
        stack(cell, side * (X_CF + 1.1), y, "Metal2", "Metal5")

        y0 = y_rf - high.center().y
        place_side(cell, rf, -X_RF - 1.0, y0, side)
        y_fb = low.center().y + y0
        box(cell, "Metal1", side * (X_RF + 0.3), y_fb - 0.15, side * (X_RF + 2.0), y_fb + 0.15)
        stack(cell, side * (X_RF + 2.0), y_fb, "Metal1", "TopMetal1")
        box(cell, "TopMetal1", side * (X_RF + 0.9), top_edge - 0.3, side * (X_RF + 3.1), y_fb)
        box(cell, "Metal1", side * (X_RF - 2.0), y_rf - 0.15, side * (X_RF + 0.7), y_rf + 0.15)
        stack(cell, side * (X_RF - 2.0), y_rf, "Metal1", "TopMetal2")

    # Substrate ties at both row ends, tied down to the feed capacitors
    tap = pcell(layout, "ptap1", w=0.78e-6, l=12.5e-6)
    for side in (-1, 1):
        x = X_TAP2 if side > 0 else -X_TAP2 - 0.78
        place(cell, tap, x, -3.0)
        column = x + 0.39
        box(cell, "Metal1", column - 0.25, Y_FEED - 0.85, column + 0.25, -2.6)
        stack(cell, column, Y_FEED - 0.7, "Metal1", "Metal5")

    # Centre-tap feeds in the lower corners: bcas on the left, bct_ce on the right
    for side, name in ((-1, "cas"), (1, "ce")):
        damp_size, feed_size = (RDCAS, RCAS) if name == "cas" else (RDCE, RCE)
        cap = feed_caps[name]
        frame = plate(cap, "Metal5")
        y0 = Y_FEED - frame.top
        place_side(cell, cap, -X_FEED - frame.right, y0, side)
        top = plate(cap, "TopMetal1").moved(db.DVector(0, y0))

        # The core's gnd columns land on these bottom plates at the block
        # edge, so each plate reaches the edge whatever its capacitor's size.
        box(cell, "Metal5", side * (X_FEED + frame.width() - 0.5), Y_FEED - frame.height(),
            side * X_PLATE_EDGE, Y_FEED)

        damp = pcell(layout, "rppd", w=damp_size[0], l=damp_size[1])
        feed = pcell(layout, "rppd", w=feed_size[0], l=feed_size[1])
        y0 = Y_FEED_MID - strips(damp)[1].center().y
        place_side(cell, damp, -X_RDAMP - damp_size[0] * 1e6, y0, side)
        place_side(cell, feed, -X_RFEED - feed_size[0] * 1e6, y0, side)
        y_cap = strips(damp)[0].center().y + y0
        box(cell, "Metal1", side * (X_RDAMP + 0.02), Y_FEED_MID - 0.15,
            side * (X_RFEED + feed_size[0] * 1e6 - 0.02), Y_FEED_MID + 0.15)

        stack(cell, side * X_DAMP_TAP, y_cap, "Metal1", "TopMetal1")
        box(cell, "TopMetal1", side * (X_DAMP_TAP - 1.1), top.top - 0.2, side * (X_DAMP_TAP + 1.1), y_cap)
        pin(cell, "Metal1", "vb_" + name, side * (X_RFEED + 0.02), y_cap - 0.15,
            side * (X_RFEED + feed_size[0] * 1e6 - 0.02), y_cap + 0.15)

        if name == "cas":
            stack(cell, side * X_DAMP_TAP, Y_FEED_MID, "Metal1", "Metal5")
        else:
            stack(cell, side * X_CENTRE, Y_FEED_MID, "Metal1", "TopMetal2")
            box(cell, "TopMetal2", side * (X_CENTRE_LINE - 1), Y_FEED_MID - 1, side * (X_CENTRE + 1), Y_FEED_MID + 1)
            box(cell, "TopMetal2", side * (X_CENTRE_LINE - 1), y_bottom, side * (X_CENTRE_LINE + 1), Y_FEED_MID)
            pin(cell, "TopMetal2", "bct_ce", side * (X_CENTRE_LINE - 1), y_bottom,
                side * (X_CENTRE_LINE + 1), y_bottom + 1)

        # Bottom plates joined to ctail2
        box(cell, "Metal5", side * (X_FEED + 1.0), ctail_frame.bottom + 0.1,
            side * (ctail_frame.right - 1.0), ctail_frame.bottom + 0.6)
    return cell


# ----------------------------------------------------------------------------
# Output match
# ----------------------------------------------------------------------------
# The c3 lines pass through at the cascode port positions, so the block can
# sit on top of the cascode stage with T2 attached to its upper edge.
Y_RDQ     = 1.2
Y_CTUNE2  = 7.6
X_TAP_OUT = 16.5
X_VCC_OUT = 11.5


def draw_output_match(layout):
    cell = layout.create_cell("output_match")
    height = Y_CTUNE2 + 2.6

    # c3 lines
    for net, side in (("p", -1), ("n", 1)):
        x = side * C3_PORT
        box(cell, "TopMetal2", x - 1, 0.0, x + 1, height)
        pin(cell, "TopMetal2", "c3_" + net, x - 1, height - 1, x + 1, height)

    # De-Q resistor turned along x, one end on each line
    rdq = pcell(layout, "rppd", w=RDQ[0], l=RDQ[1])
    low, high = strips(rdq)
    x0 = (low.center().y + high.center().y) / 2
    y0 = Y_RDQ - low.center().x
    place_turned(cell, rdq, x0, y0)
    for side, strip in ((1, low), (-1, high)):
        x = x0 - strip.center().y
        stack(cell, x, Y_RDQ, "Metal1", "TopMetal2")
        box(cell, "TopMetal2", side * (C3_PORT - 1), Y_RDQ - 1, x + side, Y_RDQ + 1)

    # Tuning capacitor on the axis, top plate to c3_p, bottom plate to c3_n
    ctune = pcell(layout, "cmim", w=CTUNE2[0], l=CTUNE2[1])
    frame = plate(ctune, "Metal5")
    x0, y0 = -frame.center().x, Y_CTUNE2 - frame.center().y
    place(cell, ctune, x0, y0)
    frame = frame.moved(db.DVector(x0, y0))

    # The kit draws this plate's TopMetal1 narrower than TM1.a allows, so it
    # is widened inside the MIM. The strap keeps one height out to the via,
    # because a step near the MIM edge breaks MIM.e.
    box(cell, "TopMetal1", -C3_PORT - 0.95, Y_CTUNE2 - 0.95, 0.82, Y_CTUNE2 + 0.95)
    box(cell, "TopVia2", -C3_PORT - 0.45, Y_CTUNE2 - 0.45, -C3_PORT + 0.45, Y_CTUNE2 + 0.45)
    y_n = Y_CTUNE2 - 3.6
    box(cell, "Metal5", frame.right - 0.6, y_n - 0.31, C3_PORT + 0.76, frame.bottom + 0.6)
    stack(cell, C3_PORT, y_n, "Metal5", "TopMetal2")

    # Substrate tie for the resistor body
    tap = pcell(layout, "ptap1", w=0.78e-6, l=2.4e-6)
    place(cell, tap, -X_TAP_OUT, Y_RDQ - 1.2)
    pin(cell, "Metal1", "gnd", -X_TAP_OUT + 0.14, Y_RDQ - 1.0, -X_TAP_OUT + 0.64, Y_RDQ + 1.0)

    # The unused vcc_cas port stands clear of the c3 lines, so that the core
    # reaches it without crossing them.
    pin(cell, "Metal2", "vcc_cas", -X_VCC_OUT - 0.5, height - 1, -X_VCC_OUT + 0.5, height)
    return cell


# ----------------------------------------------------------------------------
# Core floorplan (um, origin at the lower left corner)
# ----------------------------------------------------------------------------
# OPDC stage at the left with e and b on the bottom edge, cascode stage turned
# half a turn so that b2 faces the top edge beside c1, output match under it
# with c3 on the bottom edge, bias mirror at the right. The gaps hold the DC
# columns, the band above the cascode holds the two bias lines that cross it.
CORE_GAP_OPDC   = 10.8           # OPDC to cascode
CORE_GAP_MIRROR = 14.1           # cascode to mirror
CORE_LINE       = 0.6            # bias lines
CORE_FOOT       = 0.5            # lower end of the gnd columns
CORE_BRIDGE     = 0.5            # gnd column overlap into the cascode plates
CORE_SPLICE     = 0.8            # c3 lines between output match and cascode
CORE_CASCODE_HALF = X_PLATE_EDGE  # cascode stage, axis to either side
CORE_BAND       = {"vb_ce": 68.7, "vb_cb": 70.5}

# Bias risers, offset from the west edge of each gap. The gnd columns lie
# against the cascode, their TopMetal1 held back from its MIM top plates.
CORE_WEST_COLUMNS = {"vb_cb": 1.5, "vb_ce": 3.1}
CORE_EAST_COLUMNS = {"vb_ce": 7.6, "vb_cb": 9.2, "vb_cas": 10.8, "vcc_cas": 12.4}
CORE_GND_WIDTH    = 6.0
CORE_GND_SETBACK  = 2.5

# OPDC pads in block um: bct_cb stack on the rsnub strip, vb_cb via on the
# rdamp strip, gnd strap below the resistors
CORE_BCT_CB = (65.5, -1.22)
CORE_VB_CB  = (59.6, 4.4)
CORE_OPDC_GND = (56.1, -16.5, -12.5)

CORE_Y_VCC_CAS = 57.0            # vcc_cas climbs to TopMetal2 here
CORE_Y_GND_TIE = 9.0             # output match substrate tie line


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


def draw_core(layout):
    opdc = draw_opdc_stage(layout)
    cascode = draw_cascode_stage(layout)
    match = draw_output_match(layout)
    mirror = draw_bias_mirror(layout)
    cell = layout.create_cell("core")
    frames = {child.name: child.dbbox() for child in (opdc, cascode, match, mirror)}

    # Placement
    frame = frames["opdc_stage"]
    opdc_at = db.DTrans(db.DTrans.R0, -frame.left, -frame.bottom)
    west = frame.width() + CORE_GAP_OPDC
    frame = frames["cascode_stage"]
    x_axis = west + CORE_CASCODE_HALF
    y_match = frames["output_match"].top
    y_cascode = y_match + CORE_SPLICE + C3_TOP
    cascode_at = db.DTrans(db.DTrans.R180, x_axis, y_cascode)
    match_at = db.DTrans(db.DTrans.R180, x_axis, y_match)
    east = x_axis + CORE_CASCODE_HALF
    cascode_top = y_cascode - frame.bottom
    frame = frames["bias_mirror"]
    mirror_west = east + CORE_GAP_MIRROR
    mirror_at = db.DTrans(db.DTrans.R0, mirror_west - frame.left, -frame.bottom)
    top = max(frame.height(), cascode_top)
    for child, at in ((opdc, opdc_at), (cascode, cascode_at), (match, match_at), (mirror, mirror_at)):
        cell.insert(db.DCellInstArray(child.cell_index(), at))

    def pad(child, at, name):
        metal, shape = port(child, name)
        return metal, at * shape

    # The rdq bars of the output match and the c3 spines of the cascode need
    # TM2.b apart, so the c3 lines are spliced across a short gap.
    for side in (-1, 1):
        box(cell, "TopMetal2", x_axis + side * C3_PORT - 1, y_match, x_axis + side * C3_PORT + 1, y_match + CORE_SPLICE)

    # RF ports on the bottom edge, where the blocks reach it
    for name in ("e_p", "e_n", "b_p", "b_n", "ect"):
        metal, shape = pad(opdc, opdc_at, name)
        pin(cell, metal, name, shape.left, shape.bottom, shape.right, shape.top)
    for name in ("c3_p", "c3_n"):
        metal, shape = pad(match, match_at, name)
        pin(cell, metal, name, shape.left, shape.bottom, shape.right, shape.top)

    # T1 ports: stubs up to the top edge
    for child, at, names in ((opdc, opdc_at, ("c1_p", "c1_n")), (cascode, cascode_at, ("b2_p", "b2_n", "bct_ce"))):
        for name in names:
            metal, shape = pad(child, at, name)
            box(cell, metal, shape.left, shape.bottom, shape.right, top)
            pin(cell, metal, name, shape.left, top - 1, shape.right, top)

    # bct_cb from the rsnub strip down to the bottom edge on TopMetal2
    point = opdc_at * db.DPoint(*CORE_BCT_CB)
    x, y = point.x, point.y
    stack(cell, x, y, "Metal1", "TopMetal2")
    box(cell, "TopMetal2", x - 1, 0.0, x + 1, y)
    pin(cell, "TopMetal2", "bct_cb", x - 1, 0.0, x + 1, 1.0)

    # Columns in the gaps
    x_west = {net: west - CORE_GAP_OPDC + offset for net, offset in CORE_WEST_COLUMNS.items()}
    x_east = {net: east + offset for net, offset in CORE_EAST_COLUMNS.items()}

    # vb_cb: mirror, east riser, band over the cascode, west riser, OPDC rdamp strip
    _, source = pad(mirror, mirror_at, "vb_cb")
    _, target = pad(opdc, opdc_at, "vb_cb")
    y_band = CORE_BAND["vb_cb"]
    hline(cell, "Metal4", x_east["vb_cb"] - 0.2, source.right, source.center().y, source.height())
    jog(cell, x_east["vb_cb"], source.center().y, "Metal3", "Metal4")
    vline(cell, "Metal3", x_east["vb_cb"], source.center().y - 0.2, y_band + CORE_LINE / 2, CORE_LINE)
    hline(cell, "Metal3", x_west["vb_cb"] - CORE_LINE / 2, x_east["vb_cb"] + CORE_LINE / 2, y_band, CORE_LINE)
    point = opdc_at * db.DPoint(*CORE_VB_CB)
    x_feed, y_feed = point.x, point.y
    vline(cell, "Metal3", x_west["vb_cb"], y_feed - 0.2, y_band, CORE_LINE)
    jog(cell, x_west["vb_cb"], y_feed, "Metal2", "Metal3")
    hline(cell, "Metal2", x_feed - 0.2, x_west["vb_cb"], y_feed, 0.4)
    jog(cell, x_feed, target.center().y, "Metal1", "Metal2")
    vline(cell, "Metal2", x_feed, target.center().y, y_feed, 0.4)

    # vb_ce: mirror, east riser, band, west riser, cascode rce strip
    _, source = pad(mirror, mirror_at, "vb_ce")
    _, target = pad(cascode, cascode_at, "vb_ce")
    y_band = CORE_BAND["vb_ce"]
    hline(cell, "Metal4", x_east["vb_ce"] - 0.2, source.right, source.center().y, source.height())
    jog(cell, x_east["vb_ce"], source.center().y, "Metal3", "Metal4")
    vline(cell, "Metal3", x_east["vb_ce"], source.center().y - 0.2, y_band + CORE_LINE / 2, CORE_LINE)
    hline(cell, "Metal3", x_west["vb_ce"] - CORE_LINE / 2, x_east["vb_ce"] + CORE_LINE / 2, y_band, CORE_LINE)
    y = target.center().y
    vline(cell, "Metal3", x_west["vb_ce"], y - 0.2, y_band, CORE_LINE)
    jog(cell, x_west["vb_ce"], y, "Metal2", "Metal3")
    hline(cell, "Metal2", x_west["vb_ce"], target.left + 0.6, y, 0.4)
    jog(cell, target.left + 0.4, y, "Metal1", "Metal2")

    # vb_cas: cascode rcas strip, east riser, mirror
    _, source = pad(mirror, mirror_at, "vb_cas")
    _, target = pad(cascode, cascode_at, "vb_cas")
    y = target.center().y
    jog(cell, target.right - 0.4, y, "Metal1", "Metal2")
    hline(cell, "Metal2", target.right - 0.6, x_east["vb_cas"], y, 0.4)
    jog(cell, x_east["vb_cas"], y, "Metal2", "Metal4")
    vline(cell, "Metal4", x_east["vb_cas"], y - 0.2, source.center().y, CORE_LINE)
    hline(cell, "Metal4", x_east["vb_cas"] - CORE_LINE / 2, source.right, source.center().y, source.height())

    # vcc_cas: output match pad along the bottom edge, east riser, mirror strap
    _, target = pad(match, match_at, "vcc_cas")
    x = x_east["vcc_cas"]
    box(cell, "Metal2", target.left, target.bottom, x + 0.2, target.top)
    jog(cell, x, target.center().y, "Metal2", "Metal3")
    vline(cell, "Metal3", x, target.center().y - 0.2, CORE_Y_VCC_CAS, CORE_LINE)
    stack(cell, x, CORE_Y_VCC_CAS, "Metal3", "TopMetal2")
    box(cell, "TopMetal2", x - 1, CORE_Y_VCC_CAS - 1, mirror_west + 1, CORE_Y_VCC_CAS + 1)

    # gnd: Metal5 and TopMetal1 columns on both sides of the cascode, bridged
    # onto its capacitor plates, then to the OPDC cdec plate, the mirror strap
    # and the output match tie
    columns = ((west - CORE_GND_WIDTH, west - CORE_BRIDGE, west - CORE_GND_SETBACK),
               (east + CORE_BRIDGE, east + CORE_GND_WIDTH, east + CORE_GND_SETBACK))
    for (left, right, setback), edge in zip(columns, (west, east)):
        box(cell, "Metal5", left, CORE_FOOT, right, cascode_top)
        box(cell, "Metal5", edge - CORE_BRIDGE, cascode_top - 26.0, edge + CORE_BRIDGE, cascode_top - 1.0)
        tm1 = (left, setback) if edge == west else (setback, right)
        box(cell, "TopMetal1", tm1[0], CORE_FOOT, tm1[1], cascode_top)
        cuts(cell, "TopVia1", tm1[0], CORE_FOOT, tm1[1], cascode_top)
    x1, y1, y2 = CORE_OPDC_GND
    corner = opdc_at * db.DPoint(x1, y1)
    box(cell, "Metal5", corner.x, corner.y, west - CORE_GND_WIDTH + 1, (opdc_at * db.DPoint(x1, y2)).y)

    _, strap = pad(mirror, mirror_at, "gnd")
    box(cell, "TopMetal2", east + CORE_GND_SETBACK, strap.bottom, mirror_west + 1, strap.top)
    cuts(cell, "TopVia2", east + CORE_GND_SETBACK, strap.bottom + 0.5, east + CORE_GND_WIDTH, strap.top - 0.5)
    _, tie = pad(match, match_at, "gnd")
    x = east + (CORE_GND_SETBACK + CORE_GND_WIDTH) / 2
    hline(cell, "Metal1", tie.left, x, CORE_Y_GND_TIE, 0.8)
    stack(cell, x, CORE_Y_GND_TIE, "Metal1", "Metal5")

    # iref and en drop to the bottom edge along the mirror's west side
    _, shape = pad(mirror, mirror_at, "iref")
    box(cell, "Metal3", shape.left, 0.0, shape.left + 0.5, shape.top)
    pin(cell, "Metal3", "iref", shape.left, 0.0, shape.left + 0.5, 0.5)
    _, shape = pad(mirror, mirror_at, "en")
    box(cell, "Metal2", shape.left + 0.6, 0.0, shape.left + 1.0, shape.top)
    pin(cell, "Metal2", "en", shape.left + 0.6, 0.0, shape.left + 1.0, 0.5)

    # Supplies and gnd on the east edge, on the mirror's straps
    for name in ("vcc_cb", "vcc_cas", "gnd"):
        _, shape = pad(mirror, mirror_at, name)
        right = mirror_at * frames["bias_mirror"]
        pin(cell, "TopMetal2", name, right.right - 2, shape.bottom, right.right, shape.top)
    return cell


# ----------------------------------------------------------------------------
# Blocks and output
# ----------------------------------------------------------------------------
BLOCKS = {
    "opdc_stage":  draw_opdc_stage,
    "bias_mirror": draw_bias_mirror,
    "cascode_stage": draw_cascode_stage,
    "output_match": draw_output_match,
    "core": draw_core,
}


def main(names):
    os.makedirs(OUT, exist_ok=True)
    for name in names or BLOCKS:
        layout = db.Layout()
        layout.dbu = 0.001
        BLOCKS[name](layout)
        path = os.path.join(OUT, name + ".gds")
        # no timestamps, so the same script always writes the same bytes
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.cell(name).write(path, options)
        print(f"wrote {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
