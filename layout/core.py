#!/usr/bin/env python3
# ============================================================================
# core.py              sicboost core layout on SG13G2
# ============================================================================

import os
import sys

import klayout.db as db

from bias_mirror import draw_bias_mirror
from cascode_stage import C3_PORT, C3_TOP, X_PLATE_EDGE, draw_cascode_stage
from common import box, cuts, hline, jog, pin, port, stack, vline
from opdc_stage import draw_opdc_stage
from output_match import draw_output_match

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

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
