# ============================================================================
# test_sizing.py : sizing flow on the committed and broken designs
# ============================================================================

import copy
import json
import math
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
import yaml

from chainsizer import equations
from chainsizer.gmid import DeviceTable, TableLookupError
from chainsizer.sizing import Candidate, Flow, NoSolution, Tank, load_design, sizes_json
from chainsizer.spiral import Geometry, Spiral, read_itf
from chainsizer.vco import DesignError, Sizes

REPOSITORY      = Path(__file__).resolve().parents[1]
DESIGN          = REPOSITORY / "design" / "vco.yaml"
SIZES           = REPOSITORY / "design" / "vco_sizes.json"
FIRST_BUDGET    = REPOSITORY / "tests" / "cases" / "first_budget.yaml"
COMMAND_TIMEOUT = 120       # s

# Thresholds move this far past or short of the design's own figure. It must
# clear the 0.1 % allowance that check() gives alpha and span.
STEP = 0.002


def gate_bias_branches(design):
    """Supply current of the gate-bias copy and string, A."""
    network = design["gate_bias"]
    return network["current_ua"] * (1 + network["pmos_ratio"]) * 1e-6


def absolute(design):
    """Design with its limits file named from the repository, so any cwd works."""
    design["limits"] = str(REPOSITORY / design["limits"])
    return design


def committed_candidate():
    sizes = Sizes.from_json(json.loads(SIZES.read_text()))
    spiral = sizes.spiral
    geometry = Geometry(spiral["w_um"], spiral["s_um"], spiral["d_um"], spiral["turns"])
    tank = Tank(geometry, sizes.inductance, sizes.quality, sizes.node_capacitance,
                sizes.spiral_capacitance, sizes.node_conductance)
    return Candidate(tank, sizes=sizes)


@pytest.fixture(scope="module")
def flow(swept_tables):
    return Flow(absolute(load_design(DESIGN)), swept_tables)


@pytest.fixture(scope="module")
def sized(flow):
    return flow.run()


@pytest.fixture(scope="module")
def baseline(flow):
    """The committed sizes checked against the flow's own thresholds."""
    candidate = committed_candidate()
    flow.check(candidate)
    return candidate.results


def moved(flow):
    """Copy of the flow whose thresholds and inputs a test may change."""
    other = copy.copy(flow)
    other.design = copy.deepcopy(flow.design)
    return other


# ---------------------------------------------------------------------------
# Committed design
# ---------------------------------------------------------------------------

def test_committed_design_meets_every_requirement(flow, sized):
    chosen, candidates, _ = sized
    design = flow.design
    assert len(candidates) == len(design["tank"]["spirals"])
    assert chosen.failure is None

    floor = 2 / design["tail"]["gm_over_id"] + design["tail"]["headroom_v"]
    assert set(chosen.results) == {"tt", "ss_hot", "ff_cold"}
    for name, result in chosen.results.items():
        assert result.alpha.min() >= flow.alpha_needed, name
        assert min(result.amplitude.values()) >= flow.amplitude_needed, name
        assert sorted(result.amplitude) == [0.0, 0.5, 1.0], name
        assert result.span >= flow.span_needed, name
        assert result.tail_node >= floor, name

    # tt window with half its margin
    typical = chosen.results["tt"]
    frequency = design["frequency"]
    assert typical.f_min <= flow.f_low + 0.5 * frequency["low_margin_ghz"] * 1e9
    assert typical.f_max >= flow.f_high - 0.5 * frequency["high_margin_ghz"] * 1e9
    assert chosen.sizes.fixed_side >= flow.fixed_min_side
    assert chosen.alpha_margin == max(candidate.alpha_margin for candidate in candidates
                                      if candidate.failure is None)


def test_committed_sizes_follow_the_inputs(flow, sized):
    chosen, _, extra = sized
    sizes = chosen.sizes
    design = flow.design

    # node capacitance holds the 15 fF load, the layout parasitics and the
    # spiral's shunt, and the routing resistance is carried beside it
    load = design["load"]
    parasitics = design["parasitics"]
    assert load["output_ff"] == 15
    geometry = Geometry(sizes.spiral["w_um"], sizes.spiral["s_um"], sizes.spiral["d_um"],
                        sizes.spiral["turns"])
    spiral = Spiral(geometry, read_itf(), sizes.frequency)
    shunt = spiral.node_admittance(sizes.frequency)
    assert sizes.node_capacitance == pytest.approx(
        (load["output_ff"] + parasitics["node_capacitance_ff"]) * 1e-15
        + shunt.imag / (2 * math.pi * sizes.frequency), abs=0)
    assert sizes.parasitic_capacitance == pytest.approx(
        parasitics["node_capacitance_ff"] * 1e-15, abs=0)
    assert sizes.series_resistance == parasitics["node_series_ohm"]
    assert len(sizes.sections) == len(parasitics["sections"])
    for section, layout in zip(sizes.sections, parasitics["sections"]):
        assert section.coupling_parasitic == pytest.approx(layout["coupling_ff"] * 1e-15, abs=0)
        assert section.gate_parasitic == pytest.approx(layout["gate_ff"] * 1e-15, abs=0)
    assert sizes.spiral_capacitance == pytest.approx(
        shunt.imag / (2 * math.pi * sizes.frequency), abs=0)
    assert sizes.node_conductance == pytest.approx(shunt.real)

    # L at tt and Q at every corner from the spiral model
    assert sizes.inductance == pytest.approx(spiral.l_diff)
    for corner in flow.corners:
        at_corner = Spiral(geometry, read_itf(), sizes.frequency, corner.temp,
                           corner.params["tm2_scale"])
        assert sizes.quality[corner.name] == pytest.approx(at_corner.quality)
    assert sizes.quality["ss_hot"] < sizes.quality["tt"] < sizes.quality["ff_cold"]

    # tail mirror
    ratio = design["tail"]["mirror_ratio"]
    assert sizes.tail_fingers == ratio * sizes.reference_fingers
    assert sizes.reference_fingers == design["tail"]["reference_fingers"]
    assert sizes.tail_width == pytest.approx(ratio * sizes.reference_width)
    assert sizes.tail_current == pytest.approx(ratio * sizes.reference_current)

    # pair fingers
    pair = design["pair"]
    assert sizes.pair_fingers % pair["finger_multiple"] == 0
    assert sizes.pair_width / sizes.pair_fingers <= pair["finger_width_um"]
    assert sizes.pair_length == pair["length_um"]

    # eq. 1 at the highest supply, ff_cold at 1.32 V
    assert extra["supply"] == 1.32
    total = equations.bias_current(design["power"]["design_mw"] * 1e-3, 1.32)
    assert sizes.tail_current + sizes.reference_current == pytest.approx(
        total - gate_bias_branches(design))


def test_committed_sizes_file_is_the_flow_output(flow, sized):
    chosen, _, extra = sized
    written = sizes_json(chosen.sizes, flow.design, extra["mirror"], extra["gate_bias"])
    written["limits"] = "signoff/vco.limits.toml"
    assert json.loads(json.dumps(written)) == json.loads(SIZES.read_text())


# ---------------------------------------------------------------------------
# First budget
# ---------------------------------------------------------------------------

def test_first_budget_inputs():
    design = load_design(FIRST_BUDGET)
    [geometry] = design["tank"]["spirals"]
    hot = Spiral(geometry, read_itf(), 10e9, 125, 1.318)
    assert hot.l_diff == pytest.approx(1.0e-9, rel=0.01)
    rp_half = equations.parallel_resistance(hot.l_diff / 2, hot.quality, 10e9)
    assert 2 * rp_half == pytest.approx(400, rel=0.05)

    committed = load_design(DESIGN)
    for key in committed:
        if key != "tank":
            assert design[key] == committed[key], key


def test_first_budget_has_no_solution(swept_tables):
    flow = Flow(absolute(load_design(FIRST_BUDGET)), swept_tables)
    with pytest.raises(NoSolution) as caught:
        flow.run()
    assert caught.value.quantity == "pair gm"
    assert "at ss_hot with the widest pair" in str(caught.value)
    assert 0 < caught.value.shortfall < 1


def test_first_budget_command_writes_nothing(swept_tables, tmp_path):
    out = tmp_path / "design" / "vco_sizes.json"
    report = tmp_path / "vco_sizing.txt"
    command = [sys.executable, "-m", "chainsizer", "size", str(FIRST_BUDGET),
               "--tables", str(swept_tables), "--out", str(out), "--report", str(report)]
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True,
                            timeout=COMMAND_TIMEOUT)
    assert result.returncode == 1, result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("chainsizer size: no solution: pair gm: alpha reaches")
    assert not out.exists() and not out.parent.exists()
    assert not report.exists()


# ---------------------------------------------------------------------------
# Limits of the flow
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("direction", [1, -1], ids=["over", "under"])
def test_power_limit(flow, direction):
    other = moved(flow)
    power = other.design["power"]
    power["design_mw"] = power["limit_mw"] / power["oscillation_rise"] * (1 + direction * STEP)
    if direction > 0:
        with pytest.raises(NoSolution) as caught:
            other.bias()
        assert caught.value.quantity == "power"
        assert caught.value.shortfall == pytest.approx(STEP)
        return
    tail, reference, supply = other.bias()
    assert supply == 1.32
    assert (tail + reference + gate_bias_branches(other.design)) * supply == pytest.approx(
        power["design_mw"] * 1e-3)


@pytest.mark.parametrize("reverse", [False, True], ids=["file order", "reversed"])
def test_supply_is_the_highest_corner(flow, reverse):
    other = moved(flow)
    other.corners = list(reversed(flow.corners)) if reverse else list(flow.corners)
    assert other.bias()[2] == max(corner.vdd for corner in flow.corners) == 1.32


# Each mover puts one threshold past the design's own figure for a positive
# step and short of it for a negative one.

def move_alpha(flow, results, step):
    flow.alpha_needed = min(result.alpha.min() for result in results.values()) * (1 + step)


def move_amplitude(flow, results, step):
    lowest = min(min(result.amplitude.values()) for result in results.values())
    flow.amplitude_needed = lowest * (1 + step)


def move_span(flow, results, step):
    flow.span_needed = min(result.span for result in results.values()) * (1 + step)


def move_window_low(flow, results, step):
    half_margin = 0.5 * flow.design["frequency"]["low_margin_ghz"] * 1e9
    if flow.bottom_without_parasitics:
        candidate = committed_candidate()
        flow.check(candidate)
        lowest = candidate.schematic.f_min
    else:
        lowest = results["tt"].f_min
    flow.f_low = lowest * (1 - step) - half_margin


def move_window_high(flow, results, step):
    half_margin = 0.5 * flow.design["frequency"]["high_margin_ghz"] * 1e9
    flow.f_high = results["tt"].f_max * (1 + step) + half_margin


def move_fixed_side(flow, results, step):
    flow.fixed_min_side = committed_candidate().sizes.fixed_side * (1 + step)


def move_headroom(flow, results, step):
    tail = flow.design["tail"]
    lowest = min(result.tail_node for result in results.values())
    tail["headroom_v"] = lowest * (1 + step) - 2 / tail["gm_over_id"]
    assert tail["headroom_v"] > 0


MOVERS = [
    ("pair gm",         move_alpha),
    ("amplitude",       move_amplitude),
    ("span",            move_span),
    ("tuning window",   move_window_low),
    ("tuning window",   move_window_high),
    ("fixed capacitor", move_fixed_side),
    ("tail headroom",   move_headroom),
]


@pytest.mark.parametrize("quantity, mover", MOVERS, ids=[mover.__name__ for _, mover in MOVERS])
def test_check_just_past_limit(flow, baseline, quantity, mover):
    other = moved(flow)
    mover(other, baseline, STEP)
    with pytest.raises(NoSolution) as caught:
        other.check(committed_candidate())
    assert caught.value.quantity == quantity
    if math.isfinite(caught.value.shortfall):
        assert 0 < caught.value.shortfall < 2 * STEP


@pytest.mark.parametrize("quantity, mover", MOVERS, ids=[mover.__name__ for _, mover in MOVERS])
def test_check_just_inside_limit(flow, baseline, quantity, mover):
    other = moved(flow)
    mover(other, baseline, -STEP)
    candidate = committed_candidate()
    other.check(candidate)
    assert set(candidate.results) == {"tt", "ss_hot", "ff_cold"}
    assert math.isfinite(candidate.phase_noise)


# ---------------------------------------------------------------------------
# Worst, least and greatest in both orders
# ---------------------------------------------------------------------------

class StubModel:
    def __init__(self, alpha):
        self.alpha = alpha

    def evaluate(self, sizes, amplitude_at=(), oscillating=True):
        return SimpleNamespace(alpha=np.array([self.alpha + 1.0, self.alpha, self.alpha + 0.5]))


@pytest.mark.parametrize("names", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_alpha_either_order(names):
    alphas = {"tt": 4.8, "ss_hot": 2.3}
    flow = Flow.__new__(Flow)
    flow.alpha_needed = 2.0
    flow.models = {name: StubModel(alphas[name]) for name in names}
    ratio, corner = flow.worst_alpha(sizes=None)
    assert corner == "ss_hot"
    assert ratio == pytest.approx(2.3 / 2.0)


def stub_flow(inductances, design_for, margins, check_failures=()):
    """Flow of stand-in steps, each design standing as its inductance in nH."""
    flow = Flow.__new__(Flow)
    flow.design = {"tank": {"spirals": [SimpleNamespace(inductance=value * 1e-9)
                                        for value in inductances]}}
    flow.tank_for = lambda geometry: SimpleNamespace(inductance=geometry.inductance)
    flow.bias = lambda: (1.12e-3, 5.6e-5, 1.32)
    flow.mirror = lambda reference_current: {"finger_width": 1.75}
    flow.gate_bias_network = lambda mirror: {}
    flow.design_for = design_for
    flow.worst_alpha = lambda sizes: (margins[sizes], "ss_hot")
    flow.checked = []

    def check(candidate, tune_points=(0.0, 0.5, 1.0)):
        flow.checked.append(candidate.sizes)
        if candidate.sizes in check_failures:
            raise NoSolution("amplitude", "stub", check_failures[candidate.sizes])

    flow.check = check
    return flow


def nanohenry(inductance):
    return round(inductance * 1e9, 6)


@pytest.mark.parametrize("order", [[2.0, 2.2], [2.2, 2.0]])
def test_run_takes_most_alpha_margin(order):
    margins = {2.0: 1.05, 2.2: 1.02}
    flow = stub_flow(order, lambda tank, bias: nanohenry(tank.inductance), margins)
    chosen, candidates, _ = flow.run()
    assert nanohenry(chosen.tank.inductance) == 2.0
    assert flow.checked == [2.0]
    assert [nanohenry(candidate.tank.inductance) for candidate in candidates] == order


@pytest.mark.parametrize("order", [[2.0, 2.1, 2.2], [2.2, 2.1, 2.0]])
def test_run_falls_back_when_the_best_fails_its_check(order):
    margins = {2.0: 1.05, 2.1: 1.01, 2.2: 1.02}
    flow = stub_flow(order, lambda tank, bias: nanohenry(tank.inductance), margins,
                     check_failures={2.0: 0.1})
    chosen, _, _ = flow.run()
    assert nanohenry(chosen.tank.inductance) == 2.2
    assert flow.checked == [2.0, 2.2]


@pytest.mark.parametrize("order", [[2.0, 2.2], [2.2, 2.0]])
def test_run_reports_the_closest_failure(order):
    shortfalls = {2.0: 0.08, 2.2: 0.3}

    def design_for(tank, bias):
        key = nanohenry(tank.inductance)
        raise NoSolution("pair gm", f"stub at {key} nH", shortfalls[key])

    flow = stub_flow(order, design_for, {})
    with pytest.raises(NoSolution, match="stub at 2.0 nH") as caught:
        flow.run()
    assert caught.value.shortfall == 0.08


@pytest.mark.parametrize("order", [[2.0, 2.2], [2.2, 2.0]])
def test_run_reports_the_closest_failure_of_a_check(order):
    def design_for(tank, bias):
        if nanohenry(tank.inductance) == 2.0:
            raise NoSolution("pair gm", "stub at 2.0 nH", 0.3)
        return nanohenry(tank.inductance)

    flow = stub_flow(order, design_for, {2.2: 1.1}, check_failures={2.2: 0.02})
    with pytest.raises(NoSolution, match="amplitude") as caught:
        flow.run()
    assert caught.value.shortfall == 0.02


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def committed_data():
    return yaml.safe_load(DESIGN.read_text())


def write(tmp_path, data):
    path = tmp_path / "vco.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def drop(section, key):
    def change(data):
        del data[section][key]
    return change


def put(section, key, value):
    def change(data):
        data[section][key] = value
    return change


SPIRAL = {"w_um": 7.0, "s_um": 5.0, "d_um": 190, "turns": 2}


def put_kit(data):
    data["kit"] = "nokit"


BROKEN = [
    ("missing key",      drop("tail", "headroom_v"),
     "tail.headroom_v: missing"),
    ("missing section",  lambda data: data.pop("noise"),
     "noise: missing"),
    ("unknown key",      put("pair", "finger_count", 4),
     "pair: unknown key 'finger_count'"),
    ("string",           put("power", "limit_mw", "1.8 mW"),
     "power.limit_mw: expected a number"),
    ("boolean",          put("amplitude", "margin", True),
     "amplitude.margin: expected a number"),
    ("zero",             put("pair", "length_um", 0),
     "pair.length_um: must be positive"),
    ("negative",         put("parasitics", "node_capacitance_ff", -45),
     "parasitics.node_capacitance_ff: must be positive"),
    ("no parasitics",    lambda data: data.pop("parasitics"),
     "parasitics: missing"),
    ("parasitics text",  lambda data: data.update(parasitics="45 fF"),
     "parasitics: expected a mapping"),
    ("series as text",   put("parasitics", "node_series_ohm", "0.2 ohm"),
     "parasitics.node_series_ohm: expected a number"),
    ("series just under zero", put("parasitics", "node_series_ohm", -0.001),
     "parasitics.node_series_ohm: must be positive"),
    ("series nan",       put("parasitics", "node_series_ohm", float("nan")),
     "parasitics.node_series_ohm: expected a number, got nan"),
    ("no series",        drop("parasitics", "node_series_ohm"),
     "parasitics.node_series_ohm: missing"),
    ("no sections",      drop("parasitics", "sections"),
     "parasitics.sections: missing"),
    ("sections mapping", put("parasitics", "sections", {"coupling_ff": 4.0, "gate_ff": 10.0}),
     "parasitics.sections: expected list"),
    ("one section short", lambda data: data["parasitics"]["sections"].pop(),
     "parasitics.sections: 2 entries for 3 varactor sections"),
    ("one section over", lambda data: data["parasitics"]["sections"].append(
        {"coupling_ff": 4.0, "gate_ff": 10.0}),
     "parasitics.sections: 4 entries for 3 varactor sections"),
    ("section as text",  lambda data: data["parasitics"]["sections"].__setitem__(1, "4 fF"),
     r"parasitics.sections\[1\]: expected a mapping"),
    ("gate as text",     lambda data: data["parasitics"]["sections"][2].update(gate_ff="10 fF"),
     r"parasitics.sections\[2\].gate_ff: expected a number"),
    ("gate under zero",  lambda data: data["parasitics"]["sections"][0].update(gate_ff=-0.01),
     r"parasitics.sections\[0\].gate_ff: must be positive"),
    ("coupling nan",     lambda data: data["parasitics"]["sections"][0].update(
        coupling_ff=float("nan")),
     r"parasitics.sections\[0\].coupling_ff: expected a number, got nan"),
    ("no coupling",      lambda data: data["parasitics"]["sections"][1].pop("coupling_ff"),
     r"parasitics.sections\[1\].coupling_ff: missing"),
    ("section key",      lambda data: data["parasitics"]["sections"][1].update(plate_ff=5),
     r"parasitics.sections\[1\]: unknown key 'plate_ff'"),
    ("window flag text", put("frequency", "bottom_without_parasitics", "no"),
     "frequency.bottom_without_parasitics: expected bool"),
    ("no source",        drop("parasitics", "source"),
     "parasitics.source: missing"),
    ("blank source",     put("parasitics", "source", "  "),
     "parasitics.source: empty"),
    ("source a number",  put("parasitics", "source", 3),
     "parasitics.source: expected str"),
    ("old wiring key",   put("load", "wiring_ff", 20),
     "load: unknown key 'wiring_ff'"),
    ("negative in list", put("tank", "spirals", [SPIRAL, dict(SPIRAL, w_um=-6.0)]),
     r"tank.spirals\[1\].w_um: must be positive"),
    ("zero whole",       put("tail", "mirror_ratio", 0),
     "tail.mirror_ratio: expected a positive whole"),
    ("fraction",         put("pair", "finger_multiple", 4.5),
     "pair.finger_multiple: expected a positive whole"),
    ("nan",              put("frequency", "span_ghz", float("nan")),
     "frequency.span_ghz: expected a number, got nan"),
    ("infinite",         put("power", "design_mw", float("inf")),
     "power.design_mw: expected a number, got inf"),
    ("kit",              put_kit,
     "kit: 'nokit' is not supported"),
    ("empty list",       put("tank", "spirals", []),
     "tank.spirals: empty list"),
    ("spirals not list", put("tank", "spirals", SPIRAL),
     "tank.spirals: expected list"),
    ("spiral key",       put("tank", "spirals", [dict(SPIRAL, n=2)]),
     r"tank.spirals\[0\]: unknown key 'n'"),
    ("spiral missing",   put("tank", "spirals", [{"w_um": 7.0, "s_um": 5.0, "turns": 2}]),
     r"tank.spirals\[0\].d_um: missing"),
    ("under minimum d",  put("tank", "spirals", [dict(SPIRAL, w_um=5.0, s_um=2.1, d_um=30)]),
     r"tank.spirals\[0\]: spiral d 30 um is under the PCell's minimum 50.59 um"),
    ("one turn",         put("tank", "spirals", [dict(SPIRAL, turns=1)]),
     r"tank.spirals\[0\]: spiral turns must be a whole number of at least 2"),
    ("fraction of turn", put("tank", "spirals", [dict(SPIRAL, turns=2.5)]),
     r"tank.spirals\[0\].turns: expected a positive whole"),
    ("no gate bias",     put("varactor", "gate_bias_v", []),
     "varactor.gate_bias_v: empty list"),
    ("list for number",  put("tank", "spirals", [dict(SPIRAL, w_um=[7.0])]),
     r"tank.spirals\[0\].w_um: expected a number"),
    ("low above centre", put("frequency", "low_ghz", 10.2),
     "low_ghz < centre_ghz < high_ghz"),
    ("margin past low",  put("frequency", "low_margin_ghz", 9.5),
     "frequency.low_margin_ghz: larger than the low end"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in BROKEN],
                         ids=[case[0] for case in BROKEN])
def test_broken_design(tmp_path, change, message):
    data = committed_data()
    change(data)
    with pytest.raises(DesignError, match=message):
        load_design(write(tmp_path, data))


def test_parasitics_at_zero(tmp_path):
    data = committed_data()
    data["parasitics"].update(node_capacitance_ff=0, node_series_ohm=0)
    for section in data["parasitics"]["sections"]:
        section.update(coupling_ff=0, gate_ff=0)
    parasitics = load_design(write(tmp_path, data))["parasitics"]
    assert parasitics["node_capacitance_ff"] == 0 and parasitics["node_series_ohm"] == 0
    assert all(section == {"coupling_ff": 0, "gate_ff": 0}
               for section in parasitics["sections"])


def test_parasitics_name_their_measurement():
    source = load_design(DESIGN)["parasitics"]["source"]
    assert "extract/tank.py" in source
    assert re.search(r"commit [0-9a-f]{7,40}\b", source)


def test_missing_design_file(tmp_path):
    with pytest.raises(DesignError, match="no such design file"):
        load_design(tmp_path / "absent.yaml")


@pytest.mark.parametrize("text, message", [
    ("kit: [ihp-sg13g2\npower: {limit_mw: 1.8\n", "not YAML"),
    ("", "design: expected a mapping, got None"),
    ("- kit\n- limits\n", "design: expected a mapping"),
], ids=["garbled", "empty", "list"])
def test_not_a_design(tmp_path, text, message):
    path = tmp_path / "vco.yaml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        load_design(path)


def test_binary_design_file(tmp_path):
    path = tmp_path / "vco.yaml"
    path.write_bytes(b"\xff\xfe\x00kit")
    with pytest.raises(DesignError, match="not YAML"):
        load_design(path)


def test_corner_without_tm2_scale(tmp_path, swept_tables):
    limits = (REPOSITORY / "signoff" / "vco.limits.toml").read_text()
    cut = limits.replace("params  = {tm2_scale = 0.682}", "params  = {}")
    assert cut != limits
    (tmp_path / "cut.limits.toml").write_text(cut)
    data = committed_data()
    data["limits"] = str(tmp_path / "cut.limits.toml")
    with pytest.raises(DesignError, match="corner ff_cold has no tm2_scale"):
        Flow(load_design(write(tmp_path, data)), swept_tables)


def test_flow_without_the_kit_metal_data(tmp_path, swept_tables, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ValueError, match="no such ITF file"):
        Flow(absolute(load_design(DESIGN)), swept_tables)


def test_missing_limits_file(tmp_path, swept_tables):
    data = committed_data()
    data["limits"] = str(tmp_path / "absent.limits.toml")
    with pytest.raises(DesignError, match="no such limits file"):
        Flow(load_design(write(tmp_path, data)), swept_tables)


def test_tables_without_manifest(tmp_path):
    design = absolute(load_design(DESIGN))
    with pytest.raises(TableLookupError, match="manifest.json: no such manifest"):
        Flow(design, tmp_path)


# ---------------------------------------------------------------------------
# Gate-bias network
# ---------------------------------------------------------------------------

def test_gate_bias_network_by_hand(flow, sized):
    _, _, extra = sized
    network = extra["gate_bias"]
    design = flow.design["gate_bias"]

    # taps 0.44, 0.6 and 0.76 V are 11, 15 and 19 units of 0.04 V
    assert network["unit_v"] == pytest.approx(0.04)
    assert network["taps"] == [11, 15, 19]
    unit = network["unit_resistor"]
    assert unit["ohm"] == pytest.approx(0.04 / (design["current_ua"] * 1e-6))
    # kit rppd: 70 ohm um / w plus 260 ohm a square over w + 6 nm
    assert 140 + 260 * unit["l_um"] / 0.506 == pytest.approx(unit["ohm"], rel=2e-4)

    # bypass: C of the tap's squares against 1 / (2 pi f R) with R the units below it
    mim = flow.mim["tt"]
    for tap, entry in zip(network["taps"], network["bypass"]):
        needed = 1 / (2 * math.pi * design["pole_khz"] * 1e3 * tap * unit["ohm"])
        drawn = entry["count"] * mim.capacitance(entry["side_um"], entry["side_um"])
        assert needed <= drawn < needed * 1.01
        assert entry["side_um"] <= design["bypass_side_um"]


@pytest.mark.parametrize("gates, message", [
    ([0.1, 0.3, 0.5005], "whole millivolts"),
    ([0.0, 0.0], "no tap above VSS"),
    ([0.1, 0.1, 0.3], "two sections on one tap"),
], ids=["fraction of a millivolt", "all on VSS", "shared tap"])
def test_broken_gate_bias(flow, gates, message):
    other = moved(flow)
    other.design["varactor"]["gate_bias_v"] = gates
    with pytest.raises(DesignError, match=message):
        other.gate_bias_network(flow.mirror(60e-6))


@pytest.mark.parametrize("key, value, message", [
    ("current_ua", 500.0, "shorter than its 0.5 um width"),
    ("pmos_ratio", 1, "under the 0.15 um minimum"),
], ids=["unit too short", "copy too narrow"])
def test_gate_bias_without_solution(flow, key, value, message):
    other = moved(flow)
    other.design["gate_bias"][key] = value
    if key == "pmos_ratio":
        other.design["gate_bias"]["current_ua"] = 0.05
    with pytest.raises(NoSolution, match=message):
        other.gate_bias_network(flow.mirror(60e-6))


@pytest.mark.parametrize("length_um", [1.0, 0.5], ids=["reference's length", "shorter"])
def test_gate_bias_copy_follows_the_reference(flow, swept_tables, length_um):
    # 6 uA from a reference of 56 uA in 6.2 um is 0.664 um, rounded up to the grid
    other = moved(flow)
    other.design["gate_bias"]["length_um"] = length_um
    mirror = flow.mirror(56e-6)
    network = other.gate_bias_network(mirror)
    copied = other.design["gate_bias"]["current_ua"] * other.design["gate_bias"]["pmos_ratio"]
    drawn = mirror["finger_width"] * mirror["reference_fingers"]
    scaled = math.ceil(copied * 1e-6 / 56e-6 * drawn / 0.01) * 0.01
    if length_um == flow.design["tail"]["length_um"]:
        assert network["nmos"]["w_um"] == pytest.approx(scaled)
    else:
        table = DeviceTable(swept_tables, "tt", "nmos", length_um)
        density = float(table("ids", mirror["gate"], flow.typical.vdd / 2, 0.0))
        assert network["nmos"]["w_um"] == pytest.approx(
            math.ceil(copied * 1e-6 / density / 0.01) * 0.01)


def test_gate_bias_branches_come_out_of_the_power_budget(flow):
    other = moved(flow)
    tail, reference, supply = flow.bias()
    other.design["gate_bias"]["current_ua"] *= 2
    more_tail, more_reference, _ = other.bias()
    assert (tail + reference) - (more_tail + more_reference) == pytest.approx(
        gate_bias_branches(flow.design))


# ---------------------------------------------------------------------------
# Window without the layout parasitics
# ---------------------------------------------------------------------------

def test_window_bottom_is_placed_on_the_extracted_node(flow, baseline):
    assert not flow.bottom_without_parasitics
    candidate = committed_candidate()
    flow.check(candidate)
    lowest = flow.f_low + 0.5 * flow.design["frequency"]["low_margin_ghz"] * 1e9
    assert candidate.results["tt"].f_min <= lowest
    # the parasitics only lower the range
    assert candidate.schematic.f_min > candidate.results["tt"].f_min
    assert candidate.schematic.f_max > candidate.results["tt"].f_max


def test_window_bottom_without_parasitics_is_missed(flow, baseline):
    # The committed sizes reach the bottom only with the layout's capacitance,
    # so asking for it on the schematic fails the window by name.
    other = moved(flow)
    other.bottom_without_parasitics = True
    with pytest.raises(NoSolution, match="GHz without layout parasitics") as caught:
        other.check(committed_candidate())
    assert caught.value.quantity == "tuning window"


# ---------------------------------------------------------------------------
# Routing resistance and the swing in sizing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("resistance, fails", [
    (0.0, False),
    (0.6, True),
    (1.0, True),
], ids=["without routing", "0.6 ohm", "1.0 ohm"])
def test_routing_resistance_counts_in_start_up(flow, baseline, resistance, fails):
    # The committed design's worst alpha sits a few percent over its
    # requirement at ss_hot, and enough routing resistance takes that margin.
    sizes = committed_candidate().sizes
    sizes.series_resistance = resistance
    ratio, corner = flow.worst_alpha(sizes)
    committed = min(result.alpha.min() for result in baseline.values()) / flow.alpha_needed
    if fails:
        assert ratio < 1 < committed
    else:
        assert ratio > committed


def test_top_of_the_window_is_set_in_oscillation(flow, baseline):
    typical = baseline["tt"]
    index = int(np.argmin(typical.tune))
    # the swing lowers the top of the range, which the fixed capacitor absorbs
    assert typical.frequency[index] < typical.small_signal_frequency[index]
    assert typical.oscillating_capacitance[index] > typical.capacitance[index]
    rest_of_margin = 0.5 * flow.design["frequency"]["high_margin_ghz"] * 1e9
    assert typical.f_max >= flow.f_high - rest_of_margin


@pytest.mark.parametrize("current_ua, fails", [(101.4, False), (101.5, True)],
                         ids=["unit just long enough", "unit just too short"])
def test_gate_bias_unit_length_limit(flow, current_ua, fails):
    # 0.04 V over the current against 140 ohm + 260 ohm x 0.495 / 0.506 = 394.4 ohm,
    # where the length rounds down to 0.49 um
    other = moved(flow)
    other.design["gate_bias"]["current_ua"] = current_ua
    if fails:
        with pytest.raises(NoSolution, match="shorter than its 0.5 um width"):
            other.gate_bias_network(flow.mirror(60e-6))
    else:
        unit = other.gate_bias_network(flow.mirror(60e-6))["unit_resistor"]
        assert unit["l_um"] >= unit["w_um"]


@pytest.mark.parametrize("width_um, fails", [(0.1495, False), (0.1395, True)],
                         ids=["copy at the minimum", "copy one grid step under"])
def test_gate_bias_copy_width_limit(flow, swept_tables, width_um, fails):
    mirror = flow.mirror(60e-6)
    network = flow.design["gate_bias"]
    table = DeviceTable(swept_tables, "tt", "nmos", network["length_um"])
    density = float(table("ids", mirror["gate"], flow.typical.vdd / 2, 0.0))
    if network["length_um"] == flow.design["tail"]["length_um"]:
        density = mirror["reference_current"] / (mirror["finger_width"]
                                                 * mirror["reference_fingers"])
    other = moved(flow)
    other.design["gate_bias"]["current_ua"] = width_um * density / network["pmos_ratio"] * 1e6
    if fails:
        with pytest.raises(NoSolution, match="under the 0.15 um minimum"):
            other.gate_bias_network(mirror)
    else:
        assert other.gate_bias_network(mirror)["nmos"]["w_um"] == pytest.approx(0.15)
