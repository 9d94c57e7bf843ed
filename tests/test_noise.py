# ============================================================================
# test_noise.py : noise bench figures on synthetic records
# ============================================================================

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chainsizer import noise, schematic
from chainsizer.equations import BOLTZMANN
from chainsizer.measure import MeasureError

from figures import parse

ROOT            = Path(__file__).resolve().parents[1]
CASES           = ROOT / "tests" / "cases"
COMMAND_TIMEOUT = 60        # s

VDD         = 1.2
TEMPERATURE = 300.15        # K, 27 C
AMPLITUDE   = 1.1           # V, differential peak
SUPPLY      = 1.25e-3       # A

# differential tank of the synthetic AC records
INDUCTANCE  = 1.78e-9
CAPACITANCE = 125e-15
TANK_G      = 0.6e-3        # S, IBIAS off
PAIR_G      = -2.8e-3       # S, added with IBIAS on
NOISE_I     = 7e-23         # A^2/Hz, flat

# grid frequencies in GHz at tune k / 8, steepest from k = 4 to 5
GRID_GHZ = [11.08, 11.00, 10.84, 10.60, 10.30, 9.95, 9.64, 9.41, 9.27]
STEEP    = 0.5625

F_OSC = {"mid": 10.30e9, "steep": 10.13e9}

# per-side gate gains in Hz/V and the gates' rest voltages
GAINS = {"mid": [0.36e9, 0.32e9, 0.24e9], "steep": [0.37e9, 0.33e9, 0.27e9]}
GATES = {"g1": 0.098, "g2": 0.295, "g3": 0.491}
SHIFT = 0.0198              # V, each gate of the injected section

# amplitude densities of the section sums at every FM frequency, V/sqrt(Hz),
# and their correlations
FM_DENSITY     = [25.6e-9, 29.3e-9, 56.8e-9]
FM_CORRELATION = {(1, 2): 0.30, (1, 3): 0.15, (2, 3): 0.55}
FM_FREQUENCY   = np.logspace(5, 7, 21)


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def write_record(path, columns):
    names = list(columns)
    length = len(columns[names[0]])
    table = np.column_stack([np.broadcast_to(columns[name], (length,)) for name in names])
    np.savetxt(path, table, fmt="%15.8e", header=" ".join(f"{name:15s}" for name in names),
               comments=" ")
    return path


def transient(path, frequency, gates=None, stop=21e-9, amplitude=AMPLITUDE, density=32):
    """A steady differential sine with gates that carry a little RF ripple."""
    time = np.linspace(0, stop, int(stop * frequency * density) + 1)
    vdiff = amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    columns = {"time": time, "outp": VDD + vdiff / 2, "outn": VDD - vdiff / 2,
               "vtune": np.full_like(time, 0.6), "vdd": np.full_like(time, VDD),
               "supply_a": np.full_like(time, SUPPLY)}
    for name, level in (gates or {}).items():
        side = 1 if name.endswith("p") else -1
        columns[name] = level + side * 0.05 * np.sin(2 * np.pi * frequency * time)
    return write_record(path, columns)


def grid_record(path, vtune, frequency):
    time = np.linspace(0, 21e-9, int(21e-9 * frequency * 24) + 1)
    vdiff = 0.8 * np.sin(2 * np.pi * frequency * time)
    return write_record(path, {"time": time, "outp": VDD + vdiff / 2,
                               "outn": VDD - vdiff / 2, "vtune": np.full_like(time, vtune),
                               "vdd": np.full_like(time, VDD)})


def impedance(frequency, conductance):
    omega = 2 * np.pi * frequency
    z = 1 / (conductance + 1j * (omega * CAPACITANCE - 1 / (omega * INDUCTANCE)))
    return {"frequency": frequency, "zr": z.real, "zi": z.imag}


def fm_spectra(scale=1.0):
    """Squared densities of every section sum, from FM_DENSITY and FM_CORRELATION."""
    spectra = {f"s{index}": (scale * density) ** 2
               for index, density in enumerate(FM_DENSITY, start=1)}
    for (first, second), rho in FM_CORRELATION.items():
        a, b = scale * FM_DENSITY[first - 1], scale * FM_DENSITY[second - 1]
        spectra[f"s{first}{second}"] = a ** 2 + b ** 2 + 2 * rho * a * b
    return spectra


def base_gates():
    return {f"{section}{side}": level for section, level in GATES.items() for side in "pn"}


def write_point(folder, point, tune, f_osc, gains):
    prefix = folder / f"noise_{point}"
    Path(f"{prefix}_point.txt").write_text(f"tune = {tune:g}\nvdd = {VDD:g}\n")

    frequency = np.linspace(6e9, 14e9, 401)
    on = impedance(frequency, TANK_G + PAIR_G)
    write_record(Path(f"{prefix}_ac_on.txt"), on)
    write_record(Path(f"{prefix}_ac_off.txt"), impedance(frequency, TANK_G))
    density = np.full_like(frequency, math.sqrt(NOISE_I))
    write_record(Path(f"{prefix}_tank.txt"), {
        "frequency": frequency, "inoise_spectrum": density,
        "onoise_spectrum": density * np.abs(on["zr"] + 1j * on["zi"])})

    for name, value in fm_spectra().items():
        write_record(Path(f"{prefix}_fm_{name}.txt"), {
            "frequency": FM_FREQUENCY,
            "onoise_spectrum": np.full_like(FM_FREQUENCY, math.sqrt(value))})

    transient(Path(f"{prefix}_base.txt"), f_osc, base_gates())
    for index, gain in enumerate(gains, start=1):
        gates = base_gates()
        gates[f"g{index}p"] += SHIFT
        gates[f"g{index}n"] += SHIFT
        transient(Path(f"{prefix}_inject_{index}.txt"), f_osc + gain * 2 * SHIFT, gates)


def write_run(folder):
    for index, ghz in enumerate(GRID_GHZ):
        grid_record(folder / f"noise_grid_{index}.txt", VDD * index / 8, ghz * 1e9)
    (folder / "noise_steep.txt").write_text(f"steep_tune = {STEEP:g}\n")
    write_point(folder, "mid", 0.5, F_OSC["mid"], GAINS["mid"])
    write_point(folder, "steep", STEEP, F_OSC["steep"], GAINS["steep"])
    return folder


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("noise_run"))


@pytest.fixture
def copied(run_folder, tmp_path):
    return Path(shutil.copytree(run_folder, tmp_path / "run"))


# ---------------------------------------------------------------------------
# Hand figures
# ---------------------------------------------------------------------------

def resonance():
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))


def leeson_by_hand(noise_current, amplitude, capacitance, conductance, f_osc, f_res,
                   offset=1e6):
    """S_i / (V^2 (4 pi C df)^2) (f_osc / f_res)^2, in which G cancels, plus the
    Leeson floor S_i / (G V)^2."""
    resonator = noise_current / (amplitude * 4 * math.pi * capacitance * offset) ** 2
    floor = noise_current / (conductance * amplitude) ** 2
    return 10 * math.log10(resonator * (f_osc / f_res) ** 2 + floor)


def fm_by_hand(gains, scale=1.0):
    """sum K_i K_j rho_ij a_i a_j / (2 fm^2) at 1 MHz, in dBc/Hz."""
    densities = [scale * density for density in FM_DENSITY]
    total = sum((gain * density) ** 2 for gain, density in zip(gains, densities))
    for (first, second), rho in FM_CORRELATION.items():
        total += 2 * rho * gains[first - 1] * gains[second - 1] \
            * densities[first - 1] * densities[second - 1]
    return 10 * math.log10(total / (2 * 1e12))


# ---------------------------------------------------------------------------
# Leeson estimate
# ---------------------------------------------------------------------------

def test_leeson_against_the_hand_formula():
    tank = noise.Tank(10.72e9, 124e-15, 0.57e-3, 6.9e-23)
    factor, phase_noise = noise.leeson(tank, TEMPERATURE, 1.117, 10.30e9)
    assert factor == pytest.approx(6.9e-23 / (4 * BOLTZMANN * TEMPERATURE * 0.57e-3),
                                   rel=1e-12)
    assert phase_noise == pytest.approx(
        leeson_by_hand(6.9e-23, 1.117, 124e-15, 0.57e-3, 10.30e9, 10.72e9), abs=1e-9)


def test_tank_conductance_cancels_but_for_the_floor():
    # At a Q near 16 and 1 MHz the floor is about 50 dB under the resonator term.
    results = []
    for conductance in (0.5e-3, 1.0e-3):
        tank = noise.Tank(10.7e9, 124e-15, conductance, 6.9e-23)
        results.append(noise.leeson(tank, TEMPERATURE, 1.1, 10.3e9)[1])
    assert results[0] == pytest.approx(results[1], abs=0.01)
    resonator = 10 * math.log10(6.9e-23 / (1.1 * 4 * math.pi * 124e-15 * 1e6) ** 2
                                * (10.3 / 10.7) ** 2)
    assert results[0] == pytest.approx(resonator, abs=0.01)


def test_tank_from_the_ac_records():
    frequency = np.linspace(6e9, 14e9, 401)
    on = impedance(frequency, TANK_G + PAIR_G)
    off = impedance(frequency, TANK_G)
    density = np.full_like(frequency, math.sqrt(NOISE_I))
    tank_record = {"frequency": frequency, "inoise_spectrum": density,
                   "onoise_spectrum": density * np.abs(on["zr"] + 1j * on["zi"])}
    tank = noise.tank_figures(on, off, tank_record, 10.3e9)
    assert tank.f_res == pytest.approx(resonance(), rel=1e-4)
    assert tank.capacitance == pytest.approx(CAPACITANCE, rel=1e-3)
    assert tank.conductance == pytest.approx(TANK_G, rel=1e-9)
    assert tank.noise_current == pytest.approx(NOISE_I, rel=1e-9)
    assert tank.quality == pytest.approx(2 * math.pi * resonance() * CAPACITANCE / TANK_G,
                                         rel=1e-3)


def ac_case(susceptance):
    frequency = np.linspace(6e9, 14e9, 401)
    record = impedance(frequency, TANK_G)
    z = 1 / (TANK_G + 1j * susceptance(frequency))
    return dict(record, zr=z.real, zi=z.imag), record


def tank_noise(record):
    density = np.full_like(record["frequency"], math.sqrt(NOISE_I))
    z = np.abs(record["zr"] + 1j * record["zi"])
    return {"frequency": record["frequency"], "inoise_spectrum": density,
            "onoise_spectrum": density * z}


def test_ac_record_without_a_resonance_fails():
    on, off = ac_case(lambda f: 2 * np.pi * f * CAPACITANCE)
    with pytest.raises(MeasureError, match="never rises through zero"):
        noise.tank_figures(on, off, tank_noise(on), 10e9)


def test_ac_record_with_two_resonances_fails():
    # rising through zero at 7 and 11 GHz, falling at 9 GHz
    on, off = ac_case(lambda f: (f - 7e9) * (f - 9e9) * (f - 11e9) * 1e-30)
    with pytest.raises(MeasureError, match="2 times"):
        noise.tank_figures(on, off, tank_noise(on), 10e9)


def test_tank_record_of_another_run_fails():
    frequency = np.linspace(6e9, 14e9, 401)
    on, off = impedance(frequency, TANK_G + PAIR_G), impedance(frequency, TANK_G)
    with pytest.raises(MeasureError, match="noise gain"):
        noise.tank_figures(on, off, tank_noise(off), 10e9)


def test_oscillation_outside_the_tank_grid_fails():
    frequency = np.linspace(6e9, 14e9, 401)
    on, off = impedance(frequency, TANK_G + PAIR_G), impedance(frequency, TANK_G)
    with pytest.raises(MeasureError, match="outside"):
        noise.tank_figures(on, off, tank_noise(on), 14.5e9)


# ---------------------------------------------------------------------------
# Gate-bias FM
# ---------------------------------------------------------------------------

def test_fm_sum_of_two_correlated_sections():
    # a = 20 nV, b = 30 nV, rho = 0.4, K = 0.5 and 0.25 GHz/V:
    # S_f = (10 Hz)^2 + (7.5 Hz)^2 + 2 0.4 10 7.5 = 216.25 Hz^2/Hz
    a, b, rho = 20e-9, 30e-9, 0.4
    spectra = {"s1": np.array([a ** 2]), "s2": np.array([b ** 2]),
               "s12": np.array([a ** 2 + b ** 2 + 2 * rho * a * b])}
    matrix = noise.covariance(spectra, 2)
    assert matrix[0, 1, 0] == pytest.approx(rho * a * b, rel=1e-12)
    assert matrix[0, 1, 0] == matrix[1, 0, 0]
    density = noise.fm_density([0.5e9, 0.25e9], matrix)
    assert density[0] == pytest.approx(216.25, rel=1e-12)

    # the same two sections numbered the other way round
    swapped = {"s1": spectra["s2"], "s2": spectra["s1"], "s12": spectra["s12"]}
    assert noise.fm_density([0.25e9, 0.5e9], noise.covariance(swapped, 2))[0] == \
        pytest.approx(216.25, rel=1e-12)


def test_fm_phase_noise_at_one_megahertz():
    density = np.full_like(FM_FREQUENCY, 200.0)
    assert noise.fm_phase_noise(FM_FREQUENCY, density) == pytest.approx(
        10 * math.log10(200 / 2e12), abs=1e-9)


def test_fm_phase_noise_interpolates_in_log_log():
    # S_f falling as 1 / fm from 1000 Hz^2/Hz at 0.5 MHz gives 250 at 2 MHz
    frequency = np.array([0.5e6, 2e6])
    assert noise.fm_phase_noise(frequency, 500e6 / frequency, offset=2e6) == \
        pytest.approx(10 * math.log10(250 / 8e12), abs=1e-9)
    assert noise.fm_phase_noise(frequency, 500e6 / frequency) == \
        pytest.approx(10 * math.log10(500 / 2e12), abs=1e-9)


def test_fm_density_without_the_offset_fails():
    with pytest.raises(MeasureError, match="without"):
        noise.fm_phase_noise(np.logspace(6.5, 7, 6), np.full(6, 100.0))


def test_negative_fm_density_fails():
    with pytest.raises(MeasureError, match="expected positive"):
        noise.fm_phase_noise(FM_FREQUENCY, np.full_like(FM_FREQUENCY, -1.0))


# ---------------------------------------------------------------------------
# Gate gains
# ---------------------------------------------------------------------------

def test_gain_from_injection_records(tmp_path):
    gates = noise.gate_names(3)
    columns = noise.BASE_COLUMNS + tuple(gates)
    base = noise.running(noise.read_record(
        transient(tmp_path / "base.txt", 10.3e9, base_gates(), density=60), columns, "time"),
        gates, "base")
    injected = []
    for index, gain in enumerate(GAINS["mid"], start=1):
        shifted = base_gates()
        shifted[f"g{index}p"] += SHIFT
        shifted[f"g{index}n"] += SHIFT
        path = transient(tmp_path / f"inject_{index}.txt", 10.3e9 + gain * 2 * SHIFT, shifted,
                         density=60)
        injected.append(noise.running(noise.read_record(path, columns, "time"), gates, path))
    assert base.gates["g2p"] == pytest.approx(GATES["g2"], abs=2e-4)
    assert noise.gate_gains(base, injected) == pytest.approx(GAINS["mid"], rel=2e-3)


def running_point(frequency, gates):
    return noise.Running(frequency, AMPLITUDE, 1.5e-3, gates)


# Gains of 0.4, 0.7 and 0.2 GHz/V. Each injection raises its own section by
# 40 mV (both gates) and moves a gate of the next section by share of that.
TRUE_GAINS = np.array([0.4e9, 0.7e9, 0.2e9])


def injections(share, sign=1):
    base = running_point(10e9, base_gates())
    injected = []
    for index in range(1, 4):
        gates = base_gates()
        gates[f"g{index}p"] += 0.02
        gates[f"g{index}n"] += 0.02
        gates[f"g{index % 3 + 1}n"] += sign * share * 0.04
        shift = np.zeros(3)
        for column in range(3):
            shift[column] = sum(gates[f"g{column + 1}{side}"] - base.gates[f"g{column + 1}{side}"]
                                for side in "pn")
        injected.append(running_point(10e9 + float(TRUE_GAINS @ shift), gates))
    return base, injected


@pytest.mark.parametrize("sign", [1, -1])
def test_cross_moves_are_solved(sign):
    base, injected = injections(0.3, sign)
    assert noise.gate_gains(base, injected) == pytest.approx(list(TRUE_GAINS), rel=1e-9)

    # the injected section's shift alone would put section 1 off by 0.3 x 0.7 / 0.4
    lone = (injected[0].frequency - base.frequency) / 0.04
    assert lone == pytest.approx(TRUE_GAINS[0] * (1 + sign * 0.3 * 0.7 / 0.4), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_cross_move_just_inside_dominance(sign):
    base, injected = injections(0.99, sign)
    assert noise.gate_gains(base, injected) == pytest.approx(list(TRUE_GAINS), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_cross_move_just_past_dominance(sign):
    base, injected = injections(1.01, sign)
    with pytest.raises(MeasureError, match="other sections moved 40.4 mV"):
        noise.gate_gains(base, injected)


def test_injection_count_against_the_sections_fails():
    base, injected = injections(0.1)
    with pytest.raises(MeasureError, match="2 injections for the gates of sections 1, 2, 3"):
        noise.gate_gains(base, injected[:2])


def test_injection_that_lowers_the_gates_fails():
    base, injected = injections(0.0)
    injected[0].gates["g1p"] -= 0.04
    injected[0].gates["g1n"] -= 0.04
    with pytest.raises(MeasureError, match="expected a rise"):
        noise.gate_gains(base, injected)


# ---------------------------------------------------------------------------
# Worse point and steepest segment
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("mid", "steep"), ("steep", "mid")])
def test_worse_point_in_both_orders(order):
    values = {"mid": -98.1, "steep": -97.5}
    assert noise.worse({name: values[name] for name in order}) == ("steep", -97.5)


# ---------------------------------------------------------------------------
# Whole bench
# ---------------------------------------------------------------------------

def test_bench_figures_by_hand(run_folder):
    figures = noise.measure_noise(run_folder, "27")

    f_res = resonance()
    for point, name in (("mid", "pn_1mhz_dbc"), ("steep", "pn_steep_1mhz_dbc")):
        assert figures[name] == pytest.approx(
            leeson_by_hand(NOISE_I, AMPLITUDE, CAPACITANCE, TANK_G, F_OSC[point], f_res),
            abs=0.01)
    fom = figures["pn_1mhz_dbc"] - 20 * math.log10(F_OSC["mid"] / 1e6) \
        + 10 * math.log10(VDD * SUPPLY / 1e-3)
    assert figures["fom_dbc"] == pytest.approx(fom, abs=1e-4)

    bias = {point: fm_by_hand(GAINS[point]) for point in ("mid", "steep")}
    assert figures["pn_bias_mid_1mhz_dbc"] == pytest.approx(bias["mid"], abs=0.01)
    assert figures["pn_bias_steep_1mhz_dbc"] == pytest.approx(bias["steep"], abs=0.01)
    assert figures["pn_bias_1mhz_dbc"] == figures["pn_bias_steep_1mhz_dbc"]
    total = 10 * math.log10(10 ** (figures["pn_steep_1mhz_dbc"] / 10)
                            + 10 ** (bias["steep"] / 10))
    assert figures["pn_total_1mhz_dbc"] == pytest.approx(total, abs=0.01)

    assert figures["noise_factor"] == pytest.approx(
        NOISE_I / (4 * BOLTZMANN * TEMPERATURE * TANK_G), rel=1e-6)
    assert figures["c_tank_ff"] == pytest.approx(CAPACITANCE * 1e15, rel=1e-3)
    assert figures["si_a2_per_hz"] == pytest.approx(NOISE_I, rel=1e-9)
    assert figures["steep_tune"] == STEEP
    for point in ("mid", "steep"):
        for index, gain in enumerate(GAINS[point], start=1):
            assert figures[f"kgate_{point}_{index}_ghz_per_v"] == \
                pytest.approx(gain / 1e9, rel=2e-3)

    ftr = (GRID_GHZ[0] - GRID_GHZ[-1]) / (F_OSC["mid"] / 1e9)
    assert figures["ftr_pct"] == pytest.approx(100 * ftr, rel=1e-5)
    assert figures["fom_t_dbc"] == pytest.approx(
        figures["fom_dbc"] - 20 * math.log10(ftr / 0.1), abs=1e-4)


def test_temperature_sets_the_noise_factor(run_folder):
    hot = noise.measure_noise(run_folder, "125")
    assert hot["noise_factor"] == pytest.approx(
        NOISE_I / (4 * BOLTZMANN * (125 + 273.15) * TANK_G), rel=1e-6)


@pytest.mark.parametrize("temperature", ["", "hot", "nan", "-300"])
def test_bad_temperature_fails(run_folder, temperature):
    with pytest.raises(MeasureError, match="corner temperature"):
        noise.measure_noise(run_folder, temperature)


def test_steepest_pick_of_the_deck_is_checked(copied):
    (copied / "noise_steep.txt").write_text("steep_tune = 0.6875\n")
    with pytest.raises(MeasureError, match="is steeper"):
        noise.measure_noise(copied, "27")


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[-1] = "1.2.3"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def make_nan(path):
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "nan"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, spoil, message", [
    ("noise_steep.txt",           Path.unlink,                            "no such file"),
    ("noise_steep.txt",           lambda path: path.write_text(""),       "0 lines 'steep_tune"),
    ("noise_steep.txt",           lambda path: path.write_text("steep_tune = x\n"),
                                                                          "not a number"),
    ("noise_grid_4.txt",          Path.unlink,                            "no noise_grid_4.txt"),
    ("noise_mid_point.txt",       Path.unlink,                            "no such file"),
    ("noise_mid_tank.txt",        lambda path: path.write_text(""),       "empty file"),
    ("noise_mid_ac_off.txt",      garble,                                 "not a number"),
    ("noise_steep_fm_s12.txt",    Path.unlink,                            "no such file"),
    ("noise_steep_fm_s23.txt",    garble,                                 "not a number"),
    ("noise_mid_fm_s1.txt",       make_nan,                               "not finite"),
    ("noise_mid_inject_2.txt",    make_nan,                               "not finite"),
    ("noise_steep_inject_2.txt",  Path.unlink,                            "no noise_steep_inject_2.txt"),
    ("noise_steep_base.txt",      lambda path: path.write_text(" time outp\n"),
                                                                          "no column"),
])
def test_spoiled_record_fails(copied, name, spoil, message):
    spoil(copied / name)
    with pytest.raises(MeasureError, match=message):
        noise.measure_noise(copied, "27")


def test_point_at_the_wrong_tune_fails(copied):
    (copied / "noise_mid_point.txt").write_text(f"tune = 0.52\nvdd = {VDD:g}\n")
    with pytest.raises(MeasureError, match="expected 0.5"):
        noise.measure_noise(copied, "27")


def test_dead_base_transient_fails(copied):
    transient(copied / "noise_mid_base.txt", 10.3e9, base_gates(), amplitude=1e-3)
    with pytest.raises(MeasureError, match="no steady oscillation"):
        noise.measure_noise(copied, "27")


def test_noise_command(run_folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "chainsizer", "measure", "noise"],
                            cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=COMMAND_TIMEOUT)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert list(figures)[:2] == ["pn_1mhz_dbc", "fom_dbc"]
    assert "pn_bias_1mhz_dbc" in figures and "kgate_steep_3_ghz_per_v" in figures


def test_noise_command_without_a_temperature_fails(run_folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    environment.pop("SIGNOFF_TEMP", None)
    result = subprocess.run([sys.executable, "-m", "chainsizer", "measure", "noise"],
                            cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=COMMAND_TIMEOUT)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_TEMP" in result.stderr


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def noise_deck(tmp_path_factory):
    sizes = json.loads((ROOT / "design" / "vco_sizes.json").read_text())
    folder = tmp_path_factory.mktemp("views")
    schematic.write(sizes, folder)
    return (folder / "tb_noise.sch").read_text()


def test_deck_writes_every_record_the_post_script_reads(run_folder, noise_deck):
    written = {path.name for path in run_folder.iterdir()}
    for name in sorted(written):
        expected = "noise_grid_\\{$k\\}.txt" if name.startswith("noise_grid_") else name
        assert expected in noise_deck, name
    assert "IKICK" in noise_deck and "dc 0 ac 1 pulse" in noise_deck


# ---------------------------------------------------------------------------
# Ideal RLC in ngspice
# ---------------------------------------------------------------------------
# The deck's own AC and noise lines on a 1 kohm, 1.6 nH, 160 fF tank: the
# noise current referred to the kick source must be 4 k T / R and the
# capacitance from the susceptance's slope must be C.

RLC_R = 1e3
RLC_C = 160e-15


def test_ideal_rlc_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    lines = [(CASES / "noise_rlc.spice").read_text().rstrip(),
             f"ikick outp outn {schematic.NOISE_KICK}", ".control", *schematic.WRITE,
             *schematic.tank_lines("rlc", 6e9, 14e9, 57e-6), ".endc", ".end", ""]
    (tmp_path / "deck.spice").write_text("\n".join(lines))
    result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=COMMAND_TIMEOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-1500:] + result.stderr[-1500:]

    records = [noise.read_record(tmp_path / f"noise_rlc_{name}.txt", columns, "frequency")
               for name, columns in (("ac_on", noise.IMPEDANCE_COLUMNS),
                                     ("ac_off", noise.IMPEDANCE_COLUMNS),
                                     ("tank", noise.TANK_COLUMNS))]
    tank = noise.tank_figures(*records, 10e9)
    assert tank.noise_current == pytest.approx(4 * BOLTZMANN * TEMPERATURE / RLC_R, rel=0.01)
    assert tank.capacitance == pytest.approx(RLC_C, rel=0.01)
    assert tank.conductance == pytest.approx(1 / RLC_R, rel=0.01)
