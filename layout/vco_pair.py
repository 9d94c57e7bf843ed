# ============================================================================
# vco_pair.py : cross-coupled NMOS pair layout
# ============================================================================

import klayout.db as db

from primitives import (BAR_HEIGHT, GRID, RULE, VIA_SPACE, Canvas, LayoutError,
                        device_size, extend_stripe, gate_strap, mos_row, stripe_via,
                        substrate_ring, via_stack)

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------
# The Metal2 rails OUTP, TAIL and OUTN split the finger width in three.
# Every rail must hold a Via1 row, and the gate stubs end STUB_OVERLAP
# inside the outer rails. A rail is never drawn wider than RAIL_WIDEST (two
# Via1 rows on each stripe), and the finger width left over goes into the
# gaps, because the rails' sidewall coupling to TAIL loads the tank nodes.
# Neighbouring units of one device (the BB and AA of the order) put their
# gate stubs on drains two regions apart, so a stub is drawn narrower than
# twice STUB_HALF where the two would otherwise come closer than Mn.e.

RAIL_MARGIN  = 300
RAIL_GAP     = 400
RAIL_WIDEST  = 770
STUB_OVERLAP = 200
STUB_HALF    = 400
RAIL_MINIMUM = max(RULE["V1.a"] + 2 * RULE["V1.c1"], STUB_OVERLAP + GRID)
UNIT         = "ABBA"

# ---------------------------------------------------------------------------
# Gate straps
# ---------------------------------------------------------------------------
# The gate connection sets most of the tank node's series resistance, so
# every unit's poly strap carries STRAP_ROWS rows of contacts, the further
# rows drawn outwards from the row, and its landing holds two Via1 cuts in
# each of two rows.

STRAP_ROWS  = 2
ROW_PITCH   = RULE["Cnt.a"] + RULE["Cnt.b"]
STRAP_DEPTH = (STRAP_ROWS - 1) * ROW_PITCH
POLY_HALF   = BAR_HEIGHT // 2 + RULE["M1.c1"]           # as gate_strap's own poly
BAR_REACH   = 2 * RULE["V1.a"] + VIA_SPACE + 2 * RULE["V1.c1"]


def rails(finger_width):
    """Metal2 rail spans across the finger, bottom to top."""
    room = finger_width - 2 * RAIL_MARGIN
    width = min(RAIL_WIDEST, (room - 2 * RAIL_GAP) // 3 // GRID * GRID)
    if width < RAIL_MINIMUM:
        raise LayoutError(
            f"pair finger width {finger_width / 1000:.3f} um is too narrow for three "
            f"Metal2 rails of {RAIL_MINIMUM / 1000:.3f} um")
    gap = (room - 3 * width) // 2 // GRID * GRID
    low = (finger_width - 3 * width - 2 * gap) // 2 // GRID * GRID
    spans = {}
    for name in ("OUTP", "TAIL", "OUTN"):
        spans[name] = (low, low + width)
        low += width + gap
    return spans


def stub_width(row):
    """Width of a gate stub, Mn.e clear of the next unit's stub of the same device."""
    pitch = row.stripe_centre(4) - row.stripe_centre(2)
    return min(2 * STUB_HALF, (pitch - RULE["Mn.e"]) // (2 * GRID) * 2 * GRID)


def deep_strap(canvas, row, first, last, side, rows=None):
    """Gate strap with several contact rows; returns the whole Metal1 bar."""
    rows = STRAP_ROWS if rows is None else rows
    bar = gate_strap(canvas, row, first, last, side)
    if rows == 1:
        return bar
    outward = -1 if side == "bottom" else 1
    left, right = bar.left + RULE["M1.c1"], bar.right - RULE["M1.c1"]
    centre = bar.center().y
    for index in range(1, rows):
        middle = centre + outward * index * ROW_PITCH
        low, high = sorted((centre, middle + outward * POLY_HALF))
        canvas.box("poly", left - RULE["Cnt.d"], low, right + RULE["Cnt.d"], high)
        canvas.cuts("cont", db.Box(left, middle - RULE["Cnt.a"] // 2, right,
                                   middle + RULE["Cnt.a"] // 2),
                    RULE["Cnt.a"], RULE["Cnt.b"], 0, 0)

    # Metal1 over every row, tall enough for two Via1 rows
    near = bar.top if side == "bottom" else bar.bottom
    contact_edge = centre + outward * ((rows - 1) * ROW_PITCH + RULE["Cnt.a"] // 2
                                       + RULE["M1.c1"])
    depth = max(BAR_REACH, abs(contact_edge - near))
    low, high = sorted((near, near + outward * depth))
    return canvas.box("metal1", bar.left, low, bar.right, high)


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
    stub_half = stub_width(row) // 2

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
            bar = deep_strap(canvas, row, first, first + 1, "top")
            stub = (rail_span["OUTN"][1] - STUB_OVERLAP, bar.top)
        else:
            stripe_via(canvas, row, drain, *rail_span["OUTN"])
            bar = deep_strap(canvas, row, first, first + 1, "bottom")
            stub = (bar.bottom, rail_span["OUTP"][0] + STUB_OVERLAP)
        via_stack(canvas, db.Box(centre - stub_half, bar.bottom, centre + stub_half, bar.top),
                  "metal1", "metal2")
        canvas.box("metal2", centre - stub_half, stub[0], centre + stub_half, stub[1])

    # guard ring and ports
    inner = db.Box(row.left, -550 - STRAP_DEPTH, row.right,
                   finger_width + 550 + STRAP_DEPTH).enlarged(700, 700)
    ring = substrate_ring(canvas, inner)
    for name, box in rail_boxes.items():
        canvas.pin("metal2", name, box)
    canvas.pin("metal1", "VSS", db.Box(ring.left, ring.bottom, ring.right, inner.bottom))
    return canvas
