# ============================================================================
# test_cells.py : drawn devices of the VCO core cells against the sizes
# ============================================================================

import copy
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import vco_bias
import vco_pair
import vco_tail
import vco_varactor
from primitives import RULE, VIA_SPACE, Canvas, LayoutError, mos_row

REPOSITORY = Path(__file__).resolve().parents[1]
SIZES      = json.loads((REPOSITORY / "design" / "vco_sizes.json").read_text())
PORTS      = {"vco_pair": "OUTP OUTN TAIL VSS", "vco_tail": "TAIL IBIAS VSS",
              "vco_varactor": "VG VTUNE VDD VSS"}


def finger(entry):
    """Finger width and gate length of a sizes entry in nm."""
    return round(entry["w_um"] * 1000 / entry["ng"]), round(entry["l_um"] * 1000)


def expected(sizes):
    """Gate count, dummies included, and the set of finger sizes of each cell."""
    pair, tail, reference = sizes["pair"], sizes["tail"], sizes["reference"]
    section = sizes["varactor"][0]
    return {
        vco_pair:     (2 * pair["ng"] + 2, {finger(pair)}),
        vco_tail:     (tail["ng"] + reference["ng"] + 2, {finger(tail), finger(reference)}),
        vco_varactor: (section["ng"], {finger(section)}),
    }


def drawn_gates(canvas):
    gates = list((canvas.region("activ") & canvas.region("poly")).each())
    return len(gates), {(gate.bbox().height(), gate.bbox().width()) for gate in gates}


# ---------------------------------------------------------------------------
# Cells at the committed sizes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("module", [vco_pair, vco_tail, vco_varactor],
                         ids=lambda module: module.__name__)
def test_cell_gates_match_sizes(module):
    assert drawn_gates(module.build(SIZES)) == expected(SIZES)[module]


@pytest.mark.parametrize("module", [vco_pair, vco_tail, vco_varactor],
                         ids=lambda module: module.__name__)
def test_every_port_is_labelled_once(module):
    canvas = module.build(SIZES)
    labels = []
    for layer in (canvas.layout.layer(8, 25), canvas.layout.layer(10, 25)):
        labels += [shape.text.string for shape in canvas.cell.shapes(layer).each()
                   if shape.is_text()]
    assert sorted(labels) == sorted(PORTS[canvas.cell.name].split())


@pytest.mark.parametrize("width, fingers", [(2.0, 1), (4.0, 2)], ids=["one finger", "two fingers"])
def test_narrow_varactor_section_matches_sizes(width, fingers):
    sizes = copy.deepcopy(SIZES)
    for section in sizes["varactor"]:
        section.update(w_um=width, ng=fingers)
    canvas = vco_varactor.build(sizes)
    assert drawn_gates(canvas) == expected(sizes)[vco_varactor]
    assert drawn_gates(canvas)[1] == {(2000, 300)}


def test_reference_of_another_finger_width_is_drawn():
    sizes = copy.deepcopy(SIZES)
    sizes["tail"]["w_um"] /= 2
    assert drawn_gates(vco_tail.build(sizes)) == expected(sizes)[vco_tail]


# ---------------------------------------------------------------------------
# Sizes the cells cannot draw
# ---------------------------------------------------------------------------

def test_pair_fingers_not_a_multiple_of_4_fail():
    sizes = copy.deepcopy(SIZES)
    width, _ = finger(sizes["pair"])
    sizes["pair"].update(ng=6, w_um=6 * width / 1000)
    with pytest.raises(LayoutError, match="not a multiple of 4"):
        vco_pair.build(sizes)


@pytest.mark.parametrize("module, key", [(vco_pair, "pair"), (vco_tail, "tail")],
                         ids=["pair", "tail"])
def test_finger_off_the_grid_fails(module, key):
    sizes = copy.deepcopy(SIZES)
    sizes[key]["w_um"] = round(sizes[key]["w_um"] + 0.005, 6)
    with pytest.raises(LayoutError, match="5 nm grid"):
        module.build(sizes)


def test_varactor_sections_of_different_sizes_fail():
    sizes = copy.deepcopy(SIZES)
    section = sizes["varactor"][-1]
    width, _ = finger(section)
    section.update(ng=section["ng"] + 1, w_um=(section["ng"] + 1) * width / 1000)
    with pytest.raises(LayoutError, match="sections differ"):
        vco_varactor.build(sizes)


@pytest.mark.parametrize("text, message", [
    (None,                        "cannot read"),
    ("{\"pair\": ",               "not valid JSON"),
    (json.dumps({"tail": {}}),    "no pair device"),
], ids=["missing", "garbled", "no entry"])
def test_build_without_usable_sizes_fails(tmp_path, text, message):
    sizes = tmp_path / "vco_sizes.json"
    if text is not None:
        sizes.write_text(text)
    result = subprocess.run([sys.executable, str(REPOSITORY / "layout" / "build.py"),
                             str(tmp_path / "gds"), str(sizes)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "gds").exists()


# ---------------------------------------------------------------------------
# Pair rails and gate straps
# ---------------------------------------------------------------------------

TWO_VIA_ROWS = 2 * RULE["V1.a"] + VIA_SPACE + 2 * RULE["V1.c1"]


def rail_widths_and_gaps(finger_width):
    spans = vco_pair.rails(finger_width)
    order = [spans[name] for name in ("OUTP", "TAIL", "OUTN")]
    widths = {high - low for low, high in order}
    gaps = {order[index + 1][0] - order[index][1] for index in range(2)}
    return widths, gaps


@pytest.mark.parametrize("finger_width, widths, gaps", [
    (3700, {765}, {400}),
    (3710, {770}, {400}),
    (3720, {770}, {405}),
    (4510, {770}, {800}),
], ids=["under the cap", "at the cap", "just past the cap", "pair 10 % wider"])
def test_pair_rails_stop_at_two_via_rows(finger_width, widths, gaps):
    assert rail_widths_and_gaps(finger_width) == (widths, gaps)
    assert vco_pair.RAIL_WIDEST >= TWO_VIA_ROWS


@pytest.mark.parametrize("finger_width, fails", [(2270, False), (2265, True)])
def test_pair_rails_just_too_narrow_fail(finger_width, fails):
    if fails:
        with pytest.raises(LayoutError, match="too narrow for three Metal2 rails"):
            vco_pair.rails(finger_width)
    else:
        assert rail_widths_and_gaps(finger_width)[0] == {290}


def strap_cuts(canvas, finger_width, layer):
    """Cuts on poly or Metal2 above and below the active, by their y."""
    landing = canvas.region("poly" if layer == "cont" else "metal2")
    cuts = [shape.bbox() for shape in (canvas.region(layer) & landing).each()]
    above = sorted({cut.bottom for cut in cuts if cut.bottom > finger_width})
    below = sorted({cut.bottom for cut in cuts if cut.top < 0})
    count = sum(1 for cut in cuts if cut.bottom > finger_width or cut.top < 0)
    return above, below, count


def test_pair_gate_straps_carry_two_contact_and_via_rows():
    pair = SIZES["pair"]
    finger_width, _ = finger(pair)
    canvas = vco_pair.build(SIZES)
    above, below, _ = strap_cuts(canvas, finger_width, "cont")
    assert len(above) == len(below) == vco_pair.STRAP_ROWS == 2
    _, _, vias = strap_cuts(canvas, finger_width, "via1")
    units = 2 * (pair["ng"] // 2)
    assert vias == units * 4


@pytest.mark.parametrize("rows", [1, 3])
def test_deep_strap_rows(rows):
    canvas = Canvas("strap")
    row = mos_row(canvas, "nmos", 0, 0, 1000, 130, 2)
    bar = vco_pair.deep_strap(canvas, row, 0, 1, "top", rows)
    above, _, _ = strap_cuts(canvas, 1000, "cont")
    assert len(above) == rows
    assert bar.height() >= (TWO_VIA_ROWS if rows > 1 else 0)
    assert canvas.region("cont").inside(canvas.region("metal1")).count() == \
        canvas.region("cont").count()


def pin_boxes(canvas, metal=(8, 2), text=(8, 25)):
    boxes = [shape.bbox() for shape in canvas.cell.shapes(canvas.layout.layer(*metal)).each()
             if shape.is_box()]
    found = {}
    for shape in canvas.cell.shapes(canvas.layout.layer(*text)).each():
        if shape.is_text():
            point = shape.text.trans.disp
            found[shape.text.string] = next(box for box in boxes
                                            if box.contains(db.Point(point.x, point.y)))
    return found


def test_varactor_well_ring_clears_the_gate_strap():
    canvas = vco_varactor.build(SIZES)
    pins = pin_boxes(canvas)
    assert pins["VG"].height() >= TWO_VIA_ROWS

    # inner top edge of the n-well ring, over the implant's GATE_CLEAR
    ring = canvas.region("metal1").interacting(db.Region(pins["VDD"]))
    inside = db.Region(ring.bbox()) - ring
    assert inside.bbox().top - pins["VG"].top == vco_varactor.GATE_CLEAR + 200


# ---------------------------------------------------------------------------
# Gate-bias cell
# ---------------------------------------------------------------------------

BIAS_PORTS = "IBIAS VG1 VG2 VG3 VDD VSS"
TEXT_LAYERS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)]


def resistor_bodies(canvas):
    body = canvas.region("poly")
    for layer in ("polyres", "salblock", "psd", "extblock"):
        body &= canvas.region(layer)
    return [part.bbox() for part in body.merged().each()]


def bias_expected(sizes):
    bias = sizes["gate_bias"]
    devices = (bias["nmos"], bias["pmos_diode"], bias["pmos_output"])
    return sum(device["ng"] for device in devices), {finger(device) for device in devices}


def test_bias_gates_match_sizes():
    assert drawn_gates(vco_bias.build(SIZES)) == bias_expected(SIZES)


def test_bias_ports_are_labelled_once():
    canvas = vco_bias.build(SIZES)
    labels = []
    for layer in TEXT_LAYERS:
        labels += [shape.text.string for shape in
                   canvas.cell.shapes(canvas.layout.layer(*layer)).each() if shape.is_text()]
    assert sorted(labels) == sorted(BIAS_PORTS.split())


def test_bias_string_length_and_width_match_sizes():
    unit = SIZES["gate_bias"]["unit_resistor"]
    units = SIZES["gate_bias"]["taps"][-1]
    bodies = resistor_bodies(vco_bias.build(SIZES))
    assert {body.width() for body in bodies} == {round(unit["w_um"] * 1000)}
    assert len({body.height() for body in bodies}) == 1
    assert len(bodies) % units == 0 and (len(bodies) // units) % 2 == 1
    total = sum(body.height() for body in bodies)
    assert total == pytest.approx(units * unit["l_um"] * 1000, rel=1e-4)


def test_bias_caps_match_sizes():
    sides = sorted(box.bbox().width() for box in vco_bias.build(SIZES).region("mim").each())
    wanted = sorted(round(entry["side_um"] * 1000) for entry in SIZES["gate_bias"]["bypass"]
                    for _ in range(entry["count"]))
    assert sides == wanted


def test_bias_follows_resized_string_and_caps():
    sizes = copy.deepcopy(SIZES)
    sizes["gate_bias"]["unit_resistor"]["l_um"] = 1200.0
    sizes["gate_bias"]["bypass"][0]["side_um"] = 50.0
    sizes["gate_bias"]["bypass"][1]["side_um"] = 50.0
    sizes["gate_bias"]["bypass"][2]["side_um"] = 30.0
    canvas = vco_bias.build(sizes)
    bodies = resistor_bodies(canvas)
    units = max(sizes["gate_bias"]["taps"])
    assert sum(body.height() for body in bodies) == pytest.approx(units * 1200e3, rel=1e-4)
    drawn = sorted(box.bbox().width() for box in canvas.region("mim").each())
    assert drawn == sorted(round(entry["side_um"] * 1000) for entry in sizes["gate_bias"]["bypass"]
                           for _ in range(entry["count"]))
    assert drawn[0] == 30000 and drawn[-1] == 50000


@pytest.mark.parametrize("length, count, segment", [
    (1556650, 15, 103775),
    (1650000, 17, 97060),
    (1500000, 15, 100000),
    (300000,  3,  100000),
])
def test_bias_segment_count_is_the_odd_one_nearest_100_um(length, count, segment):
    assert vco_bias.segments(length) == (count, segment)


# ---------------------------------------------------------------------------
# Gate-bias sizes the cell cannot draw
# ---------------------------------------------------------------------------

def broken(path, changes):
    """Copy of the sizes with one gate_bias entry changed, or removed where None."""
    sizes = copy.deepcopy(SIZES)
    entry = sizes
    for key in path[:-1]:
        entry = entry[key]
    if changes is None:
        del entry[path[-1]]
    elif isinstance(changes, dict):
        entry[path[-1]].update(changes)
    else:
        entry[path[-1]] = changes
    return sizes


@pytest.mark.parametrize("path, changes, message", [
    (("gate_bias",),                         None,                      "no gate_bias section"),
    (("gate_bias", "taps"),                  [1, 3],                    "taps must be 3"),
    (("gate_bias", "taps"),                  [1, 2, 5],                 "must all be odd"),
    (("gate_bias", "taps"),                  [3, 1, 5],                 "must rise from 1"),
    (("gate_bias", "unit_resistor"),         {"w_um": 0.495},           r"Rppd\.a"),
    (("gate_bias", "unit_resistor"),         {"l_um": "1.5m"},          "must be a number"),
    (("gate_bias", "unit_resistor"),         None,                      "no unit_resistor"),
    (("gate_bias", "bypass", 1),             {"count": 2},              "does not fit"),
    (("gate_bias", "bypass", 0),             {"count": 3},              "does not fit"),
    (("gate_bias", "bypass", 2),             {"side_um": 59.421},       "5 nm grid"),
    (("gate_bias", "bypass", 0),             {"count": 0},              "at least 1"),
    (("gate_bias", "nmos"),                  {"ng": 2, "w_um": 1.02},   "one finger"),
    (("gate_bias", "pmos_output"),           {"l_um": 0.5},             "share one row"),
    (("gate_bias", "pmos_diode"),            {"ng": 47, "w_um": 47.0},  "is odd"),
    (("gate_bias", "pmos_diode"),            {"w_um": 48.003},          "5 nm grid"),
])
def test_bias_broken_size_fails(path, changes, message):
    with pytest.raises(LayoutError, match=message):
        vco_bias.build(broken(path, changes))


def test_bias_mirror_just_wider_than_the_string_fails():
    sizes = copy.deepcopy(SIZES)
    sizes["gate_bias"]["pmos_diode"].update(w_um=116.0, ng=116)
    assert drawn_gates(vco_bias.build(sizes)) == bias_expected(sizes)
    sizes["gate_bias"]["pmos_diode"].update(w_um=118.0, ng=118)
    with pytest.raises(LayoutError, match="does not fit under the resistor row"):
        vco_bias.build(sizes)


def test_bias_copy_just_wider_than_its_room_fails():
    sizes = copy.deepcopy(SIZES)
    sizes["gate_bias"]["nmos"]["w_um"] = 3.82
    assert drawn_gates(vco_bias.build(sizes)) == bias_expected(sizes)
    sizes["gate_bias"]["nmos"]["w_um"] = 3.825
    with pytest.raises(LayoutError, match="does not fit beside the PMOS row"):
        vco_bias.build(sizes)


# The 2 by 2 cap block sets the row's height, so a taller mirror can meet it.
BLOCK_BYPASS = [{"side_um": 59.42, "count": 3}, {"side_um": 59.42, "count": 1},
                {"side_um": 46.02, "count": 1}]


def test_bias_mirror_just_taller_than_its_room_fails():
    sizes = copy.deepcopy(SIZES)
    sizes["gate_bias"]["bypass"] = copy.deepcopy(BLOCK_BYPASS)
    sizes["gate_bias"]["pmos_diode"]["w_um"] = 1207.2
    sizes["gate_bias"]["pmos_output"]["w_um"] = 25.15
    assert drawn_gates(vco_bias.build(sizes)) == bias_expected(sizes)
    sizes["gate_bias"]["pmos_diode"]["w_um"] = 1209.6
    sizes["gate_bias"]["pmos_output"]["w_um"] = 25.2
    with pytest.raises(LayoutError, match="reaches into the resistor row"):
        vco_bias.build(sizes)


def test_bias_cap_row_lifts_over_a_taller_mirror():
    sizes = copy.deepcopy(SIZES)
    low = vco_bias.build(sizes).region("mim").bbox()
    sizes["gate_bias"]["pmos_diode"]["w_um"] = 1209.6
    sizes["gate_bias"]["pmos_output"]["w_um"] = 25.2
    canvas = vco_bias.build(sizes)
    assert drawn_gates(canvas) == bias_expected(sizes)
    assert canvas.region("mim").bbox().top > low.top
