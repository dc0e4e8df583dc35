# ============================================================================
# cascode_stage.py     cascode gain stage layout
# ============================================================================

import klayout.db as db

from common import (UNIT_VIA1, UNIT_VIA2, box, interleaved_row, kit_cell, pcell, pin, place, place_side,
                    plate, stack, strips, track_pair, via_line, via_row)
from opdc_stage import Q1_PITCH

# ----------------------------------------------------------------------------
# Cascode stage sizes, as in circuit/cascode_stage.sp
# ----------------------------------------------------------------------------
Q2_UNITS = 4                      # units on each side, Q3 the same
Q2_PITCH = Q1_PITCH               # same npn13G2 cell
Q3_RISE  = 6.71                   # Q3 row above Q2, substrate rings abut
RTAIL2   = (45e-6, 0.5e-6)        # xrtail2 w, l
CTAIL2   = ("26u", "26u")         # xctail2 w, l
RF       = (1e-6, 3.42e-6)        # xrf_p, xrf_n w, l
CP       = ("1.5u", "1.5u")       # xcp_p, xcp_n w, l
CF       = ("14.1u", "4.7u")      # xcf_p, xcf_n w, l
RS       = (8e-6, 0.5e-6)         # xrs_p, xrs_n w, l
RCE      = (2e-6, 0.5e-6)         # xrce w, l
RDCE     = (10e-6, 0.5e-6)        # xrdce w, l
CCE      = ("13u", "26u")        # xcce w, l
RCAS     = (2e-6, 0.5e-6)         # xrcas w, l
RDCAS    = (10e-6, 0.5e-6)        # xrdcas w, l
CCAS     = ("26u", "26u")         # xccas w, l

# ----------------------------------------------------------------------------
# Tracks and floorplan (um)
# ----------------------------------------------------------------------------
# Each Q3 unit sits on top of its Q2 unit, so that the Q2 collector reaches
# the Q3 emitter through one Metal2 link. Tracks as for the OPDC stage.
B2_TRACKS = ("Metal2", -3.4, -1.6, 0.4, "Metal3", "Metal4")
E3_TRACKS = ("Metal3",  2.4,  4.2, 0.3, "Metal2", "Metal4")
LINK_VIA  = ("Via1", 0.19, 0.22, 4)      # 1.5 mA from each Q2 collector
LINK_BOTTOM = 1.01                       # 0.24 um above the npn13G2 emitter Metal2 (top at 0.77)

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

# Distances from the axis: substrate ties, feedback capacitor, its series
# resistor, feedback resistor, lead capacitor MIM, feed capacitor, feed
# resistors and their taps
X_TAP2        = 25.8
X_CF          = 27.5
X_RS          = 28.0
X_RF          = 30.5
X_CP          = 30.25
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


def lead_capacitor(cell, cap, side, y_c3, y_fb):
    """xcp over xrf, top plate on the c3 stack and bottom plate on the fb stack.

    The MIM sits level with the c3 stack, X_CP from the axis, so that its
    TopMetal1 runs straight into the stack's pad and clears it by MIM.e.
    """
    frame = plate(cap, "Metal5")
    mim = frame.enlarged(-0.6, -0.6)            # MIM.c enclosure drawn by the kit
    y0 = y_c3 - mim.center().y
    place_side(cell, cap, -X_CP - mim.right, y0, side)

    # The kit draws this top plate narrower than TM1.a, so it is widened
    # inside the MIM and kept at that height out to the c3 pad.
    half = 0.82
    x_plate = X_CP + mim.width() / 2 + half
    box(cell, "TopMetal1", side * (X_RF - 2.0), y_c3 - half, side * x_plate, y_c3 + half)

    # Bottom plate down to the Metal5 pad of the fb stack
    x_edge = X_CP + mim.width() + 0.6
    box(cell, "Metal5", side * (x_edge - 0.8), y_fb - 0.31, side * x_edge, y0 + frame.bottom)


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

        # Q2 collector up to the Q3 emitter, tapped by the e3 track. The link
        # starts 0.24 um above the Q2 emitter's Metal2 (rule M2.e: both are
        # wider than 0.39 um and run side by side for 1.6 um).
        via_row(cell, LINK_VIA, x, 1.13)
        box(cell, "Metal2", x - 0.8, LINK_BOTTOM, x + 0.8, Q3_RISE - 0.7)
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

    # Feedback branches, c3 spine to xrf and xcp to xcf, then xrs to the b2 track, mirrored
    rf = pcell(layout, "rppd", w=RF[0], l=RF[1])
    cp = pcell(layout, "cmim", w=CP[0], l=CP[1])
    cf = pcell(layout, "cmim", w=CF[0], l=CF[1])
    rs = pcell(layout, "rppd", w=RS[0], l=RS[1])
    low, high = strips(rf)
    rs_b2, rs_bs = strips(rs)
    cf_frame, cf_top = plate(cf, "Metal5"), plate(cf, "TopMetal1")
    y_rf = C3_HIGH - 1.5
    for net, side in (("p", -1), ("n", 1)):
        x_left = -X_CF - cf_frame.right
        y0 = B2_TRACKS[1] - 0.6 - cf_frame.bottom
        place_side(cell, cf, x_left, y0, side)
        top_edge = cf_top.top + y0

        y = base[net, side]
        outer = max(abs(x) for x in (xs_p if net == "p" else xs_n) if x * side > 0) + 0.6
        # xrs under the xcf plate, its lower strip on the b2 track and its
        # upper strip straight up to the plate
        x_rs = -X_RS - RS[0] * 1e6
        y_rs = y - rs_b2.center().y
        place_side(cell, rs, x_rs, y_rs, side)
        near, far = sorted((side * (X_RS + 0.02), side * (X_RS + RS[0] * 1e6 - 0.02)), key=abs)
        first, last = sorted((near + side * 0.2, far - side * 0.2))
        box(cell, "Metal2", side * outer, y - B2_TRACKS[3] / 2, far, y + B2_TRACKS[3] / 2)
        via_line(cell, "Via1", first, last, y)
        y_bs = rs_bs.center().y + y_rs
        for metal, cut in (("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3")):
            box(cell, metal, near, y_bs - 0.25, far, y_bs + 0.25)
            via_line(cell, cut, first, last, y_bs)
        via_line(cell, "Via4", first, last, y_bs)

        y0 = y_rf - high.center().y
        place_side(cell, rf, -X_RF - 1.0, y0, side)
        y_fb = low.center().y + y0
        box(cell, "Metal1", side * (X_RF + 0.3), y_fb - 0.15, side * (X_RF + 2.0), y_fb + 0.15)
        stack(cell, side * (X_RF + 2.0), y_fb, "Metal1", "TopMetal1")
        box(cell, "TopMetal1", side * (X_RF + 0.9), top_edge - 0.3, side * (X_RF + 3.1), y_fb)
        box(cell, "Metal1", side * (X_RF - 2.0), y_rf - 0.15, side * (X_RF + 0.7), y_rf + 0.15)
        stack(cell, side * (X_RF - 2.0), y_rf, "Metal1", "TopMetal2")
        lead_capacitor(cell, cp, side, y_rf, y_fb)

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

