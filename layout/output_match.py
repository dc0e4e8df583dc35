# ============================================================================
# output_match.py      output match layout
# ============================================================================

import klayout.db as db

from cascode_stage import C3_PORT
from common import box, pcell, pin, place, place_turned, plate, stack, strips

# ----------------------------------------------------------------------------
# Output match sizes, as in circuit/output_match.sp
# ----------------------------------------------------------------------------
CTUNE2   = ("2.07u", "2.07u")     # xctune w, l
RDQ      = (2e-6, 43.8e-6)        # xrdq w, l

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The c3 lines pass through at the cascode port positions, so the block can
# sit on top of the cascode stage with T2 attached to its upper edge.
Y_RDQ     = 1.2
Y_CTUNE2  = 7.6
X_TAP_OUT = 24.5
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

