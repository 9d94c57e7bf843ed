# ============================================================================
# test_schematic.py : xschem views written from the sizes
# ============================================================================

import copy
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from chainsizer import schematic
from chainsizer.gmid import MimTable
from chainsizer.sizing import rppd_length
from chainsizer.vco import DesignError
from conftest import ngspice_batch, xschem_netlist

ROOT  = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "vco_sizes.json"
OWN   = {"vco_pair", "vco_tail", "vco_varactor", "vco_bias", "vco_core", "inductor3"}

RUN_TIMEOUT = 60            # s per chainsizer command
TAP_TOLERANCE  = 0.03       # tap voltage against the tool's target, tt
POLE_TOLERANCE = 0.05       # bypass pole against the ladder by hand
POLE_LIMIT_HZ  = 100e3      # ten times below 1 MHz


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


# ---------------------------------------------------------------------------
# Netlist of the written views
# ---------------------------------------------------------------------------

def netlist(folder, cell):
    """xschem's SPICE netlist of one written cell, as `make netlists` makes it."""
    return xschem_netlist(folder, cell, subcircuit=True)


@pytest.fixture(scope="module")
def core(sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    schematic.write(sizes, folder)
    return folder, netlist(folder, "vco_core")


def instances(text):
    """(subcircuit, instance line) of every X line, by the .subckt around it."""
    found, current = [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
        elif words[0][0] in "xX":
            found.append((current, line))
    return found


def parameters(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def device(text, cell, name):
    for subcircuit, line in instances(text):
        if subcircuit == cell and line.split()[0] == name:
            return parameters(line)
    pytest.fail(f"no {name} in {cell}")


# ---------------------------------------------------------------------------
# Written sizes
# ---------------------------------------------------------------------------

def test_every_view_names_its_generator(core):
    folder, _ = core
    for path in sorted(folder.glob("*.s[cy][hm]")):
        second = path.read_text().splitlines()[1]
        assert second.startswith(f"* written by {schematic.GENERATOR}"), path.name


def test_devices_carry_the_sizes(core, sizes):
    _, text = core
    pair, tail, reference = sizes["pair"], sizes["tail"], sizes["reference"]
    assert device(text, "vco_pair", "XM1") == {
        "w": f"{pair['w_um']:g}u", "l": f"{pair['l_um']:g}u", "ng": str(pair["ng"]), "m": "1"}
    assert device(text, "vco_tail", "XM1")["w"] == f"{tail['w_um']:g}u"
    assert device(text, "vco_tail", "XM2")["w"] == f"{reference['w_um']:g}u"
    section = sizes["varactor"][0]
    assert device(text, "vco_varactor", "XM1")["ng"] == str(section["ng"])

    spiral = sizes["tank"]["spiral"]
    assert device(text, "vco_core", "XL1") == {
        "w": f"{spiral['w_um']:g}e-6", "s": f"{spiral['s_um']:g}e-6",
        "d": f"{spiral['d_um']:g}e-6", "nr_r": str(spiral["turns"])}
    assert device(text, "vco_core", "XCF")["w"] == f"{sizes['fixed_capacitor']['side_um']:g}e-6"
    for index, section in enumerate(sizes["varactor"], start=1):
        for side in "PN":
            coupling = device(text, "vco_core", f"XCC{index}{side}")
            assert coupling["w"] == coupling["l"] == f"{section['coupling_side_um']:g}e-6"


def test_six_varactor_halves_on_their_taps(core, sizes):
    _, text = core
    halves = [line.split() for cell, line in instances(text)
              if cell == "vco_core" and line.split()[-1] == "vco_varactor"]
    assert len(halves) == 2 * len(sizes["varactor"])
    gates = sorted(words[1] for words in halves)
    assert gates == sorted(f"G{index}{side}" for index in range(1, 4) for side in "PN")


def test_no_own_subcircuit_carries_m(core):
    _, text = core
    for cell, line in instances(text):
        words = line.split()
        model = next((word for word in reversed(words) if "=" not in word), "")
        if model in OWN:
            assert "m" not in parameters(line), f"{cell}: {line}"


def test_bias_string_has_a_unit_per_tap_step(core, sizes):
    _, text = core
    network = sizes["gate_bias"]
    units = [line for cell, line in instances(text)
             if cell == "vco_bias" and line.split()[-5] == "rppd"]
    assert len(units) == max(network["taps"])
    for line in units:
        assert parameters(line)["l"] == f"{network['unit_resistor']['l_um']:g}e-6"


def test_startup_bench_probes_every_stressed_junction(sizes):
    vectors = dict(schematic.stress_vectors(len(sizes["varactor"])))
    assert vectors["vs_pair_gd"] == "v(outp) - v(outn)"
    for index in range(1, len(sizes["varactor"]) + 1):
        for side in "pn":
            gate = f"v(xdut.g{index}{side})"
            assert vectors[f"vs_var{index}{side}_gs"] == f"{gate} - v(vtune)"
            assert vectors[f"vs_var{index}{side}_gw"] == f"{gate} - v(vdd)"
    bench = (ROOT / "xschem" / "tb_startup.sch").read_text()
    for name in vectors:
        assert f"let {name} = " in bench


# ---------------------------------------------------------------------------
# Broken sizes
# ---------------------------------------------------------------------------

def test_sections_of_different_sizes_fail(sizes, tmp_path):
    broken = copy.deepcopy(sizes)
    broken["varactor"][1]["ng"] += 1
    with pytest.raises(DesignError, match="different sizes"):
        schematic.write(broken, tmp_path)


def test_missing_gate_bias_fails(sizes, tmp_path):
    broken = copy.deepcopy(sizes)
    del broken["gate_bias"]
    with pytest.raises(DesignError, match="gate_bias"):
        schematic.write(broken, tmp_path)


def test_taps_short_of_the_sections_fail(sizes, tmp_path):
    broken = copy.deepcopy(sizes)
    broken["gate_bias"]["taps"] = broken["gate_bias"]["taps"][:-1]
    broken["gate_bias"]["bypass"] = broken["gate_bias"]["bypass"][:-1]
    with pytest.raises(DesignError, match="taps"):
        schematic.write(broken, tmp_path)


def test_unset_kit_fails(sizes, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DesignError, match="PDK_ROOT"):
        schematic.write(sizes, tmp_path)


def test_wrong_kit_fails(sizes, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DesignError, match="no kit xschem symbols"):
        schematic.write(sizes, tmp_path)


def test_command_on_garbled_sizes_fails(tmp_path):
    garbled = tmp_path / "sizes.json"
    garbled.write_text("{\"tank\": ")
    result = subprocess.run(["python3", "-m", "chainsizer", "schematic", str(garbled),
                             "--out", str(tmp_path / "out")], cwd=ROOT,
                            capture_output=True, text=True, timeout=RUN_TIMEOUT)
    assert result.returncode == 1
    assert "not JSON" in result.stderr
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------------------
# rppd length by hand
# ---------------------------------------------------------------------------

def kit_rppd(width, length):
    """The kit symbol's nominal rppd value, b = 0, in ohm (SI lengths)."""
    return 70.0e-6 / width + 260.0 * length / (width + 6.0e-9)


@pytest.mark.parametrize("ohm", [20e3, 100e3])
def test_rppd_length_by_hand(ohm):
    length = rppd_length(ohm, 0.5)
    # 20 kohm: (20000 - 140) * 0.506 / 260 = 38.65 um
    if ohm == 20e3:
        assert length == pytest.approx(38.65, abs=0.005)
    assert kit_rppd(0.5e-6, length * 1e-6) == pytest.approx(ohm, rel=2e-4)


def test_rppd_shorter_than_wide_fails():
    with pytest.raises(DesignError, match="shorter"):
        rppd_length(200.0, 0.5)


# ---------------------------------------------------------------------------
# Gate-bias network by simulation
# ---------------------------------------------------------------------------

CORNERS = {"tt": ("tt", 27, 1.2, "typ"), "ff_cold": ("ff", -40, 1.32, "bcs")}


def bias_deck(core_folder, corner, tap=None, reference_ua=None):
    process, temperature, vdd, passive = CORNERS[corner]
    folder, _ = core_folder
    lines = [f"* gate-bias network at {corner}",
             f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{passive}",
             f".lib cornerCAP.lib cap_{passive}", f".temp {temperature}",
             f".include {folder / 'bias.spice'}",
             f"vdd vdd 0 {vdd}", f"ibias vdd ibias {reference_ua:g}u",
             "xt tail ibias 0 vco_tail", "vt tail 0 0.5",
             "xb ibias vg1 vg2 vg3 vdd 0 vco_bias"]
    if tap is None:
        control = ["op", *(f'echo "vg{index} = $&v(vg{index})"' for index in (1, 2, 3))]
    else:
        lines.append(f"iprobe 0 {tap} dc 0 ac 1")
        control = ["ac dec 100 100 10meg", f"let z = abs(v({tap}))",
                   "meas ac z_dc find z at=100", "let z_pole = z_dc / sqrt(2)",
                   "meas ac pole when z=z_pole", 'echo "pole_hz = $&pole"']
    lines += [".control", "set num_threads=1", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, deck):
    """Figures that the deck echoes as NAME = VALUE lines."""
    printed = ngspice_batch(folder, deck)
    return dict((name, float(value)) for name, value in
                re.findall(r"^(\w+) = (\S+)$", printed, re.MULTILINE))


@pytest.fixture(scope="module")
def bias_netlists(core):
    folder, _ = core
    text = netlist(folder, "vco_bias") + netlist(folder, "vco_tail")
    (folder / "bias.spice").write_text(text)
    return core


def test_taps_at_tt_by_simulation(bias_netlists, sizes, tmp_path):
    network = sizes["gate_bias"]
    figures = run_ngspice(tmp_path, bias_deck(bias_netlists, "tt", None,
                                              sizes["bias"]["reference_current_ua"]))
    for index, tap in enumerate(network["taps"], start=1):
        target = tap * network["unit_v"]
        assert figures[f"vg{index}"] == pytest.approx(target, rel=TAP_TOLERANCE), (
            f"VG{index}: {figures[f'vg{index}']:.4f} V simulated, {target:.3f} V sized")


def ladder_pole(network, mim, tap_index):
    """-3 dB frequency of the string's impedance at one tap, by nodal analysis."""
    taps = network["taps"]
    units = max(taps)
    resistance = kit_rppd(network["unit_resistor"]["w_um"] * 1e-6,
                          network["unit_resistor"]["l_um"] * 1e-6)
    capacitance = np.zeros(units)
    for tap, entry in zip(taps, network["bypass"]):
        capacitance[tap - 1] = entry["count"] * mim.capacitance(entry["side_um"],
                                                                entry["side_um"])
    node = taps[tap_index] - 1

    def impedance(frequency):
        admittance = np.zeros((units, units), dtype=complex)
        for index in range(units):
            admittance[index, index] += 1j * 2 * np.pi * frequency * capacitance[index]
            admittance[index, index] += 1 / resistance
            if index > 0:
                admittance[index, index - 1] -= 1 / resistance
                admittance[index - 1, index] -= 1 / resistance
                admittance[index - 1, index - 1] += 1 / resistance
        current = np.zeros(units)
        current[node] = 1.0
        return abs(np.linalg.solve(admittance, current)[node])

    corner = impedance(1.0) / np.sqrt(2)
    return 10 ** brentq(lambda exponent: impedance(10 ** exponent) - corner, 1.0, 8.0,
                        xtol=1e-6)


def test_ladder_pole_catches_halved_capacitors(sizes, swept_tables):
    network = copy.deepcopy(sizes["gate_bias"])
    mim = MimTable(swept_tables, "tt")
    full = ladder_pole(network, mim, 0)
    for entry in network["bypass"]:
        entry["side_um"] /= math.sqrt(2)
    assert ladder_pole(network, mim, 0) > 1.9 * full


@pytest.mark.parametrize("tap_index", [0, 1, 2])
def test_bypass_pole_by_simulation(bias_netlists, sizes, swept_tables, tmp_path, tap_index):
    network = sizes["gate_bias"]
    reference = sizes["bias"]["reference_current_ua"]
    tap = f"vg{tap_index + 1}"
    typical = run_ngspice(tmp_path / "tt", bias_deck(bias_netlists, "tt", tap, reference))
    by_hand = ladder_pole(network, MimTable(swept_tables, "tt"), tap_index)
    assert typical["pole_hz"] == pytest.approx(by_hand, rel=POLE_TOLERANCE)

    # best-case passives put the pole highest
    fast = run_ngspice(tmp_path / "ff", bias_deck(bias_netlists, "ff_cold", tap, reference))
    assert fast["pole_hz"] <= POLE_LIMIT_HZ, f"{tap}: pole at {fast['pole_hz']:.0f} Hz"
