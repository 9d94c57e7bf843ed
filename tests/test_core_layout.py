# ============================================================================
# test_core_layout.py : drawn VCO core against its sizes and floorplan
# ============================================================================

import copy
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import vco_core
from primitives import LayoutError

REPOSITORY = Path(__file__).resolve().parents[1]
SIZES      = json.loads((REPOSITORY / "design" / "vco_sizes.json").read_text())
PORTS      = ["VDD", "VSS", "OUTP", "OUTN", "VTUNE", "IBIAS"]
PROBED     = ["TAIL", "G1P", "G1N", "G2P", "G2N", "G3P", "G3N", "VG1", "VG2", "VG3"]

# metal, pin and text layers
METALS = {
    "metal1":    ((8, 0), (8, 2), (8, 25)),
    "metal2":    ((10, 0), (10, 2), (10, 25)),
    "metal3":    ((30, 0), (30, 2), (30, 25)),
    "metal4":    ((50, 0), (50, 2), (50, 25)),
    "metal5":    ((67, 0), (67, 2), (67, 25)),
    "topmetal1": ((126, 0), (126, 2), (126, 25)),
    "topmetal2": ((134, 0), (134, 2), (134, 25)),
}


@pytest.fixture(scope="module")
def core():
    return vco_core.build(SIZES)


def top_labels(canvas):
    """Every text of the top cell with its layer name and position."""
    found = []
    layout = canvas.layout
    for metal, (_, pin, text) in METALS.items():
        for spec in (pin, text):
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in canvas.cell.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text.string, metal, spec, shape.text.trans.disp))
    return found


def spiral_instance(canvas):
    instances = [instance for instance in canvas.cell.each_inst() if instance.is_pcell()]
    assert len(instances) == 1, "the core must hold exactly one PCell instance"
    return instances[0]


def own_region(canvas, spec):
    index = canvas.layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(canvas.cell.shapes(index))


# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

def test_every_port_and_probed_net_is_labelled_once_on_metal(core):
    labels = top_labels(core)
    texts = sorted(name for name, _, spec, _ in labels if spec[1] == 25)
    assert texts == sorted(PORTS + PROBED)

    # each text stands on a pin shape and on drawn metal of its own layer
    for name, metal, spec, point in labels:
        drawing, pin, _ = METALS[metal]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (own_region(core, pin) & probe).is_empty(), f"{name} has no pin shape"
        assert not (db.Region(core.cell.begin_shapes_rec(core.layout.find_layer(*drawing)))
                    & probe).is_empty(), f"{name} is not on {metal}"


def test_feed_labels_sit_on_the_spiral_pins(core):
    spiral = spiral_instance(core)
    layout = core.layout
    pins = {}
    for spec in ((126, 2), (134, 2)):
        index = layout.find_layer(*spec)
        for shape in spiral.cell.shapes(index).each():
            if shape.is_box():
                pins.setdefault(spec, []).append(shape.box.transformed(spiral.trans))
    where = {name: (spec, point) for name, _, spec, point in top_labels(core) if spec[1] == 25}

    def on(name, spec):
        label_spec, point = where[name]
        assert label_spec == spec, f"{name} is on {label_spec}, not {spec}"
        return [box for box in pins[(spec[0], 2)] if box.contains(point)]

    # LA (left) carries OUTP, LB (right) OUTN and LC (TopMetal2) VDD
    [outp] = on("OUTP", (126, 25))
    [outn] = on("OUTN", (126, 25))
    [vdd] = on("VDD", (134, 25))
    assert outp.center().x < vdd.center().x < outn.center().x


# ---------------------------------------------------------------------------
# Spiral
# ---------------------------------------------------------------------------

def test_spiral_instance_carries_the_sizes(core):
    spiral = SIZES["tank"]["spiral"]
    parameters = spiral_instance(core).pcell_parameters_by_name()
    assert parameters["w"] == f"{spiral['w_um']:g}u"
    assert parameters["s"] == f"{spiral['s_um']:g}u"
    assert parameters["d"] == f"{spiral['d_um']:g}u"
    assert parameters["nr_r"] == spiral["turns"]


def test_spiral_follows_changed_sizes():
    sizes = copy.deepcopy(SIZES)
    sizes["tank"]["spiral"].update(w_um=7.0, s_um=2.1, d_um=180.0)
    canvas = vco_core.build(sizes)
    parameters = spiral_instance(canvas).pcell_parameters_by_name()
    assert (parameters["w"], parameters["s"], parameters["d"]) == ("7u", "2.1u", "180u")


def test_nothing_of_a_device_inside_the_keepout(core):
    assert core.keepout.height() > 0
    assert vco_core.keepout_violations(core.layout, core.cell, core.keepout).is_empty()

    # the strip starts within 5 um of the keep-out, so the check has work to do
    devices = db.Region()
    for spec in vco_core.DEVICE_LAYERS.values():
        index = core.layout.find_layer(*spec)
        if index is not None:
            devices += db.Region(core.cell.begin_shapes_rec(index))
    assert core.keepout.bottom - devices.bbox().top < 5000


@pytest.mark.parametrize("top, inside", [(0, False), (5, True)])
def test_keepout_edge(top, inside):
    layout = db.Layout()
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(-1000, top - 2000, 1000, top))
    found = vco_core.keepout_violations(layout, cell, db.Box(-5000, 0, 5000, 10000))
    assert found.is_empty() is not inside


def test_keepout_check_reads_subcells():
    layout = db.Layout()
    top, child = layout.create_cell("case"), layout.create_cell("ring")
    child.shapes(layout.layer(31, 0)).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 500)))
    assert not vco_core.keepout_violations(layout, top, db.Box(-5000, 1000, 5000, 9000)).is_empty()


def test_empty_keepout_fails():
    layout = db.Layout()
    with pytest.raises(LayoutError, match="empty"):
        vco_core.keepout_violations(layout, layout.create_cell("case"), db.Box())


def feed_case(names):
    layout = db.Layout()
    cell = layout.create_cell("case")
    for index, name in enumerate(names):
        box = db.Box(index * 15000 - 5000, -1000, index * 15000 + 5000, 1000)
        cell.shapes(layout.layer(*vco_core.FEED_PIN)).insert(box)
        if name:
            cell.shapes(layout.layer(*vco_core.FEED_TEXT)).insert(
                db.Text(name, db.Trans(box.center().x, 0)))
    return layout, cell


def test_feed_pins_in_order():
    pins = vco_core.feed_pins(*feed_case(["LA", "LC", "LB"]))
    assert [pins[name].center().x for name in ("LA", "LC", "LB")] == [0, 15000, 30000]


@pytest.mark.parametrize("names, message", [
    (["LA", "", "LB"], "no pin marker for LC"),
    (["LB", "LC", "LA"], "not in the order"),
])
def test_feed_pins_missing_or_swapped_fail(names, message):
    with pytest.raises(LayoutError, match=message):
        vco_core.feed_pins(*feed_case(names))


# ---------------------------------------------------------------------------
# Mirror image
# ---------------------------------------------------------------------------

def test_tank_halves_mirror_each_other(core):
    """The top cell's own shapes mirror about x = 0, less the few boxes the build names."""
    layout = core.layout
    skipped = db.Region()
    for box in core.unmirrored:
        skipped.insert(box)
    mirror = db.Trans(db.Trans.M90, 0, 0)
    skipped += skipped.transformed(mirror)
    compared = 0
    for index in layout.layer_indexes():
        region = db.Region(core.cell.shapes(index)) - skipped
        compared += region.count()
        assert (region ^ region.transformed(mirror)).is_empty(), layout.get_info(index)
    assert compared > 1000

    # the skipped boxes stay clear of the tank's bus and feeds
    bus = own_region(core, (126, 0)) - skipped
    assert skipped.area() < 0.02 * core.cell.bbox().area()
    for name, _, spec, point in top_labels(core):
        if name in ("OUTP", "OUTN"):
            assert not skipped.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()
            assert not (bus & db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


# ---------------------------------------------------------------------------
# Sizes that move the floorplan
# ---------------------------------------------------------------------------

def sections_apart(canvas):
    """Every MIM, varactor section and resistor body keeps clear of the others."""
    pieces = []
    for spec in ((36, 0), (128, 0)):
        pieces += [polygon.bbox() for polygon in own_region(canvas, spec).each()]
    for instance in canvas.cell.each_inst():
        if instance.cell.name == "vco_varactor":
            pieces.append(instance.bbox())
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            assert not first.overlaps(second), f"{first} overlaps {second}"
    return len(pieces)


@pytest.mark.parametrize("order", [(18480, 18220, 18440), (18220, 18440, 18480)],
                         ids=["largest first", "largest last"])
def test_unequal_coupling_caps_keep_clear(order):
    sizes = copy.deepcopy(SIZES)
    for section, side in zip(sizes["varactor"], order):
        section["coupling_side_um"] = side / 1000
    canvas = vco_core.build(sizes)
    assert sections_apart(canvas) == 1 + 6 + 6 + 6

    # every gate island sits below every bottom plate
    plates = own_region(canvas, (67, 0)).interacting(own_region(canvas, (36, 0)))
    islands = own_region(canvas, (10, 0)) & own_region(canvas, (126, 0))
    lowest_plate = min(polygon.bbox().bottom for polygon in plates.each())
    assert all(polygon.bbox().top <= lowest_plate - 1000 for polygon in islands.each()
               if polygon.bbox().top < -5000)


def test_wider_fixed_cap_pushes_the_sections_out():
    sizes = copy.deepcopy(SIZES)
    sizes["fixed_capacitor"]["side_um"] = 12.0
    canvas = vco_core.build(sizes)
    sections_apart(canvas)
    mims = [polygon.bbox() for polygon in own_region(canvas, (36, 0)).each()]
    [fixed] = [mim for mim in mims if mim.width() == 12000]
    plate = fixed.enlarged(600, 600)
    for mim in mims:
        if mim != fixed:
            outer = mim.enlarged(600, 600)
            assert outer.left >= plate.right + 1000 or outer.right <= plate.left - 1000


# ---------------------------------------------------------------------------
# Tank-node parasitics
# ---------------------------------------------------------------------------

def gate_pins(canvas):
    """Pin box of each G label, which is its Metal2 strap."""
    pins = [shape.bbox() for shape in own_region(canvas, (10, 2)).each()]
    found = {}
    for name, _, spec, point in top_labels(canvas):
        if name.startswith("G") and spec == (10, 25):
            found[name] = next(box for box in pins if box.contains(point))
    return found


def resized(sizes=SIZES):
    """The sizes with the pair 10 % wider, coupling caps of 20 % less area and l 1.0 tail."""
    sizes = copy.deepcopy(sizes)
    sizes["pair"]["w_um"] = round(sizes["pair"]["w_um"] * 1.1, 2)
    for section in sizes["varactor"]:
        section["coupling_side_um"] = round(section["coupling_side_um"] * 0.8 ** 0.5, 2)
    for key in ("tail", "reference"):
        sizes[key]["l_um"] = 1.0
    return sizes


def test_gate_straps_stop_at_their_width(core):
    widths = {box.width() for box in gate_pins(core).values()}
    assert widths == {vco_core.GATE_STRAP}


def test_gate_strap_of_a_narrow_section_keeps_the_bar_width():
    sizes = copy.deepcopy(SIZES)
    for section in sizes["varactor"]:
        section.update(w_um=3.9, ng=2)
    canvas = vco_core.build(sizes)
    bar = vco_core.pins(vco_core.vco_varactor.build(sizes), ["VG"])["VG"]
    assert bar.width() < vco_core.GATE_STRAP
    widths = {box.width() for box in gate_pins(canvas).values()}
    assert widths == {bar.width() // 2 // 5 * 10}


@pytest.mark.parametrize("width, fingers", [(2.0, 1), (4.0, 2)], ids=["one finger", "two fingers"])
def test_core_draws_narrow_sections(width, fingers):
    sizes = copy.deepcopy(SIZES)
    for section in sizes["varactor"]:
        section.update(w_um=width, ng=fingers)
    canvas = vco_core.build(sizes)
    assert sections_apart(canvas) == 1 + 6 + 6 + 6
    texts = sorted(name for name, _, spec, _ in top_labels(canvas) if spec[1] == 25)
    assert texts == sorted(PORTS + PROBED)

    # gate straps keep the bar width
    bar = vco_core.pins(vco_core.vco_varactor.build(sizes), ["VG"])["VG"]
    assert {box.width() for box in gate_pins(canvas).values()} == {bar.width() // 2 // 5 * 10}

    # one TopVia1 landing of each section on the VTUNE line, TUNE_STRAP wide
    [line] = [polygon.bbox() for polygon in own_region(canvas, (126, 2)).each()
              if polygon.bbox().width() > 100000]
    cuts = own_region(canvas, (125, 0)) & db.Region(line)
    landings = (own_region(canvas, (67, 0)) & db.Region(line)).interacting(cuts)
    assert landings.count() == 6
    assert {polygon.bbox().width() for polygon in landings.each()} == {vco_core.TUNE_STRAP}


@pytest.mark.parametrize("layer", [(50, 0), (67, 0), (126, 0)], ids=["metal4", "metal5",
                                                                      "topmetal1"])
def test_tank_halves_keep_apart_over_the_pair(core, layer):
    pair = next(instance.bbox() for instance in core.cell.each_inst()
                if instance.cell.name == "vco_pair")
    band = db.Region(db.Box(-vco_core.STRIP_INNER + 1, pair.bottom,
                            vco_core.STRIP_INNER - 1, vco_core.BUS[1]))
    assert (own_region(core, layer) & band).is_empty()


@pytest.mark.parametrize("finger_um", [2.6, 4.1, 5.6, 10.0],
                         ids=["rail inside the strip", "committed", "rail outside the strip",
                              "rail beyond the landing"])
def test_landing_metal3_joins_the_drain_rail(finger_um):
    sizes = copy.deepcopy(SIZES)
    sizes["pair"]["w_um"] = round(finger_um * sizes["pair"]["ng"], 2)
    canvas = vco_core.build(sizes)
    [pair] = [instance for instance in canvas.cell.each_inst()
              if instance.cell.name == "vco_pair"]
    rail = vco_core.pins(vco_core.vco_pair.build(sizes), ["OUTP"])["OUTP"]
    rail = rail.transformed(pair.trans)
    plate = own_region(canvas, (30, 0)).merged().interacting(db.Region(rail)).bbox()
    assert plate.left <= min(rail.left, -vco_core.LANDING)
    assert plate.right >= max(rail.right, -vco_core.STRIP_INNER)
    inside = {2.6: rail.left > -vco_core.STRIP_INNER, 5.6: rail.right < -vco_core.STRIP_INNER,
              10.0: rail.left < -vco_core.LANDING}
    assert inside.get(finger_um, True)


def test_fixed_cap_top_plate_stays_at_the_mim_width(core):
    side = round(SIZES["fixed_capacitor"]["side_um"] * 1000)
    [mim] = [polygon.bbox() for polygon in own_region(core, (36, 0)).each()
             if polygon.bbox().width() == side]
    above = db.Region(db.Box(mim.left - 1000, mim.top, 0, mim.top + 1000))
    top = own_region(core, (126, 0)) & above
    assert top.bbox().left == mim.left and top.bbox().right == mim.right


def test_resized_core_keeps_its_floorplan():
    sizes = resized()
    canvas = vco_core.build(sizes)
    assert sections_apart(canvas) == 1 + 6 + 6 + 6
    texts = sorted(name for name, _, spec, _ in top_labels(canvas) if spec[1] == 25)
    assert texts == sorted(PORTS + PROBED)
    sides = sorted({polygon.bbox().width() for polygon in own_region(canvas, (36, 0)).each()})
    wanted = {round(section["coupling_side_um"] * 1000) for section in sizes["varactor"]}
    assert wanted <= set(sides)


# ---------------------------------------------------------------------------
# Sizes the core cannot draw
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes["tank"].pop("spiral"), "no tank.spiral"),
    (lambda sizes: sizes["tank"]["spiral"].update(w_um="10u"), "must be a number"),
    (lambda sizes: sizes["tank"]["spiral"].update(d_um=-190.0), "positive length"),
    (lambda sizes: sizes["tank"]["spiral"].update(turns=2.0), "whole number"),
    (lambda sizes: sizes.update(varactor=[]), "no varactor sections"),
    (lambda sizes: sizes["varactor"][1].pop("coupling_side_um"),
     "section 2 coupling_side_um is missing"),
    (lambda sizes: sizes["fixed_capacitor"].update(side_um=3.381), "off the 5 nm grid"),
    (lambda sizes: sizes["fixed_capacitor"].update(side_um=1.135), "MIM.a"),
    (lambda sizes: sizes["varactor_bias"].update(resistance_kohm=0.0), "positive number"),
    (lambda sizes: sizes["varactor_bias"].update(resistance_kohm="7.5"), "positive number"),
    (lambda sizes: sizes["varactor_bias"].update(resistance_kohm=0.1), "gate resistor"),
    (lambda sizes: sizes.pop("varactor_bias"), "no varactor_bias"),
])
def test_broken_sizes_fail(change, message):
    sizes = copy.deepcopy(SIZES)
    change(sizes)
    with pytest.raises(LayoutError, match=message):
        vco_core.build(sizes)


@pytest.mark.parametrize("minimum, fails", [(560, False), (565, True)])
def test_section_strap_minimum(monkeypatch, minimum, fails):
    # the n-well strap between the ring's edge and the VTUNE bus is 0.56 um wide
    monkeypatch.setattr(vco_core, "STRAP_MINIMUM", minimum)
    if fails:
        with pytest.raises(LayoutError, match="for its VDD strap, under 0.565 um"):
            vco_core.build(SIZES)
    else:
        vco_core.build(SIZES)


# From the VTUNE bus's edge to the substrate strap, less STRAP_GAP, a two-finger
# section leaves 2.71 um and a one-finger section 2.03 um.
@pytest.mark.parametrize("width, fingers, landing, fails", [
    (3.9, 2, 2710, False), (3.9, 2, 2715, True), (2.0, 1, 2030, False), (2.0, 1, 2035, True),
])
def test_tune_landing_beside_the_substrate_strap(monkeypatch, width, fingers, landing, fails):
    sizes = copy.deepcopy(SIZES)
    for section in sizes["varactor"]:
        section.update(w_um=width, ng=fingers)
    monkeypatch.setattr(vco_core, "TUNE_STRAP", landing)
    if fails:
        with pytest.raises(LayoutError, match="too narrow for its VTUNE landing"):
            vco_core.build(sizes)
    else:
        vco_core.build(sizes)


def test_sizes_that_are_no_table_fail():
    with pytest.raises(LayoutError, match="not a table"):
        vco_core.build(["tank"])


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(LayoutError, match="PCell folder .*nokit.* is missing"):
        vco_core.pcell_library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        vco_core.pcell_library()


def test_bias_cell_without_a_tap_pin_fails(monkeypatch):
    original = vco_core.vco_bias.build

    def without_vg2(sizes):
        canvas = original(sizes)
        for index in canvas.layout.layer_indexes():
            shapes = canvas.cell.shapes(index)
            for shape in list(shapes.each()):
                if shape.is_text() and shape.text.string == "VG2":
                    shapes.erase(shape)
        return canvas

    monkeypatch.setattr(vco_core.vco_bias, "build", without_vg2)
    with pytest.raises(LayoutError, match="vco_bias has no VG2 pin"):
        vco_core.build(SIZES)


def bias_offset(side, clearance):
    """BIAS_VSS_OFFSET that puts the VSS riser a clearance left or right of the VG2 riser."""
    cell = vco_core.vco_bias.build(SIZES)
    bias = vco_core.pins(cell, ["VDD", "VG2"])
    vdd, vg2 = bias["VDD"].center().x, bias["VG2"]
    half = vco_core.RISER // 2
    if side == "left":
        return vg2.left - clearance - half - vdd
    return vg2.right + clearance + half - vdd


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("clearance, fails", [(1000, False), (995, True)])
def test_tap_riser_clearance(monkeypatch, side, clearance, fails):
    monkeypatch.setattr(vco_core, "BIAS_VSS_OFFSET", bias_offset(side, clearance))
    if fails:
        with pytest.raises(LayoutError, match="keeps the tap risers of vco_bias 1.00 um clear"):
            vco_core.build(SIZES)
    else:
        vco_core.build(SIZES)


def test_bias_cell_slides_clear_of_the_supply_landings():
    sizes = copy.deepcopy(SIZES)
    for section in sizes["varactor"]:
        section["coupling_side_um"] = 11.0
    canvas = vco_core.build(sizes)
    bias = [instance for instance in canvas.cell.each_inst()
            if instance.cell.name == "vco_bias"][0]
    outline = bias.bbox()
    assert outline.center().x != 0, "these sections put a landing on a centred tap riser"

    # every tap riser on Metal4 keeps clear of the other Metal4
    metal4 = own_region(canvas, (50, 0))
    risers = metal4.interacting(db.Region(db.Box(outline.left, outline.top - 1,
                                                 outline.right, outline.top + 1)))
    assert risers.count() == 3
    others = metal4.not_interacting(risers)
    assert (risers.sized(999) & others).is_empty()


# ---------------------------------------------------------------------------
# Written GDS
# ---------------------------------------------------------------------------

def test_build_writes_the_core_with_its_spiral(tmp_path):
    result = subprocess.run([sys.executable, "layout/build.py", str(tmp_path), "--cell",
                             "vco_core"], cwd=REPOSITORY, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "vco_core.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["vco_core"]
    children = {layout.cell(index).name for index in layout.top_cell().each_child_cell()}
    assert {"vco_pair", "vco_tail", "vco_varactor"} <= children
    assert any(name.startswith("inductor3") for name in children)


def test_build_refuses_sizes_without_a_spiral(tmp_path):
    sizes = copy.deepcopy(SIZES)
    del sizes["tank"]["spiral"]
    broken = tmp_path / "sizes.json"
    broken.write_text(json.dumps(sizes))
    result = subprocess.run([sys.executable, "layout/build.py", str(tmp_path / "gds"), str(broken),
                             "--cell", "vco_core"], cwd=REPOSITORY, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0
    assert "vco_core" in result.stderr and "no tank.spiral" in result.stderr
    assert not (tmp_path / "gds" / "vco_core.gds").exists()
