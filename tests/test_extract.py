# ============================================================================
# test_extract.py : R and C extraction of the core and its tank figures
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases"
sys.path.insert(0, str(REPOSITORY / "extract"))
sys.path.insert(0, str(CASES))

import make_extract_cases as cases                              # noqa: E402
import pex                                                      # noqa: E402
import tank                                                     # noqa: E402

COMMAND_TIMEOUT = 300          # s
STARTUP_TIMEOUT = 300          # s
EPSILON_0       = 8.8541878e-12

# SG13G2 metal stack (the kit's typical ITF): sheet resistance of Metal5 and
# the oxide between Metal5 and the substrate
RSQ_METAL5      = 0.088        # ohm
RPV_VIA         = 9.0          # ohm, Via1 to Via4
RPV_CONTACT     = 17.0         # ohm, contact to active
OXIDE_BELOW_M5  = [1.03, 1.03, 1.03, 0.92, 0.64, 0.04, 0.40]      # um, ox4 down to fox
ER_BELOW_M5     = [4.1, 4.1, 4.1, 4.1, 4.1, 6.5, 3.95]

# cap_cmim at the typical corner (the kit's capacitor models)
MIM_AREA_F      = 1.5e-15      # F/um2
MIM_EDGE_F      = 40e-18       # F/um


def run(command, timeout=COMMAND_TIMEOUT, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                              cwd=REPOSITORY, **options)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[1] if len(command) > 1 else command[0]} ran past {timeout} s")


def driver(gds, out):
    return run([sys.executable, str(REPOSITORY / "extract" / "pex.py"), str(gds),
                "--out", str(out)])


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not on PATH")


# ---------------------------------------------------------------------------
# Known geometry
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def line_plate(tmp_path_factory):
    require_tools("magic")
    folder = tmp_path_factory.mktemp("line_plate")
    counts = cases.line_plate(folder / "line_plate.gds")
    spice = pex.run_magic(folder / "line_plate.gds", "line_plate", folder / "work")
    return counts, pex.parse_spice(spice.read_text(), str(spice))


def effective_resistance(netlist, first, second):
    """Resistance between two nodes of the resistor elements."""
    resistors = [element for element in netlist.elements if element.kind == "R"]
    names = sorted({node for element in resistors for node in element.nodes})
    index = {name: position for position, name in enumerate(names)}
    laplacian = np.zeros((len(names), len(names)))
    for element in resistors:
        a, b = (index[node] for node in element.nodes)
        conductance = 1 / element.value
        laplacian[a, a] += conductance
        laplacian[b, b] += conductance
        laplacian[a, b] -= conductance
        laplacian[b, a] -= conductance
    inverse = np.linalg.pinv(laplacian)
    a, b = index[first], index[second]
    return inverse[a, a] + inverse[b, b] - 2 * inverse[a, b]


def test_line_resistance_by_hand(line_plate):
    counts, netlist = line_plate
    device = next(element for element in netlist.elements if element.kind == "X")
    drain = next(node for node in device.nodes if node.startswith("A."))

    line = RSQ_METAL5 * counts["line_squares"]
    cuts = sum(RPV_VIA / counts[via] for via in ("via1", "via2", "via3", "via4"))
    hand = line + cuts + RPV_CONTACT / counts["contacts"]
    assert effective_resistance(netlist, "A", drain) == pytest.approx(hand, rel=0.05)


def test_plate_capacitance_by_hand(line_plate):
    _, netlist = line_plate
    extracted = sum(element.value for element in netlist.elements
                    if element.kind == "C" and "P" in element.nodes)

    # series plate capacitance through the oxides, fringe left out
    side = cases.LINE_PLATE["plate_side_um"] * 1e-6
    per_area = EPSILON_0 / sum(t * 1e-6 / er for t, er in zip(OXIDE_BELOW_M5, ER_BELOW_M5))
    hand = per_area * side * side

    # the fringe of a 100 um plate and the pads add about 15 %
    assert hand <= extracted <= 1.35 * hand


def test_plate_capacitance_after_corrections(line_plate, tmp_path_factory):
    _, raw = line_plate
    spice = next(Path(tmp_path_factory.getbasetemp()).glob("line_plate*/work/line_plate_magic.spice"))
    result = pex.build_netlist(spice.read_text(), SPIRAL, required=["A", "P"], quick_tau=0,
                               fixes=pex.magic_corrections(spice))
    netlist = pex.parse_spice(result.netlist)
    corrected = sum(element.value for element in netlist.elements
                    if element.kind == "C" and any(node.startswith("P") for node in element.nodes))
    extracted = sum(element.value for element in raw.elements
                    if element.kind == "C" and "P" in element.nodes)
    assert corrected == pytest.approx(extracted, rel=0.02)


# ---------------------------------------------------------------------------
# Driver inputs that must fail
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    return tmp_path_factory.mktemp("standin")


def test_standin_core_extracts(standin):
    require_tools("magic")
    gds = cases.standin_core(standin / "core.gds")
    result = driver(gds, standin / "core" / "vco_core.spice")
    assert result.returncode == 0, result.stderr
    assert "w 10 um, s 5 um, d 190 um, nr_r 2 (from PCell parameters)" in result.stdout

    text = (standin / "core" / "vco_core.spice").read_text()
    assert ".subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS" in text
    assert "XL1 OUTP VDD OUTN VSS inductor3 w=10e-6 s=5e-6 d=190e-6 nr_r=2" in text
    pair = [line for line in text.splitlines() if " sg13_lv_nmos " in line]
    size = json.loads((REPOSITORY / "design" / "vco_sizes.json").read_text())["pair"]
    device = f"{size['w_um']:g}u", str(size["ng"])
    dummies = f"{2 * size['w_um'] / size['ng']:g}u", "2"
    assert sorted(re.search(r"w=(\S+) l=\S+ ng=(\d+)", line).groups() for line in pair) == \
        sorted([device, device, dummies])
    assert "m=" not in text


def test_spiral_read_from_its_label_when_the_pcell_data_is_gone(standin):
    require_tools("magic")
    gds = cases.standin_core(standin / "static.gds", static_spiral=True)
    result = driver(gds, standin / "static" / "vco_core.spice")
    assert result.returncode == 0, result.stderr
    assert "(from the PCell's text label)" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = driver(tmp_path / "none.gds", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no GDS at" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = driver(garbled, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr and "as GDS" in result.stderr


def test_gds_without_the_core_fails(tmp_path):
    cases.line_plate(tmp_path / "line_plate.gds")
    result = driver(tmp_path / "line_plate.gds", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "has no cell vco_core" in result.stderr


def test_core_without_spiral_fails(tmp_path):
    gds = cases.standin_core(tmp_path / "nospiral.gds", spiral=False)
    result = driver(gds, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "holds no inductor3 instance" in result.stderr


def test_spiral_inside_a_subcell_fails(tmp_path):
    gds = cases.standin_core(tmp_path / "nested.gds", spiral_in="tank_strip")
    result = driver(gds, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "sits inside tank_strip" in result.stderr


def test_spiral_without_pcell_data_or_label_fails(tmp_path):
    gds = cases.standin_core(tmp_path / "bare.gds", static_spiral=True, spiral_label=False)
    result = driver(gds, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read the drawn w, s, d and nr_r" in result.stderr


@pytest.mark.parametrize("label", ["OUTP", "VDD", "TAIL", "G2N", "VG3", "VTUNE", "IBIAS", "VSS"])
def test_missing_label_fails(tmp_path, label):
    gds = cases.standin_core(tmp_path / "core.gds", omit=(label,))
    result = driver(gds, tmp_path / "out.spice")
    assert result.returncode != 0
    assert f"has no top-cell label for {label}" in result.stderr


@pytest.mark.parametrize("offset_um, passes", [(9.9, True), (10.1, False)])
def test_feed_label_reach(tmp_path, offset_um, passes):
    require_tools("magic")
    gds = cases.standin_core(tmp_path / "core.gds", feed_offset_um=offset_um)
    result = driver(gds, tmp_path / "out.spice")
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode != 0
        assert "has no OUTP label at the spiral's LA feed pin" in result.stderr


@pytest.mark.parametrize("second_first", [False, True])
def test_nearest_feed_label_is_kept(tmp_path, second_first):
    gds = cases.standin_core(tmp_path / "core.gds", feed_offset_um=4.0, second_outp_um=2.0,
                             second_first=second_first)
    prepared = pex.prepare(gds, tmp_path / "work")
    layout = pex.read_layout(prepared.gds)
    labels = [(name, point) for _, _, name, point in
              pex.top_labels(layout, layout.cell(prepared.top)) if name == "OUTP"]
    assert len(labels) == 1 and prepared.dropped_labels == 1
    assert labels[0][1].y == -3000


# ---------------------------------------------------------------------------
# Finger merging and reduction
# ---------------------------------------------------------------------------

SPIRAL = {"w": 10.0, "s": 5.0, "d": 190.0, "nr_r": 2}
SMALL  = ["OUTP", "OUTN", "TAIL", "VSS"]


def built(text, **options):
    options.setdefault("quick_tau", 0)
    options.setdefault("required", SMALL)
    result = pex.build_netlist(text, SPIRAL, **options)
    return result, pex.parse_spice(result.netlist)


def fingers_text():
    return (CASES / "extract_fingers.spice").read_text()


def reversed_majority(text):
    """The same fingers with the orientation of every finger turned round."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"(X\d+) (\S+) (\S+) (\S+) (.*)", line)
        lines.append(f"{match[1]} {match[4]} {match[3]} {match[2]} {match[5]}" if match else line)
    return "\n".join(lines)


def test_fingers_merge_into_one_instance_with_ng():
    result, netlist = built(fingers_text())
    devices = [element for element in netlist.elements if element.model == "sg13_lv_nmos"]
    sizes = sorted((element.parameters["w"], element.parameters["ng"]) for element in devices)
    assert sizes == [("17u", "4"), ("2u", "1"), ("3u", "1")]
    assert result.fingers == 6

    # drain of the majority, gate pieces shorted, their branches in parallel
    main = next(element for element in devices if element.parameters["ng"] == "4")
    drain, gate, source, body = main.nodes
    assert drain.startswith("OUTP__") and source.startswith("TAIL__")
    resistors = {tuple(sorted(element.nodes)): element.value
                 for element in netlist.elements if element.kind == "R"}
    assert resistors[tuple(sorted((gate, "OUTN__n0")))] == pytest.approx(16 / 3, rel=1e-4)
    assert resistors[tuple(sorted((drain, "OUTP")))] == pytest.approx(1.2, rel=1e-4)
    assert resistors[tuple(sorted(("VSS", body)))] == pytest.approx(20 / 3, rel=1e-4)
    assert not any(element.model == "sg13_lv_nmos" and "ad" in element.parameters
                   for element in netlist.elements)


def test_orientation_follows_the_majority_both_ways():
    _, netlist = built(reversed_majority(fingers_text()))
    main = next(element for element in netlist.elements if element.parameters.get("ng") == "4")
    assert main.nodes[0].startswith("TAIL__") and main.nodes[2].startswith("OUTP__")


def test_negative_capacitance_moves_to_the_root():
    text = fingers_text().replace("C2 OUTN.n0 VSS 0.25f", "C2 OUTN.n0 VSS -0.25f")
    _, netlist = built(text)
    capacitors = {tuple(sorted(element.nodes)): element.value
                  for element in netlist.elements if element.kind == "C"}
    assert capacitors[("OUTN", "VSS")] == pytest.approx(1.0e-15, rel=1e-6)
    assert all(value > 0 for value in capacitors.values())


def test_negative_capacitance_of_an_unlabelled_net_moves_to_its_root():
    text = fingers_text().replace(".ends", "R90 a_3_3# a_3_3.n1 2\nR91 a_3_3.n1 TAIL.t3 1\n"
                                  "C90 a_3_3# VSS 1f\nC91 a_3_3.n1 VSS -0.4f\n.ends")
    _, netlist = built(text)
    capacitors = {tuple(sorted(element.nodes)): element.value
                  for element in netlist.elements if element.kind == "C"}
    assert capacitors[("VSS", "a_3_3_")] == pytest.approx(0.6e-15)


def test_capacitance_negative_at_the_root_fails():
    text = fingers_text().replace("C2 OUTN.n0 VSS 0.25f", "C2 OUTN.n0 VSS -1.5f")
    with pytest.raises(pex.ExtractionError, match="stay negative"):
        built(text)


@pytest.mark.parametrize("net, short, value, kept", [
    ("OUTP", "tank_short", 0.0009, False), ("OUTP", "tank_short", 0.0011, True),
    ("G2N", "other_short", 0.99, False), ("G2N", "other_short", 1.01, True),
    ("TAIL", "other_short", 0.99, False), ("TAIL", "other_short", 1.01, True),
])
def test_short_limits(net, short, value, kept):
    text = fingers_text().replace(".ends", f"R99 {net} {net}.n9 {value}\nC99 {net}.n9 VSS 1f\n.ends")
    _, netlist = built(text)
    nodes = {node for element in netlist.elements for node in element.nodes}
    assert (f"{net}__n9" in nodes) is kept


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_chain_node_split_by_resistance(first, second):
    text = fingers_text().replace(
        ".ends", f"R98 TAIL TAIL.n8 {first}\nR99 TAIL.n8 TAIL.t3 {second}\nC99 TAIL.n8 VSS 2f\n.ends")
    text = text.replace("R12 TAIL TAIL.t3 6", "")
    _, netlist = built(text, quick_tau=pex.QUICK_TAU)
    resistors = {tuple(sorted(element.nodes)): element.value
                 for element in netlist.elements if element.kind == "R"}
    capacitors = {tuple(sorted(element.nodes)): element.value
                  for element in netlist.elements if element.kind == "C"}
    assert resistors[("TAIL", "TAIL__t3")] == pytest.approx(first + second)
    share = capacitors.get(("TAIL__t3", "VSS"), 0.0)
    assert share == pytest.approx(2e-15 * first / (first + second), rel=1e-6)


@pytest.mark.parametrize("capacitance, removed", [(15e-15, True), (17e-15, False)])
def test_quick_node_limit(capacitance, removed):
    # 1 ohm to each side, so tau is C / 2 S against 1.6e-14 s
    text = fingers_text().replace(
        ".ends", f"R98 TAIL TAIL.n8 1\nR99 TAIL.n8 TAIL.t3 1\nC99 TAIL.n8 VSS {capacitance * 2}\n.ends")
    _, netlist = built(text, quick_tau=pex.QUICK_TAU)
    nodes = {node for element in netlist.elements for node in element.nodes}
    assert ("TAIL__n8" not in nodes) is removed


@pytest.mark.parametrize("degree, removed", [(4, True), (5, False)])
def test_quick_node_degree_limit(degree, removed):
    # each neighbour is a labelled net of its own, so none of them goes first
    labels = [f"N{index}" for index in range(degree)]
    extra = "\n".join(f"R9{index} TAIL.n8 {label} 1\nC9{index} {label} VSS 1f"
                      for index, label in enumerate(labels))
    _, netlist = built(fingers_text().replace(".ends", extra + "\n.ends"),
                       quick_tau=pex.QUICK_TAU, required=SMALL + labels)
    nodes = {node for element in netlist.elements for node in element.nodes}
    assert ("TAIL__n8" not in nodes) is removed


SEGMENTS = """R90 VG1 VG1.t1 2
X90 VG1.t1 a_1_1.t0 VSS.t0 rppd w=0.5u l={first}u
R91 a_1_1.t0 a_1_1.t1 30
C91 a_1_1.t0 VSS 2f
C92 a_1_1 VSS 0.5f
X91 a_1_1.t1 VG2.t1 VSS.t1 rppd w={width}u l={second}u
R92 VG2 VG2.t1 2
"""


@pytest.mark.parametrize("first, second", [(100.0, 300.0), (300.0, 100.0)])
def test_resistor_segments_join_in_series(first, second):
    text = fingers_text().replace(".ends", SEGMENTS.format(first=first, second=second,
                                                           width=0.5) + ".ends")
    _, netlist = built(text, required=SMALL + ["VG1", "VG2"])
    resistors = [element for element in netlist.elements if element.model == "rppd"]
    assert len(resistors) == 1
    assert spice_length(resistors[0].parameters["l"]) == pytest.approx(first + second)
    assert {pex.base_net(node.replace("__", ".")) for node in resistors[0].nodes[:2]} == \
        {"VG1", "VG2"}
    assert not any("a_1_1" in node for element in netlist.elements for node in element.nodes)


def test_resistor_segments_join_across_a_replaced_root():
    # Magic replaced the junction's root, whose coupling now rides on its larger piece
    text = fingers_text().replace(".ends", SEGMENTS.format(first=100, second=300, width=0.5)
                                  + ".ends")
    fixes = pex.Fixes([pex.Element("Cfix0", ["a_1_1#", "TAIL"], value=4e-16)],
                      {"a_1_1#": "a_1_1.t0"}, {}, "VSS")
    _, netlist = built(text, required=SMALL + ["VG1", "VG2"], fixes=fixes)
    resistors = [element for element in netlist.elements if element.model == "rppd"]
    assert len(resistors) == 1
    assert spice_length(resistors[0].parameters["l"]) == pytest.approx(400.0)
    assert not any("a_1_1" in node for element in netlist.elements for node in element.nodes)
    coupling = sum(element.value for element in netlist.elements
                   if element.kind == "C" and "TAIL" in element.nodes
                   and any(node.startswith("VG") for node in element.nodes))
    assert coupling == pytest.approx(4e-16)


def test_resistor_segments_of_other_widths_stay_apart():
    text = fingers_text().replace(".ends", SEGMENTS.format(first=100, second=300,
                                                           width=1.0) + ".ends")
    _, netlist = built(text, required=SMALL + ["VG1", "VG2"])
    assert sum(element.model == "rppd" for element in netlist.elements) == 2


def test_resistor_segments_on_a_labelled_net_stay_apart():
    text = fingers_text().replace(".ends", SEGMENTS.format(first=100, second=300, width=0.5)
                                  .replace("a_1_1", "S2") + ".ends")
    _, netlist = built(text, required=SMALL + ["VG1", "VG2", "S2"])
    assert sum(element.model == "rppd" for element in netlist.elements) == 2


def spice_length(text):
    return pex.spice_number(text) * 1e6


def test_floating_conductor_becomes_series_capacitance():
    text = fingers_text().replace(".ends", "C90 a_5_5 OUTP 3f\nC91 a_5_5 VSS 1f\n.ends")
    _, netlist = built(text)
    capacitors = {tuple(sorted(element.nodes)): element.value
                  for element in netlist.elements if element.kind == "C"}
    assert capacitors[("OUTP", "VSS")] == pytest.approx(1.5e-15 + 0.75e-15, rel=1e-6)
    assert not any("a_5_5" in pair for pair in capacitors)


def test_node_left_on_capacitors_alone_fails(monkeypatch):
    monkeypatch.setattr(pex, "eliminate_floating", lambda conductance, capacitance, kept:
                        capacitance)
    text = fingers_text().replace(".ends", "C90 a_5_5 OUTP 3f\n.ends")
    with pytest.raises(pex.ExtractionError, match="hang on capacitors alone, such as a_5_5"):
        built(text)


@pytest.mark.parametrize("count, passes", [(12, True), (13, False)])
def test_floating_conductor_degree_limit(count, passes):
    labels = [f"N{index}" for index in range(count)]
    extra = "\n".join(f"C9{index} a_5_5 {label} 1f\nR9{index} {label} {label}.t0 1"
                      for index, label in enumerate(labels))
    text = fingers_text().replace(".ends", extra + "\n.ends")
    if passes:
        built(text, required=SMALL + labels)
    else:
        with pytest.raises(pex.ExtractionError, match="couples to 13 nets"):
            built(text, required=SMALL + labels)


DOUBLE = ["OUTP", "TAIL", "VDD", "VG1", "VSS"]


def double_case(swap=False, bodies=True):
    resistance = cases.DOUBLE_RES_EXT
    spice = (CASES / "extract_double.spice").read_text()
    if swap:
        resistance = resistance.replace('"a_1_1.t0" 0 150', '"a_1_1.t0" 0 50').replace(
            '"a_1_1.t1" 0 50', '"a_1_1.t1" 0 150')
        spice = spice.replace("a_1_1.t0 VSS 0.15f", "a_1_1.t0 VSS 0.05f").replace(
            "a_1_1.t1 VSS 0.05f", "a_1_1.t1 VSS 0.15f")
    fixes = pex.substrate_corrections(cases.DOUBLE_EXT, resistance)
    _, netlist = built(spice, required=DOUBLE, fixes=fixes, resistor_bodies=bodies)
    return {tuple(sorted(element.nodes)): element.value
            for element in netlist.elements if element.kind == "C"}


def test_double_counted_coupling_is_taken_out():
    capacitors = double_case()

    # OUTP's 2 fF to substrate spread 1:2:3 like Magic's shares, its coupling once
    assert capacitors[("OUTP", "VSS")] == pytest.approx(2e-15 / 6)
    assert capacitors[("OUTP__n0", "VSS")] == pytest.approx(2e-15 * 2 / 6)
    assert capacitors[("OUTP__t0", "VSS")] == pytest.approx(2e-15 * 3 / 6)
    assert capacitors[("OUTP", "TAIL")] == pytest.approx(0.6e-15)

    # the net that lost its root gets its 0.5 fF back and its coupling on the larger
    # piece, which also takes half of the resistor body's 1 fF
    assert capacitors[("VSS", "a_1_1_")] == pytest.approx(0.375e-15 + 0.5e-15)
    assert capacitors[("VSS", "a_1_1__t1")] == pytest.approx(0.125e-15)
    assert capacitors[("VDD", "a_1_1_")] == pytest.approx(0.2e-15)

    # the resistor body: every capacitor half on each end
    assert capacitors[("TAIL", "VG1")] == pytest.approx(0.04e-15)
    assert capacitors[("TAIL", "a_1_1_")] == pytest.approx(0.04e-15)
    assert capacitors[("VG1", "VSS")] == pytest.approx(1.5e-15)
    assert not any("a_9_9" in node for pair in capacitors for node in pair)


def test_resistor_body_to_substrate_left_to_the_model():
    capacitors = double_case(bodies=False)
    assert capacitors[("VSS", "a_1_1_")] == pytest.approx(0.375e-15)
    assert capacitors[("VG1", "VSS")] == pytest.approx(1e-15)
    assert capacitors[("TAIL", "VG1")] == pytest.approx(0.04e-15)


def test_lost_root_goes_to_the_larger_piece_both_ways():
    capacitors = double_case(swap=True)
    assert capacitors[("VDD", "a_1_1_")] == pytest.approx(0.2e-15)
    assert capacitors[("VSS", "a_1_1_")] == pytest.approx(0.375e-15 + 0.5e-15)
    assert capacitors[("VSS", "a_1_1__t0")] == pytest.approx(0.125e-15)


def test_ext_without_substrate_fails():
    text = cases.DOUBLE_EXT.replace('substrate "VSS"', "")
    with pytest.raises(pex.ExtractionError, match="names no substrate node"):
        pex.substrate_corrections(text, cases.DOUBLE_RES_EXT)


def test_resistor_pieces_without_a_node_fail():
    text = cases.DOUBLE_EXT.replace('node "a_1_1#" 10 500 2 2 m1 0 0\n', "")
    with pytest.raises(pex.ExtractionError, match="pieces of a_1_1 belong to no node"):
        pex.substrate_corrections(text, cases.DOUBLE_RES_EXT)


def test_unknown_device_fails():
    text = fingers_text().replace("sg13_lv_nmos w=3u", "sg13_hv_svaricap w=3u")
    with pytest.raises(pex.ExtractionError, match="no kit model here: sg13_hv_svaricap"):
        built(text)


def test_unparsed_line_fails():
    with pytest.raises(pex.ExtractionError, match="unexpected element"):
        built(fingers_text().replace(".ends", "Q1 a b c npn\n.ends"))


def test_lost_probe_fails():
    with pytest.raises(pex.ExtractionError, match="no node named G1P"):
        pex.build_netlist(fingers_text(), SPIRAL, required=SMALL + ["G1P"])


# ---------------------------------------------------------------------------
# Tank figures
# ---------------------------------------------------------------------------

def hand_series(r_first, r_second, c_piece, c_device, c_root):
    """First-order loss-equivalent resistance of a two-section ladder."""
    total = c_piece + c_device + c_root
    return (r_first * (c_piece + c_device) ** 2 + r_second * c_device ** 2) / total ** 2


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    require_tools("ngspice")
    return tank.tank_figures(CASES / "tank_ladder.spice", tmp_path_factory.mktemp("ladder"))


def test_ladder_against_hand_figures(ladder):
    device = 100 * MIM_AREA_F + 40 * MIM_EDGE_F

    # the 5 fF between the roots counts twice in the differential mode
    outp = hand_series(0.2, 0.3, 50e-15, device, 10e-15 + 2 * 5e-15)
    outn = hand_series(0.4, 0.6, 50e-15, device, 2 * 5e-15)
    assert ladder["OUTP"].series_ohm == pytest.approx(outp, rel=0.01)
    assert ladder["OUTN"].series_ohm == pytest.approx(outn, rel=0.01)
    assert ladder["OUTP"].check_ohm == pytest.approx(outp, rel=0.01)
    assert ladder["OUTP"].circuit_ohm == pytest.approx(outp, rel=0.10)
    assert ladder["OUTN"].circuit_ohm == pytest.approx(outn, rel=0.10)

    assert ladder["OUTP"].capacitance_ff == pytest.approx(65.0)
    assert ladder["OUTN"].capacitance_ff == pytest.approx(55.0)
    assert ladder["OUTP"].coupling_ff == pytest.approx(5.0)
    assert ladder["OUTP"].node_ff == pytest.approx((50e-15 + device + 20e-15) * 1e15, rel=0.01)

    # the root's 20 fF moved onto the cap_cmim
    assert ladder["OUTP"].spread_ohm == pytest.approx(
        hand_series(0.2, 0.3, 50e-15, device + 20e-15, 0.0), rel=0.01)


def test_tank_command_prints_figures(tmp_path):
    require_tools("ngspice")
    result = run([sys.executable, str(REPOSITORY / "extract" / "tank.py"),
                  str(CASES / "tank_ladder.spice"), "--work", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    for net in ("outp", "outn"):
        for name in ("capacitance_ff", "series_ohm", "node_ff"):
            assert math.isfinite(float(figures[f"{net}_{name}"]))


def test_tank_missing_netlist_fails(tmp_path):
    result = run([sys.executable, str(REPOSITORY / "extract" / "tank.py"),
                  str(tmp_path / "none.spice")])
    assert result.returncode != 0
    assert "no netlist at" in result.stderr


def test_tank_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS\nR1 OUTP\n.ends\n")
    with pytest.raises(tank.TankError, match="short element line"):
        tank.read_netlist(garbled)


def test_tank_netlist_without_outn_fails(tmp_path):
    text = (CASES / "tank_ladder.spice").read_text()
    lonely = tmp_path / "lonely.spice"
    lonely.write_text("\n".join(line for line in text.splitlines()
                                if "OUTN" not in line or line.startswith(".")))
    with pytest.raises(tank.TankError, match="no node of OUTN"):
        tank.read_netlist(lonely)


def test_garbled_sizes_fail(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text('{"bias": {"tail_current_ua": 1141.4}}')
    with pytest.raises(tank.TankError, match="cannot read the reference current"):
        tank.reference_current(sizes)


def test_series_equivalent_of_a_lone_resistor():
    omega = 2 * math.pi * 10e9
    capacitance, resistance = 200e-15, 0.25
    loaded = 1 / (resistance + 1 / (1j * omega * capacitance))
    shorted = 1j * omega * capacitance
    assert tank.series_equivalent(loaded, shorted) == pytest.approx(resistance, rel=1e-3)


def test_inductive_node_fails():
    with pytest.raises(tank.TankError, match="not capacitive"):
        tank.series_equivalent(complex(1e-3, -1e-3), complex(0, -1e-3))


# ---------------------------------------------------------------------------
# Start-up on the extracted core
# ---------------------------------------------------------------------------

STARTUP = """* start-up of the extracted vco_core
{models}
.include {inductor}
.include {netlist}
.param vdd={vdd} tune=0.5
xdut VDD 0 OUTP OUTN VTUNE IBIAS vco_core
VSUPPLY VDD 0 {{vdd}}
VTUNE VTUNE 0 {{tune*vdd}}
IBIAS VDD IBIAS {current}
CLP OUTP 0 15f
CLN OUTN 0 15f
IKICK OUTP OUTN pulse(0 20u 0.1n 10p 10p 100p 1)
.control
set num_threads=1
tran 2p {stop}n
let vdiff = v(outp) - v(outn)
meas tran vdiff_pk max vdiff from={window}n to={stop}n
let probes = v(xdut.tail) + v(xdut.g1p) + v(xdut.g1n) + v(xdut.g2p) + v(xdut.g2n) + v(xdut.g3p) + v(xdut.g3n) + v(xdut.vg1) + v(xdut.vg2) + v(xdut.vg3)
meas tran probes_end find probes at={stop}n
echo STARTUP DONE
.endc
.end
"""


def startup(netlist, folder, stop=20, window=15):
    corner, header = tank.corner_header("tt")
    deck = STARTUP.format(models="\n".join(header), inductor=REPOSITORY / "models" / "inductor3.spice",
                          netlist=netlist, vdd=corner.vdd, current=tank.reference_current(),
                          stop=stop, window=window)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                folder / ".spiceinit")
    (folder / "startup.spice").write_text(deck)
    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "startup.spice"], cwd=folder, capture_output=True,
                            text=True, timeout=STARTUP_TIMEOUT,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    return result, time.monotonic() - began


def test_startup_on_the_extracted_core(tmp_path):
    require_tools("magic", "ngspice")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    layout = run([sys.executable, "layout/build.py", str(tmp_path / "gds"), "--cell", "vco_core"])
    assert layout.returncode == 0, layout.stderr + layout.stdout
    extraction = driver(tmp_path / "gds" / "vco_core.gds", tmp_path / "pex" / "vco_core.spice")
    assert extraction.returncode == 0, extraction.stderr

    result, seconds = startup(tmp_path / "pex" / "vco_core.spice", tmp_path / "run")
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "STARTUP DONE" in log, log[-3000:]
    assert "no such vector" not in log
    peak = float(re.search(r"vdiff_pk\s*=\s*(\S+)", log).group(1))
    assert peak > 0.3, f"differential peak {peak:.3f} V in 15 ns to 20 ns"
    assert re.search(r"probes_end\s*=\s*\S+", log), "a probed net is missing"


# ---------------------------------------------------------------------------
# Split parasitics of the tank and gate nets
# ---------------------------------------------------------------------------

SPLIT_CASE = CASES / "tank_split.spice"

# the case's own hand figures, fF
SPLIT_HAND = {
    "OUTP": {"node": 31.5, "coupling": [4.0, 2.0], "gate": [10.5, 3.0]},
    "OUTN": {"node": 17.0, "coupling": [4.0, 0.0], "gate": [5.25, 0.0]},
}


def split_of(path, net, sections=2):
    return tank.split_parasitics(tank.read_netlist(path), net, sections)


@pytest.mark.parametrize("net", ["OUTP", "OUTN"])
def test_split_against_hand_figures(net):
    split = split_of(SPLIT_CASE, net)
    hand = SPLIT_HAND[net]
    assert split.gates == [f"G1{net[-1]}", f"G2{net[-1]}"]
    assert split.node * 1e15 == pytest.approx(hand["node"], abs=1e-6)
    assert [value * 1e15 for value in split.coupling] == pytest.approx(hand["coupling"], abs=1e-6)
    assert [value * 1e15 for value in split.gate] == pytest.approx(hand["gate"], abs=1e-6)


def test_split_counts_the_other_tank_net_twice():
    # 3 fF between the tank nets: once would give 28.5 fF, four times 37.5 fF
    split = split_of(SPLIT_CASE, "OUTP")
    assert split.node * 1e15 == pytest.approx(31.5, abs=0.01)
    assert abs(split.node * 1e15 - 28.5) > 1 and abs(split.node * 1e15 - 37.5) > 1


@pytest.mark.parametrize("net", ["OUTP", "OUTN"])
def test_split_ignores_node_order(tmp_path, net):
    swapped = []
    for line in SPLIT_CASE.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("C"):
            tokens[1], tokens[2] = tokens[2], tokens[1]
            line = " ".join(tokens)
        swapped.append(line)
    path = tmp_path / "swapped.spice"
    path.write_text("\n".join(swapped) + "\n")
    first, second = split_of(SPLIT_CASE, net), split_of(path, net)
    assert second.node == pytest.approx(first.node, abs=1e-21)
    assert second.coupling == pytest.approx(first.coupling, abs=1e-21)
    assert second.gate == pytest.approx(first.gate, abs=1e-21)


def test_split_gate_nets_follow_their_order():
    # G1P carries more than G2P, and the figures stay with their own nets
    split = split_of(SPLIT_CASE, "OUTP")
    assert split.gate[0] > split.gate[1] and split.coupling[0] > split.coupling[1]


def test_split_missing_gate_net_fails(tmp_path):
    path = tmp_path / "no_g2p.spice"
    path.write_text("\n".join(line for line in SPLIT_CASE.read_text().splitlines()
                              if "G2P" not in line) + "\n")
    with pytest.raises(tank.TankError, match="no node of G2P"):
        split_of(path, "OUTP")


def test_split_with_more_sections_than_drawn_fails():
    with pytest.raises(tank.TankError, match="no node of G3P"):
        split_of(SPLIT_CASE, "OUTP", sections=3)


@pytest.mark.parametrize("sections", [0, -1, 1.5, "2", True])
def test_split_sections_not_a_count_fail(sections):
    with pytest.raises(tank.TankError, match="sections must be a whole number"):
        split_of(SPLIT_CASE, "OUTP", sections)


@pytest.mark.parametrize("line, message", [
    ("C99 OUTP", "short element line"),
    ("C99 OUTP VSS 4ff5", "'4ff5' is not a number"),
])
def test_split_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    text = SPLIT_CASE.read_text().replace(".ends vco_core", f"{line}\n.ends vco_core")
    path.write_text(text)
    with pytest.raises((tank.TankError, pex.ExtractionError), match=message):
        split_of(path, "OUTP")


def test_split_command_prints_every_figure():
    result = run([sys.executable, str(REPOSITORY / "extract" / "tank.py"), str(SPLIT_CASE),
                  "--split-only", "--sections", "2"])
    assert result.returncode == 0, result.stderr
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    assert figures == pytest.approx({
        "outp_own_ff": 31.5, "outp_g1p_coupling_ff": 4.0, "outp_g1p_gate_ff": 10.5,
        "outp_g2p_coupling_ff": 2.0, "outp_g2p_gate_ff": 3.0,
        "outn_own_ff": 17.0, "outn_g1n_coupling_ff": 4.0, "outn_g1n_gate_ff": 5.25,
        "outn_g2n_coupling_ff": 0.0, "outn_g2n_gate_ff": 0.0})


def test_split_command_missing_gate_net_fails():
    result = run([sys.executable, str(REPOSITORY / "extract" / "tank.py"), str(SPLIT_CASE),
                  "--split-only", "--sections", "3"])
    assert result.returncode != 0
    assert "no node of G3P" in result.stderr
