# ============================================================================
# noise.py : figures of the noise bench
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chainsizer.equations import (BOLTZMANN, EquationError, figure_of_merit,
                                  figure_of_merit_tuning, leeson_phase_noise,
                                  tuning_range_fraction)
from chainsizer.measure import (MeasureError, numbered_files, oscillation, read_point,
                                read_record, read_steep, resonance, steepest_segment,
                                supply_point, time_average)

OFFSET          = 1e6       # Hz
KELVIN          = 273.15
DOMINANCE       = 1.0       # other sections' summed shift against the injected one's
TUNE_TOLERANCE  = 1e-3      # fraction of vdd
GRID_TOLERANCE  = 1e-9      # relative, frequency grids of one point
GAIN_TOLERANCE  = 1e-3      # relative, noise gain against |Z| with IBIAS on
MID_TUNE        = 0.5
POINTS          = ("mid", "steep")

IMPEDANCE_COLUMNS = ("frequency", "zr", "zi")
TANK_COLUMNS      = ("frequency", "inoise_spectrum", "onoise_spectrum")
FM_COLUMNS        = ("frequency", "onoise_spectrum")
BASE_COLUMNS      = ("time", "outp", "outn", "vdd", "supply_a")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def kelvin(temperature):
    """Corner temperature given in C, as text or a number, in K."""
    try:
        celsius = float(temperature)
    except (TypeError, ValueError):
        raise MeasureError(f"corner temperature {temperature!r} is not a number") from None
    if not math.isfinite(celsius) or celsius + KELVIN <= 0:
        raise MeasureError(f"corner temperature {temperature!r} C is not a physical one")
    return celsius + KELVIN


# ---------------------------------------------------------------------------
# Tank
# ---------------------------------------------------------------------------

def same_grid(records, names):
    frequency = records[0]["frequency"]
    for record, name in zip(records[1:], names[1:]):
        if len(record["frequency"]) != len(frequency) or not np.allclose(
                record["frequency"], frequency, rtol=GRID_TOLERANCE, atol=0):
            raise MeasureError(f"{names[0]} and {name} are not on the same frequency grid")
    return frequency


def admittance(record, source):
    impedance = record["zr"] + 1j * record["zi"]
    if np.any(impedance == 0):
        raise MeasureError(f"{source}: zero impedance, so no admittance")
    return 1 / impedance


@dataclass
class Tank:
    f_res: float                # Hz, small-signal resonance with IBIAS on
    capacitance: float          # F, (dB / d omega) / 2 there
    conductance: float          # S, Re(Y) with IBIAS off at f_res
    noise_current: float        # A^2/Hz at f_osc

    @property
    def quality(self):
        return 2 * math.pi * self.f_res * self.capacitance / self.conductance


def tank_figures(on, off, tank, f_osc, names=("ac_on", "ac_off", "tank")):
    """Tank of one point from the differential impedance with IBIAS on and
    off and the noise current referred to the kick source."""
    frequency = same_grid([on, off, tank], names)
    y_on, y_off = admittance(on, names[0]), admittance(off, names[1])

    low, share = resonance(frequency, y_on.imag, names[0])
    f_res = float(frequency[low] + share * (frequency[low + 1] - frequency[low]))
    capacitance = float((y_on.imag[low + 1] - y_on.imag[low])
                        / (2 * math.pi * (frequency[low + 1] - frequency[low])) / 2)
    conductance = float(y_off.real[low] + share * (y_off.real[low + 1] - y_off.real[low]))
    if conductance <= 0:
        raise MeasureError(f"{names[1]}: tank conductance {conductance * 1e3:.4g} mS at "
                           f"{f_res / 1e9:.4g} GHz, expected positive")

    # The noise run's own gain must be the on run's |Z|. Anything else means
    # a record of another run, or IBIAS left off.
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = tank["onoise_spectrum"] / tank["inoise_spectrum"]
        mismatch = np.abs(gain / np.abs(1 / y_on) - 1)
    if not np.all(mismatch <= GAIN_TOLERANCE):
        worst = int(np.argmax(mismatch))
        raise MeasureError(f"{names[2]}: noise gain {gain[worst]:.4g} ohm at "
                           f"{frequency[worst] / 1e9:.4g} GHz, but |Z| of {names[0]} is "
                           f"{abs(1 / y_on[worst]):.4g} ohm")

    # ngspice gives amplitude densities, A/sqrt(Hz)
    if not frequency[0] <= f_osc <= frequency[-1]:
        raise MeasureError(f"{names[2]}: f_osc {f_osc / 1e9:.4g} GHz lies outside "
                           f"{frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz")
    noise_current = float(np.interp(f_osc, frequency, tank["inoise_spectrum"] ** 2))
    if noise_current <= 0:
        raise MeasureError(f"{names[2]}: no noise current at {f_osc / 1e9:.4g} GHz")
    return Tank(f_res, capacitance, conductance, noise_current)


def leeson(tank, temperature, amplitude, f_osc, offset=OFFSET):
    """(noise factor, phase noise in dBc/Hz) of eq. 8, without a flicker corner.

    The signal power is the tank's, amplitude^2 G / 2 for a differential
    peak amplitude.
    """
    factor = tank.noise_current / (4 * BOLTZMANN * temperature * tank.conductance)
    power = amplitude ** 2 * tank.conductance / 2
    try:
        return factor, leeson_phase_noise(factor, temperature, power, tank.quality,
                                          f_osc, offset)
    except EquationError as error:
        raise MeasureError(f"Leeson estimate: {error}") from None


# ---------------------------------------------------------------------------
# Gate-bias FM
# ---------------------------------------------------------------------------

def covariance(spectra, sections):
    """M[i, j] of the section sums over frequency, from the densities of
    each sum s<i> and each pair sum s<i><j> in V^2/Hz."""
    width = len(spectra["s1"])
    matrix = np.zeros((sections, sections, width))
    for first in range(sections):
        matrix[first, first] = spectra[f"s{first + 1}"]
    for first in range(sections):
        for second in range(first + 1, sections):
            pair = spectra[f"s{first + 1}{second + 1}"]
            shared = (pair - matrix[first, first] - matrix[second, second]) / 2
            matrix[first, second] = matrix[second, first] = shared
    return matrix


def fm_density(gains, matrix):
    """S_f = sum over i, j of K_i K_j M_ij, in Hz^2/Hz."""
    gains = np.asarray(gains, dtype=float)
    return np.einsum("i,j,ijf->f", gains, gains, matrix)


def fm_phase_noise(frequency, density, offset=OFFSET):
    """S_f / (2 fm^2) at the offset, in dBc/Hz, the density interpolated in log-log."""
    if not frequency[0] <= offset <= frequency[-1]:
        raise MeasureError(f"FM density runs from {frequency[0]:.4g} to "
                           f"{frequency[-1]:.4g} Hz, without {offset:g} Hz")
    high = int(np.searchsorted(frequency, offset))
    low = max(high - 1, 0)
    pair = density[[low, high]]
    if np.any(pair <= 0):
        raise MeasureError(f"FM density {pair.min():.4g} Hz^2/Hz near {offset:g} Hz, "
                           f"expected positive")
    if high == low or frequency[high] == frequency[low]:
        value = float(pair[-1])
    else:
        share = math.log(offset / frequency[low]) / math.log(frequency[high] / frequency[low])
        value = float(np.exp(np.log(pair[0]) + share * (np.log(pair[1]) - np.log(pair[0]))))
    return 10 * math.log10(value / (2 * offset ** 2))


# ---------------------------------------------------------------------------
# Transients
# ---------------------------------------------------------------------------

@dataclass
class Running:
    frequency: float            # Hz
    peak: float                 # V, vdiff_pk_v
    power: float                # W, over whole periods
    gates: dict                 # V, mean of each gate over the same periods


def running(record, gates, source):
    """Oscillation figures of one transient, as the startup bench takes them."""
    swing = oscillation(record["time"], record["outp"] - record["outn"], source)
    if not swing.running:
        raise MeasureError(f"{source}: no steady oscillation in the window "
                           f"({len(swing.crossings)} rising crossings, vdiff_pk_v "
                           f"{swing.peak:.4g} V)")
    start, stop = swing.crossings[0], swing.crossings[-1]
    time = record["time"]
    power = time_average(time, record["vdd"] * record["supply_a"], start, stop)
    means = {gate: time_average(time, record[gate], start, stop) for gate in gates}
    return Running(swing.frequency, swing.peak, power, means)


def sum_names(sections):
    """s<i> of each section, then s<i><j> of each pair."""
    names = [f"s{index}" for index in range(1, sections + 1)]
    return names + [f"s{first}{second}" for first in range(1, sections + 1)
                    for second in range(first + 1, sections + 1)]


def gate_names(sections):
    return [f"g{index}{side}" for index in range(1, sections + 1) for side in "pn"]


def gate_gains(base, injections, names=None):
    """K_j = df / (dV_GjP + dV_GjN) of each section in Hz/V, from one injected
    transient a section.

    An injection also moves the gates of the other sections a little, so the
    gains are solved from all shifts together: f_i - f_base = sum over j of
    K_j (dV_GjP + dV_GjN). Shifts that are not diagonally dominant fail the
    run, because the solve would then rest on small differences.
    """
    sections = len(injections)
    names = names or [f"inject_{index}" for index in range(1, sections + 1)]
    present = sorted({gate[1:-1] for gate in base.gates})
    if present != sorted(str(index) for index in range(1, sections + 1)):
        raise MeasureError(f"{sections} injections for the gates of sections "
                           f"{', '.join(present)}, expected one a section")

    shifts = np.zeros((sections, sections))
    steps = np.zeros(sections)
    for row, (injected, name) in enumerate(zip(injections, names)):
        for column in range(sections):
            shifts[row, column] = sum(injected.gates[f"g{column + 1}{side}"]
                                      - base.gates[f"g{column + 1}{side}"] for side in "pn")
        own = shifts[row, row]
        if not own > 0:
            raise MeasureError(f"{name}: the gates of section {row + 1} moved by "
                               f"{own * 1e3:.4g} mV together, expected a rise")
        cross = np.abs(np.delete(shifts[row], row)).sum()
        if not cross < DOMINANCE * own:
            raise MeasureError(f"{name}: the gates of the other sections moved "
                               f"{cross * 1e3:.4g} mV in all, not under section {row + 1}'s "
                               f"{own * 1e3:.4g} mV")
        steps[row] = injected.frequency - base.frequency
    return [float(gain) for gain in np.linalg.solve(shifts, steps)]


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

@dataclass
class NoisePoint:
    tune: float
    f_osc: float                # Hz
    power: float                # W
    amplitude: float            # V, vdiff_pk_v
    tank: Tank
    noise_factor: float
    phase_noise: float          # dBc/Hz at OFFSET, Leeson
    fom: float                  # dBc/Hz
    gains: list                 # Hz/V, one a section
    bias_phase_noise: float     # dBc/Hz at OFFSET, gate-bias FM

    @property
    def total_phase_noise(self):
        return 10 * math.log10(10 ** (self.phase_noise / 10)
                               + 10 ** (self.bias_phase_noise / 10))


def section_count(folder, point):
    return len(numbered_files(folder, f"noise_{point}_inject_", first=1, least=1))


def point_figures(folder, point, temperature):
    folder = Path(folder)
    prefix = f"noise_{point}"
    sections = section_count(folder, point)
    gates = gate_names(sections)

    # transients
    where = read_point(folder / f"{prefix}_point.txt")
    path = folder / f"{prefix}_base.txt"
    base = running(read_record(path, BASE_COLUMNS + tuple(gates), "time"), gates, path)
    injected = []
    for index in range(1, sections + 1):
        path = folder / f"{prefix}_inject_{index}.txt"
        injected.append(running(read_record(path, BASE_COLUMNS + tuple(gates), "time"),
                                gates, path))
    gains = gate_gains(base, injected,
                       [f"{prefix}_inject_{index}.txt" for index in range(1, sections + 1)])

    # tank and Leeson
    names = [f"{prefix}_ac_on.txt", f"{prefix}_ac_off.txt", f"{prefix}_tank.txt"]
    records = [read_record(folder / names[0], IMPEDANCE_COLUMNS, "frequency"),
               read_record(folder / names[1], IMPEDANCE_COLUMNS, "frequency"),
               read_record(folder / names[2], TANK_COLUMNS, "frequency")]
    tank = tank_figures(*records, base.frequency, names)
    factor, phase_noise = leeson(tank, temperature, base.peak, base.frequency)
    try:
        fom = figure_of_merit(phase_noise, base.frequency, OFFSET, base.power)
    except EquationError as error:
        raise MeasureError(f"{prefix}: figure of merit: {error}") from None

    # gate-bias FM
    sums = sum_names(sections)
    sources = [f"{prefix}_fm_{name}.txt" for name in sums]
    records = [read_record(folder / source, FM_COLUMNS, "frequency") for source in sources]
    frequency = same_grid(records, sources)
    spectra = {name: record["onoise_spectrum"] ** 2 for name, record in zip(sums, records)}
    density = fm_density(gains, covariance(spectra, sections))
    bias = fm_phase_noise(frequency, density)

    return NoisePoint(where["tune"], base.frequency, base.power, base.peak, tank, factor,
                      phase_noise, fom, gains, bias)


def worse(values):
    """(name, value) of the larger, i.e. worse, phase noise."""
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def measure_noise(folder, temperature):
    folder = Path(folder)
    kelvins = kelvin(temperature)
    steep_tune = read_steep(folder / "noise_steep.txt")
    grid = [supply_point(path) for path in numbered_files(folder, "noise_grid_")]
    steepest_segment(grid, steep_tune)

    points = {point: point_figures(folder, point, kelvins) for point in POINTS}
    for point, tune in (("mid", MID_TUNE), ("steep", steep_tune)):
        if abs(points[point].tune - tune) > TUNE_TOLERANCE:
            raise MeasureError(f"noise_{point}_point.txt: tune = {points[point].tune:g}, "
                               f"expected {tune:g}")
    if len({len(point.gains) for point in points.values()}) != 1:
        raise MeasureError("the points have injection runs for different section counts")

    # FTR against the operating frequency at mid tuning, as the X-band paper takes it
    mid, steep = points["mid"], points["steep"]
    frequencies = [frequency for _, _, frequency in grid]
    f_min, f_max = min(frequencies), max(frequencies)
    try:
        ftr = tuning_range_fraction(f_min, f_max, mid.f_osc)
        fom_t = figure_of_merit_tuning(mid.fom, ftr)
    except EquationError as error:
        raise MeasureError(f"FOM_T: {error}") from None

    figures = {
        "pn_1mhz_dbc":            mid.phase_noise,
        "fom_dbc":                mid.fom,
        "pn_steep_1mhz_dbc":      steep.phase_noise,
        "pn_bias_mid_1mhz_dbc":   mid.bias_phase_noise,
        "pn_bias_steep_1mhz_dbc": steep.bias_phase_noise,
        "pn_bias_1mhz_dbc":       worse({point: points[point].bias_phase_noise
                                         for point in POINTS})[1],
        "pn_total_1mhz_dbc":      worse({point: points[point].total_phase_noise
                                         for point in POINTS})[1],
        "noise_factor":           mid.noise_factor,
        "tank_q":                 mid.tank.quality,
        "c_tank_ff":              mid.tank.capacitance * 1e15,
        "si_a2_per_hz":           mid.tank.noise_current,
        "f_osc_ghz":              mid.f_osc / 1e9,
        "steep_tune":             steep_tune,
    }
    for point in POINTS:
        for index, gain in enumerate(points[point].gains, start=1):
            figures[f"kgate_{point}_{index}_ghz_per_v"] = gain / 1e9
    figures.update({"f_min_ghz": f_min / 1e9, "f_max_ghz": f_max / 1e9,
                    "ftr_pct": 100 * ftr, "fom_t_dbc": fom_t})

    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"{folder}: {', '.join(bad)} not finite")
    return figures
