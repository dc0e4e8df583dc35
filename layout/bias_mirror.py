# ============================================================================
# bias_mirror.py       bias mirror layout
# ============================================================================

import math

import klayout.db as db

from common import (GATE_M1, box, cuts, gate_down, hline, interleave, jog, kit_cell, land, layer, mirror_rows,
                    mos, pcell, pin, place, plate, snap, stack, strips, tower, vline)

# ----------------------------------------------------------------------------
# Bias mirror sizes, as in circuit/bias_mirror.sp
# ----------------------------------------------------------------------------
# MOS (w, l, ng) and rppd (w, l) in metres
MP_REF       = (50e-6, 0.25e-6, 10)    # xmp_ref
MP_CB        = (150e-6, 0.25e-6, 30)   # xmp_cb
MP_CE        = (600e-6, 0.25e-6, 120)  # xmp_ce
MP_OFF       = (2e-6, 0.13e-6, 1)      # xmp_off
MINV_P       = (2e-6, 0.13e-6, 1)      # xminv_p
MINV_N       = (1e-6, 0.13e-6, 1)      # xminv_n
MPH_REF      = (80e-6, 0.5e-6, 16)     # xmph_ref
MPH_CAS      = (240e-6, 0.5e-6, 48)    # xmph_cas
M_SWITCH     = (10e-6, 0.13e-6, 2)     # xmref, xmdummy
M_SINK       = (20e-6, 0.13e-6, 4)     # xmsink_cb, xmsink_cas, drawn in two halves
M_SWITCH_CAS = (20e-6, 0.13e-6, 4)     # xmsw_cas
M_OFF        = (2e-6, 0.13e-6, 1)      # xmoff_cb, xmoff_ce
M_CLAMP      = (0.3e-6, 3.75e-6, 1)    # xmclamp1, xmclamp2
R_MATCHED    = (4e-6, 15.35e-6)        # xrref, xrsink_cb1, xrsink_cb2
R_DUMMY      = (1e-6, 1.67e-6)         # xrdummy
R_SINK_CAS   = (1e-6, 1.70e-6)         # xrsink_cas1, xrsink_cas2
R_LEVEL      = (1e-6, 4.57e-6)         # xrlevel_cb
R_EMITTER_CB = (8e-6, 1.64e-6)         # xre_cb
R_EMITTER_CE = (8e-6, 1.29e-6)         # xre_ce
R_CAS        = (2e-6, 9.0e-6)          # xr_cas
R_DIV_TOP    = (0.5e-6, 117e-6)        # xrdiv_top
R_DIV_MID    = (0.5e-6, 127e-6)        # xrdiv_mid
R_DIV_BOT    = (0.5e-6, 340e-6)        # xrdiv_bot
C_SUPPLY     = ("30u", "30u")          # xcdec_cb1/2, xcdec_cas1/2
C_LIFT       = (("45u", "30u"), ("35u", "30u"))   # xcup_cas1 over xcup_cas2
C_GATE       = ("8u", "8u")            # xcgate_cas
DIV_SEGMENT  = 10e-6                   # longest divider segment

# ----------------------------------------------------------------------------
# Bias mirror floorplan (um)
# ----------------------------------------------------------------------------
# npn13G2 row under the PMOS rows, left to right: the vb_cb and vb_ce
# diodes, four units each, then the stack diode
WEST_UNITS = ["qr_cb"] * 4 + ["qr_ce"] * 4 + ["qr_cas"]
SLOT_PITCH = 6.3
X_EDGE     = -7.6                 # west edge, every signal pin
X_ROWS     = 1.0                  # first PMOS unit and divider segment
Y_PTAP     = -3.9
Y_EN_B     = -2.25
Y_EN       = -1.35
Y_GROUND   = 2.5                  # gnd line across the switch sources
Y_SINK_CB  = 5.6
Y_SINK_CAS = 6.4
Y_RES      = 7.3                  # resistors under the iref array
Y_EMITTER  = 2.8                  # xre_cb and xre_ce, lower end on the gnd line
Y_NPN      = 13.4
Y_LV       = (23.0, 29.4)         # lv PMOS rows on vcc_cb
Y_HV       = (40.8, 47.4)         # hv PMOS rows on vcc_cas
Y_DIVIDER  = 56.2
Y_CAPS     = (5.6, 37.0)

# lv PMOS rows, the units of the three devices spread over both. Positions
# east of the rows are given from X_EAST, the first whole slot past them, so
# that the spare unit keeps its gnd stack and the en risers their gaps
# between stacks as the rows grow.
LV_DEVICES = [("drain_cb", MP_REF), ("vb_cb", MP_CB), ("vb_ce", MP_CE)]
LV_PITCH   = 1.8
LV_LENGTH  = -(-len(interleave(LV_DEVICES)) // len(Y_LV)) * LV_PITCH
X_EAST     = snap(X_ROWS + math.ceil(round(LV_LENGTH / SLOT_PITCH, 6)) * SLOT_PITCH)

# vcc_cb stacks on the lv rows and on their n-well tie: first x, pitch
LV_STACKS = (6.0, 12.6)
LV_TIES   = (6.0, 18.9)

# Diode groups: emitter resistor, Metal2 strap height and drop width. The
# vb_ce drop takes the two middle emitters, so the strap carries one unit's
# 0.6 mA and the drop the group's 2.4 mA. A tower under each resistor takes
# its current from the gnd line up to the gnd strap.
EMITTER     = {"qr_cb": (R_EMITTER_CB, 1.4, 3.0), "qr_ce": (R_EMITTER_CE, 1.4, 5.0)}
TOWER_WIDTH = 6.0
Y_TOWER     = (0.6, 2.6)

# Collector lines above the west row: y, width
COLLECTORS = {"qr_cb": "vb_cb", "qr_ce": "vb_ce", "qr_cas": "stack_cas"}
BAND = {
    "stack_cas": (17.1, 0.4),
    "gate_cas":  (17.9, 0.4),
    "gate_cb":   (18.7, 0.4),
    "vb_cb":     (19.5, 0.6),
    "vb_ce":     (20.9, 1.4),
}

# Metal3 risers west of the rows (x, width) and east of them (x). The vb_ce
# riser, band and tracks pass the group's 2.4 mA through twelve Via2 cuts at
# the band and eight at each row.
WEST = {"gate_cas": (-1.2, 0.5), "gate_cb": (-2.1, 0.5), "vb_cb": (-3.2, 1.0),
        "vb_ce": (-5.0, 2.0), "vb_cas": (-6.8, 0.8)}
EAST = {"drain_cb": X_EAST + 4.5, "en": X_EAST + 7.0, "en_b": X_EAST + 8.0, "stack_cas": X_EAST + 9.0}

# iref array east of the PMOS rows: the six reference and twelve sink
# units in two rows of the same pattern, symmetric about the middle column.
# The lower row is upright and the upper one mirrored, so the collectors
# of both face the channel between them. The spare unit has every
# terminal on gnd, so LVS drops it.
MATCHED  = ["sink", "ref", "sink", "sink", "ref", "sink", "sink", "ref", "sink"]
ARRAY    = (["sink_cas1"] + MATCHED + ["sink_cas2"],
            ["spare"] + MATCHED + ["dummy"])
X_ARRAY  = X_EAST + 13.5          # first column; the spare drops gnd onto a gnd stack
Y_ARRAY  = (27.2, 34.36)          # lower row, upper row; the two Activ rings abut
X_IREF   = X_EAST + 10.0          # iref riser, fed across the en risers on Metal4
X_BRIDGE = X_EAST + 6.2
X_GATE   = {"gate_cb": X_EAST + 11.0, "gate_cas": X_EAST + 11.8}
X_CAPS   = X_ARRAY + 72.3         # decoupling capacitors, 2 x 2, then the vb_cas column
X_DUMMY  = 2.6                    # xrdummy and xmdummy, west of the last column
Y_DUMMY  = 2.6                    # dummy emitter turns west this far above the upper row

# Channel lines above the lower row (offset, width), and emitter straps
# outside each row (offset from the row)
CHANNEL          = {"gate_cas": (2.4, 0.4), "gate_cb": (3.6, 0.6)}
ARRAY_COLLECTORS = {"sink": "gate_cb", "sink_cas1": "gate_cas", "sink_cas2": "gate_cas"}
ARRAY_STRAPS     = {"sink": 2.2, "ref": 3.0}

# Tracks over the PMOS rows: offset above the row, width
LV_TRACKS = {"source": (0.55, 0.7), "vb_cb": (1.8, 0.6), "vb_ce": (3.05, 0.9), "drain_cb": (4.3, 0.6)}
HV_TRACKS = {"source": (0.55, 0.7), "gate_cas": (1.8, 0.6), "vb_cas": (3.05, 0.7)}
HV_PITCH  = 2.3
DIV_PITCH = 0.85                   # rppd segments, implant and salicide blocks overlap
DIV_GAP   = 1.5                    # between divider resistors of different segments

# gate_cas clamp NMOS east of the stack resistor (west end, row), and the
# Metal4 lines from the vb_cas column (y), clear of the iref array
X_CLAMP     = 45.0
Y_CLAMP     = 50.7
CLAMP_GAP   = 0.8                  # between the Activ of the two NMOS
X_LIFT_TAP  = 43.0                 # vb_cas riser beside the stack resistor
X_GATE_TAP  = 45.0                 # gate_cas riser
Y_LIFT_LINE = 38.4
Y_GATE_LINE = 39.4

# Supply straps on TopMetal2: y bottom, top. They run the whole mirror
# (over 50 um) and are wider than 5 um, so the kit's rule TM2.bR keeps them
# 5 um apart. gnd's top holds its stacks at Y_GROUND; vcc_cb's top holds the
# lv n-well tie stacks. The lower hv source stacks on vcc_cas sit in the
# gap, their 2 um TopMetal2 pads joining the strap as short tabs.
STRAP_GAP = 5.0
STRAPS = {"gnd": (-4.6, 3.6), "vcc_cb": (3.6 + STRAP_GAP, 36.9), "vcc_cas": (36.9 + STRAP_GAP, 67.6)}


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


def spread(first, pitch, end):
    """Positions from first at pitch, none past end."""
    return [first + k * pitch for k in range(int((end - first) / pitch) + 1)]


def draw_bias_mirror(layout):
    cell = layout.create_cell("bias_mirror")
    npn = kit_cell(layout, "npn13G2")
    xs = [3.35 + k * SLOT_PITCH for k in range(len(WEST_UNITS))]
    columns = [X_ARRAY + k * SLOT_PITCH for k in range(len(ARRAY[0]))]
    x_east = columns[-1] + 3.4
    x_stack = xs[-1]
    groups = {name: [x for x, unit in zip(xs, WEST_UNITS) if unit == name] for name in EMITTER}
    middles = {name: snap((group[0] + group[-1]) / 2) for name, group in groups.items()}

    # West npn13G2 row, every unit a diode
    for x in xs:
        place(cell, npn, x, Y_NPN)
        box(cell, "Metal1", x + 0.9, Y_NPN - 1.26, x + 1.9, Y_NPN - 1.02)
        box(cell, "Metal1", x + 0.9, Y_NPN + 1.01, x + 1.9, Y_NPN + 1.25)
        box(cell, "Metal1", x + 1.5, Y_NPN - 1.26, x + 1.9, Y_NPN + 1.25)

    # iref from the west pin, over the en risers on Metal4, up the west
    # side of the array
    y_iref = Y_NPN - 1.14
    hline(cell, "Metal3", X_EDGE, X_BRIDGE + 0.2, y_iref, 0.5)
    pin(cell, "Metal3", "iref", X_EDGE, y_iref - 0.25, X_EDGE + 1, y_iref + 0.25)
    hline(cell, "Metal4", X_BRIDGE - 0.2, X_IREF + 0.2, y_iref, 0.4)
    jog(cell, X_BRIDGE, y_iref, "Metal3", "Metal4")
    jog(cell, X_IREF, y_iref, "Metal3", "Metal4")
    vline(cell, "Metal3", X_IREF, y_iref - 0.25, Y_ARRAY[1] + 1.39, 0.5)

    # Enable, gnd and substrate lines
    hline(cell, "Metal2", X_EDGE, x_east, Y_EN, 0.5)
    hline(cell, "Metal2", xs[0], x_east, Y_EN_B, 0.5)
    pin(cell, "Metal2", "en", X_EDGE, Y_EN - 0.25, X_EDGE + 1, Y_EN + 0.25)
    hline(cell, "Metal2", 0.35, x_east, Y_GROUND, 1.0)
    ptap = pcell(layout, "ptap1", w=round((x_east - 0.35) * 1e-6, 12), l=0.78e-6)
    place(cell, ptap, 0.35, Y_PTAP)
    for k in range(int((x_east - 0.2) / SLOT_PITCH) + 1):
        x = 0.2 + k * SLOT_PITCH
        stack(cell, x, Y_PTAP + 0.39, "Metal1", "TopMetal2")
        if all(abs(x - middle) > TOWER_WIDTH / 2 for middle in middles.values()):
            stack(cell, x, Y_GROUND, "Metal2", "TopMetal2")

    # vb_cb and vb_ce groups: emitters strapped across the group and dropped
    # at its middle onto the emitter resistor, whose lower end sits on the
    # gnd line
    for name, (size, strap, drop) in EMITTER.items():
        group, middle = groups[name], middles[name]
        emitter = pcell(layout, "rppd", w=size[0], l=size[1])
        low, high = strips(emitter)
        shift = db.DVector(middle - size[0] * 5e5, Y_EMITTER)
        place(cell, emitter, shift.x, shift.y)
        to_gnd, to_emitter = low.moved(shift), high.moved(shift)
        cuts(cell, "Via1", to_gnd.left, to_gnd.bottom, to_gnd.right, to_gnd.top)
        box(cell, "Metal2", to_emitter.left, to_emitter.bottom, to_emitter.right, to_emitter.top)
        cuts(cell, "Via1", to_emitter.left, to_emitter.bottom, to_emitter.right, to_emitter.top)
        box(cell, "Metal2", middle - drop / 2, to_emitter.bottom, middle + drop / 2, Y_NPN)
        hline(cell, "Metal2", group[0] - 0.5, group[-1] + 0.5, Y_NPN, strap)
        tower(cell, middle - TOWER_WIDTH / 2, Y_TOWER[0], middle + TOWER_WIDTH / 2, Y_TOWER[1], "Metal2", "TopMetal2")

        x = group[0]
        terminals, gate = mos(cell, "nmos", M_OFF, x + 0.95, 0.0)
        gate_down(cell, gate, Y_EN_B)
        source, drain = terminals
        box(cell, "Metal1", source.left, 1.5, source.right, 2.8)
        land(cell, snap(source.center().x), Y_GROUND)
        box(cell, "Metal1", drain.left - 0.08, 1.5, drain.right + 0.06, Y_NPN - 1.02)

    # stack_cas diode and switch
    x = x_stack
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

    # Collector lines above the west row
    for x, name in zip(xs, WEST_UNITS):
        net = COLLECTORS[name]
        half = 0.9 if net == "vb_ce" else 0.4
        y, width = BAND[net]
        box(cell, "Metal1", x - half, Y_NPN + 1.01, x + half, y + width / 2)
        cuts(cell, "Via1", x - half, y - width / 2, x + half, y + width / 2)
    for net in ("gate_cas", "gate_cb", "vb_cb", "vb_ce"):
        y, width = BAND[net]
        reach = X_GATE[net] + 0.2 if net in X_GATE else max(
            x for x, name in zip(xs, WEST_UNITS) if COLLECTORS[name] == net) + 0.9
        x_riser, riser = WEST[net]
        hline(cell, "Metal2", x_riser - riser / 2, reach, y, width)
        cuts(cell, "Via2", x_riser - riser / 2, y - width / 2, x_riser + riser / 2, y + width / 2)
    y, width = BAND["stack_cas"]
    hline(cell, "Metal2", x_stack - 0.4, EAST["stack_cas"] + 0.25, y, width)
    jog(cell, EAST["stack_cas"], y, "Metal2", "Metal3")

    # Switches and resistors under the array: the two xrsink_cb copies on
    # either side of xrref, each under a sink column
    feet = [(columns[0], M_SINK, Y_EN, R_SINK_CAS), (columns[4], M_SINK, Y_EN, R_MATCHED),
            (columns[5], M_SWITCH, Y_EN, R_MATCHED), (columns[6], M_SINK, Y_EN, R_MATCHED),
            (columns[-1] - X_DUMMY, M_SWITCH, Y_EN_B, R_DUMMY), (columns[-1], M_SINK, Y_EN, R_SINK_CAS)]
    tops = {}
    for x, size, y_gate, (width, length) in feet:
        terminals, gate = mos(cell, "nmos", size, x - 0.66, 0.0, ng=2)
        gate_down(cell, gate, y_gate)
        for strip in terminals[0::2]:
            box(cell, "Metal1", strip.left, 4.0, strip.right, strip.top)
            land(cell, snap(strip.center().x), Y_GROUND)
        resistor = pcell(layout, "rppd", w=width, l=length)
        low, high = strips(resistor)
        shift = db.DVector(x - width * 5e5, Y_RES)
        place(cell, resistor, shift.x, shift.y)
        box(cell, "Metal1", x - 0.15, 4.5, x + 0.15, Y_RES + low.top)
        top = high.moved(shift)
        box(cell, "Metal2", top.left, top.bottom, top.right, top.top)
        cuts(cell, "Via1", top.left, top.bottom, top.right, top.top)
        tops[round(x, 3)] = top
    for (left, right), y in (((columns[4], columns[6]), Y_SINK_CB), ((columns[0], columns[-1]), Y_SINK_CAS)):
        land(cell, left, y)
        land(cell, right, y)
        hline(cell, "Metal2", left - 0.145, right + 0.145, y, 0.4)

    # iref array. Every unit but the spare has its base on iref, the
    # reference units and the dummy are diodes, and the emitters of each
    # row leave on Metal2 away from the channel.
    y_low = Y_ARRAY[0]
    for y, names, side in ((Y_ARRAY[0], ARRAY[0], 1), (Y_ARRAY[1], ARRAY[1], -1)):
        y_base, y_collector = y - side * 1.14, y + side * 1.13
        orientation = db.DTrans.R0 if side > 0 else db.DTrans.M0
        for x, name in zip(columns, names):
            cell.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(orientation, x, y)))
            if name in ("ref", "dummy"):
                box(cell, "Metal1", x + 0.9, y_collector - 0.12, x + 1.9, y_collector + 0.12)
                box(cell, "Metal1", x + 1.5, y_base, x + 1.9, y_collector)
            if name != "spare":
                box(cell, "Metal1", x + 0.9, y_base - 0.12, x + 1.75, y_base + 0.12)
                jog(cell, x + 1.55, y_base, "Metal1", "Metal3")
            if name in ARRAY_COLLECTORS:
                y_line, width = CHANNEL[ARRAY_COLLECTORS[name]]
                y_line += y_low
                box(cell, "Metal1", x - 0.4, y + side * 1.01, x + 0.4, y_line + side * width / 2)
                cuts(cell, "Via1", x - 0.4, y_line - width / 2, x + 0.4, y_line + width / 2)
            if name in ARRAY_STRAPS:
                y_strap = y - side * ARRAY_STRAPS[name]
                end = y_strap - side * 0.2
                if side > 0 and round(x, 3) in tops:
                    end = tops[round(x, 3)].bottom
                box(cell, "Metal2", x - 0.5, y - side * 0.7, x + 0.5, end)
                cuts(cell, "Via2", x - 0.5, y_strap - 0.2, x + 0.5, y_strap + 0.2)
            elif name.startswith("sink_cas"):
                box(cell, "Metal2", x - 0.5, y - 0.7, x + 0.5, tops[round(x, 3)].bottom)
        hline(cell, "Metal3", X_IREF - 0.25, columns[-1] + 1.75, y_base, 0.5)
        for name, offset in ARRAY_STRAPS.items():
            used = [x for x, unit in zip(columns, names) if unit == name]
            hline(cell, "Metal3", used[0] - 0.5, used[-1] + 0.5, y - side * offset, 0.4)

    # Straps of the two rows joined at the middle column on Metal4
    middle = columns[len(columns) // 2]
    for name, x in (("ref", middle), ("sink", middle - SLOT_PITCH / 2)):
        y1, y2 = Y_ARRAY[0] - ARRAY_STRAPS[name], Y_ARRAY[1] + ARRAY_STRAPS[name]
        vline(cell, "Metal4", x, y1 - 0.2, y2 + 0.2, 0.8)
        for y in (y1, y2):
            cuts(cell, "Via3", x - 0.4, y - 0.2, x + 0.4, y + 0.2)

    # gate_cb and gate_cas from the west bands into the channel
    for net, x in X_GATE.items():
        y_line, width = CHANNEL[net]
        y_line += y_low
        reach = max(column for column, name in zip(columns, ARRAY[0]) if ARRAY_COLLECTORS.get(name) == net)
        vline(cell, "Metal2", x, BAND[net][0] - 0.2, y_line + width / 2, 0.4)
        hline(cell, "Metal2", x - 0.2, reach + 0.4, y_line, width)

    # Spare unit: collector, base and emitter on a Metal4 drop to a gnd stack
    x, y = columns[0], Y_ARRAY[1]
    box(cell, "Metal1", x - 1.9, y + 1.02, x - 0.9, y + 1.26)
    box(cell, "Metal1", x - 1.9, y - 1.25, x - 0.9, y - 1.01)
    box(cell, "Metal1", x - 1.9, y - 1.25, x - 1.5, y + 1.26)
    box(cell, "Metal2", x - 1.9, y - 0.2, x - 0.9, y + 0.2)
    jog(cell, x - 1.7, y, "Metal1", "Metal4")
    vline(cell, "Metal4", x - 1.7, Y_GROUND, y + 0.2, 0.4)

    # Dummy emitter out of the upper row and down to xrdummy
    x, y = columns[-1], Y_ARRAY[1]
    x_drop, y_out = x - X_DUMMY, y + Y_DUMMY
    box(cell, "Metal2", x - 0.5, y + 0.7, x + 0.5, y_out + 0.2)
    hline(cell, "Metal2", x_drop - 0.2, x + 0.5, y_out, 0.4)
    jog(cell, x_drop, y_out, "Metal2", "Metal4")
    top = tops[round(x_drop, 3)]
    y_top = snap(top.center().y)
    vline(cell, "Metal4", x_drop, y_top - 0.2, y_out + 0.2, 0.4)
    jog(cell, x_drop, y_top, "Metal2", "Metal4")

    # lv PMOS mirror on vcc_cb
    x_lv = mirror_rows(cell, "pmos", LV_DEVICES, X_ROWS, LV_PITCH, Y_LV, LV_TRACKS)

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
        for x in spread(X_ROWS + LV_STACKS[0], LV_STACKS[1], x_lv):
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
    for x in spread(X_ROWS + LV_TIES[0], LV_TIES[1], x_lv):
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
    bottoms = {net: y - width / 2 for net, (y, width) in BAND.items()}
    bottoms["vb_cas"] = Y_HV[0] + HV_TRACKS["vb_cas"][0] - HV_TRACKS["vb_cas"][1] / 2
    for net, (x, width) in WEST.items():
        vline(cell, "Metal3", x, bottoms[net] - 0.3, tops[net] + 0.5, width)
    for net, y, width in (("vb_cb", Y_LV[0] + 2.45, 1.0), ("vb_ce", Y_LV[1] + 2.45, 1.2),
                          ("vb_cas", Y_HV[0] + 4.4, 1.0)):
        x, riser = WEST[net]
        hline(cell, "Metal4", X_EDGE, x + riser / 2, y, width)
        cuts(cell, "Via3", x - riser / 2, y - width / 2, x + riser / 2, y + width / 2)
        pin(cell, "Metal4", net, X_EDGE, y - width / 2, X_EDGE + 1, y + width / 2)

    # Divider as series segments, vcc_cas to vb_cas to the clamp gates to
    # gnd. A segment of another length stands apart, because steps in the
    # implant edges of abutting segments break the spacing rules. Every
    # resistor has an even segment count, so both taps and the gnd end fall
    # on the lower heads, where the vb_cas riser, the clamp's gate line and
    # the gnd stack are drawn.
    chain, heads, junctions, x = [], [], [], X_ROWS
    for index, (width, length) in enumerate((R_DIV_TOP, R_DIV_MID, R_DIV_BOT)):
        if index:
            junctions.append(len(chain) - 1)
        for part in divide(length):
            if chain and part != chain[-1]:
                x += DIV_GAP - DIV_PITCH
            segment = pcell(layout, "rppd", w=width, l=part)
            place(cell, segment, x, Y_DIVIDER)
            heads.append([strip.moved(db.DVector(x, Y_DIVIDER)) for strip in strips(segment)])
            chain.append(part)
            x += DIV_PITCH
    if len(chain) % 2 or any(k % 2 == 0 for k in junctions):
        raise ValueError("a divider tap or the gnd end falls on the upper heads; "
                         "give each divider resistor an even segment count")
    for k in range(len(chain) - 1):
        end = 1 - k % 2
        a, b = heads[k][end], heads[k + 1][end]
        box(cell, "Metal1", a.left, min(a.bottom, b.bottom), b.right, max(a.top, b.top))
        if k == junctions[1]:
            x_clamp_tap, y_clamp_tap = snap((a.right + b.left) / 2), snap(a.center().y)
        if k == junctions[0]:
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

    # gate_cas clamp: two thick-oxide NMOS in series from the hv row's
    # gate_cas track to a substrate tap above them, which joins the gnd end
    # of the divider. Their gate bar turns up on Metal2 west of the upper
    # drain and runs west under the divider to its clamp tap.
    y = Y_CLAMP
    device = pcell(layout, "nmosHV", w=M_CLAMP[0], l=M_CLAMP[1], ng=M_CLAMP[2])
    x_lower = snap(X_CLAMP + plate(device, "Activ").right + CLAMP_GAP)
    (drain, middle), gate = mos(cell, "nmosHV", M_CLAMP, X_CLAMP, y)
    (joined, source), gate_lower = mos(cell, "nmosHV", M_CLAMP, x_lower, y)
    box(cell, "Metal1", middle.left, middle.bottom, joined.right, middle.top)
    x_gate_drop = snap(X_CLAMP - 1.2)
    y_gate_bar = snap(gate.center().y)
    box(cell, "Metal1", x_gate_drop - 0.2, gate.bottom, gate_lower.right, gate.top)
    jog(cell, x_gate_drop, y_gate_bar, "Metal1", "Metal2")
    vline(cell, "Metal2", x_gate_drop, y_gate_bar, y_clamp_tap, 0.4)
    jog(cell, x_clamp_tap, y_clamp_tap, "Metal1", "Metal2")
    hline(cell, "Metal2", x_clamp_tap - 0.2, x_gate_drop + 0.2, y_clamp_tap, 0.4)
    y_gate = Y_HV[1] + HV_TRACKS["gate_cas"][0]
    x_drain = snap(drain.center().x)
    hline(cell, "Metal2", x_hv, x_drain + 0.15, y_gate, HV_TRACKS["gate_cas"][1])
    land(cell, x_drain, snap(drain.center().y))
    box(cell, "Metal1", drain.left, drain.bottom, drain.right, drain.top + 0.3)
    vline(cell, "Metal2", x_drain, y_gate, snap(drain.center().y) + 0.145, 0.3)
    oxide = plate(device, "ThickGateOx")
    box(cell, "ThickGateOx", X_CLAMP + oxide.left, y - 0.9, x_lower + oxide.right, y + oxide.top)

    tap = pcell(layout, "ptap1", w=round((source.right - X_CLAMP) * 1e-6, 12), l=0.78e-6)
    y_tap = snap(y + oxide.top + 0.6)
    place(cell, tap, X_CLAMP, y_tap)
    tap_metal = plate(tap, "Metal1").moved(db.DVector(X_CLAMP, y_tap))
    box(cell, "Metal1", source.left, source.bottom, source.right, tap_metal.top)
    # The tap's Metal1 is inset from its Activ, so it is joined to the
    # source strip across the inset.
    box(cell, "Metal1", tap_metal.right - 0.3, tap_metal.bottom, source.right, tap_metal.top)
    x_gnd_drop = snap(source.center().x - 1.0)
    jog(cell, x_gnd_drop, tap_metal.center().y, "Metal1", "Metal2")
    y_gnd = snap(last.center().y)
    vline(cell, "Metal2", x_gnd_drop, tap_metal.center().y, y_gnd + 0.2, 0.4)
    hline(cell, "Metal2", min(x_gnd_drop, x_gnd) - 0.2, max(x_gnd_drop, x_gnd) + 0.2, y_gnd, 0.4)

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
    x_decap = X_CAPS + step + frame.right
    box(cell, "Metal5", X_CAPS + frame.left, Y_CAPS[0] + frame.top - 0.2, x_decap, Y_CAPS[1] + frame.bottom + 0.2)
    box(cell, "Metal5", X_CAPS + frame.right - 0.2, Y_CAPS[0] + frame.bottom,
        X_CAPS + step + frame.left + 0.2, Y_CAPS[1] + frame.top)
    box(cell, "Metal5", X_CAPS + frame.left, 0.6, x_decap, Y_CAPS[0] + frame.bottom + 0.2)
    tower(cell, X_CAPS + frame.left, 0.6, x_decap, STRAPS["gnd"][1] - 0.4, "Metal5", "TopMetal2")

    # vb_cas lift capacitors, top plates on vcc_cas and bottom plates on
    # vb_cas. The lower one sits under the vcc_cb strap, so its top plate is
    # joined to the upper one's on TopMetal1 across the row gap.
    x_column = X_CAPS + 2 * step
    upper, lower = (pcell(layout, "cmim", w=w, l=l) for w, l in C_LIFT)
    place(cell, upper, x_column, Y_CAPS[1])
    place(cell, lower, x_column, Y_CAPS[0])
    top = plate(upper, "TopMetal1").moved(db.DVector(x_column, Y_CAPS[1]))
    strap = top & db.DBox(x_column, STRAPS["vcc_cas"][0], top.right, STRAPS["vcc_cas"][1])
    cuts(cell, "TopVia2", strap.left, strap.bottom, strap.right, strap.top)
    below = plate(lower, "TopMetal1").moved(db.DVector(x_column, Y_CAPS[0]))
    x_bridge = snap(below.center().x)
    box(cell, "TopMetal1", x_bridge - 3.0, below.top - 0.5, x_bridge + 3.0, top.bottom + 0.5)
    y_gap = Y_CAPS[0] + frame.top
    box(cell, "Metal5", x_column + frame.left, y_gap - 0.3, x_column + plate(lower, "Metal5").right, y_gap + 0.5)
    cuts(cell, "Via4", x_column + 1.0, y_gap - 0.3, x_column + 10.0, y_gap + 0.5)
    x_drop = x_column + 5.0
    box(cell, "Metal4", x_column + 1.0, y_gap - 0.3, x_column + 10.0, y_gap + 0.5)
    vline(cell, "Metal4", x_drop, y_gap, Y_LIFT_LINE + 0.2, 0.4)
    hline(cell, "Metal4", X_LIFT_TAP - 0.2, x_drop + 0.2, Y_LIFT_LINE, 0.4)
    vline(cell, "Metal4", X_LIFT_TAP, Y_LIFT_LINE - 0.2, y_track, 0.4)
    box(cell, "Metal2", x_hv, y_track - HV_TRACKS["vb_cas"][1] / 2, X_LIFT_TAP + 0.2,
        y_track + HV_TRACKS["vb_cas"][1] / 2)
    jog(cell, X_LIFT_TAP, y_track, "Metal2", "Metal4")

    # gate_cas capacitor beside the lower lift capacitor, bottom plate on gnd
    gate = pcell(layout, "cmim", w=C_GATE[0], l=C_GATE[1])
    x_gate = x_column + plate(lower, "Metal5").right + 0.8 - plate(gate, "Metal5").left
    place(cell, gate, x_gate, Y_CAPS[0])
    gate_frame = plate(gate, "Metal5").moved(db.DVector(x_gate, Y_CAPS[0]))
    box(cell, "Metal5", gate_frame.left, 0.6, gate_frame.right, gate_frame.bottom + 0.2)
    tower(cell, gate_frame.left, 0.6, gate_frame.right, STRAPS["gnd"][1] - 0.4, "Metal5", "TopMetal2")
    gate_top = plate(gate, "TopMetal1").moved(db.DVector(x_gate, Y_CAPS[0]))
    x_riser = snap(gate_top.center().x)
    y_riser = snap(gate_frame.top + 2.0)
    box(cell, "TopMetal1", gate_top.left, gate_top.top - 0.5, gate_top.right, y_riser)
    stack(cell, x_riser, y_riser, "Metal4", "TopMetal1")
    vline(cell, "Metal4", x_riser, y_riser, Y_GATE_LINE + 0.2, 0.4)
    hline(cell, "Metal4", X_GATE_TAP - 0.2, x_riser + 0.2, Y_GATE_LINE, 0.4)
    vline(cell, "Metal4", X_GATE_TAP, Y_GATE_LINE - 0.2, y_gate, 0.4)
    jog(cell, X_GATE_TAP, y_gate, "Metal2", "Metal4")

    # Supply straps and pins
    x_right = x_column + plate(upper, "Metal5").right
    for net, (y1, y2) in STRAPS.items():
        box(cell, "TopMetal2", X_EDGE, y1, x_right, y2)
        pin(cell, "TopMetal2", net, X_EDGE, y1, X_EDGE + 2, y2)
    return cell
