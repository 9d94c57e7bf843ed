# ============================================================================
# vco_varactor.py : inversion-mode PMOS varactor half layout
# ============================================================================

import klayout.db as db

from primitives import (Canvas, LayoutError, device_size, extend_stripe, mos_row,
                        nwell_ring, substrate_ring)
from vco_pair import deep_strap

BUS         = (-500, -200)
STRAP_ROWS  = 2
WELL_EDGE   = 500
GATE_CLEAR  = 700


def section_size(sizes):
    """Finger width, length and finger count shared by every varactor section."""
    sections = sizes.get("varactor") if isinstance(sizes, dict) else None
    if not isinstance(sections, list) or not sections:
        raise LayoutError("the sizes have no varactor sections")
    if not all(isinstance(section, dict) for section in sections):
        raise LayoutError("every varactor section must be a table of w_um, ng and l_um")
    shapes = {(section.get("w_um"), section.get("ng"), section.get("l_um"))
              for section in sections}
    if len(shapes) != 1:
        raise LayoutError("the varactor sections differ in w_um, ng or l_um "
                          f"({sorted(shapes, key=str)}), and vco_varactor draws one size")
    return device_size({"varactor": sections[0]}, "varactor")


def build(sizes):
    finger_width, length, fingers = section_size(sizes)
    canvas = Canvas("vco_varactor")
    row = mos_row(canvas, "pmos", 0, 0, finger_width, length, fingers)

    # gate strap and tuning bus
    bar = deep_strap(canvas, row, 0, fingers - 1, "top", STRAP_ROWS)
    for region in range(fingers + 1):
        extend_stripe(canvas, row, region, BUS[1])
    bus = canvas.box("metal1", row.stripes[0].left, BUS[0], row.stripes[-1].right, BUS[1])

    # The strap is doped with the channel, so the p+ implant covers it too.
    device = db.Box(row.left - 180, BUS[0], row.right + 180, bar.top + 200)
    canvas.box("psd", device.left, row.bottom - 300, device.right, device.top)

    # n-well tie and substrate rings
    # The n-well ring keeps GATE_CLEAR above the strap's implant, because the
    # gate's Metal1 beside the ring couples the tank to VDD through the
    # coupling cap.
    well_inner = db.Box(device.left - WELL_EDGE, device.bottom - WELL_EDGE,
                        device.right + WELL_EDGE, device.top + GATE_CLEAR)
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
