# ============================================================================
# vco_tail.py : tail current mirror layout
# ============================================================================

import klayout.db as db

from primitives import (RULE, Canvas, LayoutError, device_size, extend_stripe, gate_strap,
                        mos_row, stripe_via, substrate_ring)

# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------
# The reference sits in the middle of the row with half the tail fingers on
# each side and a dummy finger at each end. Sources take the odd diffusions,
# so every group must end on a source.

RAIL_MARGIN = 250
BUS         = (-500, -200)
SEGMENT_GAP = RULE["Act.b"]


def segments(tail_width, reference_width, half, reference_fingers):
    """First gate, gate count and finger width of each active strip.

    A reference of another finger width gets its own strip between the two
    tail halves, because one strip has one width.
    """
    fingers = 2 * half + reference_fingers + 2
    if tail_width == reference_width:
        return [(0, fingers, tail_width)]
    return [(0, half + 1, tail_width),
            (half + 1, reference_fingers, reference_width),
            (half + 1 + reference_fingers, half + 1, tail_width)]


def build(sizes):
    tail_width, tail_length, tail_fingers = device_size(sizes, "tail")
    reference_width, reference_length, reference_fingers = device_size(sizes, "reference")
    if tail_length != reference_length:
        raise LayoutError(f"tail l_um and reference l_um differ ({tail_length} and "
                          f"{reference_length} nm), the mirror row needs one gate length")
    if tail_fingers % 4:
        raise LayoutError(f"tail ng = {tail_fingers} is not a multiple of 4, so the halves "
                          f"beside the reference cannot both end on a source")
    if reference_fingers % 2:
        raise LayoutError(f"reference ng = {reference_fingers} is odd, so the reference "
                          f"cannot end on a source at both sides")
    rail = (RAIL_MARGIN, tail_width - RAIL_MARGIN)
    if rail[1] - rail[0] < RULE["V1.a"] + 2 * RULE["V1.c1"]:
        raise LayoutError(f"tail finger width {tail_width / 1000:.3f} um is too narrow "
                          f"for the TAIL rail")

    half = tail_fingers // 2
    fingers = tail_fingers + reference_fingers + 2
    reference_drains = range(half + 2, half + reference_fingers + 1, 2)

    # active strips
    canvas = Canvas("vco_tail")
    rows = []
    x = 0
    for first, count, width in segments(tail_width, reference_width, half,
                                        reference_fingers):
        row = mos_row(canvas, "nmos", x, 0, width, tail_length, count)
        rows.append((first, row))
        x = row.right + SEGMENT_GAP
    left, right = rows[0][1].left, rows[-1][1].right
    top = max(row.top for _, row in rows)

    # tail drains on the TAIL rail, sources and dummies on VSS
    rail_box = canvas.box("metal2", left, rail[0], right, rail[1])
    for first, row in rows:
        for local in range(len(row.regions)):
            region = first + local
            if region % 2 or region in (0, fingers):
                extend_stripe(canvas, row, local, BUS[1])
            elif region not in reference_drains:
                stripe_via(canvas, row, local, *rail)
    for first, row in (rows[0], rows[-1]):
        for local in range(len(row.gates)):
            if first + local in (0, fingers - 1):
                gate_strap(canvas, row, local, local, "bottom")

    # common gate, with the reference drains diode-connected to it
    bars = []
    for first, row in rows:
        gates = [local for local in range(len(row.gates))
                 if first + local not in (0, fingers - 1)]
        bar = gate_strap(canvas, row, gates[0], gates[-1], "top", level=top)
        bars.append(bar)
        for local in range(len(row.regions)):
            if first + local in reference_drains:
                extend_stripe(canvas, row, local, bar.bottom)
    gate_bar = canvas.box("metal1", bars[0].left, bars[0].bottom, bars[-1].right,
                          bars[0].top)

    # guard ring and ports
    inner = db.Box(left, -550, right, top + 550).enlarged(700, 700)
    ring = substrate_ring(canvas, inner)
    canvas.box("metal1", inner.left, BUS[0], inner.right, BUS[1])
    canvas.pin("metal2", "TAIL", rail_box)
    canvas.pin("metal1", "IBIAS", gate_bar)
    canvas.pin("metal1", "VSS", db.Box(ring.left, ring.bottom, ring.right, inner.bottom))
    return canvas
