# ============================================================================
# opdc_stage.py        OPDC common-base stage layout
# ============================================================================

import klayout.db as db

from common import (UNIT_VIA1, UNIT_VIA2, box, interleaved_row, kit_cell, pcell, pin, place, plate,
                    stack, strips, track_pair, via_line, via_row)

# ----------------------------------------------------------------------------
# OPDC stage sizes, as in circuit/opdc_stage.sp
# ----------------------------------------------------------------------------
Q1_UNITS = 5                      # units on each side
Q1_PITCH = 6.3                    # npn13G2 cell pitch, substrate rings abut
CTUNE    = ("6.4u", "6.4u")       # xctune w, l
CDEC     = ("20u", "20u")         # xcdec w, l
RTAIL    = (40e-6, 0.5e-6)        # xrtail w, l
RSNUB    = (10e-6, 0.5e-6)        # xrsnub w, l
RDAMP    = (2e-6, 0.5e-6)         # xrdamp w, l

# ----------------------------------------------------------------------------
# Tracks and floorplan (um)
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

