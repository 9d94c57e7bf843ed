# ============================================================================
# test_cells.py : drawn devices of the VCO core cells against the sizes
# ============================================================================

import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

import vco_pair
import vco_tail
import vco_varactor
from primitives import LayoutError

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
