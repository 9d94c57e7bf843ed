# ============================================================================
# test_predict.py : prediction command and the describing function
# ============================================================================

import json
import math
import re
from dataclasses import replace
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chainsizer import equations
from chainsizer.corners import corner_by_name, load_corners
from chainsizer.sizing import Flow, load_design
from chainsizer.vco import CoreModel, DesignError, Sizes, without_parasitics

from figures import parse

REPOSITORY      = Path(__file__).resolve().parents[1]
DESIGN          = REPOSITORY / "design" / "vco.yaml"
SIZES           = REPOSITORY / "design" / "vco_sizes.json"
LIMITS          = REPOSITORY / "signoff" / "vco.limits.toml"
CORNERS         = ("tt", "ss_hot", "ff_cold")
COMMAND_TIMEOUT = 120       # s

NAMES = ["f_min_ghz", "f_max_ghz", "f_centre_ghz", "span_ghz",
         "alpha_tune0", "alpha_tune0.5", "alpha_tune1", "alpha", "alpha_min",
         "vdiff_pk_v_tune0", "vdiff_pk_v_tune0.5", "vdiff_pk_v_tune1",
         "tail_node_v", "gm_ms", "gds_ms"]


def predict(sizes, corner, tables):
    command = [sys.executable, "-m", "chainsizer", "predict", str(sizes), "--corner", corner,
               "--tables", str(tables)]
    return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True,
                          timeout=COMMAND_TIMEOUT)


@pytest.fixture(scope="module")
def printed(swept_tables):
    figures = {}
    for corner in CORNERS:
        result = predict(SIZES, corner, swept_tables)
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
        figures[corner] = parse(result.stdout)
    return figures


@pytest.fixture(scope="module")
def sizing_models(swept_tables):
    design = load_design(DESIGN)
    design["limits"] = str(LIMITS)
    return Flow(design, swept_tables).models


def committed_sizes():
    return Sizes.from_json(json.loads(SIZES.read_text()))


# ---------------------------------------------------------------------------
# Committed sizes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_prints_every_name_once(printed, corner):
    assert list(printed[corner]) == NAMES


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_are_the_sizing_model(printed, sizing_models, corner):
    figures = printed[corner]
    result = sizing_models[corner].evaluate(committed_sizes(), amplitude_at=(0.0, 0.5, 1.0))
    expected = {
        "f_min_ghz": result.f_min / 1e9, "f_max_ghz": result.f_max / 1e9,
        "f_centre_ghz": result.centre / 1e9, "span_ghz": result.span / 1e9,
        "alpha_tune0": result.alpha_at(0.0), "alpha_tune0.5": result.alpha_at(0.5),
        "alpha_tune1": result.alpha_at(1.0), "alpha": result.alpha_at(0.5),
        "alpha_min": float(result.alpha.min()),
        "vdiff_pk_v_tune0": result.amplitude[0.0],
        "vdiff_pk_v_tune0.5": result.amplitude[0.5],
        "vdiff_pk_v_tune1": result.amplitude[1.0],
        "tail_node_v": result.tail_node, "gm_ms": result.gm * 1e3,
        "gds_ms": result.gds * 1e3}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("corner", CORNERS)
def test_alpha_is_eq6_by_hand(printed, swept_tables, corner):
    """alpha at tune 0.5 from the printed gm and gds and the half-circuit tank."""
    figures = printed[corner]
    sizes = committed_sizes()
    model = CoreModel(swept_tables, corner_by_name(load_corners(LIMITS), corner),
                      sizes.pair_length, [section.length for section in sizes.sections])

    # half circuit: L/2 and Rs from Q at 10 GHz
    half = sizes.inductance / 2
    omega = 2 * math.pi * sizes.frequency
    rs = omega * half / sizes.quality[corner]
    assert half == pytest.approx(json.loads(SIZES.read_text())["tank"]["inductance_nh"] / 2e9)

    # node capacitance, varactor and spiral shunt loss at Vtune = VDD / 2
    pair_capacitance = model.pair_state(sizes.pair_width, sizes.tail_current)[3]
    fixed = 2 * model.mim.capacitance(sizes.fixed_side, sizes.fixed_side)
    varactor = model.varactor_admittance(sizes, np.array([0.5 * model.corner.vdd]), omega)[0]
    capacitance = pair_capacitance + fixed + sizes.node_capacitance + varactor.imag / omega
    tank = equations.HalfTank(half, capacitance, rs, sizes.frequency)
    assert tank.quality == pytest.approx(sizes.quality[corner])

    # routing in series with the node less the spiral, r (omega0 C)^2 at eq. 5
    resonance = math.sqrt(1 - rs ** 2 * capacitance / half) / (
        2 * math.pi * math.sqrt(half * capacitance))
    routing = sizes.series_resistance * (
        2 * math.pi * resonance * (capacitance - sizes.spiral_capacitance)) ** 2

    # eq. 6 at alpha 1 is the tank's own loss, rs C / (L/2)
    loss = rs * capacitance / half + varactor.real + sizes.node_conductance + routing
    alpha = (figures["gm_ms"] - figures["gds_ms"]) * 1e-3 / loss
    assert figures["alpha_tune0.5"] == pytest.approx(alpha, rel=1e-3)


# ---------------------------------------------------------------------------
# Routing resistance
# ---------------------------------------------------------------------------
# At resonance omega^2 = 1 / (L C), so r (omega C')^2 is r C'^2 / (L C), with
# C' the capacitance behind the routing. That is nearly r C / L, as if r were
# in series with the spiral's own Rs. At ff_cold, with the spiral's Q of 26.8,
# 0.6 ohm a node adds about a quarter to the tank's loss.

def test_routing_loss_by_hand(swept_tables):
    sizes = committed_sizes()
    model = corner_model(swept_tables, "ff_cold", sizes)
    plain = model.evaluate(replace(sizes, series_resistance=0.0), oscillating=False)
    routed = model.evaluate(replace(sizes, series_resistance=0.6), oscillating=False)
    index = int(np.argmin(np.abs(plain.tune - 0.5)))

    half = sizes.inductance / 2
    behind = plain.capacitance[index] - sizes.spiral_capacitance
    added = routed.node_loss[index] - plain.node_loss[index]
    assert added == pytest.approx(0.6 * behind ** 2 / (half * plain.capacitance[index]),
                                  rel=0.02)

    rs = equations.series_resistance(half, sizes.quality["ff_cold"], sizes.frequency)
    spiral = rs * plain.capacitance[index] / half
    tank = spiral + plain.node_loss[index]
    assert routed.alpha[index] / plain.alpha[index] == pytest.approx(tank / (tank + added))
    assert 0.2 < added / spiral < 0.3


# The plan's quarter counts the spiral's loss alone. At mid tuning the
# varactor's channel adds 0.35 mS at ff_cold, so the same 0.6 ohm costs less.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="0.6 ohm a node lowers alpha at ff_cold, tune 0.5, from 5.51 to "
                          "4.76 (0.864 of it), not by a quarter")
def test_routing_costs_a_quarter_of_alpha_at_ff_cold(swept_tables):
    sizes = committed_sizes()
    model = corner_model(swept_tables, "ff_cold", sizes)
    plain = model.evaluate(replace(sizes, series_resistance=0.0), oscillating=False)
    routed = model.evaluate(replace(sizes, series_resistance=0.6), oscillating=False)
    index = int(np.argmin(np.abs(plain.tune - 0.5)))
    assert 0.7 < routed.alpha[index] / plain.alpha[index] < 0.8


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_more_routing_less_alpha(swept_tables, order):
    sizes = committed_sizes()
    model = corner_model(swept_tables, "tt", sizes)
    alphas = {value: model.evaluate(replace(sizes, series_resistance=value),
                                    oscillating=False).alpha.min() for value in order}
    assert alphas[0.6] < alphas[0.2]


# Without the parasitics the node loses exactly their capacitance, the routing
# loss vanishes, and the tt range moves up, as on the schematic.
def test_prediction_without_parasitics(swept_tables, monkeypatch):
    from chainsizer.predict import predict as predict_sizes

    monkeypatch.chdir(REPOSITORY)
    sizes = committed_sizes()
    assert sizes.parasitic_capacitance > 0 and sizes.series_resistance > 0
    routed = predict_sizes(SIZES, "tt", swept_tables)
    bare = predict_sizes(SIZES, "tt", swept_tables, parasitics=False)

    # the node's own share comes off whole, the sections' behind their caps
    model = corner_model(swept_tables, "tt", sizes)
    omega = 2 * math.pi * sizes.frequency
    vtune = routed.tune * model.corner.vdd
    branches = (model.varactor_admittance(sizes, vtune, omega).imag
                - model.varactor_admittance(without_parasitics(sizes), vtune, omega).imag) / omega
    assert np.all(branches > 0)
    assert (routed.capacitance - bare.capacitance) * 1e15 == pytest.approx(
        (sizes.parasitic_capacitance + branches) * 1e15, rel=1e-6)
    assert np.all(bare.series_loss == 0) and np.all(routed.series_loss > 0)
    assert bare.f_min > routed.f_min and bare.f_max > routed.f_max
    assert bare.alpha.min() > routed.alpha.min()


# ---------------------------------------------------------------------------
# Section parasitics
# ---------------------------------------------------------------------------
# Each section is its coupling cap with the layout's coupling in parallel, in
# series with the varactor and its gate net's capacitance. By hand, without
# the varactor's and the gate resistor's small loss, the branch is
# (Cc + Cp) (Cv + Cg) / (Cc + Cp + Cv + Cg).

def test_section_parasitics_by_hand(swept_tables):
    sizes = committed_sizes()
    assert all(section.coupling_parasitic > 1e-15 and section.gate_parasitic > 5e-15
               for section in sizes.sections)
    model = corner_model(swept_tables, "tt", sizes)
    vtune = np.array([0.5 * model.corner.vdd])
    omega = 2 * math.pi * sizes.frequency

    hand = bare = 0.0
    for section in sizes.sections:
        varactor = float(model.section_density(section, vtune)[0][0]) * section.width
        coupling = model.mim.capacitance(section.coupling_side, section.coupling_side)
        outer = coupling + section.coupling_parasitic
        inner = varactor + section.gate_parasitic
        hand += outer * inner / (outer + inner)
        bare += coupling * varactor / (coupling + varactor)

    tool = model.varactor_admittance(sizes, vtune, omega)[0].imag / omega
    plain = model.varactor_admittance(without_parasitics(sizes), vtune, omega)[0].imag / omega
    assert tool == pytest.approx(hand, rel=0.005)
    assert plain == pytest.approx(bare, rel=0.005)
    # the parasitics reach the node nearly whole behind large coupling caps
    reached = sum(section.coupling_parasitic + section.gate_parasitic
                  for section in sizes.sections)
    assert 0.6 * reached < tool - plain < reached


@pytest.mark.parametrize("kind", ["coupling_parasitic", "gate_parasitic"])
@pytest.mark.parametrize("order", [(2e-15, 20e-15), (20e-15, 2e-15)])
def test_more_section_parasitics_lower_the_range(swept_tables, kind, order):
    sizes = committed_sizes()
    model = corner_model(swept_tables, "tt", sizes)
    found = {}
    for value in order:
        sections = [replace(section, **{kind: value}) for section in sizes.sections]
        result = model.evaluate(replace(sizes, sections=sections))
        found[value] = (result.f_max, result.f_min)
    assert found[20e-15][0] < found[2e-15][0] and found[20e-15][1] < found[2e-15][1]


def test_gate_parasitic_narrows_the_swing_at_the_gate(swept_tables):
    # a larger gate net takes more of the coupled swing, so the averaged
    # varactor moves less from its rest value
    sizes = committed_sizes()
    model = corner_model(swept_tables, "tt", sizes)
    omega = 2 * math.pi * sizes.frequency
    vtune = np.array([0.5 * model.corner.vdd])
    shifts = []
    for gate in (0.0, 200e-15):
        sections = [replace(section, gate_parasitic=gate, coupling_parasitic=0.0)
                    for section in sizes.sections]
        trial = replace(sizes, sections=sections)
        rest = model.varactor_admittance(trial, vtune, omega)[0].imag / omega
        moving = model.oscillating_varactor_capacitance(trial, vtune, omega, 1.0)[0]
        shifts.append(abs(moving - rest))
    assert shifts[1] < shifts[0]


# ---------------------------------------------------------------------------
# Capacitance in oscillation
# ---------------------------------------------------------------------------

def test_pair_parts_add_up_to_the_node(swept_tables):
    model = corner_model(swept_tables, "tt")
    for gate, drain, source in ((0.6, 0.6, 0.6), (1.1, 0.2, 0.3), (0.1, 1.4, 0.5)):
        drain_side, gate_side = model.nmos.node_capacitance_parts(gate, drain, source)
        assert drain_side + gate_side == pytest.approx(
            model.nmos.cross_coupled_capacitance(gate, drain, source), rel=1e-9, abs=0)


@pytest.mark.parametrize("corner", CORNERS)
def test_pair_at_no_swing_is_the_rest_value(swept_tables, corner):
    sizes = committed_sizes()
    model = corner_model(swept_tables, corner, sizes)
    rest = model.pair_state(sizes.pair_width, sizes.tail_current)[3]
    assert model.oscillating_capacitance(sizes.pair_width, sizes.tail_current, 0.0) == rest
    small = model.oscillating_capacitance(sizes.pair_width, sizes.tail_current, 0.002)
    assert small == pytest.approx(rest, rel=1e-3, abs=0)


def test_varactor_at_no_swing_is_the_small_signal_value(swept_tables):
    sizes = committed_sizes()
    model = corner_model(swept_tables, "tt", sizes)
    vtune = np.array([0.0, 0.6, 1.2])
    omega = 2 * math.pi * sizes.frequency
    small_signal = model.varactor_admittance(sizes, vtune, omega).imag / omega
    averaged = model.oscillating_varactor_capacitance(sizes, vtune, omega, 0.0)
    assert averaged == pytest.approx(small_signal, rel=1e-9, abs=0)


@pytest.mark.parametrize("swing", [float("nan"), -0.1, float("inf")])
def test_swing_that_is_not_a_peak_fails(swept_tables, swing):
    sizes = committed_sizes()
    model = corner_model(swept_tables, "tt", sizes)
    with pytest.raises(DesignError, match="not a differential peak|not differential peaks"):
        model.oscillating_capacitance(sizes.pair_width, sizes.tail_current, swing)
    with pytest.raises(DesignError, match="not differential peaks"):
        model.oscillating_varactor_capacitance(sizes, np.array([0.6]),
                                               2 * math.pi * sizes.frequency, swing)


# 0.1 mA in a 1600 um pair would put its sources above the swept 1 V of VSB.
def test_swing_beyond_the_tables_fails(swept_tables):
    model = corner_model(swept_tables, "ff_cold")
    with pytest.raises(DesignError, match="above the swept VSB"):
        model.oscillating_capacitance(WIDEST_PAIR * 4, 1e-4, 1.0)
    assert model.oscillating_capacitance(WIDEST_PAIR * 4, 20e-3, 1.0) > 0


# ---------------------------------------------------------------------------
# Broken sizes files
# ---------------------------------------------------------------------------

def edited(change):
    def write(path):
        data = json.loads(SIZES.read_text())
        change(data)
        path.write_text(json.dumps(data, indent=2))
    return write


def garbled(path):
    path.write_text(SIZES.read_text()[:200])


def no_file(path):
    pass


def set_value(*keys, value):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        data[keys[-1]] = value
    return change


BROKEN = [
    ("missing file",      no_file,                                       "tt",
     "no such sizes file"),
    ("garbled",           garbled,                                       "tt",
     "not JSON"),
    ("binary",            lambda path: path.write_bytes(b"\xff\xfe\x00{"), "tt",
     "not JSON"),
    ("other kit",         edited(set_value("kit", value="nokit")),       "tt",
     "sizes for kit 'nokit'"),
    ("missing key",       edited(lambda data: data.pop("bias")),         "tt",
     "sizes: missing or garbled entry .*'bias'"),
    ("zero pair width",   edited(set_value("pair", "w_um", value=0)),    "tt",
     "sizes: pair_width must be positive"),
    ("negative tail",     edited(set_value("tail", "w_um", value=-70)),  "tt",
     "sizes: tail_width must be positive"),
    ("negative varactor", edited(set_value("varactor", 0, "w_um", value=-9.5)), "tt",
     "sizes: varactor section 1 width must be positive"),
    ("negative spiral",   edited(set_value("tank", "spiral_node_ff", value=-1)), "tt",
     "sizes: spiral_node_ff must lie between 0 and node_capacitance_ff"),
    ("spiral above node", edited(lambda data: data["tank"].update(
        spiral_node_ff=data["tank"]["node_capacitance_ff"] + 0.001)), "tt",
     "sizes: spiral_node_ff must lie between 0 and node_capacitance_ff"),
    ("negative shunt",    edited(set_value("tank", "node_conductance_us", value=-1)), "tt",
     "sizes: node_conductance must be zero or positive"),
    ("no routing",        edited(lambda data: data["tank"].pop("node_series_ohm")), "tt",
     "sizes: missing or garbled entry .*'node_series_ohm'"),
    ("routing as text",   edited(set_value("tank", "node_series_ohm", value="0.2 ohm")), "tt",
     "sizes: missing or garbled entry"),
    ("negative routing",  edited(set_value("tank", "node_series_ohm", value=-0.001)), "tt",
     "sizes: node_series_ohm must be zero or positive"),
    ("no parasitics",     edited(lambda data: data["tank"].pop("parasitic_node_ff")), "tt",
     "sizes: missing or garbled entry .*'parasitic_node_ff'"),
    ("negative parasitics", edited(set_value("tank", "parasitic_node_ff", value=-0.001)), "tt",
     "sizes: parasitic_node_ff must lie between 0 and"),
    ("parasitics past node", edited(lambda data: data["tank"].update(
        parasitic_node_ff=data["tank"]["node_capacitance_ff"]
        - data["tank"]["spiral_node_ff"] + 0.001)), "tt",
     "sizes: parasitic_node_ff must lie between 0 and"),
    ("no gate parasitic", edited(lambda data: data["varactor"][1].pop("gate_parasitic_ff")), "tt",
     "sizes: missing or garbled entry .*'gate_parasitic_ff'"),
    ("coupling parasitic as text", edited(set_value("varactor", 0, "coupling_parasitic_ff",
                                                    value="4 fF")), "tt",
     "sizes: missing or garbled entry"),
    ("negative coupling parasitic", edited(set_value("varactor", 0, "coupling_parasitic_ff",
                                                     value=-0.001)), "tt",
     "sizes: varactor section 1 coupling_parasitic_ff must be zero or positive"),
    ("gate parasitic nan", edited(set_value("varactor", 2, "gate_parasitic_ff",
                                            value=float("nan"))), "tt",
     "sizes: varactor section 3 gate_parasitic_ff must be zero or positive"),
    ("unknown corner",    edited(lambda data: None),                     "nokit",
     "no corner 'nokit'; known: tt, ss_hot, ff_cold"),
    ("missing limits",    edited(set_value("limits", value="signoff/absent.limits.toml")), "tt",
     "signoff/absent.limits.toml: no such limits file"),
]


@pytest.mark.parametrize("write, corner, message", [case[1:] for case in BROKEN],
                         ids=[case[0] for case in BROKEN])
def test_broken_sizes_fail_with_one_line(swept_tables, tmp_path, write, corner, message):
    path = tmp_path / "vco_sizes.json"
    write(path)
    result = predict(path, corner, swept_tables)
    assert result.returncode == 1, result.stdout
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert re.match(rf"chainsizer predict: .*{message}", lines[0]), lines[0]


# ---------------------------------------------------------------------------
# Describing function against eq. 4
# ---------------------------------------------------------------------------
# With 1.176 mA in a 200 um pair the devices switch fully, and at Rp_half
# 350 ohm eq. 4 gives (4/pi) 1.176 mA 350 ohm = 0.524 V. The describing
# function gave 0.515 V at tt, 0.512 V at ss_hot and 0.517 V at ff_cold.

TAIL_CURRENT = 1.176e-3     # A
WIDE_PAIR    = 200.0        # um
WIDEST_PAIR  = 400.0        # um, sources pass the swept VSB at ff_cold


def corner_model(tables, corner, sizes=None):
    if sizes is None:
        return CoreModel(tables, corner_by_name(load_corners(LIMITS), corner), 0.13, [0.3])
    return CoreModel(tables, corner_by_name(load_corners(LIMITS), corner), sizes.pair_length,
                     [section.length for section in sizes.sections])


@pytest.mark.parametrize("corner", CORNERS)
def test_amplitude_approaches_eq4_from_below(swept_tables, corner):
    model = corner_model(swept_tables, corner)
    ratios = []
    for rp_half in (250.0, 300.0, 350.0):
        swing = equations.differential_swing(TAIL_CURRENT, rp_half)
        ratios.append(model.amplitude(WIDE_PAIR, TAIL_CURRENT, 1 / rp_half) / swing)
    assert swing == pytest.approx(0.524, abs=0.0005)
    assert ratios == sorted(ratios)
    assert 0.9 < ratios[-1] < 1.0, ratios
    assert equations.differential_swing(TAIL_CURRENT, 350.0) < model.amplitude_ceiling()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rp_half", [300.0, 350.0, 380.0])
def test_amplitude_never_passes_eq4(swept_tables, corner, rp_half):
    model = corner_model(swept_tables, corner)
    swing = equations.differential_swing(TAIL_CURRENT, rp_half)
    assert model.amplitude(WIDEST_PAIR, TAIL_CURRENT, 1 / rp_half) <= swing


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("width", [40.8, WIDE_PAIR])
def test_no_amplitude_above_net_gm(swept_tables, corner, width):
    model = corner_model(swept_tables, corner)
    _, gm, gds, _ = model.pair_state(width, TAIL_CURRENT)
    assert model.amplitude(width, TAIL_CURRENT, 1.01 * (gm - gds)) == 0.0
    assert model.amplitude(width, TAIL_CURRENT, 0.5 * (gm - gds)) > 0.0
