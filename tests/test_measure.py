# ============================================================================
# test_measure.py : bench figures on synthetic records
# ============================================================================

import math
import shutil
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from chainsizer import measure
from chainsizer.measure import (MeasureError, largest_stress, negr_figures, read_record,
                                startup_figures, tuning_figures, tuning_files, tuning_point)
from chainsizer.predict import predict

from figures import parse

ROOT            = Path(__file__).resolve().parents[1]
SIZES           = ROOT / "design" / "vco_sizes.json"
CASES           = ROOT / "tests" / "cases"
SCHEMATIC_CELLS = CASES / "cells_schematic.spice"
EXTRACTED_CELLS = CASES / "cells_extracted.spice"
COMMAND_TIMEOUT = 60        # s

VDD       = 1.2
STOP      = 30e-9           # s, length of a start-up record
FREQUENCY = 9.73e9          # Hz

# parallel RLC tank and the pair's negative resistor
INDUCTANCE  = 0.93e-9
CAPACITANCE = 250e-15
TANK_LOSS   = 700.0         # ohm
PAIR        = 250.0         # ohm, negative


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def time_grid(stop, step, seed=1):
    """Steps scattered from half to one and a half of step, as an adaptive run gives."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(1.1 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def startup_record(time, vdiff, supply=None, stress=None):
    record = {"time": time, "outp": VDD + vdiff / 2, "outn": VDD - vdiff / 2,
              "vdd": np.full_like(time, VDD),
              "supply_a": np.full_like(time, 1e-3) if supply is None else supply}
    record.update(stress or {"vs_m1_ds": np.full_like(time, 1.1)})
    return record


def sine(time, frequency=FREQUENCY, amplitude=0.5, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([np.broadcast_to(columns[name], columns[names[0]].shape)
                             for name in names])
    np.savetxt(path, table, fmt="%15.8e", header=" ".join(f"{name:15s}" for name in names),
               comments=" ")
    return path


def write_tuning(folder, index, vtune, frequency, amplitude=0.5):
    time = time_grid(20e-9, 1 / frequency / 120, seed=index + 2)
    vdiff = sine(time, frequency, amplitude)
    return write_record(folder / f"tuning_{index}.txt", {
        "time": time, "outp": VDD + vdiff / 2, "outn": VDD - vdiff / 2,
        "vtune": np.full_like(time, vtune), "vdd": np.full_like(time, VDD)})


def admittance(frequency, resistance):
    omega = 2 * np.pi * frequency
    return {"frequency": frequency, "g": np.full_like(frequency, 1 / resistance),
            "b": omega * CAPACITANCE - 1 / (omega * INDUCTANCE)}


def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


GRID = np.linspace(5e9, 15e9, 1001)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 2.1])
def test_frequency_of_a_sine(phase):
    time = time_grid(STOP, 1 / FREQUENCY / 80)
    figures = startup_figures(startup_record(time, sine(time, phase=phase)))
    assert figures["f_osc_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=1e-4)


def test_amplitude_of_an_offset_sine():
    time = time_grid(STOP, 1 / FREQUENCY / 200)
    figures = startup_figures(startup_record(time, 0.03 + sine(time, amplitude=0.45)))
    assert figures["vdiff_pk_v"] == pytest.approx(0.45, rel=1e-4)


def test_power_averages_over_whole_periods():
    # 1 mA plus a ripple at the oscillation frequency averages to 1.2 mW at 1.2 V
    time = time_grid(STOP, 1 / FREQUENCY / 200)
    supply = 1e-3 + 0.4e-3 * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    figures = startup_figures(startup_record(time, sine(time), supply=supply))
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-4)


def test_power_of_a_dead_core_over_the_window():
    # a current rising linearly to 1 mA at 30 ns averages 5/6 mA from 20 to 30 ns,
    # which is 1 mW at 1.2 V
    time = time_grid(STOP, 20e-12)
    supply = 1e-3 * time / STOP
    figures = startup_figures(startup_record(time, sine(time, amplitude=1e-4), supply=supply))
    assert figures["power_mw"] == pytest.approx(1.0, rel=1e-9)
    assert "f_osc_ghz" not in figures and "t_start_ns" not in figures


def test_start_time_of_a_growing_envelope():
    # An envelope of 1 mV exp(t / tau) reaches 90 % of its 0.6 V limit at
    # tau ln(540), and the first peak of |vdiff| above that level follows within
    # half a period.
    initial, limit, tau = 1e-3, 0.6, 0.8e-9
    time = time_grid(STOP, 1 / FREQUENCY / 200)
    envelope = np.minimum(initial * np.exp(time / tau), limit)
    vdiff = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    figures = startup_figures(startup_record(time, vdiff))
    settled = tau * math.log(0.9 * limit / initial) * 1e9
    assert settled - 1e-3 <= figures["t_start_ns"] <= settled + 0.5e9 / FREQUENCY
    assert figures["vdiff_pk_v"] == pytest.approx(limit, rel=1e-4)


@pytest.mark.parametrize("largest_first", [True, False])
def test_stress_is_the_largest_device_voltage(largest_first):
    time = time_grid(STOP, 1 / FREQUENCY / 40)
    spike = np.full_like(time, 0.4)
    spike[len(time) // 3] = -1.37
    columns = [("vs_m1_gs", spike), ("vs_m1_ds", np.full_like(time, 1.2)),
               ("vs_mt_ds", sine(time, amplitude=0.3))]
    if not largest_first:
        columns.reverse()
    record = startup_record(time, sine(time), stress=dict(columns))
    figures = startup_figures(record)
    assert figures["v_stress_v"] == pytest.approx(1.37, rel=1e-12)
    assert largest_stress(record) == ("vs_m1_gs", pytest.approx(1.37, rel=1e-12))


def test_largest_stress_needs_a_column():
    with pytest.raises(MeasureError, match="no vs_"):
        largest_stress({"time": np.zeros(3), "outp": np.zeros(3)})


def test_no_stress_column_fails():
    time = time_grid(STOP, 1 / FREQUENCY / 40)
    record = startup_record(time, sine(time))
    del record["vs_m1_ds"]
    with pytest.raises(MeasureError, match="no vs_"):
        startup_figures(record)


@pytest.mark.parametrize("crossings, amplitude, running", [
    (20, 0.5,    True),
    (19, 0.5,    False),
    (25, 0.0101, True),
    (25, 0.0099, False),
])
def test_oscillation_threshold(crossings, amplitude, running):
    # rising crossings at the window's start plus half a period and every period on
    period = 10e-9 / crossings
    time = time_grid(STOP, period / 100)
    vdiff = sine(time, 1 / period, amplitude, phase=-2 * np.pi * (20e-9 + period / 2) / period)
    figures = startup_figures(startup_record(time, vdiff))
    assert ("f_osc_ghz" in figures) == running
    assert ("t_start_ns" in figures) == running


def test_short_record_fails():
    time = time_grid(19e-9, 1 / FREQUENCY / 40)
    with pytest.raises(MeasureError, match="at least 20 ns"):
        startup_figures(startup_record(time, sine(time)))


# ---------------------------------------------------------------------------
# Tuning
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("frequencies, reversals", [
    ([10.8, 10.7, 10.4, 10.0, 9.6, 9.4],         0),
    ([10.8, 10.7, 10.4, 10.5, 10.6, 10.7],       1),
    ([10.8, 10.7, 10.7005, 10.4, 10.0, 9.6],     0),
    ([10.8, 10.7, 10.702, 10.4, 10.0, 9.6],      2),
])
def test_slope_reversals(frequencies, reversals):
    points = [(0.24 * index, ghz * 1e9) for index, ghz in enumerate(frequencies)]
    assert tuning_figures(points)["slope_reversals"] == reversals


@pytest.mark.parametrize("steepest_first", [True, False])
def test_kvco_peak(steepest_first):
    # 0.9 GHz over 0.3 V is 3 GHz/V, the others at most 1 GHz/V
    steps = [(0.3, -0.9), (0.3, -0.3), (0.2, -0.1), (0.4, -0.2)]
    if not steepest_first:
        steps.reverse()
    points, vtune, frequency = [(0.0, 10.8e9)], 0.0, 10.8e9
    for volts, ghz in steps:
        vtune, frequency = vtune + volts, frequency + ghz * 1e9
        points.append((vtune, frequency))
    figures = tuning_figures(points)
    assert figures["kvco_peak_ghz_per_v"] == pytest.approx(3.0, rel=1e-9)
    assert figures["span_ghz"] == pytest.approx(1.5, rel=1e-9)
    assert figures["f_centre_ghz"] == pytest.approx(10.05, rel=1e-9)


def test_points_ordered_by_vtune(tmp_path):
    # the files hold vtune 1.2, 0 and 0.6 V
    for index, (vtune, frequency) in enumerate([(1.2, 9.4e9), (0.0, 10.8e9), (0.6, 10.2e9)]):
        write_tuning(tmp_path, index, vtune, frequency)
    figures = tuning_figures([tuning_point(path) for path in tuning_files(tmp_path)])
    assert [figures[f"vtune_{k}_v"] for k in range(3)] == pytest.approx([0.0, 0.6, 1.2])
    assert [figures[f"f_{k}_ghz"] for k in range(3)] == pytest.approx([10.8, 10.2, 9.4],
                                                                       rel=1e-5)
    assert figures["slope_reversals"] == 0
    assert figures["f_min_ghz"] == pytest.approx(9.4, rel=1e-5)
    assert figures["f_max_ghz"] == pytest.approx(10.8, rel=1e-5)


@pytest.mark.parametrize("indices, message", [
    ([0, 1, 3], "no tuning_2.txt"),
    ([0, 1],    "at least 3"),
])
def test_tuning_file_set_fails(tmp_path, indices, message):
    for index in indices:
        (tmp_path / f"tuning_{index}.txt").write_text("time\n0\n")
    with pytest.raises(MeasureError, match=message):
        tuning_files(tmp_path)


def test_dead_tuning_point_fails(tmp_path):
    path = write_tuning(tmp_path, 0, 0.6, 10e9, amplitude=1e-3)
    with pytest.raises(MeasureError, match="tuning_0.txt: no steady oscillation"):
        tuning_point(path)


# ---------------------------------------------------------------------------
# Negative resistance
# ---------------------------------------------------------------------------

def test_alpha_of_a_tank_with_a_negative_resistor():
    figures = negr_figures(admittance(GRID, parallel(TANK_LOSS, -PAIR)),
                           admittance(GRID, TANK_LOSS))
    resonance = 1 / (2 * np.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    assert figures["alpha"] == pytest.approx(TANK_LOSS / PAIR, rel=1e-9)
    assert figures["f_res_ghz"] == pytest.approx(resonance / 1e9, rel=1e-4)
    assert figures["g_tank_ms"] == pytest.approx(1e3 / TANK_LOSS, rel=1e-9)
    assert figures["g_pair_ms"] == pytest.approx(-1e3 / PAIR, rel=1e-9)


def test_lossy_pair_gives_negative_alpha():
    figures = negr_figures(admittance(GRID, parallel(TANK_LOSS, 1000.0)),
                           admittance(GRID, TANK_LOSS))
    assert figures["alpha"] == pytest.approx(-0.7, rel=1e-9)
    assert figures["g_pair_ms"] == pytest.approx(1.0, rel=1e-9)


def test_negr_faults():
    on, off = admittance(GRID, parallel(TANK_LOSS, -PAIR)), admittance(GRID, TANK_LOSS)
    low = GRID / 2
    with pytest.raises(MeasureError, match="never rises through zero"):
        negr_figures(admittance(low, parallel(TANK_LOSS, -PAIR)), admittance(low, TANK_LOSS))

    # rising through zero at 7 and 11 GHz, falling at 9 GHz
    folded = dict(on, b=(GRID - 7e9) * (GRID - 9e9) * (GRID - 11e9) * 1e-30)
    with pytest.raises(MeasureError, match="2 times"):
        negr_figures(folded, off)

    with pytest.raises(MeasureError, match="same frequency grid"):
        negr_figures(on, admittance(GRID + 1e6, TANK_LOSS))
    with pytest.raises(MeasureError, match="same frequency grid"):
        negr_figures(on, admittance(GRID[:-1], TANK_LOSS))

    for conductance in (0.0, -1e-3):
        with pytest.raises(MeasureError, match="expected positive"):
            negr_figures(on, dict(off, g=np.full_like(GRID, conductance)))


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

HEADER = " time            outp            outn            vdd             supply_a        vs_m1\n"
ROW    = " {}  1.20000000e+00  1.19000000e+00  1.20000000e+00  1.02000000e-03  1.1e+00\n"


def test_reader_keeps_extra_columns_and_equal_times(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text(HEADER + ROW.format("0.0") + ROW.format("1e-12") + ROW.format("1e-12"))
    record = read_record(path, measure.STARTUP_COLUMNS, "time")
    assert list(record) == ["time", "outp", "outn", "vdd", "supply_a", "vs_m1"]
    assert record["time"].tolist() == [0.0, 1e-12, 1e-12]


@pytest.mark.parametrize("text, message", [
    ("",                                                    "empty file"),
    (HEADER,                                                "no rows"),
    (HEADER.replace("supply_a", "supply") + ROW.format(0),  "no column supply_a"),
    (HEADER + ROW.format(0) + " 1e-12  1.2  1.19\n",        "3 fields, expected 6"),
    (HEADER + ROW.format(0) + ROW.format("1.0e-1x"),        "not a number"),
    (HEADER + ROW.format(0) + ROW.format("nan"),            "not finite"),
    (HEADER + ROW.format(0) + ROW.format("inf"),            "not finite"),
    (HEADER + ROW.format("2e-12") + ROW.format("1e-12"),    "time falls"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "startup.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_record(path, measure.STARTUP_COLUMNS, "time")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_record(tmp_path / "startup.txt", measure.STARTUP_COLUMNS, "time")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def write_startup(folder, vdiff_amplitude=0.5):
    time = time_grid(STOP, 1 / FREQUENCY / 50)
    vdiff = sine(time, amplitude=vdiff_amplitude)
    write_record(folder / "startup.txt", {
        "time": time, "outp": VDD + vdiff / 2, "outn": VDD - vdiff / 2,
        "vdd": np.full_like(time, VDD), "supply_a": np.full_like(time, 1.2e-3),
        "vs_m1_ds": VDD + vdiff, "vs_m2_ds": VDD - vdiff})


def command(folder):
    return subprocess.run([sys.executable, "-m", "chainsizer", "measure", "startup",
                           "--dir", str(folder)], cwd=ROOT, capture_output=True, text=True,
                          timeout=COMMAND_TIMEOUT)


def test_startup_command(tmp_path):
    write_startup(tmp_path)
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert list(figures) == ["f_osc_ghz", "power_mw", "vdiff_pk_v", "t_start_ns", "v_stress_v"]
    assert figures["power_mw"] == pytest.approx(1.44, rel=1e-5)
    assert figures["v_stress_v"] == pytest.approx(1.7, rel=1e-3)


def test_startup_command_on_a_garbled_record(tmp_path):
    write_startup(tmp_path)
    path = tmp_path / "startup.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result = command(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("chainsizer measure: ")


def test_dead_startup_prints_a_note(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, vdiff_amplitude=1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = Namespace(bench="startup", dir=None, corner=None, sizes=str(SIZES),
                          tables="absent")
    assert measure.run(arguments) == 0
    output = capsys.readouterr()
    assert list(parse(output.out)) == ["power_mw", "vdiff_pk_v", "v_stress_v"]
    assert "no steady oscillation" in output.err


@pytest.mark.parametrize("bench", ["startup", "tuning"])
def test_missing_setting_fails(tmp_path, monkeypatch, bench):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    folder = str(tmp_path) if bench == "tuning" else None
    arguments = Namespace(bench=bench, dir=folder, corner=None, sizes=str(SIZES),
                          tables="absent")
    variable = "SIGNOFF_CORNER" if bench == "tuning" else "SIGNOFF_DIR"
    with pytest.raises(MeasureError, match=variable):
        measure.run(arguments)


# ---------------------------------------------------------------------------
# Prediction errors
# ---------------------------------------------------------------------------
# The simulated figure is 1.10 of the predicted one, so the error is 100/11 %
# of the simulation. Dividing by the prediction would give 10 %.

@pytest.fixture(scope="module")
def prediction(swept_tables):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return predict(SIZES, "tt", swept_tables)


def run_bench(bench, folder, tables, monkeypatch, capsys, cells=EXTRACTED_CELLS):
    shutil.copy(cells, folder / "cells.spice")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    arguments = Namespace(bench=bench, dir=None, corner=None, sizes=str(SIZES),
                          tables=str(tables))
    assert measure.run(arguments) == 0
    return parse(capsys.readouterr().out)


@pytest.fixture(scope="module")
def schematic_prediction(swept_tables):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return predict(SIZES, "tt", swept_tables, parasitics=False)


def test_centre_error(tmp_path, swept_tables, prediction, monkeypatch, capsys):
    centre = 1.10 * prediction.centre
    for index, share in enumerate((1.05, 1.0, 0.95)):
        write_tuning(tmp_path, index, 0.6 * index, share * centre)
    figures = run_bench("tuning", tmp_path, swept_tables, monkeypatch, capsys)
    assert figures["f_centre_ghz"] == pytest.approx(centre / 1e9, rel=1e-5)
    assert figures["f0_error_pct"] == pytest.approx(
        100 * abs(prediction.centre - centre) / centre, rel=1e-6)


# The schematic carries none of the layout's 35 fF a node, so its predicted
# centre lies several percent above the extracted one, and a run compared
# against the other netlist's prediction is off by as much.
def test_schematic_run_takes_the_schematic_prediction(tmp_path, swept_tables, prediction,
                                                      schematic_prediction, monkeypatch,
                                                      capsys):
    assert schematic_prediction.centre > 1.04 * prediction.centre
    centre = schematic_prediction.centre
    for index, share in enumerate((1.05, 1.0, 0.95)):
        write_tuning(tmp_path, index, 0.6 * index, share * centre)
    figures = run_bench("tuning", tmp_path, swept_tables, monkeypatch, capsys,
                        cells=SCHEMATIC_CELLS)
    assert figures["f0_error_pct"] == pytest.approx(0.0, abs=1e-3)

    # the figure is printed to six significant digits
    figures = run_bench("tuning", tmp_path, swept_tables, monkeypatch, capsys)
    assert figures["f0_error_pct"] == pytest.approx(
        100 * (centre - prediction.centre) / centre, rel=5e-6)


def test_schematic_negr_takes_the_schematic_prediction(tmp_path, swept_tables,
                                                       schematic_prediction, monkeypatch,
                                                       capsys):
    alpha = schematic_prediction.alpha_at(0.5)
    write_negr(tmp_path, alpha, "tune = 0.5\nvdd = 1.2\n")
    figures = run_bench("negr", tmp_path, swept_tables, monkeypatch, capsys,
                        cells=SCHEMATIC_CELLS)
    assert figures["alpha_error_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("cells, extracted", [("cells_schematic.spice", False),
                                              ("cells_extracted.spice", True)])
def test_core_netlist_kind(cells, extracted):
    assert measure.core_is_extracted(CASES / cells) is extracted


@pytest.mark.parametrize("text, message", [
    (None,                                                   "no such netlist"),
    (".subckt vco_pair A B\nR1 A B 1\n.ends\n",             "0 subcircuits vco_core"),
    (".subckt vco_core A B\n.ends\n.subckt vco_core A B\n.ends\n", "2 subcircuits"),
    (".subckt vco_core A B\nR1 A B 1\n",                     "has no .ends"),
    (".subckt vco_core A B\n.subckt inner A\n.ends\n.ends\n", "inside subcircuit"),
    (".subckt\n",                                            "without a name"),
])
def test_garbled_core_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.core_is_extracted(path)


def test_tuning_run_without_cells_fails(tmp_path, swept_tables, monkeypatch):
    for index in range(3):
        write_tuning(tmp_path, index, 0.6 * index, 10e9)
    monkeypatch.chdir(ROOT)
    with pytest.raises(MeasureError, match="no such netlist"):
        measure.measure_tuning(tmp_path, "tt", str(SIZES), str(swept_tables))


def write_negr(folder, alpha, point):
    write_record(folder / "negr_on.txt",
                 admittance(GRID, parallel(TANK_LOSS, -TANK_LOSS / alpha)))
    write_record(folder / "negr_off.txt", admittance(GRID, TANK_LOSS))
    (folder / "negr_point.txt").write_text(point)


def test_alpha_error(tmp_path, swept_tables, prediction, monkeypatch, capsys):
    alpha = 1.10 * prediction.alpha_at(0.5)
    write_negr(tmp_path, alpha, "tune =  5.000000e-01\nvdd  = 1.200000e+00\n")
    figures = run_bench("negr", tmp_path, swept_tables, monkeypatch, capsys)
    assert figures["alpha"] == pytest.approx(alpha, rel=1e-6)
    assert figures["alpha_error_pct"] == pytest.approx(
        100 * abs(prediction.alpha_at(0.5) - alpha) / alpha, rel=1e-6)


@pytest.mark.parametrize("point, message", [
    ("tune = 0.5\nvdd = 1.08\n",  "corner tt runs at 1.2 V"),
    ("tune = 1.2\nvdd = 1.2\n",   "fraction of the supply"),
    ("tune = 0.6\n",               "no line 'vdd = number'"),
])
def test_negr_point_faults(tmp_path, swept_tables, point, message, monkeypatch, capsys):
    write_negr(tmp_path, 3.0, point)
    with pytest.raises(MeasureError, match=message):
        run_bench("negr", tmp_path, swept_tables, monkeypatch, capsys)
