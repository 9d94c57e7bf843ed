# ============================================================================
# test_primitives.py : layout primitive geometry and parameter checks
# ============================================================================

import klayout.db as db
import pytest

import primitives
from primitives import (RULE, Canvas, LayoutError, cap_cmim, mos_device, nwell_ring, rppd,
                        substrate_ring, via_stack)


def gate_shapes(canvas):
    return list((canvas.region("activ") & canvas.region("poly")).each())


# ---------------------------------------------------------------------------
# Drawn gates
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind, w, l, ng", [
    ("nmos", 5.0,  0.13, 1),
    ("nmos", 40.0, 0.13, 8),
    ("nmos", 60.0, 0.5,  40),
    ("pmos", 40.0, 0.3,  20),
    ("pmos", 0.9,  1.0,  3),
])
def test_gate_width_and_length_equal_request(kind, w, l, ng):
    canvas, row = mos_device("device", kind, w, l, ng)
    gates = gate_shapes(canvas)
    assert len(gates) == ng
    for gate in gates:
        box = gate.bbox()
        assert gate.is_box()
        assert box.width() == round(l * 1000)
        assert box.height() == round(w * 1000 / ng)
    assert sum(gate.area() for gate in gates) == round(w * 1000) * round(l * 1000)


def test_pmos_has_implant_and_nmos_has_none():
    pmos, _ = mos_device("p", "pmos", 2.0, 0.3, 1)
    nmos, _ = mos_device("n", "nmos", 2.0, 0.3, 1)
    assert pmos.region("activ").inside(pmos.region("psd")).count() == 1
    assert nmos.region("psd").is_empty()


def test_shortest_gate_and_narrowest_finger_are_drawn():
    canvas, _ = mos_device("device", "nmos", 0.3, 0.13, 1)
    assert len(gate_shapes(canvas)) == 1


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def test_gate_length_just_under_gat_a_fails():
    with pytest.raises(LayoutError, match="Gat.a"):
        mos_device("device", "nmos", 1.0, 0.125, 1)


def test_finger_just_under_contacted_width_fails():
    with pytest.raises(LayoutError, match="Cnt.a"):
        mos_device("device", "nmos", 0.295 * 2, 0.13, 2)


def test_ring_just_under_contacted_width_fails():
    canvas = Canvas("ring")
    with pytest.raises(LayoutError, match="ring width"):
        substrate_ring(canvas, db.Box(0, 0, 5000, 5000), 295)


def test_via_stack_too_small_fails():
    canvas = Canvas("via")
    with pytest.raises(LayoutError, match="too small"):
        via_stack(canvas, db.Box(0, 0, 285, 1000), "metal1", "metal2")


# ---------------------------------------------------------------------------
# Missing and garbled parameters
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("w, l, ng, message", [
    (None,  0.13, 1,    "w is missing"),
    (1.0,   None, 1,    "l is missing"),
    (1.0,   0.13, None, "ng is missing"),
    ("1u",  0.13, 1,    "w must be a number"),
    (1.0,   0.13, 2.5,  "ng must be a whole number"),
    (1.0,   0.13, 0,    "ng must be at least 1"),
    (1.0,   -0.2, 1,    "l must be a positive length"),
    (1.0,   float("nan"), 1, "l must be a positive length"),
    (1.0,   0.1312, 1,  "off the 5 nm grid"),
    (1.0,   0.13, 3,    "does not split into 3 fingers"),
])
def test_bad_parameter_fails_clearly(w, l, ng, message):
    with pytest.raises(LayoutError, match=message):
        mos_device("device", "nmos", w, l, ng)


def test_unknown_device_kind_fails():
    with pytest.raises(LayoutError, match="nmos or pmos"):
        mos_device("device", "nokit_nmos", 1.0, 0.13, 1)


# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

def closed_around(region, inner):
    polygons = list(region.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return False
    hole = db.Polygon(list(polygons[0].each_point_hole(0)))
    return hole.bbox().contains(inner.p1) and hole.bbox().contains(inner.p2)


def test_substrate_ring_is_closed():
    canvas = Canvas("ring")
    inner = db.Box(0, 0, 7000, 3000)
    substrate_ring(canvas, inner)
    for layer in ("activ", "metal1"):
        assert closed_around(canvas.region(layer), inner), layer
    assert closed_around(canvas.region("psd"), inner.enlarged(-200, -200))


def test_nwell_ring_is_closed_inside_its_well():
    canvas = Canvas("ring")
    inner = db.Box(0, 0, 4000, 9000)
    outer, well = nwell_ring(canvas, inner)
    assert closed_around(canvas.region("activ"), inner)
    assert closed_around(canvas.region("metal1"), inner)
    assert canvas.region("activ").inside(canvas.region("nwell")).count() == 1
    assert canvas.region("psd").is_empty()


def test_ring_with_a_gap_is_not_closed():
    canvas = Canvas("ring")
    inner = db.Box(0, 0, 7000, 3000)
    for side in primitives.ring_boxes(inner, 360)[:3]:
        canvas.box("activ", side.left, side.bottom, side.right, side.top)
    assert not closed_around(canvas.region("activ"), inner)


# ---------------------------------------------------------------------------
# Gate straps
# ---------------------------------------------------------------------------

def test_strap_on_an_unknown_side_fails():
    canvas = Canvas("strap")
    row = primitives.mos_row(canvas, "nmos", 0, 0, 1000, 130, 2)
    with pytest.raises(LayoutError, match="top or bottom"):
        primitives.gate_strap(canvas, row, 0, 1, "left")


@pytest.mark.parametrize("first, last", [(0, 2), (1, 0), (-1, 1)])
def test_strap_past_the_row_fails(first, last):
    canvas = Canvas("strap")
    row = primitives.mos_row(canvas, "nmos", 0, 0, 1000, 130, 2)
    with pytest.raises(LayoutError, match="not in a row of 2"):
        primitives.gate_strap(canvas, row, first, last, "top")


@pytest.mark.parametrize("side, level", [("top", 900), ("bottom", 100)])
def test_strap_level_inside_the_row_fails(side, level):
    canvas = Canvas("strap")
    row = primitives.mos_row(canvas, "nmos", 0, 0, 1000, 130, 2)
    with pytest.raises(LayoutError, match="inside the row"):
        primitives.gate_strap(canvas, row, 0, 1, side, level)


# ---------------------------------------------------------------------------
# Via stacks to the top metals
# ---------------------------------------------------------------------------

def cut_sizes(canvas, layer):
    return {(cut.bbox().width(), cut.bbox().height()) for cut in canvas.region(layer).each()}


def test_via_stack_reaches_topmetal2_with_each_cut_size():
    canvas = Canvas("via")
    box = db.Box(0, 0, 4000, 3000)
    via_stack(canvas, box, "metal1", "topmetal2")
    for metal in primitives.METALS:
        assert canvas.region(metal).bbox() == box, metal
    for via in ("via1", "via2", "via3", "via4"):
        assert cut_sizes(canvas, via) == {(190, 190)}, via
    assert cut_sizes(canvas, "topvia1") == {(420, 420)}
    assert cut_sizes(canvas, "topvia2") == {(900, 900)}
    assert canvas.region("topvia1").inside(box.enlarged(-RULE["TV1.d"], -RULE["TV1.d"])).count() \
        == canvas.region("topvia1").count()
    assert canvas.region("topvia2").inside(box.enlarged(-RULE["TV2.c"], -RULE["TV2.c"])).count() \
        == canvas.region("topvia2").count()


def test_via_stack_to_metal3_keeps_its_pitch():
    canvas = Canvas("via")
    via_stack(canvas, db.Box(0, 0, 1000, 1000), "metal1", "metal3")
    for via in ("via1", "via2"):
        lefts = sorted({cut.bbox().left for cut in canvas.region(via).each()})
        assert lefts == [165, 645], via
    assert canvas.region("metal4").is_empty()


@pytest.mark.parametrize("bottom, top, side, rule", [
    ("metal5",    "topmetal1", 1635, "TM1.a"),
    ("topmetal1", "topmetal2", 1895, "TV2.a, TV2.c"),
    ("topmetal1", "topmetal2", 1995, "TM2.a"),
    ("metal1",    "topmetal2", 1995, "TM2.a"),
])
def test_via_stack_just_under_a_top_metal_minimum_fails(bottom, top, side, rule):
    for box in (db.Box(0, 0, side, 5000), db.Box(0, 0, 5000, side)):
        with pytest.raises(LayoutError, match=rule.replace(".", r"\.")):
            via_stack(Canvas("via"), box, bottom, top)


@pytest.mark.parametrize("bottom, top, side", [
    ("metal5",    "topmetal1", 1640),
    ("topmetal1", "topmetal2", 2000),
])
def test_via_stack_at_a_top_metal_minimum_is_drawn(bottom, top, side):
    canvas = Canvas("via")
    via_stack(canvas, db.Box(0, 0, side, 5000), bottom, top)
    assert canvas.region(top).bbox().width() == side


@pytest.mark.parametrize("bottom, top, message", [
    ("metal6",    "topmetal2", "must be one of"),
    ("metal1",    None,        "must be one of"),
    ("topmetal2", "metal5",    "goes nowhere"),
])
def test_via_stack_between_unknown_or_reversed_metals_fails(bottom, top, message):
    with pytest.raises(LayoutError, match=message):
        via_stack(Canvas("via"), db.Box(0, 0, 5000, 5000), bottom, top)


# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", [1640, 3380, 18480, 59420])
def test_cap_cmim_plates_equal_request(side):
    canvas = Canvas("cap")
    cap = cap_cmim(canvas, 1000, -2000, side)
    mim = db.Box(1000, -2000, 1000 + side, -2000 + side)
    assert canvas.region("mim").bbox() == mim
    assert cap.top == mim and canvas.region("topmetal1").bbox() == mim
    assert cap.bottom == mim.enlarged(RULE["MIM.c"], RULE["MIM.c"])
    assert canvas.region("metal5").bbox() == cap.bottom
    assert cut_sizes(canvas, "topvia1") == {(420, 420)}
    inner = mim.enlarged(-RULE["TV1.d"], -RULE["TV1.d"])
    assert canvas.region("topvia1").inside(inner).count() == cap.vias > 0


def test_cap_cmim_fills_its_plate_with_vias():
    cap = cap_cmim(Canvas("cap"), 0, 0, 18480)
    per_side = (18480 - 2 * RULE["TV1.d"] + RULE["TV1.b"]) // (RULE["TV1.a"] + RULE["TV1.b"])
    assert cap.vias == per_side ** 2 == 21 ** 2


@pytest.mark.parametrize("side, rule", [
    (1135,  "MIM.a"),
    (1140,  "MIM.f"),
    (1635,  "TM1.a"),
    (75005, "MIM.g"),
])
def test_cap_cmim_just_past_a_limit_fails(side, rule):
    with pytest.raises(LayoutError, match=rule.replace(".", r"\.")):
        cap_cmim(Canvas("cap"), 0, 0, side)


def test_cap_cmim_at_the_largest_area_is_drawn():
    assert cap_cmim(Canvas("cap"), 0, 0, 75000).mim.width() == 75000


@pytest.mark.parametrize("x, side, message", [
    (0,   None,   "whole number"),
    (0,   18.48,  "whole number"),
    (0,   True,   "whole number"),
    (0,   18482,  "off the 5 nm grid"),
    (3,   18480,  "off the 5 nm grid"),
    ("0", 18480,  "x must be a whole number"),
])
def test_cap_cmim_bad_parameter_fails(x, side, message):
    with pytest.raises(LayoutError, match=message):
        cap_cmim(Canvas("cap"), x, 0, side)


# ---------------------------------------------------------------------------
# Poly resistor
# ---------------------------------------------------------------------------

def resistor_body(canvas):
    body = canvas.region("poly")
    for layer in ("polyres", "salblock", "psd", "extblock"):
        body &= canvas.region(layer)
    return list(body.merged().each())


@pytest.mark.parametrize("direction, width, length", [
    ("x", 500,  97290),
    ("y", 500,  97290),
    ("x", 1000, 500),
    ("y", 2000, 10000),
])
def test_rppd_body_equals_request(direction, width, length):
    canvas = Canvas("res")
    start, end = rppd(canvas, 2000, 3000, width, length, direction)
    body = resistor_body(canvas)
    assert len(body) == 1 and body[0].is_box()
    box = body[0].bbox()
    along, across = (box.width(), box.height()) if direction == "x" else (box.height(), box.width())
    assert (along, across) == (length, width)
    assert (box.left, box.bottom) == (2000, 3000)
    for head in (start, end):
        assert not head.overlaps(box)
        assert canvas.region("cont").interacting(db.Region(head)).count() >= 1
    if direction == "x":
        assert start.right <= box.left and end.left >= box.right
    else:
        assert start.top <= box.bottom and end.bottom >= box.top


def test_rppd_contacts_keep_rppd_c_from_the_body():
    canvas = Canvas("res")
    rppd(canvas, 0, 0, 500, 10000)
    lefts = sorted(cut.bbox().left for cut in canvas.region("cont").each())
    assert lefts == [-RULE["Rppd.c"] - RULE["Cnt.a"], 10000 + RULE["Rppd.c"]]


def test_series_segments_share_one_poly_width():
    canvas = Canvas("res")
    first = rppd(canvas, 0, 0, 500, 5000)
    second = rppd(canvas, 7000, 0, 500, 5000)
    canvas.box("metal1", first[1].left, first[1].bottom, second[0].right, first[1].top)
    body = resistor_body(canvas)
    assert sum(part.bbox().width() for part in body) == 10000
    assert len(list(canvas.region("metal1").each())) == 3


@pytest.mark.parametrize("width, length, rule", [
    (495, 10000, "Rppd.a"),
    (500, 495,   "Rppd.e"),
])
def test_rppd_just_under_a_minimum_fails(width, length, rule):
    with pytest.raises(LayoutError, match=rule.replace(".", r"\.")):
        rppd(Canvas("res"), 0, 0, width, length)


@pytest.mark.parametrize("width, length, direction, message", [
    (None,  10000, "x",  "width must be a whole number"),
    (500,   10.0,  "x",  "length must be a whole number"),
    (500,   10002, "x",  "off the 5 nm grid"),
    (500,   10000, "z",  "x or y"),
    (500,   10000, None, "x or y"),
])
def test_rppd_bad_parameter_fails(width, length, direction, message):
    with pytest.raises(LayoutError, match=message):
        rppd(Canvas("res"), 0, 0, width, length, direction)
