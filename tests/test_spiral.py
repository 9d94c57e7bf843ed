# ============================================================================
# test_spiral.py : inductor3 spiral model, subcircuit and PCell
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from chainsizer.spiral import (ITF_RELATIVE, PCELL_DEFAULT, PCELL_ESTIMATE, Geometry, Spiral,
                               SpiralError, read_itf, subcircuit)

from figures import parse

REPOSITORY      = Path(__file__).resolve().parents[1]
COMMAND_TIMEOUT = 60        # s
NGSPICE_TIMEOUT = 20        # s
BOLTZMANN       = 1.380649e-23
MU0             = 4e-7 * math.pi

# temperature (C) and tm2_scale of the sign-off corners
CORNERS = {"tt": (27.0, 1.0), "ss_hot": (125.0, 1.318), "ff_cold": (-40.0, 0.682)}

NAMES = ["w_um", "s_um", "d_um", "turns", "d_min_um", "d_out_um", "frequency_ghz", "temp_c",
         "tm2_scale", "l_nh", "l_wheeler_nh", "r_ohm", "q", "l_eff_nh", "r_eff_ohm", "q_eff",
         "srf_ghz", "k_halves", "node_c_ff", "node_g_us", "length_um"]


@pytest.fixture(scope="module")
def stack():
    return read_itf()


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


def run(command, timeout=COMMAND_TIMEOUT, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout, **options)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past {timeout} s")


def inductor(*arguments, environment=None):
    return run([sys.executable, "-m", "chainsizer", "inductor", *arguments], cwd=REPOSITORY,
               env=environment)


# ---------------------------------------------------------------------------
# Inductance
# ---------------------------------------------------------------------------

def test_current_sheet_agrees_with_wheeler(stack):
    spiral = Spiral(Geometry(7.0, 5.0, 190.0, 2), stack)
    assert spiral.l_sheet == pytest.approx(spiral.wheeler(), rel=0.10)


def test_winding_agrees_with_pcell_estimate(stack):
    # the PCell's estimate leaves out the 31 um feeds, so l_sheet is compared, not l_diff
    spiral = Spiral(Geometry(**PCELL_DEFAULT), stack)
    assert PCELL_ESTIMATE["inductance"] == 221.5e-12
    assert spiral.l_sheet == pytest.approx(PCELL_ESTIMATE["inductance"], rel=0.10)


# ---------------------------------------------------------------------------
# Series resistance by hand
# ---------------------------------------------------------------------------

def test_resistance_at_ss_hot_by_hand(stack):
    frequency = 10e9
    w, s, d = 7.0, 5.0, 190.0
    rise = 125 - 27
    corner = math.sqrt(2) - 1

    # TopMetal2
    rho2   = 0.011 * 3e-6 * 1.318 * (1 + 3800e-6 * rise)
    skin2  = math.sqrt(rho2 / (math.pi * frequency * MU0))
    thick2 = skin2 * (1 - math.exp(-3e-6 / skin2))

    # TopMetal1, scaled by tm2_scale as well
    rho1   = 0.018 * 2e-6 * 1.318 * (1 + 3700e-6 * rise)
    skin1  = math.sqrt(rho1 / (math.pi * frequency * MU0))
    thick1 = skin1 * (1 - math.exp(-2e-6 / skin1))

    # centre lines, um
    inner   = 8 * corner * (d + w)
    outer   = 8 * corner * (d + 2 * (w + s + 0.01) + w)
    winding = inner + outer - 2 * (w + s) + 2 * corner * (w + s)

    # x_via from inductors_code.py is x_cross 7.445 (w/sqrt(2) + s/2 on the 5 nm grid),
    # plus 2.07 + 0.01 for the via offset, plus 0.01. The drawn bridge ends at x_via + w.
    x_via  = 7.445 + 2.08 + 0.01
    bridge = 2 * (x_via + w) + corner * (w + s)
    feed   = 2 * w + s + 31

    # series sum, lengths over the width in um
    r_tm2 = rho2 * (winding - bridge) / (w * thick2)
    r_tm1 = rho1 * (2 * feed + bridge) / (w * thick1)
    r_via = 4 * 1.1 / 9

    spiral = Spiral(Geometry(w, s, d, 2), stack, frequency, 125.0, 1.318)
    assert spiral.r_tm2 == pytest.approx(r_tm2, rel=0.01)
    assert spiral.r_tm1 == pytest.approx(r_tm1, rel=0.01)
    assert spiral.r_via == pytest.approx(r_via, rel=0.01)
    assert spiral.r_diff == pytest.approx(r_tm2 + r_tm1 + r_via, rel=0.01)


# ---------------------------------------------------------------------------
# Shunt elements and halves by hand
# ---------------------------------------------------------------------------

EPSILON0 = 8.8541878128e-12


def test_node_admittance_by_hand(stack):
    w, s, d = 7.0, 5.0, 190.0
    corner = math.sqrt(2) - 1
    omega = 2 * math.pi * 10e9

    # oxide under TopMetal2 and TopMetal1 from the ITF stack, um over ER
    below_tm1 = (1.34 + 3 * 1.03 + 0.92 + 0.64) / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85
    below_tm2 = 4.8 / 4.1 + below_tm1
    oxide2 = EPSILON0 / (below_tm2 * 1e-6)
    oxide1 = EPSILON0 / (below_tm1 * 1e-6)
    gap = EPSILON0 * 4.1 / 2.8e-6

    # quarter of the winding and one feed at each end, um2
    winding = (8 * corner * (d + w) + 8 * corner * (d + 2 * (w + s + 0.01) + w)
               - 2 * (w + s) + 2 * corner * (w + s))
    feed = 2 * w + s + 31
    end = (w * winding / 4 + w * feed) * 1e-12
    oxide = oxide2 * w * winding / 4 * 1e-12 + oxide1 * w * feed * 1e-12

    # substrate of 50 ohm cm to pi d_out / 8, three overlaps of w by w
    outer = d + 4 * w + 2 * (s + 0.01)
    depth = math.pi * outer * 1e-6 / 8
    substrate = end / (0.5 * depth) + 1j * omega * 11.9 * EPSILON0 * end / depth
    bridge = gap * 3 * w * w * 1e-12
    expected = (1j * omega * oxide * substrate / (1j * omega * oxide + substrate)
                + 2j * omega * bridge)

    node = Spiral(Geometry(w, s, d, 2), stack).node_admittance(10e9)
    assert node.imag == pytest.approx(expected.imag, rel=0.01)
    assert node.real == pytest.approx(expected.real, rel=0.01)


def test_coupling_of_halves_by_hand(stack):
    w, s, d = 7.0, 5.0, 190.0
    spiral = Spiral(Geometry(w, s, d, 2), stack)

    # adjacent lines of the two halves over half the winding, 3 um TopMetal2
    pair = MU0 / math.pi * spiral.winding / 2 * 1e-6 * math.log((w + s) / (0.2235 * (w + 3)))
    assert spiral.l_pair == pytest.approx(pair, rel=0.01)
    assert spiral.k_halves == pytest.approx((spiral.l_diff - pair) / (spiral.l_diff + pair),
                                            rel=0.01)
    assert 2 * spiral.l_half * (1 + spiral.k_halves) == pytest.approx(spiral.l_diff, rel=1e-9)


def test_self_resonance_against_ngspice(stack, tmp_path):
    geometry = Geometry(7.0, 5.0, 190.0, 2)
    output = simulate(tmp_path, "* inductor3 self-resonance", [
        ".param tm2_scale=1.0",
        instance("X1", "a1 c1 b1 0", geometry),
        "I1 b1 a1 dc 0 ac 1",
        ".ac dec 400 10e9 200e9",
        ".control", "run",
        "let reactance = imag(v(a1) - v(b1))",
        "meas ac f_zero when reactance=0 fall=1",
        "echo \"srf = $&f_zero\"",
        ".endc"])
    simulated = printed(output, "srf").real
    assert Spiral(geometry, stack).self_resonance() == pytest.approx(simulated, rel=0.01)


# ---------------------------------------------------------------------------
# Turns
# ---------------------------------------------------------------------------

def assert_rises_with_turns(spirals):
    ordered = sorted(spirals, key=lambda spiral: spiral.turns)
    for lower, upper in zip(ordered, ordered[1:]):
        assert upper.turns > lower.turns, "two spirals with the same turns"
        assert upper.l_diff > lower.l_diff, f"L falls from {lower.turns} to {upper.turns} turns"
        assert upper.r_diff > lower.r_diff, f"R falls from {lower.turns} to {upper.turns} turns"


@pytest.mark.parametrize("turns", [(2, 3, 4), (4, 3, 2)], ids=["rising", "falling"])
def test_l_and_r_rise_with_turns(stack, turns):
    spirals = [Spiral(Geometry(5.0, 2.1, 180.0, count), stack) for count in turns]
    step = 1 if turns[0] < turns[-1] else -1
    for name in ("l_diff", "r_diff"):
        values = [getattr(spiral, name) for spiral in spirals]
        assert all(step * (later - earlier) > 0 for earlier, later in zip(values, values[1:])), \
            f"{name} over turns {turns}: {values}"
    assert_rises_with_turns(spirals)


@pytest.mark.parametrize("turns", [(2, 3, 4), (4, 3, 2)], ids=["rising", "falling"])
def test_rise_check_catches_a_fall(turns):
    falling = [SimpleNamespace(turns=count, l_diff=1 / count, r_diff=count) for count in turns]
    with pytest.raises(AssertionError, match="L falls"):
        assert_rises_with_turns(falling)


# ---------------------------------------------------------------------------
# ngspice subcircuit
# ---------------------------------------------------------------------------
# The differential instance leaves LC open, so ngspice warns of a singular
# matrix at the operating point. The AC and noise results are not affected.

def ngspice(folder, title, body):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "inductor3.spice").write_text(subcircuit(read_itf()))
    (folder / "deck.spice").write_text("\n".join([title, ".include inductor3.spice", *body,
                                                  ".end", ""]))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = run([executable, "-b", "deck.spice"], cwd=folder, env=environment,
                 timeout=NGSPICE_TIMEOUT)
    return result, result.stdout + result.stderr


def simulate(folder, title, body):
    result, output = ngspice(folder, title, body)
    assert result.returncode == 0, f"ngspice exited {result.returncode}\n{output[-2000:]}"
    return output


def printed(text, name):
    """A value that ngspice printed as 'name = real' or 'name = real,imaginary'."""
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    assert match, f"no '{name} = ...' line in the ngspice output:\n{text[-2000:]}"
    try:
        value = complex(*(float(part) for part in match.group(1).split(",")))
    except (TypeError, ValueError):
        pytest.fail(f"{name} is not a number: {match.group(0)!r}")
    assert math.isfinite(abs(value)), match.group(0)
    return value


def instance(name, nodes, geometry):
    return (f"{name} {nodes} inductor3 w={geometry.w}e-6 s={geometry.s}e-6 d={geometry.d}e-6 "
            f"nr_r={geometry.turns}")


@pytest.mark.parametrize("text", [
    "",
    "v(a1)-v(b1) = \n",
    "v(a1)-v(b1) = 1.2e+01,1.1e+02,3\n",
    "v(a1)-v(b1) = 1.2e+01,ohm\n",
    "v(a1)-v(b1) = nan,1.1e+02\n",
    "v(a1) = 1.2e+01,1.1e+02\n",
])
def test_garbled_ngspice_output_fails(text):
    with pytest.raises((AssertionError, pytest.fail.Exception)):
        printed(text, "v(a1)-v(b1)")


@pytest.mark.parametrize("temperature", [125.0, 70.0])
def test_subcircuit_impedance_matches_model(stack, tmp_path, temperature):
    geometry = Geometry(7.0, 5.0, 190.0, 2)
    output = simulate(tmp_path, "* inductor3 against the Python model", [
        ".param tm2_scale=1.318",
        f".temp {temperature:g}",
        instance("X1", "a1 c1 b1 0", geometry),
        "I1 b1 a1 dc 0 ac 1",
        instance("X2", "a2 0 a2 0", geometry),
        "I2 0 a2 dc 0 ac 1",
        ".ac lin 1 10e9 10e9",
        ".control", "run", "print v(a1)-v(b1) v(a2)", ".endc"])

    spiral = Spiral(geometry, stack, 10e9, temperature, 1.318)
    for name, mode in (("v(a1)-v(b1)", "differential"), ("v(a2)", "common")):
        expected = spiral.impedance(10e9, mode)
        simulated = printed(output, name)
        assert abs(simulated - expected) <= 0.01 * abs(expected), \
            f"{mode}: ngspice {simulated:.4g}, model {expected:.4g}"


def test_subcircuit_noise_is_nyquist(stack, tmp_path):
    geometry = Geometry(7.0, 5.0, 190.0, 2)
    output = simulate(tmp_path, "* inductor3 thermal noise", [
        ".param tm2_scale=1.318",
        ".temp 125",
        instance("X1", "a1 c1 b1 0", geometry),
        "I1 b1 a1 dc 0 ac 1",
        ".noise v(a1,b1) I1 lin 1 10e9 10e9",
        ".control", "run", "setplot noise1", "print onoise_spectrum", ".endc"])

    density = printed(output, "onoise_spectrum")
    assert density.imag == 0
    resistance = Spiral(geometry, stack, 10e9, 125.0, 1.318).impedance(10e9).real
    assert density.real ** 2 == pytest.approx(4 * BOLTZMANN * 398.15 * resistance, rel=0.02)


# ---------------------------------------------------------------------------
# Metal data
# ---------------------------------------------------------------------------

def kit_itf():
    return (kit_root() / ITF_RELATIVE).read_text()


def edited(layer, change):
    def write(path):
        lines = []
        for line in kit_itf().splitlines():
            if re.match(rf"\s*(CONDUCTOR|VIA)\s+{layer}\s", line):
                line = change(line)
            if line is not None:
                lines.append(line)
        path.write_text("\n".join(lines) + "\n")
    return write


def appended(text):
    return lambda path: path.write_text(kit_itf() + text)


BROKEN_ITF = [
    ("missing file",   lambda path: None,                               ": no such ITF file"),
    ("unreadable",     appended("CONDUCTOR TopMetal3 THICKNESS=3.0\n"), r":\d+: unreadable line"),
    ("no rpsq",        edited("TopMetal2", lambda line: re.sub(r"RPSQ=\S+", "", line)),
     r":\d+: CONDUCTOR TopMetal2 has no positive RPSQ"),
    ("zero rpsq",      edited("TopMetal2", lambda line: re.sub(r"RPSQ=\S+", "RPSQ=0", line)),
     r":\d+: CONDUCTOR TopMetal2 has no positive RPSQ"),
    ("no topmetal1",   edited("TopMetal1", lambda line: None),         ": no CONDUCTOR TopMetal1"),
    ("no topvia2",     edited("TopVia2", lambda line: None),           ": no VIA TopVia2"),
    ("binary",         lambda path: path.write_bytes(b"\xff\xfe\x00\x81CONDUCTOR\x00"),
     ": not a text file"),
]


@pytest.mark.parametrize("write, message", [case[1:] for case in BROKEN_ITF],
                         ids=[case[0] for case in BROKEN_ITF])
def test_broken_itf_fails(tmp_path, write, message):
    path = tmp_path / "broken.itf"
    write(path)
    with pytest.raises(SpiralError, match=re.escape(str(path)) + message):
        read_itf(path)


def test_missing_itf_fails_in_command(tmp_path):
    path = tmp_path / "absent.itf"
    result = inductor("--itf", str(path))
    assert result.returncode == 1, result.stdout
    assert result.stdout == ""
    assert result.stderr == f"chainsizer inductor: {path}: no such ITF file\n"


def test_wrong_kit_fails(tmp_path, monkeypatch):
    wrong = tmp_path / "nokit"
    wrong.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(wrong))
    with pytest.raises(SpiralError, match=re.escape(str(wrong / ITF_RELATIVE)) + ": no such"):
        read_itf()

    result = inductor(environment=dict(os.environ))
    assert result.returncode == 1, result.stdout
    assert result.stdout == ""
    assert re.fullmatch(r"chainsizer inductor: .*/nokit/.*: no such ITF file\n", result.stderr), \
        result.stderr


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiralError, match="PDK_ROOT is not set"):
        read_itf()


# ---------------------------------------------------------------------------
# PCell minimum
# ---------------------------------------------------------------------------

def test_d_under_minimum_fails():
    message = r"spiral d 30 um is under the PCell's minimum 50\.59 um"
    with pytest.raises(SpiralError, match=message):
        Geometry(5.0, 2.1, 30.0, 2).drawn()


def test_d_at_minimum_passes_and_grid_step_under_fails():
    assert Geometry(5.0, 2.1, 50.59, 2).drawn()["dmin"] <= 50.59
    with pytest.raises(SpiralError, match="under the PCell's minimum 50.59 um"):
        Geometry(5.0, 2.1, 50.58, 2).drawn()

    # 104.59 um lies on the grid of d, so the minimum itself is tested here
    assert Geometry(10.0, 5.0, 104.59, 2).drawn()["dmin"] == pytest.approx(104.59)
    with pytest.raises(SpiralError, match="under the PCell's minimum 104.59 um"):
        Geometry(10.0, 5.0, 104.58, 2).drawn()


def test_named_minimum_is_accepted():
    with pytest.raises(SpiralError) as refused:
        Geometry(7.0, 5.0, 30.0, 2).drawn()
    named = float(re.search(r"minimum (\S+) um", str(refused.value)).group(1))
    Geometry(7.0, 5.0, named, 2).drawn()


@pytest.mark.parametrize("turns", [1, 2.5])
def test_bad_turns_fail(turns):
    with pytest.raises(SpiralError, match="turns must be a whole number of at least 2"):
        Geometry(5.0, 2.1, 180.0, turns)


# argparse refuses a non-integer count itself, with its usual exit code 2
@pytest.mark.parametrize("arguments, code, message", [
    (["--d", "30"],      1, r"chainsizer inductor: spiral d 30 um is under .* minimum 50\.59 um"),
    (["--turns", "1"],   1, r"chainsizer inductor: spiral turns must be a whole number"),
    (["--turns", "2.5"], 2, r"chainsizer inductor: error: argument --turns: invalid int value"),
], ids=["d 30", "turns 1", "turns 2.5"])
def test_command_refuses_geometry(arguments, code, message):
    result = inductor(*arguments)
    assert result.returncode == code, result.stdout
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


@pytest.mark.parametrize("geometry", [
    SimpleNamespace(w=5.0, s=2.1, d=30.0,  turns=2),
    SimpleNamespace(w=5.0, s=2.1, d=50.58, turns=2),
    SimpleNamespace(w=5.0, s=2.1, d=180.0, turns=1),
    SimpleNamespace(w=5.0, s=2.1, d=180.0, turns=2.5),
], ids=["d 30", "d 50.58", "turns 1", "turns 2.5"])
def test_ngspice_refuses_geometry(tmp_path, geometry):
    result, output = ngspice(tmp_path, "* inductor3 refusal", [
        ".param tm2_scale=1.0",
        instance("X1", "a1 c1 b1 0", geometry),
        "I1 b1 a1 dc 0 ac 1",
        ".ac lin 1 10e9 10e9",
        ".control", "run", "print v(a1)-v(b1)", ".endc"])
    assert result.returncode != 0 or re.search(r"\bnan\b", output, re.IGNORECASE), output[-2000:]
    assert not re.search(r"^v\(a1\)-v\(b1\) = [-+0-9.e]+,[-+0-9.e]+\s*$", output, re.MULTILINE), \
        "ngspice printed a finite impedance"


def test_ngspice_takes_d_at_minimum(stack, tmp_path):
    geometry = Geometry(5.0, 2.1, 50.59, 2)
    output = simulate(tmp_path, "* inductor3 at the minimum d", [
        ".param tm2_scale=1.0",
        instance("X1", "a1 c1 b1 0", geometry),
        "I1 b1 a1 dc 0 ac 1",
        ".ac lin 1 10e9 10e9",
        ".control", "run", "print v(a1)-v(b1)", ".endc"])
    expected = Spiral(geometry, stack).impedance(10e9)
    assert abs(printed(output, "v(a1)-v(b1)") - expected) <= 0.01 * abs(expected)


# ---------------------------------------------------------------------------
# PCell drawing
# ---------------------------------------------------------------------------

TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)


@pytest.fixture(scope="module")
def draw():
    folder = kit_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for path in (folder, folder / "pycell4klayout-api" / "source" / "python"):
        assert path.is_dir(), f"{path} is missing"
    import klayout.db as db
    import vco_core
    vco_core.pcell_library()

    def drawn(w, s, d, turns):
        layout = db.Layout()
        cell = layout.create_cell("inductor3", "SG13_dev",
                                  {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": turns})
        assert cell is not None, "SG13_dev has no inductor3"

        def region(layer):
            return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

        metal2, metal1, vias = region(TOPMETAL2), region(TOPMETAL1), region(TOPVIA2)
        assert not metal2.is_empty() and not metal1.is_empty()
        return SimpleNamespace(
            width=(metal2 + metal1).bbox().width() * layout.dbu,
            metal2=metal2.area() * layout.dbu ** 2,
            metal1=metal1.area() * layout.dbu ** 2,
            vias=vias.count())
    return drawn


@pytest.mark.parametrize("w, s, d, turns", [
    (5.0,  2.1, 180.0, 2),
    (7.0,  5.0, 190.0, 2),
    (10.0, 5.0, 170.0, 2),
    (6.0,  2.1, 150.0, 4),
])
def test_pcell_matches_drawn_terms(draw, w, s, d, turns):
    cell = draw(w, s, d, turns)
    terms = Geometry(w, s, d, turns).drawn()
    wu = terms["wu"]
    assert cell.width == pytest.approx(terms["dout"], abs=0.01)
    assert cell.metal1 == pytest.approx(
        wu * (2 * terms["feed"] + terms["bridges"] * terms["bridge"]), rel=0.01)
    assert cell.vias == 4 * terms["even_turns"] * terms["vias"] ** 2
    assert cell.metal2 == pytest.approx(
        wu * (terms["winding"] - terms["bridges"] * terms["bridge"] + 31 + 2 * terms["xvia"]),
        rel=0.02)


@pytest.mark.parametrize("w, s, d, metal2, metal1, vias, width", [
    (5.0, 2.1, 180.0, 6439.1, 550.3, 16, 204.22),
    (7.0, 5.0, 190.0, 9701.0, 966.0, 36, 228.02),
])
def test_pcell_draws_observed_values(draw, w, s, d, metal2, metal1, vias, width):
    cell = draw(w, s, d, 2)
    assert cell.metal2 == pytest.approx(metal2, abs=0.1)
    assert cell.metal1 == pytest.approx(metal1, abs=0.1)
    assert cell.vias == vias
    assert cell.width == pytest.approx(width, abs=0.01)


def test_pcell_raises_d_silently(draw):
    w, s = 5.0, 2.1
    dmin = Geometry(w, s, 180.0, 2).drawn()["dmin"]
    cell = draw(w, s, 30.0, 2)
    assert cell.width == pytest.approx(dmin + 2 * 2 * w + 2 * (s + 0.01), abs=0.01)
    assert cell.width > 30.0 + 2 * 2 * w + 2 * (s + 0.01) + 1
    with pytest.raises(SpiralError, match="under the PCell's minimum"):
        Geometry(w, s, 30.0, 2).drawn()


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def printed_corners():
    figures = {}
    for name, (temperature, scale) in CORNERS.items():
        result = inductor("--w", "7", "--s", "5", "--d", "190", "--temp", str(temperature),
                          "--tm2-scale", str(scale))
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
        figures[name] = parse(result.stdout)
    return figures


def test_command_prints_every_name_once(printed_corners):
    for figures in printed_corners.values():
        assert list(figures) == NAMES


def test_command_figures_are_the_model(stack, printed_corners):
    for name, (temperature, scale) in CORNERS.items():
        spiral = Spiral(Geometry(7.0, 5.0, 190.0, 2), stack, 10e9, temperature, scale)
        figures = printed_corners[name]
        assert figures["l_nh"] == pytest.approx(spiral.l_diff * 1e9, rel=1e-5)
        assert figures["l_wheeler_nh"] == pytest.approx(spiral.wheeler() * 1e9, rel=1e-5)
        assert figures["r_ohm"] == pytest.approx(spiral.r_diff, rel=1e-5)
        assert figures["q"] == pytest.approx(spiral.quality, rel=1e-5)


def test_quality_falls_hot_and_rises_cold(printed_corners):
    quality = {name: figures["q"] for name, figures in printed_corners.items()}
    assert quality["ss_hot"] < quality["tt"], quality
    assert quality["ff_cold"] > quality["tt"], quality


def test_spice_option_writes_subcircuit(tmp_path):
    path = tmp_path / "models" / "inductor3.spice"
    result = inductor("--spice", str(path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"subcircuit inductor3: {path}\n"
    text = path.read_text()
    assert text == subcircuit(read_itf())
    assert ".subckt inductor3 LA LC LB B" in text
