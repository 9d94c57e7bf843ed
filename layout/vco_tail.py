# ============================================================================
# vco_tail.py : tail current mirror layout
# ============================================================================

import klayout.db as db

from primitives import (Canvas, extend_stripe, gate_strap, mos_row, stripe_via,
                        substrate_ring)

# ---------------------------------------------------------------------------
# First-pass budget sizes
# ---------------------------------------------------------------------------
# Tail w 60 um in 40 fingers and reference w 3 um in 2 fingers, all at
# l 0.5 um and 1.5 um a finger. The reference sits in the middle of the row,
# with 20 tail fingers on each side and a dummy finger at each end.

FINGER_WIDTH = 1500
LENGTH = 500
TAIL_FINGERS = 20
RAIL = (250, 1250)
BUS = (-500, -200)


def build():
    canvas = Canvas("vco_tail")
    fingers = 2 * TAIL_FINGERS + 2 + 2
    row = mos_row(canvas, "nmos", 0, 0, FINGER_WIDTH, LENGTH, fingers)
    reference_drain = TAIL_FINGERS + 2

    # tail drains on the TAIL rail
    rail = canvas.box("metal2", row.left, RAIL[0], row.right, RAIL[1])
    for region in range(2, fingers - 1, 2):
        if region != reference_drain:
            stripe_via(canvas, row, region, *RAIL)

    # diode-connected reference and the common gate
    bar = gate_strap(canvas, row, 1, fingers - 2, "top")
    extend_stripe(canvas, row, reference_drain, bar.bottom)

    # sources and dummies on VSS
    for region in list(range(1, fingers, 2)) + [0, fingers]:
        extend_stripe(canvas, row, region, BUS[1])
    for gate in (0, fingers - 1):
        gate_strap(canvas, row, gate, gate, "bottom")

    # guard ring and ports
    inner = db.Box(row.left, -550, row.right, FINGER_WIDTH + 550).enlarged(700, 700)
    ring = substrate_ring(canvas, inner)
    canvas.box("metal1", inner.left, BUS[0], inner.right, BUS[1])
    canvas.pin("metal2", "TAIL", rail)
    canvas.pin("metal1", "IBIAS", bar)
    canvas.pin("metal1", "VSS", db.Box(ring.left, ring.bottom, ring.right, inner.bottom))
    return canvas
