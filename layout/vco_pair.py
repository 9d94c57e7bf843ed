# ============================================================================
# vco_pair.py : cross-coupled NMOS pair layout
# ============================================================================

import klayout.db as db

from primitives import (GRID, RULE, Canvas, LayoutError, device_size, extend_stripe,
                        gate_strap, mos_row, stripe_via, substrate_ring, via_stack)

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------
# The Metal2 rails OUTP, TAIL and OUTN split the finger width in three.
# Every rail must hold a Via1 row, and the gate stubs end STUB_OVERLAP
# inside the outer rails. Each gate strap's landing is wide enough for two
# Via1 cuts, because the gate connection sets most of the tank node's series
# resistance.

RAIL_MARGIN  = 300
RAIL_GAP     = 400
STUB_OVERLAP = 200
STUB_HALF    = 400
RAIL_MINIMUM = max(RULE["V1.a"] + 2 * RULE["V1.c1"], STUB_OVERLAP + GRID)
UNIT         = "ABBA"


def rails(finger_width):
    """Metal2 rail spans across the finger, bottom to top."""
    width = (finger_width - 2 * RAIL_MARGIN - 2 * RAIL_GAP) // 3 // GRID * GRID
    if width < RAIL_MINIMUM:
        raise LayoutError(
            f"pair finger width {finger_width / 1000:.3f} um is too narrow for three "
            f"Metal2 rails of {RAIL_MINIMUM / 1000:.3f} um")
    low = (finger_width - 3 * width - 2 * RAIL_GAP) // 2 // GRID * GRID
    spans = {}
    for name in ("OUTP", "TAIL", "OUTN"):
        spans[name] = (low, low + width)
        low += width + RAIL_GAP
    return spans


def build(sizes):
    finger_width, length, ng = device_size(sizes, "pair")
    if ng % 4:
        raise LayoutError(f"pair ng = {ng} is not a multiple of 4, so the two-finger "
                          f"units cannot be placed {UNIT}")
    order = UNIT * (ng // 4)
    rail_span = rails(finger_width)

    canvas = Canvas("vco_pair")
    fingers = 2 * len(order) + 2
    row = mos_row(canvas, "nmos", 0, 0, finger_width, length, fingers)
    last = fingers - 1

    # rails
    rail_boxes = {name: canvas.box("metal2", row.left, low, row.right, high)
                  for name, (low, high) in rail_span.items()}

    # sources and dummies on TAIL
    for region in range(1, fingers, 2):
        stripe_via(canvas, row, region, *rail_span["TAIL"])
    for region in (0, fingers):
        stripe_via(canvas, row, region, *rail_span["TAIL"])
    for gate, outer, inner in ((0, 0, 1), (last, fingers, fingers - 1)):
        bar = gate_strap(canvas, row, gate, gate, "bottom")
        for region in (outer, inner):
            extend_stripe(canvas, row, region, bar.bottom)
        left = min(row.stripes[outer].left, row.stripes[inner].left)
        right = max(row.stripes[outer].right, row.stripes[inner].right)
        canvas.box("metal1", left, bar.bottom, right, bar.top)

    # two-finger units, A drains OUTP and B drains OUTN
    for unit, device in enumerate(order):
        first = 2 * unit + 1
        drain = first + 1
        centre = row.stripe_centre(drain)
        if device == "A":
            stripe_via(canvas, row, drain, *rail_span["OUTP"])
            bar = gate_strap(canvas, row, first, first + 1, "top")
            stub = (rail_span["OUTN"][1] - STUB_OVERLAP, bar.top)
        else:
            stripe_via(canvas, row, drain, *rail_span["OUTN"])
            bar = gate_strap(canvas, row, first, first + 1, "bottom")
            stub = (bar.bottom, rail_span["OUTP"][0] + STUB_OVERLAP)
        via_stack(canvas, db.Box(centre - STUB_HALF, bar.bottom, centre + STUB_HALF, bar.top),
                  "metal1", "metal2")
        canvas.box("metal2", centre - STUB_HALF, stub[0], centre + STUB_HALF, stub[1])

    # guard ring and ports
    inner = db.Box(row.left, -550, row.right, finger_width + 550).enlarged(700, 700)
    ring = substrate_ring(canvas, inner)
    for name, box in rail_boxes.items():
        canvas.pin("metal2", name, box)
    canvas.pin("metal1", "VSS", db.Box(ring.left, ring.bottom, ring.right, inner.bottom))
    return canvas
