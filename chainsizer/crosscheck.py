# ============================================================================
# crosscheck.py : transient phase noise against the Leeson estimate
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chainsizer import phase
from chainsizer.corners import CornerError, corner_by_name, load_corners
from chainsizer.measure import MeasureError, read_record
from chainsizer.predict import load_sizes
from chainsizer.report import ReportError, read_figures
from chainsizer.vco import DesignError

ROOT      = Path(__file__).resolve().parents[1]
KIT       = "ihp-sg13g2"
GENERATOR = "python3 -m chainsizer.crosscheck"
BOLTZMANN = 1.380649e-23    # J/K

CORNER = "tt"
TUNE   = 0.5
LOAD   = "15f"
TAP    = "xdut.vg3"         # top tap, fed by the bias mirror
BIAS_CELL = "vco_bias"
RESISTOR  = "rppd"
MOS       = ("sg13_lv_nmos", "sg13_lv_pmos")

# transient
SEEDS       = (1, 2, 3, 4)
STOP        = 1.06e-6       # s
SETTLE      = 50e-9         # s, start of the phase record
STEP        = 2e-12         # s
TANK_STEP   = 10e-12        # s, sample spacing of the tank's noise
BIAS_STEP   = 1e-9          # s, sample spacing of the bias network's noise
SCALE       = 1.0           # on every noise density, in power
CHECK_SCALE = 10.0          # second scale, one seed, for linearity
CHECK_SEED  = 1
CHECK_RUN   = f"seed_{CHECK_SEED}_scaled"
WORKERS     = 3
RUN_TIMEOUT = 1800          # s, one ngspice run

# .noise
TANK_POINTS = 81
TANK_LOW    = 8e9           # Hz
TANK_HIGH   = 12e9          # Hz

# checks of the run
SIZING_TOLERANCE    = 0.1   # dB, tank density at the sizing and the running frequency
FLOOR_MARGIN        = 10.0  # dB, scaled noise over the simulator's own floor
LINEARITY_TOLERANCE = 0.5   # dB, one seed at both scales

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S.*?)\s*=\s*({NUMBER})\s*$")

BENCH_FIGURES = ("pn_1mhz_dbc", "pn_bias_mid_1mhz_dbc", "pn_total_1mhz_dbc")
BENCH_FILES   = ("build/netlist/tb_noise.spice", "chainsizer/noise.py")
BENCH_OUT     = "build/noise_check_bench"
BENCH_COMMAND = ["signoff", "sim", "signoff/vco.toml", "noise", "--schematic",
                 "--corner", CORNER, "--samples", "0", "-j", "1", "--out", BENCH_OUT]
BENCH_POST    = Path(BENCH_OUT) / "spec" / "noise" / CORNER / "post.log"


class CrosscheckError(RuntimeError):
    """An input, a run or a figure of the cross-check is missing or unusable."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
# The core's netlist is flattened from the bench's xdut instance, so every
# element carries the name and nodes that ngspice gives it.

@dataclass
class Element:
    name: str                   # flattened, as ngspice names it
    model: str
    nodes: list
    cell: str                   # subcircuit that holds it


def subcircuits(text):
    """{name: (ports, element lines)} of a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(words)
    return found


def flatten(cells, cell, prefix, connections):
    """Leaf elements of one instance of cell, named and wired as ngspice flattens them."""
    ports, lines = cells[cell]
    mapping = dict(zip(ports, connections))

    def node(name):
        name = name.lower()
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{prefix}.{name}"

    leaves = []
    for words in lines:
        if words[0][0].lower() != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise CrosscheckError(f"{cell}: instance {words[0]} names no subcircuit")
        model = plain[-1].lower()
        nodes = [node(word) for word in plain[:-1]]
        name = f"{prefix}.{words[0].lower()}"
        if model in cells:
            leaves += flatten(cells, model, name, nodes)
        else:
            leaves.append(Element(name, model, nodes, cell))
    return leaves


def core_elements(netlist):
    """Leaves of vco_core as the bench's xdut instance places them."""
    path = Path(netlist)
    if not path.is_file():
        raise CrosscheckError(f"{path}: no such netlist, run make netlists")
    cells = subcircuits(path.read_text())
    if "vco_core" not in cells:
        raise CrosscheckError(f"{path}: no subcircuit vco_core")
    return flatten(cells, "vco_core", "xdut",
                   ["vdd", "0", "outp", "outn", "vtune", "ibias"])


def bias_resistors(elements):
    resistors = [element for element in elements if element.model == RESISTOR]
    if not resistors:
        raise CrosscheckError(f"vco_core holds no {RESISTOR} resistor")
    return resistors


def mirror_devices(elements):
    """MOS devices of the gate-bias cell and the diode-connected reference they copy."""
    devices = [element for element in elements
               if element.model in MOS and element.cell == BIAS_CELL]
    if not devices:
        raise CrosscheckError(f"vco_core holds no MOS device in {BIAS_CELL}")
    reference = [element for element in elements if element.model in MOS
                 and element.nodes[0] == element.nodes[1] == "ibias"]
    if len(reference) != 1:
        raise CrosscheckError(f"{len(reference)} diode-connected devices on IBIAS, "
                              f"expected the one reference")
    return devices + reference


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@dataclass
class Setting:
    corner: object
    reference_ua: float
    core: Path
    inductor: Path
    spiceinit: Path

    def fields(self):
        corner = self.corner
        params = " ".join(f"{name}={value:g}" for name, value in corner.params.items())
        return {"MODELS": "\n".join(corner.model_lines()), "TEMP": f"{corner.temp:g}",
                "VDD": f"{corner.vdd:g}", "TUNE": f"{TUNE:g}", "PARAMS": params,
                "INDUCTOR": str(self.inductor), "CORE": str(self.core),
                "REFERENCE": f"{self.reference_ua:g}u", "LOAD": LOAD}


def fill(template, values):
    """Template text with every @NAME@ replaced, none left over."""
    path = Path(template)
    if not path.is_file():
        raise CrosscheckError(f"{path}: no such deck template")
    text = path.read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z]+)@", text)))
    if left:
        raise CrosscheckError(f"{path}: no value for {', '.join(left)}")
    return text


def load_setting(sizes, limits, core, inductor):
    try:
        data, _ = load_sizes(sizes)
        corner = corner_by_name(load_corners(limits), CORNER)
    except (DesignError, CornerError) as error:
        raise CrosscheckError(str(error)) from None
    try:
        reference = float(data["bias"]["reference_current_ua"])
    except (KeyError, TypeError, ValueError):
        raise CrosscheckError(f"{sizes}: no bias.reference_current_ua") from None
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CrosscheckError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    for path in (spiceinit, Path(core), Path(inductor)):
        if not path.is_file():
            raise CrosscheckError(f"{path}: no such file")
    return Setting(corner, reference, Path(core).resolve(), Path(inductor).resolve(), spiceinit)


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    seconds: float = 0.0


def run_ngspice(run, setting):
    """Write the run's folder and run ngspice in it on one thread."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CrosscheckError("ngspice is not on PATH")
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    shutil.copy(setting.spiceinit, run.folder / ".spiceinit")
    (run.folder / "deck.spice").write_text(run.deck)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=run.folder,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT,
                                env=environment)
    except subprocess.TimeoutExpired:
        raise CrosscheckError(f"{run.name}: ngspice ran past {RUN_TIMEOUT} s") from None
    run.seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (run.folder / "run.log").write_text(log)
    faults = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or faults:
        raise CrosscheckError(f"{run.name}: ngspice exited {result.returncode} in {run.folder}"
                              + "".join(f"\n  {line}" for line in faults[:5]))
    return run


def run_all(runs, setting, workers=WORKERS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_ngspice, run, setting) for run in runs]
        return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Noise densities
# ---------------------------------------------------------------------------

@dataclass
class Densities:
    frequency: np.ndarray       # Hz, tank grid
    tank: np.ndarray            # A^2/Hz, between the outputs, referred to the kick
    impedance: np.ndarray       # ohm, |v(outp,outn)| for 1 A of kick
    resistance: dict            # ohm, each bias resistor at the operating point
    mirror: dict                # V^2/Hz, each mirror device at the top tap
    tap_impedance: float        # ohm, at the offset

    @property
    def resonance(self):
        """Small-signal resonance, the peak of the differential impedance."""
        return float(self.frequency[int(np.argmax(self.impedance))])

    def tank_at(self, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise CrosscheckError(f"{frequency / 1e9:.4g} GHz lies outside the tank's "
                                  f".noise grid of {self.frequency[0] / 1e9:g} to "
                                  f"{self.frequency[-1] / 1e9:g} GHz")
        return float(np.interp(frequency, self.frequency, self.tank))

    @property
    def mirror_current(self):
        """A^2/Hz into the top tap that gives the mirror's voltage noise there."""
        return sum(self.mirror.values()) / self.tap_impedance ** 2


def read_printed(path):
    """{name: [numbers]} of the 'name = number' lines of an ngspice print.

    PSP lists its flicker noise twice under one name, so a name may repeat
    here, and single() refuses it where its value is used."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not math.isfinite(float(value)):
            raise CrosscheckError(f"{path}:{number}: {name} is not finite")
        values.setdefault(name, []).append(float(value))
    return values


def single(values, name, path):
    if name not in values:
        raise CrosscheckError(f"{path}: no {name}")
    if len(values[name]) > 1:
        raise CrosscheckError(f"{path}: {name} given {len(values[name])} times")
    return values[name][0]


def operating_names(resistors):
    return {element.name: f"@n.{element.name}.nr1[r_ac]" for element in resistors}


def density_run(setting, resistors, folder):
    names = operating_names(resistors)
    deck = fill(ROOT / "bench" / "noise_density.spice", setting.fields() | {
        "TAP": TAP, "OPERATING": " ".join(names.values()), "POINTS": TANK_POINTS,
        "LOW": f"{TANK_LOW:g}", "HIGH": f"{TANK_HIGH:g}", "OFFSET": f"{phase.OFFSET:g}"})
    return Run("density", Path(folder), deck)


def device_total(values, device, path):
    """The device's total among its noise vectors, whose names start with its own."""
    prefix = f"onoise_n.{device}."
    names = [name for name in values if name.startswith(prefix)]
    if not names:
        raise CrosscheckError(f"{path}: no noise of {device}")
    return single(values, min(names, key=len), path)


def read_densities(folder, resistors, mirror):
    folder = Path(folder)
    try:
        tank = read_record(folder / "tank.txt", ("frequency", "inoise_spectrum",
                                                 "onoise_spectrum"), "frequency")
    except MeasureError as error:
        raise CrosscheckError(str(error)) from None

    path = folder / "operating.txt"
    operating = read_printed(path)
    resistance = {}
    for name, vector in operating_names(resistors).items():
        resistance[name] = single(operating, vector, path)
        if resistance[name] <= 0:
            raise CrosscheckError(f"{name}: resistance {resistance[name]:g} ohm")

    path = folder / "tap.txt"
    tap = read_printed(path)
    inoise_tap, onoise_tap = (single(tap, name, path)
                              for name in ("inoise_spectrum", "onoise_spectrum"))
    if inoise_tap <= 0:
        raise CrosscheckError(f"{path}: no input-referred noise at the tap")
    shares = {element.name: device_total(tap, element.name, path) ** 2 for element in mirror}

    inoise, onoise = tank["inoise_spectrum"], tank["onoise_spectrum"]
    if np.any(inoise <= 0):
        raise CrosscheckError(f"{folder / 'tank.txt'}: a point has no input-referred noise")
    return Densities(frequency=tank["frequency"], tank=inoise ** 2, impedance=onoise / inoise,
                     resistance=resistance, mirror=shares,
                     tap_impedance=onoise_tap / inoise_tap)


# ---------------------------------------------------------------------------
# Noise sources
# ---------------------------------------------------------------------------
# ngspice 45 fills the pool that trnoise draws from with a seed taken from
# its process id at start-up, before .option seed or rndseed is read, so two
# runs of one deck never repeat. trrandom repeats per .option seed, so the
# sources are Gaussian trrandom currents, each sample held for NT. Samples
# played in from seeded files through XSPICE filesource were tried first,
# but any XSPICE device makes ngspice cut trtol to 1, and at trtol 1 the
# core's phase wandered by itself to -91 dBc/Hz at 1 MHz without any noise.

@dataclass
class Source:
    name: str
    plus: str
    minus: str
    density: float              # A^2/Hz, one-sided, at the frequency below
    step: float                 # s, NT
    frequency: float            # Hz, where the density must hold
    delay: float = 0.0          # s, before the first sample

    def rms(self, scale=1.0):
        """NA whose held samples give the density at the frequency.

        Samples of rms NA, each held for NT, have a one-sided density of
        2 NA^2 NT sinc^2(f NT)."""
        shape = np.sinc(self.frequency * self.step) ** 2
        return math.sqrt(scale * self.density / (2 * self.step * shape))

    @property
    def label(self):
        return re.sub(r"\W", "_", self.name)


def noise_sources(densities, resistors, temperature, frequency):
    """The tank's source at the carrier, and one across each resistor and into the tap.

    The bias sources start half a tank step late. With both grids from time
    zero, a 1 ns breakpoint fell within rounding of a 10 ps one at 909 ns and
    ngspice stopped with its timestep too small."""
    kelvin = temperature + 273.15
    sources = [Source("tank", "outp", "outn", densities.tank_at(frequency), TANK_STEP,
                      frequency)]
    for element in resistors:
        sources.append(Source(element.name, element.nodes[0], element.nodes[1],
                              4 * BOLTZMANN * kelvin / densities.resistance[element.name],
                              BIAS_STEP, phase.OFFSET, TANK_STEP / 2))
    sources.append(Source("mirror", "vdd", TAP, densities.mirror_current, BIAS_STEP,
                          phase.OFFSET, TANK_STEP / 2))
    return sources


def source_lines(sources, seed, scale):
    lines = [f".option seed={seed}"]
    for source in sources:
        lines.append(f"i{source.label} {source.plus} {source.minus} trrandom(2 "
                     f"{source.step:g} {source.delay:g} {source.rms(scale):.6e} 0)")
    return "\n".join(lines)


def transient_run(setting, name, folder, sources, seed, scale):
    deck = fill(ROOT / "bench" / "noise_transient.spice", setting.fields() | {
        "SOURCES": source_lines(sources, seed, scale),
        "STEP": f"{STEP * 1e12:g}p", "STOP": f"{STOP * 1e9:g}n"})
    return Run(name, Path(folder), deck)


# ---------------------------------------------------------------------------
# Noise testbench
# ---------------------------------------------------------------------------

def bench_figures(out, root=ROOT):
    """Leeson and bias FM figures of the noise testbench at tt and mid tuning,
    as its post script printed them into the run's post.log."""
    missing = [name for name in BENCH_FILES if not (Path(root) / name).is_file()]
    if missing:
        raise CrosscheckError(f"the noise testbench is missing ({', '.join(missing)}), "
                              f"so there is no Leeson figure to compare")
    result = subprocess.run(BENCH_COMMAND, cwd=root, capture_output=True, text=True,
                            timeout=RUN_TIMEOUT)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrosscheckError(f"{' '.join(BENCH_COMMAND)} exited {result.returncode}")
    return bench_post(Path(root) / BENCH_POST)


def bench_post(path):
    """The figures that the comparison needs, from the bench's post.log."""
    try:
        figures = read_figures(path).values
    except ReportError as error:
        raise CrosscheckError(str(error)) from None
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise CrosscheckError(f"{path}: the bench printed no {', '.join(missing)}")
    return figures


def power_sum(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def scaled_figure(spectrum, scale):
    """The figure of a spectrum whose densities were all scaled, the scale taken off."""
    figure = phase.phase_noise(spectrum)
    figure.level_dbc -= 10 * math.log10(scale)
    return figure


@dataclass
class Outcome:
    floor: phase.PhaseNoise
    seeds: dict                 # seed: PhaseNoise, scale taken off
    mean: phase.PhaseNoise
    check: phase.PhaseNoise     # CHECK_SEED at CHECK_SCALE, scale taken off
    spectrum: phase.Spectrum    # mean of the seeds, scale taken off
    floor_spectrum: phase.Spectrum
    carrier: float              # Hz, of the floor run

    @property
    def linearity_db(self):
        return self.check.level_dbc - self.seeds[CHECK_SEED].level_dbc

    @property
    def floor_margin_db(self):
        return self.mean.level_dbc + 10 * math.log10(SCALE) - self.floor.level_dbc


def outcome(folders):
    """Figures of the transient runs, with the run's own checks."""
    try:
        floor_spectrum, carrier = phase.record_spectrum(folders["floor"] / "vdiff.txt", SETTLE)
        spectra = {seed: phase.record_spectrum(folders[seed] / "vdiff.txt", SETTLE)[0]
                   for seed in SEEDS}
        check_spectrum, _ = phase.record_spectrum(folders["check"] / "vdiff.txt", SETTLE)
        floor = phase.phase_noise(floor_spectrum)
        mean_spectrum = phase.average_spectra(list(spectra.values()))
        result = Outcome(
            floor=floor,
            seeds={seed: scaled_figure(spectrum, SCALE) for seed, spectrum in spectra.items()},
            mean=scaled_figure(mean_spectrum, SCALE),
            check=scaled_figure(check_spectrum, CHECK_SCALE),
            spectrum=phase.Spectrum(mean_spectrum.frequency, mean_spectrum.s_phi / SCALE),
            floor_spectrum=phase.Spectrum(floor_spectrum.frequency, floor_spectrum.s_phi / SCALE),
            carrier=carrier)
    except MeasureError as error:
        raise CrosscheckError(str(error)) from None
    return result


def judge(result, densities, sized_at):
    """Faults of the run that void its figure, each as a sentence."""
    faults = []
    drift = abs(10 * math.log10(densities.tank_at(result.carrier) / densities.tank_at(sized_at)))
    if drift > SIZING_TOLERANCE:
        faults.append(f"the tank's density at the running {result.carrier / 1e9:.4f} GHz differs "
                      f"by {drift:.3f} dB from the sized {sized_at / 1e9:.4f} GHz "
                      f"(at most {SIZING_TOLERANCE} dB)")
    if result.floor_margin_db < FLOOR_MARGIN:
        faults.append(f"the scaled noise stands {result.floor_margin_db:.1f} dB over the "
                      f"simulator's floor, at least {FLOOR_MARGIN} dB are needed")
    if abs(result.linearity_db) > LINEARITY_TOLERANCE:
        faults.append(f"seed {CHECK_SEED} at scales {SCALE:g} and {CHECK_SCALE:g} differs by "
                      f"{result.linearity_db:.2f} dB (at most {LINEARITY_TOLERANCE} dB)")
    return faults


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

WIDTH, HEIGHT = 600, 380
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 20, 50
DECADES = (6, 9)            # log10 Hz
LEVELS  = (-180.0, -60.0)   # dBc/Hz


def place(frequency, level):
    x = LEFT + (math.log10(frequency) - DECADES[0]) / (DECADES[1] - DECADES[0]) \
        * (WIDTH - LEFT - RIGHT)
    y = HEIGHT - BOTTOM - (min(max(level, LEVELS[0]), LEVELS[1]) - LEVELS[0]) \
        / (LEVELS[1] - LEVELS[0]) * (HEIGHT - TOP - BOTTOM)
    return x, y


def polyline(spectrum, colour, width=1.5, dash=""):
    inside = (spectrum.frequency >= 10 ** DECADES[0]) & (spectrum.frequency <= 10 ** DECADES[1])
    points = " ".join("{:.1f},{:.1f}".format(*place(frequency, level)) for frequency, level
                      in zip(spectrum.frequency[inside], spectrum.level[inside]))
    style = f' stroke-dasharray="{dash}"' if dash else ""
    return (f'<polyline points="{points}" fill="none" stroke="{colour}" '
            f'stroke-width="{width}"{style}/>')


def svg(result, sum_dbc, source):
    lines = [f"<!-- written by {GENERATOR} from {source} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>']

    # grid and labels
    for decade in range(DECADES[0], DECADES[1] + 1):
        for multiple in range(1, 10 if decade < DECADES[1] else 2):
            x, _ = place(multiple * 10 ** decade, LEVELS[0])
            colour = "#ccc" if multiple == 1 else "#eee"
            lines.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" '
                         f'y2="{HEIGHT - BOTTOM}" stroke="{colour}"/>')
        x, _ = place(10 ** decade, LEVELS[0])
        label = {6: "1 MHz", 7: "10 MHz", 8: "100 MHz", 9: "1 GHz"}[decade]
        lines.append(f'<text x="{x:.1f}" y="{HEIGHT - BOTTOM + 16}" '
                     f'text-anchor="middle">{label}</text>')
    for level in range(int(LEVELS[0]), int(LEVELS[1]) + 1, 20):
        _, y = place(10 ** DECADES[0], level)
        lines.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{WIDTH - RIGHT}" y2="{y:.1f}" '
                     f'stroke="#ddd"/>')
        lines.append(f'<text x="{LEFT - 6}" y="{y + 4:.1f}" text-anchor="end">{level}</text>')
    lines.append(f'<text x="{(LEFT + WIDTH - RIGHT) / 2}" y="{HEIGHT - 12}" '
                 f'text-anchor="middle">offset from the carrier</text>')
    lines.append(f'<text x="16" y="{(TOP + HEIGHT - BOTTOM) / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {(TOP + HEIGHT - BOTTOM) / 2})">'
                 f'L(f) (dBc/Hz)</text>')

    # spectra and the fit
    lines.append(polyline(result.floor_spectrum, "#999", 1.0))
    lines.append(polyline(result.spectrum, "#1f5fa8"))
    low, high = phase.BAND
    start = place(low, result.mean.level_dbc)
    stop = place(high, result.mean.level_dbc - 20 * math.log10(high / low))
    lines.append(f'<line x1="{start[0]:.1f}" y1="{start[1]:.1f}" x2="{stop[0]:.1f}" '
                 f'y2="{stop[1]:.1f}" stroke="#b23a1c" stroke-width="2" '
                 f'stroke-dasharray="5 3"/>')
    legend = [("#1f5fa8", f"transient, {len(SEEDS)} seeds"),
              ("#b23a1c", "fit, -20 dB/decade"),
              ("#999", "sources at zero" if SCALE == 1 else "sources at zero, scale off")]
    if sum_dbc is not None:
        x, y = place(phase.OFFSET, sum_dbc)
        lines.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="4" fill="none" '
                     f'stroke="#2f8a3a" stroke-width="2"/>')
        legend.append(("#2f8a3a", "Leeson and bias FM at 1 MHz"))
    for row, (colour, text) in enumerate(legend):
        x, y = WIDTH - RIGHT - 250, TOP + 16 + 16 * row
        lines.append(f'<line x1="{x}" y1="{y - 4}" x2="{x + 20}" y2="{y - 4}" '
                     f'stroke="{colour}" stroke-width="2"/>')
        lines.append(f'<text x="{x + 26}" y="{y}">{text}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def scaling_sentence(result):
    if SCALE == 1:
        return (f"The densities were used as sized, because the run with every source at zero "
                f"puts the simulator's own phase wander {result.floor_margin_db:.1f} dB "
                f"under the noise. Seed {CHECK_SEED} was run again with every density "
                f"multiplied by {CHECK_SCALE:g} to show that the result scales linearly.")
    return (f"Every density was multiplied by {SCALE:g} ({10 * math.log10(SCALE):g} dB) to "
            f"stand clear of the simulator's own phase wander, and the figures have that "
            f"factor taken off. Seed {CHECK_SEED} was run again at {CHECK_SCALE:g} to show "
            f"that the result scales linearly.")


def report(result, densities, sources, runs, bench, bench_error, faults, sized_at, plot):
    mean = result.mean
    lines = ["# Phase noise of vco_core by transient noise", "",
             "## 1. Result", "",
             f"The core was simulated at {CORNER}, VTUNE at {TUNE:g} of VDD, for "
             f"{STOP * 1e9:g} ns in {STEP * 1e12:g} ps steps, with noise currents sized "
             f"from .noise in place of the core's own noise. The phase noise at "
             f"{phase.OFFSET / 1e6:g} MHz was read from the rising zero crossings of the "
             f"differential output after {SETTLE * 1e9:g} ns and is compared with the noise "
             f"testbench's estimate at the same point. {scaling_sentence(result)}", "",
             "The figures of the run are listed in the following table.", "",
             "| Figure | Value |", "|---|---|",
             f"| Transient, mean of seeds {', '.join(str(seed) for seed in SEEDS)} | "
             f"{mean.level_dbc:.2f} dBc/Hz |"]
    if bench is not None:
        total = power_sum(bench["pn_1mhz_dbc"], bench["pn_bias_mid_1mhz_dbc"])
        lines += [f"| Leeson, eq. 8 (noise testbench) | {bench['pn_1mhz_dbc']:.2f} dBc/Hz |",
                  f"| Bias FM (noise testbench) | {bench['pn_bias_mid_1mhz_dbc']:.2f} dBc/Hz |",
                  f"| Sum of both | {total:.2f} dBc/Hz |",
                  f"| Transient less the sum | {mean.level_dbc - total:+.2f} dB |"]
    else:
        lines += [f"| Leeson and bias FM | not available, {bench_error} |"]
    lines += [f"| Spread of the fitted bins | {mean.spread_db:.2f} dB |",
              f"| Slope over the bins | {mean.slope_db:.1f} dB/decade "
              f"({mean.residual_slope_db:+.1f} from white FM) |",
              f"| Bins of the fit | {len(mean.bins)}, from {mean.bins[0] / 1e6:.3f} to "
              f"{mean.bins[-1] / 1e6:.3f} MHz |",
              f"| Floor, every source at zero | {result.floor.level_dbc:.2f} dBc/Hz |",
              f"| Seed {CHECK_SEED} at {CHECK_SCALE:g} times the density, less at "
              f"{SCALE:g} times | {result.linearity_db:+.2f} dB |",
              f"| Carrier, every source at zero | {result.carrier / 1e9:.4f} GHz |", ""]
    if bench is not None:
        lines += [f"The testbench's total of {bench['pn_total_1mhz_dbc']:.2f} dBc/Hz is the "
                  "worse of its mid and steepest tuning points, so the sum above is formed "
                  "from its mid-tuning figures. The figures of the testbench come from "
                  f"`{' '.join(BENCH_COMMAND)}`.", ""]
    if faults:
        lines += ["The run is void, because " + "; ".join(faults) + ".", ""]

    lines += ["The phase is the excess time of each rising crossing over a cubic fit of "
              "the crossing times, in radians of the mean period. A cubic is taken off, "
              "not a line, because the gate-bias taps still settle during the record and "
              "pull the carrier down by a few MHz. The Hann-windowed periodogram of the "
              "phase, sampled once a period, gives S_phi, and L(f) is S_phi / 2. The figure "
              f"is the mean in linear power of the bins from bin {phase.FIRST_BIN} up to "
              f"{phase.BAND[1] / 1e6:g} MHz, each scaled to {phase.OFFSET / 1e6:g} MHz at "
              "-20 dB/decade, and the seeds are averaged bin by bin.", "",
              f"![Phase noise spectrum]({plot})", "",
              "## 2. Noise sources", "",
              "The tank's source carries the current density between OUTP and OUTN that "
              ".noise refers to the kick source, taken at the small-signal resonance of "
              f"{sized_at / 1e9:.4f} GHz. Each rppd resistor of the bias network carries "
              "4kT/R with R from the operating point. The top tap carries the voltage "
              "noise of the mirror devices there, divided by the square of the tap's "
              f"impedance of {densities.tap_impedance / 1e3:.2f} kohm at "
              f"{phase.OFFSET / 1e6:g} MHz. The sources are listed in the following table "
              "at the density they were sized for.", "",
              "| Source | From | To | Density (A^2/Hz) | NT (ps) | NA (A) |",
              "|---|---|---|---|---|---|"]
    for source in sources:
        lines.append(f"| {source.name} | {source.plus} | {source.minus} | "
                     f"{source.density:.4g} | {source.step * 1e12:g} | {source.rms():.4g} |")
    if bench is not None and "si_a2_per_hz" in bench:
        ratio = 10 * math.log10(densities.tank_at(result.carrier) / bench["si_a2_per_hz"])
        lines += ["", f"At the running carrier the tank's density is "
                  f"{densities.tank_at(result.carrier):.4g} A^2/Hz, {ratio:+.3f} dB from the "
                  f"noise testbench's own {bench['si_a2_per_hz']:.4g} A^2/Hz."]
    lines += ["", "The mirror devices give the following voltage densities at the top tap.", "",
              "| Device | Density at the tap (V^2/Hz) |", "|---|---|"]
    for name, share in densities.mirror.items():
        lines.append(f"| {name} | {share:.4g} |")
    lines += ["", "Each source is a Gaussian trrandom current whose samples of rms NA are "
              "held for NT, seeded by .option seed. Such a source has a one-sided density "
              "of 2 NA^2 NT sinc^2(f NT), which holds the tank's density at the resonance "
              "and the bias network's at the offset. trnoise was not used, because "
              "ngspice 45 seeds it from its process id and neither .option seed nor rndseed "
              "repeats it. The bias sources start 5 ps late, so that their breakpoints "
              "never fall within rounding of the tank source's.", "",
              "## 3. Runs", "",
              "Every run used one ngspice thread, reltol 1e-4 and its own folder under "
              "the output folder, at most three at a time. The runs are listed in the "
              "following table.", "",
              "| Run | Seed | Density factor | Time (s) | L(1 MHz), factor off (dBc/Hz) "
              "| Spread (dB) |", "|---|---|---|---|---|---|"]
    for run in runs:
        if run.name == "density":
            lines.append(f"| density, .op and .noise | | | {run.seconds:.1f} | | |")
        elif run.name == "floor":
            lines.append(f"| floor, every source at zero | | | {run.seconds:.0f} | "
                         f"{result.floor.level_dbc:.2f} | {result.floor.spread_db:.2f} |")
        elif run.name == CHECK_RUN:
            lines.append(f"| {run.name} | {CHECK_SEED} | {CHECK_SCALE:g} | {run.seconds:.0f} | "
                         f"{result.check.level_dbc:.2f} | {result.check.spread_db:.2f} |")
        else:
            seed = int(run.name.split("_")[1])
            figure = result.seeds[seed]
            lines.append(f"| {run.name} | {seed} | {SCALE:g} | {run.seconds:.0f} | "
                         f"{figure.level_dbc:.2f} | {figure.spread_db:.2f} |")
    lines.append("")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def crosscheck(arguments):
    out = Path(arguments.out)
    setting = load_setting(arguments.sizes, arguments.limits, arguments.core, arguments.inductor)
    elements = core_elements(arguments.core)
    resistors = bias_resistors(elements)
    mirror = mirror_devices(elements)

    # noise testbench first, so the transients keep the cores to themselves
    bench, bench_error = None, None
    try:
        bench = bench_figures(out)
    except CrosscheckError as error:
        bench_error = str(error)

    density = run_ngspice(density_run(setting, resistors, out / "density"), setting)
    densities = read_densities(density.folder, resistors, mirror)
    sized_at = densities.resonance
    sources = noise_sources(densities, resistors, setting.corner.temp, sized_at)

    # the floor keeps every source at zero, so its breakpoints stay
    runs = [transient_run(setting, "floor", out / "floor", sources, SEEDS[0], 0.0)]
    runs += [transient_run(setting, f"seed_{seed}", out / f"seed_{seed}", sources, seed, SCALE)
             for seed in SEEDS]
    runs.append(transient_run(setting, CHECK_RUN, out / CHECK_RUN, sources, CHECK_SEED,
                              CHECK_SCALE))
    run_all(runs, setting)

    folders = {"floor": out / "floor", "check": out / CHECK_RUN} | {
        seed: out / f"seed_{seed}" for seed in SEEDS}
    result = outcome(folders)
    faults = judge(result, densities, sized_at)

    plot = Path(arguments.svg) if arguments.svg else out / "vco_noise_spectrum.svg"
    total = None
    if bench is not None:
        total = power_sum(bench["pn_1mhz_dbc"], bench["pn_bias_mid_1mhz_dbc"])
    plot.write_text(svg(result, total, out))
    (out / "report.md").write_text(report(result, densities, sources, [density] + runs,
                                          bench, bench_error, faults, sized_at,
                                          os.path.relpath(plot, out)))

    figures = {"carrier_ghz": result.carrier / 1e9, "sized_at_ghz": sized_at / 1e9,
               "noise_scale_db": 10 * math.log10(SCALE),
               "floor_1mhz_dbc": result.floor.level_dbc,
               "floor_margin_db": result.floor_margin_db}
    for seed, figure in result.seeds.items():
        figures[f"pn_seed{seed}_1mhz_dbc"] = figure.level_dbc
    figures |= {"pn_transient_1mhz_dbc": result.mean.level_dbc,
                "pn_transient_spread_db": result.mean.spread_db,
                "pn_transient_slope_db_per_decade": result.mean.slope_db,
                "pn_linearity_db": result.linearity_db}
    if bench is not None:
        figures |= {"pn_leeson_1mhz_dbc": bench["pn_1mhz_dbc"],
                    "pn_bias_1mhz_dbc": bench["pn_bias_mid_1mhz_dbc"],
                    "pn_sum_1mhz_dbc": total,
                    "pn_bench_total_1mhz_dbc": bench["pn_total_1mhz_dbc"],
                    "pn_difference_db": result.mean.level_dbc - total}
    problems = list(faults) + ([bench_error] if bench_error else [])
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="transient phase noise against Leeson")
    parser.add_argument("--sizes", default="design/vco_sizes.json")
    parser.add_argument("--limits", default="signoff/vco.limits.toml")
    parser.add_argument("--core", default="build/netlist/vco_core.spice")
    parser.add_argument("--inductor", default="models/inductor3.spice")
    parser.add_argument("--out", default="build/noise")
    parser.add_argument("--svg", help="plot, default OUT/vco_noise_spectrum.svg")
    arguments = parser.parse_args(argv)

    try:
        figures, problems = crosscheck(arguments)
    except CrosscheckError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"{GENERATOR}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
