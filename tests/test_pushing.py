# ============================================================================
# test_pushing.py : supply pushing figures on synthetic records
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chainsizer.measure import (MeasureError, measure_pushing, pushing_figures, read_steep,
                                steepest_segment, supply_step)

from figures import parse
from test_measure import sine, time_grid, write_record

ROOT            = Path(__file__).resolve().parents[1]
COMMAND_TIMEOUT = 60        # s

VDD  = 1.2
STEP = 0.05                 # V

# grid of nine points, steepest between 0.6 V and 0.75 V
GRID_VTUNE     = np.linspace(0, VDD, 9)
GRID_FREQUENCY = np.array([11.08, 11.00, 10.84, 10.60, 10.30, 9.96, 9.64, 9.41, 9.27]) * 1e9
STEEP_TUNE     = 0.5625


# ---------------------------------------------------------------------------
# Synthetic run folders
# ---------------------------------------------------------------------------

def write_run(path, frequency, vtune, vdd, seed=3):
    time = time_grid(25e-9, 1 / frequency / 30, seed=seed)
    vdiff = sine(time, frequency, 0.5)
    return write_record(path, {"time": time, "outp": vdd + vdiff / 2, "outn": vdd - vdiff / 2,
                               "vtune": np.full_like(time, vtune),
                               "vdd": np.full_like(time, vdd)})


def pushing_folder(folder, slopes=(200e6, 1000e6, 500e6), steep_tune=STEEP_TUNE,
                   grid=GRID_FREQUENCY, mid_drift=0.0, step=STEP):
    """Runs whose frequency moves by the given Hz/V for mid, steep and follow."""
    for index, (vtune, frequency) in enumerate(zip(GRID_VTUNE, grid)):
        write_run(folder / f"pushing_grid_{index}.txt", frequency, vtune, VDD, seed=index + 5)
    (folder / "pushing_steep.txt").write_text(f"steep_tune = {steep_tune:g}\n")
    centre = {"mid": 10.30e9, "steep": 10.13e9, "follow": 10.30e9}
    held = {"mid": VDD / 2, "steep": steep_tune * VDD}
    for (name, slope), seed in zip(zip(("mid", "steep", "follow"), slopes), (20, 30, 40)):
        for sign, side in ((1, "plus"), (-1, "minus")):
            vdd = VDD + sign * step
            vtune = 0.5 * vdd if name == "follow" else held[name]
            if name == "mid" and sign > 0:
                vtune += mid_drift
            write_run(folder / f"pushing_{name}_{side}.txt", centre[name] + slope * sign * step,
                      vtune, vdd, seed=seed + sign)
    return folder


def grid_points(frequency=GRID_FREQUENCY):
    return [(VDD, vtune, hertz) for vtune, hertz in zip(GRID_VTUNE, frequency)]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_pushing_by_hand(tmp_path):
    figures = measure_pushing(pushing_folder(tmp_path))
    assert figures["mhz_per_v"] == pytest.approx(200, rel=1e-3)
    assert figures["mhz_per_v_steep"] == pytest.approx(1000, rel=1e-3)
    assert figures["mhz_per_v_following"] == pytest.approx(500, rel=1e-3)
    assert figures["sign_mid"] == 1
    assert figures["vtune_mid_v"] == pytest.approx(0.6)
    assert figures["vtune_steep_v"] == pytest.approx(0.675)
    assert figures["kvco_steep_ghz_per_v"] == pytest.approx(0.34 / 0.15, rel=1e-3)


def test_falling_frequency_gives_a_magnitude(tmp_path):
    figures = measure_pushing(pushing_folder(tmp_path, slopes=(-300e6, -200e6, -100e6)))
    assert figures["mhz_per_v"] == pytest.approx(300, rel=1e-3)
    assert figures["sign_mid"] == -1


@pytest.mark.parametrize("plus_first", [True, False])
def test_supply_step_in_both_orders(plus_first):
    plus, minus = (1.25, 0.6, 10.01e9), (1.15, 0.6, 9.99e9)
    runs = (plus, minus) if plus_first else (minus, plus)
    assert supply_step(*runs, "mid") == pytest.approx(200e6)


@pytest.mark.parametrize("drift, held", [(0.9e-3, True), (1.1e-3, False)])
def test_held_vtune_tolerance(tmp_path, drift, held):
    folder = pushing_folder(tmp_path, mid_drift=drift)
    if held:
        measure_pushing(folder)
    else:
        with pytest.raises(MeasureError, match="VTUNE was not held"):
            measure_pushing(folder)


@pytest.mark.parametrize("drift, follows", [(0.9e-3, True), (1.1e-3, False)])
def test_following_vtune_tolerance(drift, follows):
    plus, minus = (1.25, 0.625 + drift, 10.01e9), (1.15, 0.575, 9.99e9)
    if follows:
        supply_step(plus, minus, "follow", following=True)
    else:
        with pytest.raises(MeasureError, match="did not follow"):
            supply_step(plus, minus, "follow", following=True)


@pytest.mark.parametrize("step, enough", [(10.1e-3, True), (9.9e-3, False)])
def test_supply_step_minimum(step, enough):
    plus, minus = (1.2 + step, 0.6, 10.01e9), (1.2, 0.6, 9.99e9)
    if enough:
        supply_step(plus, minus, "mid")
    else:
        with pytest.raises(MeasureError, match="differ by less than"):
            supply_step(plus, minus, "mid")


# ---------------------------------------------------------------------------
# Steepest segment
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_steepest_segment_in_any_order(reverse):
    points = grid_points()
    points = points[::-1] if reverse else points
    vtune, slope = steepest_segment(points, STEEP_TUNE)
    assert vtune == pytest.approx(0.675)
    assert slope == pytest.approx(0.34e9 / 0.15)


@pytest.mark.parametrize("shortfall, accepted", [(0.019, True), (0.021, False)])
def test_deck_choice_tolerance(shortfall, accepted):
    # the segment from 0.75 V to 0.9 V made just steeper than the deck's choice
    frequency = GRID_FREQUENCY.copy()
    chosen = 0.34e9
    frequency[6:] -= chosen / (1 - shortfall) - (frequency[5] - frequency[6])
    if accepted:
        steepest_segment(grid_points(frequency), STEEP_TUNE)
    else:
        with pytest.raises(MeasureError, match="is steeper"):
            steepest_segment(grid_points(frequency), STEEP_TUNE)


def slope_grid(chosen_slope, steepest_slope, steepest_after):
    """Nine points 0.15 V apart, the chosen segment 3 to 4 and the steepest one
    after it (5 to 6) or before it (0 to 1), slopes in GHz/V."""
    slopes = [1.0] * 8
    slopes[3] = chosen_slope
    slopes[5 if steepest_after else 0] = steepest_slope
    points, frequency = [(VDD, 0.0, 11e9)], 11e9
    for index, slope in enumerate(slopes, start=1):
        frequency -= slope * 1e9 * 0.15
        points.append((VDD, 0.15 * index, frequency))
    return points


@pytest.mark.parametrize("steepest_after", [True, False])
@pytest.mark.parametrize("share, accepted", [(0.981, True), (0.979, False)])
def test_steeper_segment_on_either_side(steepest_after, share, accepted):
    points = slope_grid(2.0 * share, 2.0, steepest_after)
    if accepted:
        assert steepest_segment(points, 3.5 / 8)[1] == pytest.approx(share * 2e9)
    else:
        with pytest.raises(MeasureError, match="is steeper"):
            steepest_segment(points, 3.5 / 8)


def test_choice_off_the_segment_middles_fails():
    with pytest.raises(MeasureError, match="no segment middle"):
        steepest_segment(grid_points(), 0.55)


def test_held_steep_vtune_must_be_the_choice(tmp_path):
    folder = pushing_folder(tmp_path)
    (folder / "pushing_steep.txt").write_text("steep_tune = 0.4375\n")
    with pytest.raises(MeasureError):
        measure_pushing(folder)


def test_pushing_without_a_case_fails():
    with pytest.raises(MeasureError, match="no runs for steep"):
        pushing_figures({"mid": (), "follow": ()}, grid_points(), STEEP_TUNE)


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    ("steep_tune = 0.5625\nsteep_tune = 0.5625\n", "2 lines"),
    ("steep_tune = half\n", "not a number"),
    ("steep_tune = 1.5\n", "expected a fraction"),
    ("steep_tune = nan\n", "expected a fraction"),
])
def test_garbled_steep_file_fails(tmp_path, text, message):
    path = tmp_path / "pushing_steep.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_steep(path)


@pytest.mark.parametrize("name", ["pushing_steep.txt", "pushing_follow_minus.txt",
                                  "pushing_grid_4.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = pushing_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError):
        measure_pushing(folder)


def test_garbled_run_fails(tmp_path):
    folder = pushing_folder(tmp_path)
    path = folder / "pushing_mid_plus.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure_pushing(folder)


def test_dead_run_fails(tmp_path):
    folder = pushing_folder(tmp_path)
    time = time_grid(25e-9, 1e-12)
    write_record(folder / "pushing_steep_plus.txt", {
        "time": time, "outp": np.full_like(time, VDD), "outn": np.full_like(time, VDD),
        "vtune": np.full_like(time, 0.675), "vdd": np.full_like(time, VDD + STEP)})
    with pytest.raises(MeasureError, match="no steady oscillation"):
        measure_pushing(folder)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_pushing_command(tmp_path):
    pushing_folder(tmp_path)
    result = subprocess.run([sys.executable, "-m", "chainsizer", "measure", "pushing",
                             "--dir", str(tmp_path)], cwd=ROOT, capture_output=True,
                            text=True, timeout=COMMAND_TIMEOUT)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout.strip())
    assert figures["mhz_per_v"] == pytest.approx(200, rel=1e-3)


def test_pushing_command_without_runs_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "chainsizer", "measure", "pushing",
                             "--dir", str(tmp_path)], cwd=ROOT, capture_output=True,
                            text=True, timeout=COMMAND_TIMEOUT)
    assert result.returncode == 1
    assert "pushing_grid_" in result.stderr


# ---------------------------------------------------------------------------
# Deck settings from the sizes
# ---------------------------------------------------------------------------

def test_mid_tuning_is_held_at_half_the_typical_supply():
    from chainsizer.predict import load_sizes
    from chainsizer.schematic import nominal_supply

    data, _ = load_sizes(ROOT / "design" / "vco_sizes.json")
    assert nominal_supply(data) == pytest.approx(1.2)


def test_limits_without_a_typical_corner_fail(tmp_path):
    from chainsizer.schematic import nominal_supply
    from chainsizer.vco import DesignError

    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n\n[[corner]]\nname = "ss_hot"\n'
                      'process = "ss"\nvdd = 1.08\ntemp = 125\n')
    with pytest.raises(DesignError, match="no typical corner"):
        nominal_supply({"limits": str(limits)})
    with pytest.raises(DesignError, match="no limits file"):
        nominal_supply({})


@pytest.mark.parametrize("ghz, crossings", [(10.0, 50), (4.0, 20), (1.0, 10)])
def test_grid_search_counts_half_the_window(ghz, crossings):
    from chainsizer.schematic import grid_crossings

    assert grid_crossings({"tank": {"frequency_ghz": ghz}}) == crossings


# ---------------------------------------------------------------------------
# Numbered records
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("indices, message", [
    ([1], None),
    ([1, 2, 3], None),
    ([0, 1], "lies before"),
    ([1, 3], "no run_2.txt"),
    ([], "0 run_<k>.txt files"),
])
def test_numbered_files_from_one(tmp_path, indices, message):
    from chainsizer.measure import numbered_files

    for index in indices:
        (tmp_path / f"run_{index}.txt").write_text("x\n")
    if message is None:
        found = numbered_files(tmp_path, "run_", first=1, least=1)
        assert [path.name for path in found] == [f"run_{index}.txt" for index in indices]
    else:
        with pytest.raises(MeasureError, match=message):
            numbered_files(tmp_path, "run_", first=1, least=1)
