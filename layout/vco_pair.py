# ============================================================================
# vco_pair.py : cross-coupled NMOS pair layout
# ============================================================================

import klayout.db as db

from primitives import (Canvas, extend_stripe, gate_strap, mos_row, stripe_via,
                        substrate_ring, via_stack)

# ---------------------------------------------------------------------------
# First-pass budget sizes
# ---------------------------------------------------------------------------
# Each device is w 40 um, l 0.13 um, ng 8, drawn as four two-finger units
# in the order ABBAABBA (A drains OUTP, B drains OUTN), with one dummy finger
# of 5 um at each end.

FINGER_WIDTH = 5000
LENGTH = 130
ORDER = "ABBAABBA"

RAIL = {
    "OUTP": (300, 1500),
    "TAIL": (1900, 3100),
    "OUTN": (3500, 4700),
}


def build():
    canvas = Canvas("vco_pair")
    fingers = 2 * len(ORDER) + 2
    row = mos_row(canvas, "nmos", 0, 0, FINGER_WIDTH, LENGTH, fingers)
    last = fingers - 1

    # rails
    rails = {name: canvas.box("metal2", row.left, low, row.right, high)
             for name, (low, high) in RAIL.items()}

    # sources and dummies on TAIL
    for region in range(1, fingers, 2):
        stripe_via(canvas, row, region, *RAIL["TAIL"])
    for region in (0, fingers):
        stripe_via(canvas, row, region, *RAIL["TAIL"])
    for gate, outer, inner in ((0, 0, 1), (last, fingers, fingers - 1)):
        bar = gate_strap(canvas, row, gate, gate, "bottom")
        for region in (outer, inner):
            extend_stripe(canvas, row, region, bar.bottom)
        left = min(row.stripes[outer].left, row.stripes[inner].left)
        right = max(row.stripes[outer].right, row.stripes[inner].right)
        canvas.box("metal1", left, bar.bottom, right, bar.top)

    # units
    for unit, device in enumerate(ORDER):
        first = 2 * unit + 1
        drain = first + 1
        centre = row.stripe_centre(drain)
        if device == "A":
            stripe_via(canvas, row, drain, *RAIL["OUTP"])
            bar = gate_strap(canvas, row, first, first + 1, "top")
            stub = (RAIL["OUTN"][1] - 200, bar.top)
        else:
            stripe_via(canvas, row, drain, *RAIL["OUTN"])
            bar = gate_strap(canvas, row, first, first + 1, "bottom")
            stub = (bar.bottom, RAIL["OUTP"][0] + 200)
        via_stack(canvas, db.Box(centre - 200, bar.bottom, centre + 200, bar.top),
                  "metal1", "metal2")
        canvas.box("metal2", centre - 200, stub[0], centre + 200, stub[1])

    # guard ring and ports
    inner = db.Box(row.left, -550, row.right, FINGER_WIDTH + 550).enlarged(700, 700)
    ring = substrate_ring(canvas, inner)
    for name, box in rails.items():
        canvas.pin("metal2", name, box)
    canvas.pin("metal1", "VSS", db.Box(ring.left, ring.bottom, ring.right, inner.bottom))
    return canvas
