# ============================================================================
# measure.py : figures of the startup, tuning and negr benches
# ============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chainsizer.predict import predict

WINDOW           = 10e-9    # s, end of every transient record
RECORD_MIN       = 20e-9    # s
CROSSINGS_MIN    = 20       # rising, inside the window
AMPLITUDE_MIN    = 0.01     # V, vdiff_pk_v
SETTLED          = 0.9      # of vdiff_pk_v
FLAT_STEP        = 1e6      # Hz, tuning step taken as level
TUNING_MIN       = 3        # points
GRID_TOLERANCE   = 1e-9     # relative, on and off frequency grids
SUPPLY_TOLERANCE = 1e-3     # V, negr supply against the corner's

STARTUP_COLUMNS = ("time", "outp", "outn", "vdd", "supply_a")
TUNING_COLUMNS  = ("time", "outp", "outn", "vtune", "vdd")
NEGR_COLUMNS    = ("frequency", "g", "b")
STRESS_PREFIX   = "vs_"
CORE_CELL       = "vco_core"
CELLS_FILE      = "cells.spice"    # the cells that signoff puts beside each run's deck
POINT_LINE      = re.compile(r"\s*(tune|vdd)\s*=\s*(\S+)\s*")
STEEP_LINE      = re.compile(r"\s*steep_tune\s*=\s*(\S+)\s*")

PUSHING_CASES   = ("mid", "steep", "follow")
HELD_TOLERANCE  = 1e-3      # V, VTUNE between the two supplies of a held case
STEP_MIN        = 0.01      # V, supply difference between the two runs of a case
STEEP_TOLERANCE = 0.02      # of the steepest grid slope, for the deck's choice


class MeasureError(ValueError):
    """A bench record is missing or garbled, or a figure cannot be taken from it."""


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_record(path, names, axis):
    """{column: array} of a wrdata file that holds at least the named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    header = lines[0][1]
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {', '.join(repeated)} named twice")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {' '.join(header)!r}")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no rows")

    # rows
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        raise garbled(path, header, rows) from None
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}:{rows[row][0]}: {header[column]} = "
                           f"{rows[row][1][column]!r} is not finite")

    columns = {name: table[:, index] for index, name in enumerate(header)}
    falls = np.flatnonzero(np.diff(columns[axis]) < 0)
    if falls.size:
        row = falls[0] + 1
        raise MeasureError(f"{path}:{rows[row][0]}: {axis} falls from "
                           f"{columns[axis][row - 1]:.9g} to {columns[axis][row]:.9g}")
    return columns


def garbled(path, header, rows):
    """Error naming the first field that is not a number."""
    for number, fields in rows:
        for name, field in zip(header, fields):
            try:
                float(field)
            except ValueError:
                return MeasureError(f"{path}:{number}: {name} = {field!r} is not a number")
    return MeasureError(f"{path}: a field is not a number")


def read_point(path):
    """tune and vdd of the 'name = number' lines echoed by the negr bench."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = POINT_LINE.fullmatch(line)
        if not match:
            continue
        name, field = match.groups()
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(field)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} = {field!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}:{number}: {name} = {field!r} is not finite")
    missing = [name for name in ("tune", "vdd") if name not in values]
    if missing:
        raise MeasureError(f"{path}: no line '{missing[0]} = number'")
    return values


# ---------------------------------------------------------------------------
# Transient figures
# ---------------------------------------------------------------------------

@dataclass
class Oscillation:
    crossings: np.ndarray       # s, rising zero crossings of vdiff inside the window
    peak: float                 # V, vdiff_pk_v inside the window

    @property
    def running(self):
        return len(self.crossings) >= CROSSINGS_MIN and self.peak >= AMPLITUDE_MIN

    @property
    def frequency(self):
        return (len(self.crossings) - 1) / (self.crossings[-1] - self.crossings[0])


def rising_crossings(time, signal):
    """Times where the signal passes from below zero to zero or above, interpolated."""
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    before, after = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * -before / (after - before)


def window_start(time, source):
    length = time[-1] - time[0]
    if length < RECORD_MIN:
        raise MeasureError(f"{source}: record is {length * 1e9:.4g} ns long, "
                           f"at least {RECORD_MIN * 1e9:g} ns are needed")
    return time[-1] - WINDOW


def oscillation(time, vdiff, source):
    start = window_start(time, source)
    inside = vdiff[time >= start]
    crossings = rising_crossings(time, vdiff)
    return Oscillation(crossings[crossings >= start],
                       float(inside.max() - inside.min()) / 2)


def sample_at(time, values, moment):
    index = int(np.searchsorted(time, moment, side="right"))
    if index <= 0:
        return float(values[0])
    if index >= len(time):
        return float(values[-1])
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return float(values[index - 1] + share * (values[index] - values[index - 1]))


def time_average(time, values, start, stop):
    """Trapezoidal mean from start to stop, the ends interpolated between samples."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([sample_at(time, values, start)], values[inside],
                              [sample_at(time, values, stop)]))
    return float(np.sum(np.diff(times) * (samples[1:] + samples[:-1])) / 2 / (stop - start))


def settling_time(time, vdiff, peak):
    """First time at which |vdiff| reaches SETTLED of the steady peak."""
    level = SETTLED * peak
    magnitude = np.abs(vdiff)
    index = int(np.argmax(magnitude >= level))
    if index == 0:
        return float(time[0])
    share = (level - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def startup_figures(record, source="startup"):
    """Figures of one start-up transient, without f_osc_ghz and t_start_ns when dead."""
    stress = [name for name in record if name.startswith(STRESS_PREFIX)]
    if not stress:
        raise MeasureError(f"{source}: no {STRESS_PREFIX}* device voltage column")

    time = record["time"]
    vdiff = record["outp"] - record["outn"]
    power = record["vdd"] * record["supply_a"]
    swing = oscillation(time, vdiff, source)

    # whole periods when running, so the ripple of the supply current averages out
    if swing.running:
        start, stop = swing.crossings[0], swing.crossings[-1]
    else:
        start, stop = time[-1] - WINDOW, time[-1]

    figures = {}
    if swing.running:
        figures["f_osc_ghz"] = swing.frequency / 1e9
    figures["power_mw"] = 1e3 * time_average(time, power, start, stop)
    figures["vdiff_pk_v"] = swing.peak
    if swing.running:
        figures["t_start_ns"] = settling_time(time, vdiff, swing.peak) * 1e9
    figures["v_stress_v"] = max(float(np.abs(record[name]).max()) for name in stress)
    return figures


def largest_stress(record):
    """Name and peak of the device voltage column with the largest magnitude."""
    stress = {name: float(np.abs(values).max()) for name, values in record.items()
              if name.startswith(STRESS_PREFIX)}
    if not stress:
        raise MeasureError(f"no {STRESS_PREFIX}* device voltage column")
    name = max(stress, key=stress.get)
    return name, stress[name]


# ---------------------------------------------------------------------------
# Tuning figures
# ---------------------------------------------------------------------------

def numbered_files(folder, stem, first=0, least=TUNING_MIN):
    """<stem><k>.txt of the run folder by k, which must run from first without a gap."""
    pattern = re.compile(re.escape(stem) + r"(\d+)\.txt")
    found = {}
    for path in Path(folder).iterdir():
        match = pattern.fullmatch(path.name)
        if match:
            index = int(match.group(1))
            if index in found:
                raise MeasureError(f"{folder}: {found[index].name} and {path.name} "
                                   f"are both point {index}")
            found[index] = path
    if len(found) < least:
        raise MeasureError(f"{folder}: {len(found)} {stem}<k>.txt files, "
                           f"at least {least} are needed")
    gaps = sorted(set(range(first, max(found) + 1)) - set(found))
    if gaps or min(found) < first:
        missing = gaps[0] if gaps else min(found)
        raise MeasureError(f"{folder}: no {stem}{missing}.txt among {stem}{first}.txt to "
                           f"{stem}{max(found)}.txt" if gaps else
                           f"{folder}: {stem}{missing}.txt lies before {stem}{first}.txt")
    return [found[index] for index in sorted(found)]


def tuning_files(folder):
    return numbered_files(folder, "tuning_")


def tuning_point(path):
    """(vtune in V, frequency in Hz) of one tuning transient."""
    _, vtune, frequency = supply_point(path)
    return vtune, frequency


def supply_point(path):
    """(vdd, vtune, frequency) of one transient with the tuning bench's columns."""
    record = read_record(path, TUNING_COLUMNS, "time")
    swing = oscillation(record["time"], record["outp"] - record["outn"], path)
    if not swing.running:
        raise MeasureError(f"{path}: no steady oscillation in the last {WINDOW * 1e9:g} ns "
                           f"({len(swing.crossings)} rising crossings, vdiff_pk_v "
                           f"{swing.peak:.4g} V), so the tuning curve cannot be measured")
    return float(np.mean(record["vdd"])), float(np.mean(record["vtune"])), swing.frequency


def tuning_figures(points, predicted_centre=None):
    """Figures of (vtune, frequency) points in any order, f0_error_pct given a centre in Hz."""
    if len(points) < TUNING_MIN:
        raise MeasureError(f"{len(points)} tuning points, at least {TUNING_MIN} are needed")
    ordered = sorted(points)
    vtune = np.array([point[0] for point in ordered])
    frequency = np.array([point[1] for point in ordered])
    if np.any(np.diff(vtune) == 0):
        raise MeasureError("two tuning points at the same vtune")

    steps = np.diff(frequency)
    signs = np.sign(steps[np.abs(steps) >= FLAT_STEP])
    reversals = int(np.count_nonzero(signs[1:] != signs[:-1]))
    f_min, f_max = float(frequency.min()), float(frequency.max())
    centre = (f_min + f_max) / 2

    figures = {
        "f_min_ghz":           f_min / 1e9,
        "f_max_ghz":           f_max / 1e9,
        "span_ghz":            (f_max - f_min) / 1e9,
        "f_centre_ghz":        centre / 1e9,
        "slope_reversals":     reversals,
        "kvco_peak_ghz_per_v": float(np.max(np.abs(steps / np.diff(vtune)))) / 1e9,
    }
    if predicted_centre is not None:
        figures["f0_error_pct"] = prediction_error(predicted_centre, centre)
    for position, (volts, hertz) in enumerate(ordered):
        figures[f"vtune_{position}_v"] = volts
        figures[f"f_{position}_ghz"] = hertz / 1e9
    return figures


def prediction_error(predicted, simulated):
    """Distance of the prediction from the simulation in % of the simulation."""
    return 100 * abs(predicted - simulated) / abs(simulated)


# ---------------------------------------------------------------------------
# Steepest tuning point and supply pushing
# ---------------------------------------------------------------------------

def read_steep(path):
    """steep_tune that the deck's grid search echoed, a fraction of vdd."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = [STEEP_LINE.fullmatch(line) for line in path.read_text().splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines 'steep_tune = number', expected one")
    try:
        value = float(found[0].group(1))
    except ValueError:
        raise MeasureError(f"{path}: steep_tune = {found[0].group(1)!r} is not a number") from None
    if not 0 < value < 1:
        raise MeasureError(f"{path}: steep_tune = {value:g}, expected a fraction between "
                           f"grid points from 0 to 1")
    return value


def steepest_segment(grid, steep_tune):
    """(vtune in V, slope in Hz/V) of the grid segment that the deck chose,
    which must lie within STEEP_TOLERANCE of the steepest one."""
    ordered = sorted(grid, key=lambda point: point[1])
    supply = float(np.mean([point[0] for point in ordered]))
    vtune = np.array([point[1] for point in ordered])
    frequency = np.array([point[2] for point in ordered])
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("two grid points at the same vtune")
    slopes = np.abs(np.diff(frequency) / np.diff(vtune))
    middles = (vtune[1:] + vtune[:-1]) / 2
    chosen = int(np.argmin(np.abs(middles - steep_tune * supply)))
    if abs(middles[chosen] - steep_tune * supply) > HELD_TOLERANCE:
        raise MeasureError(f"steep_tune {steep_tune:g} is no segment middle of the grid "
                           f"at {supply:g} V")
    steepest = float(slopes.max())
    if slopes[chosen] < (1 - STEEP_TOLERANCE) * steepest:
        raise MeasureError(f"the deck chose the segment at {middles[chosen]:.4g} V "
                           f"({slopes[chosen] / 1e9:.4g} GHz/V), but the segment at "
                           f"{middles[int(slopes.argmax())]:.4g} V is steeper "
                           f"({steepest / 1e9:.4g} GHz/V)")
    return float(middles[chosen]), float(slopes[chosen])


def supply_step(plus, minus, name, following=False):
    """Frequency change per volt of supply between two runs, Hz/V, with the
    check that VTUNE was held or followed the supply."""
    (vdd_plus, vtune_plus, f_plus), (vdd_minus, vtune_minus, f_minus) = plus, minus
    step = vdd_plus - vdd_minus
    if abs(step) < STEP_MIN:
        raise MeasureError(f"pushing {name}: supplies {vdd_plus:.4g} V and {vdd_minus:.4g} V "
                           f"differ by less than {STEP_MIN * 1e3:g} mV")
    if following:
        drift = abs(vtune_plus / vdd_plus - vtune_minus / vdd_minus) * max(vdd_plus, vdd_minus)
        how = "did not follow the supply"
    else:
        drift = abs(vtune_plus - vtune_minus)
        how = "was not held"
    if drift > HELD_TOLERANCE:
        raise MeasureError(f"pushing {name}: VTUNE {how} ({vtune_plus:.4g} V at "
                           f"{vdd_plus:.4g} V, {vtune_minus:.4g} V at {vdd_minus:.4g} V)")
    return (f_plus - f_minus) / step


def pushing_figures(cases, grid, steep_tune):
    """Pushing at mid tuning, at the steepest grid segment and with VTUNE
    following the supply, from {case: (plus, minus)} of (vdd, vtune, frequency)."""
    missing = [name for name in PUSHING_CASES if name not in cases]
    if missing:
        raise MeasureError(f"pushing: no runs for {', '.join(missing)}")
    steep_vtune, steep_slope = steepest_segment(grid, steep_tune)
    held = [vtune for _, vtune, _ in cases["steep"]]
    if max(abs(vtune - steep_vtune) for vtune in held) > HELD_TOLERANCE:
        raise MeasureError(f"pushing steep: VTUNE {held[0]:.4g} V is not the chosen "
                           f"segment's middle, {steep_vtune:.4g} V")
    slopes = {name: supply_step(*cases[name], name, following=name == "follow")
              for name in PUSHING_CASES}
    return {
        "mhz_per_v":            abs(slopes["mid"]) / 1e6,
        "mhz_per_v_steep":      abs(slopes["steep"]) / 1e6,
        "mhz_per_v_following":  abs(slopes["follow"]) / 1e6,
        "sign_mid":             float(np.sign(slopes["mid"])),
        "vtune_mid_v":          float(np.mean([vtune for _, vtune, _ in cases["mid"]])),
        "vtune_steep_v":        steep_vtune,
        "steep_tune":           steep_tune,
        "kvco_steep_ghz_per_v": steep_slope / 1e9,
        "f_mid_ghz":            float(np.mean([hertz for _, _, hertz in cases["mid"]])) / 1e9,
    }


# ---------------------------------------------------------------------------
# Negative resistance figures
# ---------------------------------------------------------------------------

def resonance(frequency, susceptance, source, name="susceptance"):
    """(index, share) of the one place where the susceptance rises through zero."""
    index = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if index.size == 0:
        raise MeasureError(f"{source}: {name} never rises through zero between "
                           f"{frequency[0] / 1e9:.4g} and {frequency[-1] / 1e9:.4g} GHz")
    if index.size > 1:
        places = ", ".join(f"{frequency[i] / 1e9:.4g}" for i in index)
        raise MeasureError(f"{source}: {name} rises through zero {index.size} times "
                           f"(near {places} GHz), expected one resonance")
    low = int(index[0])
    return low, -susceptance[low] / (susceptance[low + 1] - susceptance[low])


def negr_figures(on, off, predicted_alpha=None):
    """Loop gain at the small-signal resonance of the on run, from both admittances."""
    frequency = on["frequency"]
    if len(off["frequency"]) != len(frequency) or not np.allclose(
            off["frequency"], frequency, rtol=GRID_TOLERANCE, atol=0):
        raise MeasureError("negr_on.txt and negr_off.txt are not on the same frequency grid")

    # resonance where the on run turns from inductive to capacitive
    low, share = resonance(frequency, on["b"], "negr_on.txt", "b")

    def at_resonance(values):
        return float(values[low] + share * (values[low + 1] - values[low]))

    f_res = at_resonance(frequency)
    g_on, g_off = at_resonance(on["g"]), at_resonance(off["g"])
    if g_off <= 0:
        raise MeasureError(f"negr_off.txt: tank conductance {g_off * 1e3:.4g} mS at "
                           f"{f_res / 1e9:.4g} GHz, expected positive")
    g_pair = g_on - g_off
    alpha = -g_pair / g_off

    figures = {"alpha": alpha}
    if predicted_alpha is not None:
        if alpha == 0:
            raise MeasureError("alpha is zero, so its prediction error is undefined")
        figures["alpha_error_pct"] = prediction_error(predicted_alpha, alpha)
    figures["f_res_ghz"] = f_res / 1e9
    figures["g_tank_ms"] = g_off * 1e3
    figures["g_pair_ms"] = g_pair * 1e3
    return figures


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def measure_startup(folder):
    path = folder / "startup.txt"
    record = read_record(path, STARTUP_COLUMNS, "time")
    figures = startup_figures(record, path)
    name, peak = largest_stress(record)
    print(f"chainsizer measure: largest device voltage {peak:.4g} V on {name}", file=sys.stderr)
    if "f_osc_ghz" not in figures:
        print(f"chainsizer measure: {path}: no steady oscillation in the last "
              f"{WINDOW * 1e9:g} ns (vdiff_pk_v {figures['vdiff_pk_v']:.4g} V), "
              f"f_osc_ghz and t_start_ns left out", file=sys.stderr)
    return figures


def measure_pushing(folder):
    grid = [supply_point(path) for path in numbered_files(folder, "pushing_grid_")]
    steep_tune = read_steep(folder / "pushing_steep.txt")
    cases = {name: tuple(supply_point(folder / f"pushing_{name}_{side}.txt")
                         for side in ("plus", "minus"))
             for name in PUSHING_CASES}
    return pushing_figures(cases, grid, steep_tune)


def core_is_extracted(path, cell=CORE_CELL):
    """Whether the core's subcircuit in a netlist carries extracted R and C
    elements, which the schematic's never does (its capacitors and resistors
    are kit subcircuits)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist, so the run's core is unknown")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    inside, found, elements = False, 0, 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if inside:
                raise MeasureError(f"{path}:{number}: .subckt inside subcircuit {cell}")
            if len(words) < 2:
                raise MeasureError(f"{path}:{number}: .subckt without a name")
            inside = words[1].lower() == cell
            found += inside
        elif key == ".ends":
            inside = False
        elif inside and key[0] in "rc":
            elements += 1
    if found != 1:
        raise MeasureError(f"{path}: {found} subcircuits {cell}, expected one")
    if inside:
        raise MeasureError(f"{path}: subcircuit {cell} has no .ends")
    return elements > 0


def run_prediction(folder, corner, sizes, tables):
    """The tool's prediction for the netlist that the run simulated: with the
    layout's parasitics on the extracted core, without them on the schematic."""
    extracted = core_is_extracted(Path(folder) / CELLS_FILE)
    return predict(sizes, corner, tables, parasitics=extracted)


def measure_tuning(folder, corner, sizes, tables):
    points = [tuning_point(path) for path in tuning_files(folder)]
    result = run_prediction(folder, corner, sizes, tables)
    return tuning_figures(points, result.centre)


def measure_negr(folder, corner, sizes, tables):
    on = read_record(folder / "negr_on.txt", NEGR_COLUMNS, "frequency")
    off = read_record(folder / "negr_off.txt", NEGR_COLUMNS, "frequency")
    point = read_point(folder / "negr_point.txt")
    if not 0 <= point["tune"] <= 1:
        raise MeasureError(f"{folder / 'negr_point.txt'}: tune = {point['tune']:g}, "
                           f"expected a fraction of the supply from 0 to 1")

    # a supply other than the corner's would compare against another corner's prediction
    result = run_prediction(folder, corner, sizes, tables)
    if abs(point["vdd"] - result.vdd) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{folder / 'negr_point.txt'}: vdd = {point['vdd']:g} V, "
                           f"but corner {corner} runs at {result.vdd:g} V")
    return negr_figures(on, off, result.alpha_at(point["tune"]))


def setting(given, variable, what):
    value = given if given else os.environ.get(variable)
    if not value:
        raise MeasureError(f"no {what}, give it on the command line or set {variable}")
    return value


def run(arguments):
    folder = Path(setting(arguments.dir, "SIGNOFF_DIR", "run folder"))
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")

    if arguments.bench == "startup":
        figures = measure_startup(folder)
    elif arguments.bench == "pushing":
        figures = measure_pushing(folder)
    elif arguments.bench == "noise":
        from chainsizer.noise import measure_noise
        figures = measure_noise(folder, setting(None, "SIGNOFF_TEMP", "corner temperature"))
    else:
        corner = setting(arguments.corner, "SIGNOFF_CORNER", "corner")
        bench = measure_tuning if arguments.bench == "tuning" else measure_negr
        figures = bench(folder, corner, arguments.sizes, arguments.tables)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
