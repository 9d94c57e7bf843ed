# ============================================================================
# test_cells.py : drawn device totals of the VCO core cells
# ============================================================================

import pytest

import vco_pair
import vco_tail
import vco_varactor

# Schematic sizes, dummies included: (gates, width of one finger, length) in nm
EXPECTED = {
    vco_pair:     (18, 5000, 130),
    vco_tail:     (44, 1500, 500),
    vco_varactor: (20, 2000, 300),
}


@pytest.mark.parametrize("module", EXPECTED, ids=lambda module: module.__name__)
def test_cell_gates_match_schematic(module):
    count, width, length = EXPECTED[module]
    canvas = module.build()
    gates = list((canvas.region("activ") & canvas.region("poly")).each())
    assert len(gates) == count
    assert {(gate.bbox().height(), gate.bbox().width()) for gate in gates} == {(width, length)}


@pytest.mark.parametrize("module", EXPECTED, ids=lambda module: module.__name__)
def test_every_port_is_labelled_once(module):
    canvas = module.build()
    labels = []
    for layer in (canvas.layout.layer(8, 25), canvas.layout.layer(10, 25)):
        labels += [shape.text.string for shape in canvas.cell.shapes(layer).each()
                   if shape.is_text()]
    ports = {"vco_pair": "OUTP OUTN TAIL VSS", "vco_tail": "TAIL IBIAS VSS",
             "vco_varactor": "VG VTUNE VDD VSS"}[canvas.cell.name].split()
    assert sorted(labels) == sorted(ports)
