# ============================================================================
# vco_bias.py : varactor gate-bias string, mirror and bypass layout
# ============================================================================

import klayout.db as db

from primitives import (GRID, HEAD, RING_WIDTH, RULE, Canvas, LayoutError, cap_cmim, device_size,
                        extend_stripe, gate_strap, mos_row, nwell_ring, rppd, stripe_via,
                        substrate_ring, to_nm, via_stack)

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The VG1 and VG2 bypass caps sit on one Metal5 sheet (VSS), either as a 2 by 2
# block of three VG1 caps and one VG2 cap or, where each tap needs one cap, side
# by side with their tops level. The string's rppd segments stand in one row
# beside them, and the VG3 cap sits right of the row with the mirror under the
# row. Every string unit is an odd number of segments, so every tap ends on the
# top edge.

TAPS            = 3
SEGMENT_TARGET  = 100000
SEGMENT_GAP     = 820       # Sal.b between the SalBlocks of neighbouring bodies
CAP_GAP         = 2000      # TM1.b between top plates of different taps
RAIL            = 2000
SHEET_DROP      = (300, 1700)
SHEET_STRIP     = 10000     # drop from a lifted cap row to the rail
MARGIN          = 1000
TRACK_WIDTH     = 1000
STACK           = 2000
RISER           = 600
MIRROR_GAP      = 2000
WELL_MARGIN     = RULE["NW.e"] + 60
BUS             = (-500, -200)


def bias_sizes(sizes):
    """gate_bias entries checked and converted to nm."""
    bias = sizes.get("gate_bias") if isinstance(sizes, dict) else None
    if not isinstance(bias, dict):
        raise LayoutError("the sizes have no gate_bias section")

    taps = bias.get("taps")
    if (not isinstance(taps, list) or len(taps) != TAPS
            or not all(isinstance(tap, int) and not isinstance(tap, bool) for tap in taps)):
        raise LayoutError(f"gate_bias taps must be {TAPS} whole unit counts, got {taps!r}")
    if sorted(set(taps)) != taps or taps[0] < 1:
        raise LayoutError(f"gate_bias taps {taps} must rise from 1")
    if any(tap % 2 == 0 for tap in taps):
        raise LayoutError(f"gate_bias taps {taps} must all be odd, so that every tap "
                          f"ends on the top edge of the resistor row")

    unit = bias.get("unit_resistor")
    if not isinstance(unit, dict):
        raise LayoutError("gate_bias has no unit_resistor")
    width = to_nm("gate_bias unit_resistor w_um", unit.get("w_um"), RULE["Rppd.a"], "Rppd.a")
    length = to_nm("gate_bias unit_resistor l_um", unit.get("l_um"), RULE["Rppd.e"], "Rppd.e")

    bypass = bias.get("bypass")
    if not isinstance(bypass, list) or len(bypass) != TAPS:
        raise LayoutError(f"gate_bias bypass must hold one entry for each of the {TAPS} "
                          f"taps, got {bypass!r}")
    caps = []
    for index, entry in enumerate(bypass, 1):
        if not isinstance(entry, dict):
            raise LayoutError(f"gate_bias bypass entry {index} is not a table of side_um "
                              f"and count")
        side = to_nm(f"gate_bias bypass {index} side_um", entry.get("side_um"))
        count = entry.get("count")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"gate_bias bypass {index} count must be a whole number of "
                              f"at least 1, got {count!r}")
        caps.append((side, count))
    counts = [count for _, count in caps]
    if not ((counts == [3, 1, 1] and caps[0][0] == caps[1][0]) or counts == [1, 1, 1]):
        raise LayoutError(f"gate_bias bypass {bypass} does not fit the cap block, which "
                          f"holds either three caps on VG1 and one on VG2 of one side, or "
                          f"one cap on each, and one cap on VG3")

    nmos = device_size(bias, "nmos")
    diode = device_size(bias, "pmos_diode")
    output = device_size(bias, "pmos_output")
    if nmos[2] != 1:
        raise LayoutError(f"gate_bias nmos ng = {nmos[2]}, and the copy is drawn as one "
                          f"finger")
    if diode[:2] != output[:2]:
        raise LayoutError("gate_bias pmos_diode and pmos_output differ in finger width or "
                          "length, and they share one row")
    if diode[2] % 2:
        raise LayoutError(f"gate_bias pmos_diode ng = {diode[2]} is odd, so the output "
                          f"device cannot start on a source")
    return taps, width, length, caps, nmos, diode, output


def segments(length):
    """Odd segment count per unit nearest the target length, and the segment length."""
    count = max(1, round(length / SEGMENT_TARGET))
    if count % 2 == 0:
        lower, upper = count - 1, count + 1
        count = lower if abs(length / lower - SEGMENT_TARGET) <= \
            abs(length / upper - SEGMENT_TARGET) else upper
    segment = round(length / count / GRID) * GRID
    if segment < RULE["Rppd.e"]:
        raise LayoutError(f"rppd segment {segment / 1000:.3f} um is under "
                          f"{RULE['Rppd.e'] / 1000:.2f} um (Rppd.e)")
    return count, segment


# ---------------------------------------------------------------------------
# Mirror
# ---------------------------------------------------------------------------

def draw_mirror(canvas, x, y, nmos, diode, output):
    """NMOS copy and PMOS row in one substrate ring, its inner corner at (x, y).

    Returns the substrate ring, the n-well ring and its inner edge, the Metal2
    bar on the output drains and the copy's gate bar.
    """
    pmos_width, pmos_length, diode_fingers = diode
    fingers = diode_fingers + output[2]
    nmos_width, nmos_length, _ = nmos

    # vertical plan, from the substrate ring up
    well_bottom = y + MIRROR_GAP // 2
    row_y = well_bottom + WELL_MARGIN + RING_WIDTH + 700 + 550
    nmos_y = row_y + (pmos_width - nmos_width) // 2 // GRID * GRID

    # NMOS copy, source on the left
    copy = mos_row(canvas, "nmos", x + MIRROR_GAP // 2, nmos_y, nmos_width, nmos_length, 1)
    ibias = gate_strap(canvas, copy, 0, 0, "bottom")

    # PMOS row, diode fingers then the output fingers, with the strap under
    # the p+ implant as in the varactor
    row_x = copy.right + MIRROR_GAP + WELL_MARGIN + RING_WIDTH + 700
    row = mos_row(canvas, "pmos", row_x, row_y, pmos_width, pmos_length, fingers)
    gate = gate_strap(canvas, row, 0, fingers - 1, "top")
    outputs = []
    for region in range(fingers + 1):
        if region % 2 == 0:
            extend_stripe(canvas, row, region, row_y + BUS[1])
        elif region < diode_fingers:
            extend_stripe(canvas, row, region, gate.bottom)
        else:
            outputs.append(stripe_via(canvas, row, region, row.bottom, row.top))
    canvas.box("psd", row.left - RULE["pSD.c"], row.bottom, row.right + RULE["pSD.c"],
               gate.top + 200)
    inner = db.Box(row.left, row_y - 550, row.right, row.top + 550).enlarged(700, 700)
    well_ring, well = nwell_ring(canvas, inner)
    canvas.box("metal1", inner.left, row_y + BUS[0], inner.right, row_y + BUS[1])

    # substrate ring around both
    ring_inner = db.Box(x, y, well.right + MIRROR_GAP // 2, well.top + MIRROR_GAP // 2)
    ring = substrate_ring(canvas, ring_inner)
    room = ring_inner.enlarged(-MIRROR_GAP // 2, -MIRROR_GAP // 2)
    if ibias.bottom < room.bottom or copy.top > room.top:
        raise LayoutError(f"the NMOS copy of {nmos_width / 1000:.3f} um does not fit "
                          f"beside the PMOS row of {pmos_width / 1000:.3f} um fingers")
    source = copy.stripes[0]
    canvas.box("metal1", ring_inner.left, source.bottom, source.right, source.top)

    # diode node, from the copy's drain over the n-well ring to the gate strap
    drain = stripe_via(canvas, copy, 1, copy.bottom, copy.top)
    landing = via_stack(canvas, db.Box(gate.left, gate.bottom, gate.left + 600, gate.top),
                        "metal1", "metal2")
    canvas.box("metal2", drain.left, drain.bottom, drain.right, landing.top)
    canvas.box("metal2", drain.left, landing.bottom, landing.right, landing.top)

    # the output drains share one Metal2 bar
    output_bar = canvas.box("metal2", outputs[0].left, outputs[0].bottom,
                            outputs[-1].right, outputs[0].top)
    return ring, well_ring, inner, output_bar, ibias


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def build(sizes):
    taps, width, length, caps, nmos, diode, output = bias_sizes(sizes)
    units = taps[-1]
    per_unit, segment = segments(length)
    count = units * per_unit
    pitch = width + SEGMENT_GAP
    canvas = Canvas("vco_bias")

    # cap block, VG1 and VG2 bypass on one Metal5 sheet
    left, bottom = MARGIN + RULE["MIM.c"], RAIL + MARGIN + RULE["MIM.c"] + 400
    if caps[0][1] == 3:
        side = caps[0][0]
        step = side + CAP_GAP
        block = {}
        for name, column, row in (("C1", 0, 0), ("C2", 0, 1), ("C3", 1, 0), ("C4", 1, 1)):
            block[name] = cap_cmim(canvas, left + column * step, bottom + row * step, side)
        mim_top = block["C2"].mim.top
        sheet = block["C1"].bottom + block["C4"].bottom
        canvas.box("metal5", sheet.left, sheet.bottom, sheet.right, sheet.top)
        drop = db.Box(sheet.left, sheet.bottom, sheet.right, sheet.bottom)
        first_plate, second_plate = block["C2"].top, block["C4"].top

        # VG1 plates joined across the gaps
        quarter = side // 4 // GRID * GRID
        c1 = block["C1"].top
        canvas.box("topmetal1", c1.left + quarter, c1.top, c1.right - quarter,
                   block["C2"].top.bottom)
        canvas.box("topmetal1", c1.right, c1.bottom + quarter, block["C3"].top.left,
                   c1.top - quarter)
    else:
        # One cap on each tap, in a row with their tops level. The row is lifted
        # where it would be lower than the mirror under the resistor row needs,
        # because the string's top heads are drawn level with the caps.
        scratch = Canvas("vco_bias_mirror")
        mirror_top = draw_mirror(scratch, 0, RAIL + RING_WIDTH, nmos, diode, output)[0].top
        lowest = mirror_top + MARGIN + 2 * (HEAD + RULE["Rppd.b"]) + segment
        first_side, second_side = caps[0][0], caps[1][0]
        cap_top = max(bottom + max(first_side, second_side), -(-lowest // GRID) * GRID)
        first = cap_cmim(canvas, left, cap_top - first_side, first_side)
        second = cap_cmim(canvas, left + first_side + CAP_GAP, cap_top - second_side,
                          second_side)
        mim_top = first.mim.top
        first_plate, second_plate = first.top, second.top

        # Only the bottom plates and the gap between them carry Metal5, and the
        # drop to the rail is a narrow strip, because Metal5 wider than 30 um
        # outside the MIM needs slits (Slt.c.M5).
        gap = db.Box(first.bottom.right, second.bottom.bottom, second.bottom.left,
                     second.bottom.top)
        canvas.box("metal5", gap.left, gap.bottom, gap.right, gap.top)
        sheet = first.bottom + second.bottom
        drop = db.Box(first.bottom.left, sheet.bottom, first.bottom.left + SHEET_STRIP,
                      sheet.bottom)

    # resistor row, top heads level with the cap block
    row_left = sheet.right + 2 * MARGIN
    implant = HEAD + RULE["Rppd.b"]
    body_bottom = mim_top - segment - implant
    heads = []
    for index in range(count):
        heads.append(rppd(canvas, row_left + index * pitch, body_bottom, width, segment, "y"))
    row_right = row_left + (count - 1) * pitch + width

    # serpentine joins, the even segments rising
    for index in range(count - 1):
        end = 1 if index % 2 == 0 else 0
        first, second = heads[index][end], heads[index + 1][end]
        canvas.box("metal1", first.left, first.bottom, second.right, first.top)
    tap_heads = []
    for tap in taps:
        last = tap * per_unit - 1
        first = heads[last][1]
        if last + 1 < count:
            tap_heads.append(db.Box(first.left, first.bottom, heads[last + 1][1].right,
                                    first.top))
        else:
            tap_heads.append(first)

    # channel above the block and the row, its Metal5 clear of the plates
    lower = (mim_top + 2000, mim_top + 2000 + STACK)
    upper = (lower[1] + 1400, lower[1] + 1400 + STACK)
    top = upper[1] + MARGIN

    def track(span):
        middle = (span[0] + span[1]) // 2
        return middle - TRACK_WIDTH // 2, middle + TRACK_WIDTH // 2

    # VG3 cap right of the row, top aligned with the block
    third_side = caps[2][0]
    riser_x = row_right + RULE["Sal.c"] + MARGIN + RISER // 2
    third = cap_cmim(canvas, riser_x + RISER // 2 + MARGIN + RULE["MIM.c"],
                     mim_top - third_side, third_side)

    # tap risers to the top edge and the pins
    taps_x = []
    for name, head in zip(("VG1", "VG2", "VG3"), tap_heads):
        centre = (head.left + head.right) // 2 // GRID * GRID
        half = RISER // 2
        canvas.box("metal1", centre - half, head.bottom, centre + half, mim_top + 1500)
        via_stack(canvas, db.Box(centre - half, mim_top + 900, centre + half, mim_top + 1500),
                  "metal1", "metal2")
        canvas.box("metal2", centre - half, mim_top + 900, centre + half, top)
        canvas.pin("metal2", name, db.Box(centre - half, top - MARGIN, centre + half, top))
        taps_x.append(centre)

    # cap stubs, stacks and Metal3 buses
    def plate_stub(plate, span):
        centre = (plate.left + plate.right) // 2 // GRID * GRID
        stub = db.Box(centre - STACK // 2, plate.top, centre + STACK // 2, span[1])
        canvas.box("topmetal1", stub.left, stub.bottom, stub.right, stub.top)
        via_stack(canvas, db.Box(stub.left, span[0], stub.right, span[1]), "metal3", "topmetal1")
        return centre

    def bus(start, stop, span, joins):
        low, high = track(span)
        canvas.box("metal3", min(start, stop) - STACK // 2, low, max(start, stop) + STACK // 2,
                   high)
        for x in joins:
            via_stack(canvas, db.Box(x - RISER // 2, low, x + RISER // 2, high),
                      "metal2", "metal3")

    vg1 = plate_stub(first_plate, upper)
    bus(vg1, taps_x[0], upper, [taps_x[0]])
    vg2 = plate_stub(second_plate, lower)
    bus(vg2, taps_x[1], lower, [taps_x[1]])
    vg3 = plate_stub(third.top, lower)
    bus(taps_x[2], vg3, lower, [taps_x[2], riser_x])

    # mirror under the row, sitting on the VSS rail
    mirror_x = row_left + width + 2 * MARGIN
    ring, well_ring, well_inner, output_bar, ibias = draw_mirror(
        canvas, mirror_x, RAIL + RING_WIDTH, nmos, diode, output)
    if ring.right > riser_x - RISER // 2 - MARGIN:
        raise LayoutError(f"the mirror ({ring.width() / 1000:.1f} um) does not fit under "
                          f"the resistor row ({(row_right - row_left) / 1000:.1f} um) beside "
                          f"the string's foot")
    if ring.top > body_bottom - implant - MARGIN:
        raise LayoutError("the mirror reaches into the resistor row")
    canvas.box("metal2", output_bar.left, output_bar.bottom, riser_x + RISER // 2,
               output_bar.top)
    canvas.box("metal2", riser_x - RISER // 2, output_bar.bottom, riser_x + RISER // 2,
               track(lower)[1])

    # VSS rail, string foot and both bottom plates
    right = third.bottom.right + MARGIN
    rail = canvas.box("metal1", 0, 0, right, RAIL)
    foot = heads[0][0]
    canvas.box("metal1", foot.left, RAIL, foot.right, foot.top)
    canvas.box("metal5", drop.left, SHEET_DROP[0], drop.right, drop.bottom)
    via_stack(canvas, db.Box(drop.left, SHEET_DROP[0], drop.right, SHEET_DROP[1]),
              "metal1", "metal5")
    drop = db.Box(third.bottom.left, SHEET_DROP[0], third.bottom.left + STACK,
                  third.bottom.bottom)
    canvas.box("metal5", drop.left, drop.bottom, drop.right, drop.top)
    via_stack(canvas, db.Box(drop.left, SHEET_DROP[0], drop.right, SHEET_DROP[1]),
              "metal1", "metal5")

    # IBIAS and VDD down to the bottom edge over the rail
    ibias_x = (ibias.left + ibias.right) // 2 // GRID * GRID
    via_stack(canvas, ibias, "metal1", "metal2")
    canvas.box("metal2", ibias_x - RISER // 2, 0, ibias_x + RISER // 2, ibias.top)
    canvas.pin("metal2", "IBIAS", db.Box(ibias_x - RISER // 2, 0, ibias_x + RISER // 2, RAIL))
    vdd_x = (well_ring.left + well_ring.right) // 2 // GRID * GRID
    vdd_side = db.Box(vdd_x - 1000, well_ring.bottom, vdd_x + 1000, well_inner.bottom)
    via_stack(canvas, vdd_side, "metal1", "metal2")
    canvas.box("metal2", vdd_side.left, 0, vdd_side.right, vdd_side.top)
    canvas.pin("metal2", "VDD", db.Box(vdd_side.left, 0, vdd_side.right, RAIL))
    canvas.pin("metal1", "VSS", rail)
    return canvas
