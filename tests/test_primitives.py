# ============================================================================
# test_primitives.py : layout primitive geometry and parameter checks
# ============================================================================

import klayout.db as db
import pytest

import primitives
from primitives import Canvas, LayoutError, mos_device, nwell_ring, substrate_ring, via_stack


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
