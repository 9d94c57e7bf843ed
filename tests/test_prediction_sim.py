# ============================================================================
# test_prediction_sim.py : predicted core figures against the netlisted core
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from chainsizer import equations
from chainsizer.corners import corner_by_name, load_corners
from chainsizer.measure import NEGR_COLUMNS, MeasureError, negr_figures, read_record
from chainsizer.predict import load_sizes, predict
from chainsizer.sizing import load_design
from chainsizer.vco import CoreModel

ROOT   = Path(__file__).resolve().parents[1]
SIZES  = ROOT / "design" / "vco_sizes.json"
DESIGN = ROOT / "design" / "vco.yaml"
MODEL  = ROOT / "models" / "inductor3.spice"
CORE   = ROOT / "build" / "netlist" / "vco_core.spice"
KIT    = "ihp-sg13g2"

CORNER      = "tt"
TEMPERATURE = 27
TM2_SCALE   = 1.0
RUN_TIMEOUT = 60           # s per ngspice run

# transient, kicked as the startup bench does
STEP      = "2p"
STOP      = "30n"
SETTLED   = "20n"          # first crossing counted
PERIODS   = 60
PEAK_FROM = "25n"
KICK      = "pulse(0 20u 0.1n 10p 10p 100p 1)"

# admittance sweep of the negr bench
AC_POINTS = 401
AC_START  = 6e9            # Hz
AC_STOP   = 14e9

# The sizing keeps its tt band edges 1.6 % (f_min) and 3.3 % (f_max) outside
# the 9.5 to 10.5 GHz limits, so a frequency error past 1 % eats much of that
# margin unseen. A swapped edge is about 14 % off and a factor of 2 in
# capacitance about 30 %.
FREQUENCY_TOLERANCE = 0.01

# A factor of 2 in gm, tail current, spiral Q or tank loss is far outside 10 %.
AMPLITUDE_TOLERANCE = 0.10
ALPHA_TOLERANCE     = 0.10
QUALITY_TOLERANCE   = 0.10

# A slip of 2 in the Q formula is off by 50 % or more, far outside 1 %.
SYNTHETIC_TOLERANCE = 0.01


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def core_deck(title, core, vdd, tune, reference, load, bench, control):
    """Kit models, the spiral, the netlisted core at tt with its supplies and
    loads, then the bench and control lines. load holds output_ff and the
    layout's node_capacitance_ff, which sits behind the core's routing."""
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{CORNER}",
        ".lib cornerCAP.lib cap_typ",
        ".lib cornerRES.lib res_typ",
        f".include {MODEL}",
        f".param tm2_scale={TM2_SCALE:g}",
        f".param vdd={vdd:g}",
        f".param tune={tune:g}",
        f".temp {TEMPERATURE}",
        f".include {core}",
        "",
        "* core and supplies",
        "xdut vdd 0 outp outn vtune ibias vco_core",
        "vsupply vdd 0 {vdd}",
        "vtune vtune 0 {tune*vdd}",
        f"ibias vdd ibias {reference * 1e6:g}u",
        "",
        "* LO buffer load",
        f"clp outp 0 {load['output_ff']:g}f",
        f"cln outn 0 {load['output_ff']:g}f",
        "",
        "* The prediction counts these layout parasitics in each node's capacitance,",
        "* and the schematic does not draw them.",
        f"cwp outp 0 {load['node_capacitance_ff']:g}f",
        f"cwn outn 0 {load['node_capacitance_ff']:g}f",
        "",
        *bench,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        "quit",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


OSCILLATOR_BENCH = [f"ikick outp outn {KICK}"]

# Crossings are counted from SETTLED on, to keep the start-up out of the period.
OSCILLATOR_CONTROL = [
    f"tran {STEP} {STOP}",
    "let vd = v(outp) - v(outn)",
    f"meas tran t_first when vd=0 rise=1 td={SETTLED}",
    f"meas tran t_last when vd=0 rise={PERIODS + 1} td={SETTLED}",
    f"meas tran vd_high max vd from={PEAK_FROM} to={STOP}",
    f"meas tran vd_low min vd from={PEAK_FROM} to={STOP}",
    f"let f_ghz = {PERIODS} / (t_last - t_first) / 1e9",
    "let vdiff_pk_v = (vd_high - vd_low) / 2",
    "echo \"f_ghz = $&f_ghz\"",
    "echo \"vdiff_pk_v = $&vdiff_pk_v\""]

# Both outputs are driven differentially about VDD, so the current of the
# positive source over its node voltage is the admittance of one node.
ADMITTANCE_BENCH = ["vdrivep outp 0 dc {vdd} ac 0.5",
                    "vdriven outn 0 dc {vdd} ac 0.5 180"]


def admittance_run(name):
    return [f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            "let y = -i(vdrivep) / v(outp)",
            "let g = real(y)",
            "let b = imag(y)",
            f"wrdata {name} g b"]


ADMITTANCE_CONTROL = [*admittance_run("negr_on.txt"),
                      "alter ibias dc = 0",
                      *admittance_run("negr_off.txt")]


# ---------------------------------------------------------------------------
# Run and figures
# ---------------------------------------------------------------------------

def run_deck(folder, deck):
    """stdout of ngspice -b on the deck, in its own folder on one thread."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT")
    spiceinit = Path(root or "") / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not root or not spiceinit.is_file():
        pytest.fail(f"no kit .spiceinit at {spiceinit} (PDK_ROOT {root!r})")

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "core.spice").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "core.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{folder}: ngspice ran past {RUN_TIMEOUT} s")
    if result.returncode != 0:
        pytest.fail(f"{folder}: ngspice exited {result.returncode}\n"
                    f"{result.stdout[-1500:]}\n{result.stderr[-1500:]}")

    # a failed meas or let still leaves the exit code at 0
    faults = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().lower().startswith("error")]
    if faults:
        pytest.fail(f"{folder}: ngspice reported:\n" + "\n".join(faults[:5]))
    return result.stdout


def read_figure(text, name):
    """The one finite 'name = number' line printed by a deck."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"expected one '{name} = number' line, found {len(found)}\n{text[-1500:]}")
    try:
        value = float(found[0])
    except ValueError:
        pytest.fail(f"{name} is not a number: {found[0]!r}")
    if not math.isfinite(value):
        pytest.fail(f"{name} is not finite: {found[0]!r}")
    return value


def read_admittance(path):
    try:
        return read_record(path, NEGR_COLUMNS, "frequency")
    except MeasureError as error:
        pytest.fail(str(error))


def tank_quality(record, source):
    """Resonance in Hz and Q of a node admittance g + jb, where b rises
    through zero. A parallel RLC has db/domega = 2C there, so
    Q = omega0 C / G = (omega0 / 2g) db/domega."""
    frequency, g, b = record["frequency"], record["g"], record["b"]
    index = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if index.size != 1:
        pytest.fail(f"{source}: b rises through zero {index.size} times, "
                    f"expected one resonance")
    low = int(index[0])
    share = -b[low] / (b[low + 1] - b[low])
    resonance = frequency[low] + share * (frequency[low + 1] - frequency[low])
    conductance = g[low] + share * (g[low + 1] - g[low])
    if conductance <= 0:
        pytest.fail(f"{source}: conductance {conductance * 1e3:.4g} mS at "
                    f"{resonance / 1e9:.4f} GHz, expected positive")
    slope = (b[low + 1] - b[low]) / (2 * math.pi * (frequency[low + 1] - frequency[low]))
    return float(resonance), float(2 * math.pi * resonance * slope / (2 * conductance))


@pytest.mark.parametrize("text", [
    "",
    "ngspice-45 done\n",
    "f_ghz = \n",
    "f_ghz = nan\n",
    "f_ghz = 9.37GHz\n",
    "f_ghz = 9.37\nf_ghz = 9.38\n",
])
def test_garbled_figure_fails(text):
    with pytest.raises(pytest.fail.Exception):
        read_figure(text, "f_ghz")


# Half circuit near mid tuning, on the grid of the admittance runs. The series
# case is the spiral's own loss, and its Q is taken as the prediction takes it.
@pytest.mark.parametrize("quality", [15.0, 30.0])
@pytest.mark.parametrize("loss", ["parallel", "series"])
def test_quality_of_synthetic_tank(loss, quality):
    inductance, capacitance = 0.89e-9, 266e-15
    centre = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    frequency = np.linspace(AC_START, AC_STOP, AC_POINTS)
    omega = 2 * math.pi * frequency

    if loss == "parallel":
        conductance = 2 * math.pi * centre * capacitance / quality
        admittance = conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
        expected = quality
    else:
        rs = equations.series_resistance(inductance, quality, centre)
        admittance = 1j * omega * capacitance + 1 / (rs + 1j * omega * inductance)
        tank = equations.HalfTank(inductance, capacitance, rs, centre)
        resonance = equations.resonance_frequency(inductance, capacitance, rs)
        expected = (2 * math.pi * resonance * capacitance
                    / equations.startup_transconductance(1.0, tank))

    record = {"frequency": frequency, "g": admittance.real, "b": admittance.imag}
    _, measured = tank_quality(record, f"{loss} tank")
    assert measured == pytest.approx(expected, rel=SYNTHETIC_TOLERANCE), (
        f"{loss} tank: measured Q {measured:.3f}, expected {expected:.3f}")


# ---------------------------------------------------------------------------
# Prediction and runs
# ---------------------------------------------------------------------------

SPIRAL_LINE = re.compile(r"^(XL1\s+)OUTP(\s+VDD\s+)OUTN(\s+VSS\s+inductor3\b.*)$",
                         re.MULTILINE | re.IGNORECASE)


def with_routing(text, resistance):
    """Core netlist with the spiral's ends moved behind a resistor to each node."""
    if len(SPIRAL_LINE.findall(text)) != 1:
        pytest.fail("expected one line 'XL1 OUTP VDD OUTN VSS inductor3' in vco_core")

    # A resistor of 0 ohm stamps a huge conductance and leaves the node
    # admittance with a few bits of resolution, so none is placed.
    if resistance == 0:
        return text
    text = SPIRAL_LINE.sub(r"\1spiral_p\2spiral_n\3", text)
    routing = (f"rroutep spiral_p OUTP {resistance:g}\n"
               f"rrouten spiral_n OUTN {resistance:g}\n")
    return re.sub(r"^(\.subckt\s+vco_core\b.*\n(?:\*.*\n)*)", lambda match: match.group(1)
                  + routing, text, count=1, flags=re.MULTILINE | re.IGNORECASE)


def with_sections(text, sections):
    """Core netlist with each varactor section's layout parasitics: a capacitor
    across its coupling cap and one from its gate net to VSS, on both sides."""
    lines = []
    for index, section in enumerate(sections, start=1):
        for side in "PN":
            gate = f"G{index}{side}"
            if not re.search(rf"^\S+\s+{gate}\s", text, re.MULTILINE | re.IGNORECASE):
                pytest.fail(f"vco_core has no gate net {gate} for section {index}")
            lines.append(f"cpc{index}{side.lower()} OUT{side} {gate} "
                         f"{section['coupling_ff']:g}f")
            lines.append(f"cpg{index}{side.lower()} {gate} VSS {section['gate_ff']:g}f")
    if not lines:
        return text
    return re.sub(r"^(\.subckt\s+vco_core\b.*\n(?:\*.*\n)*)",
                  lambda match: match.group(1) + "\n".join(lines) + "\n", text, count=1,
                  flags=re.MULTILINE | re.IGNORECASE)


@pytest.fixture(scope="module")
def netlisted():
    """The core netlisted from the schematic."""
    if not CORE.is_file():
        pytest.fail(f"no {CORE}, run `make schematic netlists` first")
    if not re.search(r"^\.subckt\s+vco_core\s+VDD\s+VSS\s+OUTP\s+OUTN\s+VTUNE\s+IBIAS\s*$",
                     CORE.read_text(), re.MULTILINE | re.IGNORECASE):
        pytest.fail(f"{CORE} holds no .subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS, "
                    f"run `make schematic netlists` again")
    return CORE.read_text()


@pytest.fixture(scope="module")
def core(netlisted, load, tmp_path_factory):
    """The netlisted core with the layout's routing resistance and section
    parasitics, which every deck includes."""
    path = tmp_path_factory.mktemp("core") / "vco_core.spice"
    path.write_text(with_sections(with_routing(netlisted, load["node_series_ohm"]),
                                  load["sections"]))
    return path


def test_sections_are_inserted():
    text = (".subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS\n*.PININFO VDD:B\n"
            "xvar1p G1P VTUNE VDD VSS vco_varactor\nxvar1n G1N VTUNE VDD VSS vco_varactor\n"
            ".ends\n")
    placed = with_sections(text, [{"coupling_ff": 4.1, "gate_ff": 10.6}])
    assert placed.index("cpc1p OUTP G1P 4.1f") > placed.index("*.PININFO")
    assert "cpg1n G1N VSS 10.6f" in placed and placed.index("cpg1n") < placed.index("xvar1p")
    assert with_sections(text, []) == text
    with pytest.raises(pytest.fail.Exception):
        with_sections(text, [{"coupling_ff": 4.1, "gate_ff": 10.6}] * 2)


def test_routing_is_inserted():
    text = (".subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS\n*.PININFO VDD:B\n"
            "XL1 OUTP VDD OUTN VSS inductor3 w=10e-6\nxpair OUTP OUTN TAIL VSS vco_pair\n"
            ".ends\n")
    routed = with_routing(text, 0.2)
    assert "XL1 spiral_p VDD spiral_n VSS inductor3 w=10e-6" in routed
    assert routed.index("rroutep spiral_p OUTP 0.2") > routed.index("*.PININFO")
    assert routed.index("rrouten spiral_n OUTN 0.2") < routed.index("XL1")
    assert with_routing(text, 0.0) == text
    with pytest.raises(pytest.fail.Exception):
        with_routing(text.replace("XL1 OUTP", "XL1 OUTX"), 0.2)


@pytest.fixture(scope="module")
def sizes():
    return load_sizes(SIZES)[1]


@pytest.fixture(scope="module")
def load():
    design = load_design(DESIGN)
    return {**design["load"], **design["parasitics"]}


@pytest.fixture(scope="module")
def prediction(swept_tables):
    # the sizes file names its limits file from the project root
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return predict(SIZES, CORNER, swept_tables)


def predicted_frequency(result, tune):
    return float(np.interp(tune, result.tune, result.frequency))


def tune_index(result, tune):
    index = np.flatnonzero(np.isclose(result.tune, tune))
    if index.size != 1:
        pytest.fail(f"the prediction holds no point at tune {tune:g}")
    return int(index[0])


@pytest.fixture(scope="module")
def oscillation(core, sizes, load, prediction, tmp_path_factory):
    """f_ghz and vdiff_pk_v of a kicked transient at tune 0, 0.5 and 1."""
    figures = {}
    for tune in (0.0, 0.5, 1.0):
        deck = core_deck(f"vco_core in oscillation, {CORNER}, tune {tune:g}", core,
                         prediction.vdd, tune, sizes.reference_current, load,
                         OSCILLATOR_BENCH, OSCILLATOR_CONTROL)
        output = run_deck(tmp_path_factory.mktemp(f"oscillation_tune{tune:g}"), deck)
        figures[tune] = {name: read_figure(output, name) for name in ("f_ghz", "vdiff_pk_v")}
    return figures


# With IBIAS off the gate-bias string is off as well, so the varactor gates
# sit at 0 V in the off run, as in the negr bench. Its conductance is read at
# the on run's resonance, where the spiral's loss dominates.
@pytest.fixture(scope="module")
def admittance(core, sizes, load, prediction, tmp_path_factory):
    """Node admittance at tune 0.5 with the bias current on and off."""
    tune = 0.5
    folder = tmp_path_factory.mktemp(f"admittance_tune{tune:g}")
    deck = core_deck(f"vco_core node admittance, {CORNER}, tune {tune:g}", core,
                     prediction.vdd, tune, sizes.reference_current, load,
                     ADMITTANCE_BENCH, ADMITTANCE_CONTROL)
    run_deck(folder, deck)
    return tune, read_admittance(folder / "negr_on.txt"), read_admittance(folder / "negr_off.txt")


# ---------------------------------------------------------------------------
# Comparisons
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tune", [0.0, 0.5, 1.0])
def test_frequency(prediction, oscillation, tune):
    predicted = predicted_frequency(prediction, tune) / 1e9
    simulated = oscillation[tune]["f_ghz"]
    assert simulated == pytest.approx(predicted, rel=FREQUENCY_TOLERANCE), (
        f"tune {tune:g}: simulated {simulated:.4f} GHz, predicted {predicted:.4f} GHz, "
        f"error {(predicted / simulated - 1) * 100:+.2f} %")


def test_tuning_sense(prediction, oscillation):
    assert oscillation[0.0]["f_ghz"] > oscillation[1.0]["f_ghz"]
    assert predicted_frequency(prediction, 0.0) > predicted_frequency(prediction, 1.0)


def test_amplitude(prediction, oscillation):
    predicted = prediction.amplitude[1.0]
    simulated = oscillation[1.0]["vdiff_pk_v"]
    assert simulated == pytest.approx(predicted, rel=AMPLITUDE_TOLERANCE), (
        f"tune 1: simulated {simulated:.4f} V, predicted {predicted:.4f} V, "
        f"error {(predicted / simulated - 1) * 100:+.1f} %")


def test_alpha(prediction, admittance):
    tune, on, off = admittance
    try:
        figures = negr_figures(on, off)
    except MeasureError as error:
        pytest.fail(f"tune {tune:g}: {error}")
    simulated = figures["alpha"]
    pair, loss = figures["g_pair_ms"], figures["g_tank_ms"]

    assert pair < 0 < loss, f"pair {pair:.4f} mS and tank {loss:.4f} mS per node"
    predicted = prediction.alpha_at(tune)
    assert simulated == pytest.approx(predicted, rel=ALPHA_TOLERANCE), (
        f"tune {tune:g} at {figures['f_res_ghz']:.4f} GHz: simulated {simulated:.3f} "
        f"({pair:.4f} mS over {loss:.4f} mS), predicted {predicted:.3f}, "
        f"error {(predicted / simulated - 1) * 100:+.1f} %")


# The pair is taken out of a copy of the core, so the tank keeps its varactor
# bias. Turning IBIAS off instead would also turn off the gate-bias string.
def tank_admittance(netlisted, resistance, sizes, load, prediction, folder, tune):
    """Node admittance of the core without its pair, routing of this resistance."""
    lines = with_sections(with_routing(netlisted, resistance), load["sections"]).splitlines()
    kept = [line for line in lines if not line.lower().startswith("xpair ")]
    if len(kept) != len(lines) - 1:
        pytest.fail("expected one xpair instance in vco_core")
    tank = folder / "vco_tank.spice"
    tank.write_text("\n".join(kept) + "\n")
    deck = core_deck(f"vco_core without its pair, {CORNER}, tune {tune:g}", tank,
                     prediction.vdd, tune, sizes.reference_current, load,
                     ADMITTANCE_BENCH, admittance_run("tank.txt"))
    run_deck(folder, deck)
    return read_admittance(folder / "tank.txt")


@pytest.fixture(scope="module")
def tank_alone(netlisted, sizes, load, prediction, tmp_path_factory):
    """Node admittance at tune 0.5 of the core without its pair."""
    tune = 0.5
    folder = tmp_path_factory.mktemp(f"tank_tune{tune:g}")
    return tune, tank_admittance(netlisted, load["node_series_ohm"], sizes, load, prediction,
                                 folder, tune)


def tank_prediction(sizes, prediction, tune, resistance):
    """Resonance, capacitance and conductance per node of the tank without the pair."""
    index = tune_index(prediction, tune)
    capacitance = prediction.capacitance[index] - prediction.pair_capacitance
    half_inductance = sizes.inductance / 2
    rs = equations.series_resistance(half_inductance, sizes.quality[CORNER], sizes.frequency)
    frequency = equations.resonance_frequency(half_inductance, capacitance, rs)
    tank = equations.HalfTank(half_inductance, capacitance, rs, sizes.frequency)

    # the routing's loss, r (omega C)^2, for the node without the pair
    routing = resistance * (2 * math.pi * frequency
                            * (capacitance - sizes.spiral_capacitance)) ** 2
    shunt = prediction.node_loss[index] - prediction.series_loss[index]
    conductance = equations.startup_transconductance(1.0, tank) + shunt + routing
    return frequency, capacitance, conductance, routing


def test_tank_quality(sizes, load, prediction, tank_alone):
    tune, record = tank_alone
    resonance, simulated = tank_quality(record, f"tune {tune:g} tank")
    frequency, capacitance, conductance, _ = tank_prediction(sizes, prediction, tune,
                                                             load["node_series_ohm"])
    predicted = 2 * math.pi * frequency * capacitance / conductance

    assert simulated == pytest.approx(predicted, rel=QUALITY_TOLERANCE), (
        f"tune {tune:g}: simulated Q {simulated:.3f} at {resonance / 1e9:.4f} GHz, "
        f"predicted {predicted:.3f} at {frequency / 1e9:.4f} GHz, "
        f"error {(predicted / simulated - 1) * 100:+.1f} %")


# ---------------------------------------------------------------------------
# Routing resistance
# ---------------------------------------------------------------------------
# 0.6 ohm is the resistance that costs about a quarter of alpha at ff_cold.
# The conductance it adds at resonance is compared with r (omega C)^2, which a
# factor of 2 in r, in C or in omega would miss by 50 % or more.

ROUTING_PROBE     = 0.6     # ohm per node
ROUTING_TOLERANCE = 0.15


def resonance_conductance(record, source):
    frequency, g, b = record["frequency"], record["g"], record["b"]
    index = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if index.size != 1:
        pytest.fail(f"{source}: b rises through zero {index.size} times")
    low = int(index[0])
    share = -b[low] / (b[low + 1] - b[low])
    return float(g[low] + share * (g[low + 1] - g[low]))


@pytest.fixture(scope="module")
def routing_runs(netlisted, sizes, load, prediction, tmp_path_factory):
    tune = 0.5
    runs = {}
    for resistance in (0.0, ROUTING_PROBE):
        folder = tmp_path_factory.mktemp(f"routing_{resistance:g}")
        record = tank_admittance(netlisted, resistance, sizes, load, prediction, folder, tune)
        runs[resistance] = resonance_conductance(record, f"routing {resistance:g} ohm")
    return tune, runs


def test_routing_loss(sizes, prediction, routing_runs):
    tune, runs = routing_runs
    simulated = runs[ROUTING_PROBE] - runs[0.0]
    predicted = tank_prediction(sizes, prediction, tune, ROUTING_PROBE)[3]
    assert simulated == pytest.approx(predicted, rel=ROUTING_TOLERANCE), (
        f"tune {tune:g}: {ROUTING_PROBE:g} ohm adds {simulated * 1e6:.1f} uS in simulation, "
        f"{predicted * 1e6:.1f} uS predicted")


# ---------------------------------------------------------------------------
# Capacitance in oscillation
# ---------------------------------------------------------------------------
# Each node is driven with a sine about VDD, and the current's component in
# quadrature with the swing, over its last ten periods, gives the averaged
# capacitance C = I_quadrature / (omega A / 2). Halving or doubling the
# describing-function average is off by 50 % or more.

DRIVE          = 10e9       # Hz
DRIVE_PERIODS  = 10
DRIVE_SAMPLES  = 4000
PAIR_TOLERANCE = 0.03
VARACTOR_TOLERANCE = 0.03
SWING_TOLERANCE    = 0.25   # of the change from rest


def quadrature_capacitance(path, amplitude):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100:
        pytest.fail(f"{path}: expected columns time and ip, got shape {data.shape}")
    time, current = data[:, 0], data[:, 1]
    stop = time[-1]
    grid = np.linspace(stop - DRIVE_PERIODS / DRIVE, stop, DRIVE_SAMPLES, endpoint=False)
    sampled = np.interp(grid, time, current)
    quadrature = 2 * np.mean(sampled * np.cos(2 * math.pi * DRIVE * grid))
    return float(quadrature / (2 * math.pi * DRIVE * amplitude / 2))


def drive_deck(title, circuit, stop, start):
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{CORNER}",
        ".lib cornerCAP.lib cap_typ",
        ".lib cornerRES.lib res_typ",
        f".temp {TEMPERATURE}",
        *circuit,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 0.5p {stop} {start}",
        "let ip = -i(vp)",
        "wrdata drive.txt ip",
        "quit",
        ".endc",
        ".end",
        ""])


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_quadrature_of_a_known_capacitor(tmp_path):
    amplitude, capacitance = 1.0, 100e-15
    time = np.linspace(0, 3e-9, 6001)
    current = capacitance * 2 * math.pi * DRIVE * amplitude / 2 * np.cos(2 * math.pi * DRIVE * time)
    current += 1e-3 * np.sin(2 * math.pi * DRIVE * time)
    path = tmp_path / "drive.txt"
    np.savetxt(path, np.column_stack([time, current]), header="time ip", comments="")
    assert quadrature_capacitance(path, amplitude) == pytest.approx(capacitance, rel=1e-3,
                                                                    abs=0)
    path.write_text("time ip\n")
    with pytest.raises(pytest.fail.Exception):
        quadrature_capacitance(path, amplitude)


@pytest.fixture(scope="module")
def tt_model(swept_tables, sizes):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        corner = corner_by_name(load_corners("signoff/vco.limits.toml"), CORNER)
    return CoreModel(swept_tables, corner, sizes.pair_length,
                     [section.length for section in sizes.sections])


# The swing of tt at tune 0 sets the top of the range. Away from it the
# driven pair's capacitance moves more than the tables say, because the
# pair's own source capacitance lets the common source lag the swing, which
# the quasi-static solve of the source leaves out.
@pytest.mark.parametrize("amplitude", [
    pytest.param(0.6, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="driven pair 70.2 fF against 78.7 fF from the tables (-11 %)")),
    1.1,
    pytest.param(1.4, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="driven pair 89.1 fF against 82.9 fF from the tables (+7 %)")),
])
def test_pair_capacitance_in_oscillation(sizes, prediction, tt_model, amplitude,
                                         tmp_path_factory):
    vdd = prediction.vdd
    device = (f"sg13_lv_nmos w={sizes.pair_width:g}u l={sizes.pair_length:g}u "
              f"ng={sizes.pair_fingers}")
    circuit = [f"xm1 outp outn tail 0 {device}",
               f"xm2 outn outp tail 0 {device}",
               f"itail tail 0 {sizes.tail_current:g}",
               f"vp outp 0 dc {vdd:g} sin({vdd:g} {amplitude / 2:g} {DRIVE:g})",
               f"vn outn 0 dc {vdd:g} sin({vdd:g} {-amplitude / 2:g} {DRIVE:g})"]
    folder = tmp_path_factory.mktemp(f"pair_{amplitude:g}")
    run_deck(folder, drive_deck(f"pair driven at {amplitude:g} V", circuit, "3n", "0"))
    simulated = quadrature_capacitance(folder / "drive.txt", amplitude)
    predicted = tt_model.oscillating_capacitance(sizes.pair_width, sizes.tail_current,
                                                 amplitude)
    assert simulated == pytest.approx(predicted, rel=PAIR_TOLERANCE, abs=0), (
        f"{amplitude:g} V: driven pair {simulated * 1e15:.2f} fF, tables "
        f"{predicted * 1e15:.2f} fF")


# The gate settles through its bias resistor for 20 ns before the count.
VARACTOR_SECTIONS = (0, 2)
VARACTOR_SWINGS   = (0.02, 1.0)


@pytest.fixture(scope="module")
def varactor_runs(sizes, prediction, tt_model, tmp_path_factory):
    """Driven and tabulated capacitance of sections 1 and 3 at tune 0.5, each
    with its layout parasitics as ideal capacitors, F."""
    vdd, tune = prediction.vdd, 0.5
    varactor = CORE.parent / "vco_varactor.spice"
    if not varactor.is_file():
        pytest.fail(f"no {varactor}, run `make schematic netlists` first")
    resistor = re.search(r"^XRG1P\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)$",
                         CORE.read_text(), re.MULTILINE)
    if resistor is None:
        pytest.fail(f"{CORE} holds no XRG1P rppd gate resistor")
    omega = 2 * math.pi * DRIVE
    figures = {}
    for index in VARACTOR_SECTIONS:
        section = sizes.sections[index]
        one = replace(sizes, sections=[section])
        for amplitude in VARACTOR_SWINGS:
            circuit = [varactor.read_text(),
                       "xvar g vtune vdd 0 vco_varactor",
                       f"xcc g outp cap_cmim w={section.coupling_side:g}e-6 "
                       f"l={section.coupling_side:g}e-6",
                       f"xrg g vg 0 rppd {resistor.group(1)}",
                       f"cpc g outp {section.coupling_parasitic:g}",
                       f"cpg g 0 {section.gate_parasitic:g}",
                       f"vvg vg 0 dc {section.gate_bias:g}",
                       f"vtune vtune 0 dc {tune * vdd:g}",
                       f"vdd vdd 0 dc {vdd:g}",
                       f"vp outp 0 dc {vdd:g} sin({vdd:g} {amplitude / 2:g} {DRIVE:g})"]
            folder = tmp_path_factory.mktemp(f"varactor{index}_{amplitude:g}")
            run_deck(folder, drive_deck(f"varactor section driven at {amplitude:g} V",
                                        circuit, "30n", "20n"))
            simulated = quadrature_capacitance(folder / "drive.txt", amplitude)
            predicted = float(tt_model.oscillating_varactor_capacitance(
                one, np.array([tune * vdd]), omega, amplitude)[0])
            figures[index, amplitude] = simulated, predicted
    return figures


@pytest.mark.parametrize("index, amplitude", [
    (0, 0.02),
    (0, 1.0),
    (2, 0.02),
    (2, 1.0),
], ids=["section 1 at rest", "section 1 at 1 V", "section 3 at rest", "section 3 at 1 V"])
def test_varactor_capacitance_in_oscillation(varactor_runs, index, amplitude):
    simulated, predicted = varactor_runs[index, amplitude]
    assert simulated == pytest.approx(predicted, rel=VARACTOR_TOLERANCE, abs=0), (
        f"section {index + 1} at {amplitude:g} V: driven {simulated * 1e15:.2f} fF, "
        f"tables {predicted * 1e15:.2f} fF")


@pytest.mark.parametrize("index", [
    0,
    pytest.param(2, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="section 3 on its 0.76 V tap sits below its step at tune 0.5, where the "
               "swing moves it +0.04 fF driven against -0.01 fF from the tables, both "
               "under 0.2 % of its 30.4 fF")),
], ids=["section 1", "section 3"])
def test_varactor_swing_in_oscillation(varactor_runs, index):
    low, high = VARACTOR_SWINGS
    simulated = varactor_runs[index, high][0] - varactor_runs[index, low][0]
    predicted = varactor_runs[index, high][1] - varactor_runs[index, low][1]
    assert simulated == pytest.approx(predicted, rel=SWING_TOLERANCE, abs=0), (
        f"section {index + 1}: the swing moves it {simulated * 1e15:+.2f} fF driven, "
        f"{predicted * 1e15:+.2f} fF from the tables")
