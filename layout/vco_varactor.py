# ============================================================================
# vco_varactor.py : inversion-mode PMOS varactor half layout
# ============================================================================

import klayout.db as db

from primitives import (Canvas, extend_stripe, gate_strap, mos_row, nwell_ring,
                        substrate_ring)

# ---------------------------------------------------------------------------
# First-pass budget sizes
# ---------------------------------------------------------------------------
# w 40 um in 20 fingers of 2 um at l 0.3 um. Gate on VG, source and drain
# on VTUNE, n-well on VDD through its own tie ring.

FINGER_WIDTH = 2000
LENGTH = 300
FINGERS = 20
BUS = (-500, -200)


def build():
    canvas = Canvas("vco_varactor")
    row = mos_row(canvas, "pmos", 0, 0, FINGER_WIDTH, LENGTH, FINGERS)

    # gate strap and tuning bus
    bar = gate_strap(canvas, row, 0, FINGERS - 1, "top")
    for region in range(FINGERS + 1):
        extend_stripe(canvas, row, region, BUS[1])
    bus = canvas.box("metal1", row.stripes[0].left, BUS[0], row.stripes[-1].right, BUS[1])

    # The strap is doped with the channel, so the p+ implant covers it too.
    device = db.Box(row.left - 180, BUS[0], row.right + 180, bar.top + 200)
    canvas.box("psd", device.left, row.bottom - 300, device.right, device.top)

    # n-well tie and substrate rings
    well_inner = device.enlarged(500, 500)
    well_ring, well = nwell_ring(canvas, well_inner)
    substrate = substrate_ring(canvas, well.enlarged(1000, 1000))

    # ports
    canvas.pin("metal1", "VG", bar)
    canvas.pin("metal1", "VTUNE", bus)
    canvas.pin("metal1", "VDD", db.Box(well_ring.left, well_ring.bottom,
                                       well_ring.right, well_inner.bottom))
    canvas.pin("metal1", "VSS", db.Box(substrate.left, substrate.bottom, substrate.right,
                                       well.bottom - 1000))
    return canvas
