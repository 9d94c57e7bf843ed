# ============================================================================
# test_band.py : negr bench window on cores of two bands
# ============================================================================

import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chainsizer import schematic
from chainsizer.corners import corner_by_name, load_corners
from chainsizer.measure import CELLS_FILE, measure_negr
from chainsizer.predict import predict
from chainsizer.vco import DesignError
from conftest import ngspice_batch, xschem_netlist

ROOT   = Path(__file__).resolve().parents[1]
SIZES  = ROOT / "design" / "vco_sizes.json"
CASE   = ROOT / "tests" / "cases" / "band_5ghz.yaml"
MODEL  = ROOT / "models" / "inductor3.spice"
LIMITS = "signoff/vco.limits.toml"

CORNERS      = ("tt", "ss_hot", "ff_cold")
CORNER       = "tt"
SIZE_TIMEOUT = 120          # s, sizing of the case

# Room left between each predicted resonance and the window's edges, as a
# share of the design frequency. Mismatch moves the resonance by well under
# 1 % (f_res_ghz sigma 0.03 GHz at 11.7 GHz in 20 samples of the X-band
# schematic at tt).
GUARD = 0.1

# A factor of 2 in capacitance moves the resonance by 30 % or more.
FREQUENCY_TOLERANCE = 0.02

# The alpha_prediction row's bound, and the tolerance that the X-band core's
# own comparison in test_prediction_sim.py holds.
ALPHA_BOUND     = 0.25
ALPHA_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def x_band():
    return json.loads(SIZES.read_text())


# ---------------------------------------------------------------------------
# Window rule
# ---------------------------------------------------------------------------

def with_frequency(data, value):
    changed = copy.deepcopy(data)
    changed["tank"]["frequency_ghz"] = value
    return changed


def test_window_by_hand(x_band):
    assert schematic.negr_window(x_band) == pytest.approx((6e9, 14e9), rel=1e-12)
    assert schematic.negr_window(with_frequency(x_band, 5.0)) == pytest.approx(
        (3e9, 7e9), rel=1e-12)

    # resolution at the X-band core, as the fixed sweep had it
    start, stop = schematic.negr_window(x_band)
    assert (stop - start) / (schematic.NEGR_POINTS - 1) == pytest.approx(20e6, rel=1e-12)


def sweeps(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith("ac ")]


def test_negr_sheet_follows_the_sizes(x_band, tmp_path):
    schematic.write(with_frequency(x_band, 5.0), tmp_path)
    assert sweeps((tmp_path / "tb_negr.sch").read_text()) == ["ac lin 401 3g 7g"] * 2

    schematic.write(x_band, tmp_path)
    assert sweeps((tmp_path / "tb_negr.sch").read_text()) == ["ac lin 401 6g 14g"] * 2


@pytest.mark.parametrize("value", ["10", None, float("nan"), float("inf"), 0, 0.0, -10.0,
                                   True, [10.0]],
                         ids=["text", "null", "nan", "inf", "zero", "zero float", "negative",
                              "bool", "list"])
def test_garbled_frequency_fails(x_band, value):
    with pytest.raises(DesignError, match="tank.frequency_ghz"):
        schematic.negr_window(with_frequency(x_band, value))


def test_smallest_positive_frequency_passes(x_band):
    start, stop = schematic.negr_window(with_frequency(x_band, 1e-6))
    assert 0 < start < stop


@pytest.mark.parametrize("drop", ["tank", "frequency_ghz"])
def test_missing_frequency_fails(x_band, tmp_path, drop):
    data = copy.deepcopy(x_band)
    if drop == "tank":
        del data["tank"]
    else:
        del data["tank"]["frequency_ghz"]
    with pytest.raises(DesignError, match="tank.frequency_ghz"):
        schematic.negr_sheet(data, schematic.Symbols(tmp_path))


# ---------------------------------------------------------------------------
# Core sized for 5 GHz
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def band(swept_tables, tmp_path_factory):
    """Sizes path and data of the 5 GHz case, from the sizing command."""
    folder = tmp_path_factory.mktemp("band_5ghz")
    sizes = folder / "vco_sizes.json"
    command = [sys.executable, "-m", "chainsizer", "size", str(CASE),
               "--tables", str(swept_tables), "--out", str(sizes),
               "--report", str(folder / "vco_sizing.txt")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=SIZE_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"sizing of {CASE.name} ran past {SIZE_TIMEOUT} s")
    if result.returncode != 0 or not sizes.is_file():
        pytest.fail(f"sizing of {CASE.name} exited {result.returncode}\n{result.stderr[-1500:]}")
    return sizes, json.loads(sizes.read_text())


def predictions(sizes, tables):
    """(corner, basis, small-signal resonance over tune in Hz) of every corner,
    with and without the layout parasitics."""
    found = []
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        for corner in CORNERS:
            for basis, parasitics in (("extracted", True), ("schematic", False)):
                result = predict(sizes, corner, tables, parasitics=parasitics)
                found.append((corner, basis, result.small_signal_frequency))
    return found


@pytest.mark.parametrize("case", ["x_band", "band_5ghz"])
def test_window_holds_the_corner_predictions(case, request, swept_tables):
    if case == "x_band":
        sizes, data = SIZES, request.getfixturevalue("x_band")
    else:
        sizes, data = request.getfixturevalue("band")
    frequency = schematic.design_frequency(data)
    start, stop = schematic.negr_window(data)
    low, high = start + GUARD * frequency, stop - GUARD * frequency
    for corner, basis, resonance in predictions(sizes, swept_tables):
        assert low <= resonance.min() and resonance.max() <= high, (
            f"{case} {corner} {basis}: resonance {resonance.min() / 1e9:.3f} to "
            f"{resonance.max() / 1e9:.3f} GHz, window {start / 1e9:g} to {stop / 1e9:g} GHz "
            f"less {GUARD:.0%} of {frequency / 1e9:g} GHz at each edge")


# ---------------------------------------------------------------------------
# negr bench on the 5 GHz schematic
# ---------------------------------------------------------------------------

def bench_netlist(folder, name):
    """xschem's top-level netlist of a written testbench, as `make netlists` makes it."""
    text = xschem_netlist(folder, name, subcircuit=False)
    if not any(line.startswith("xdut ") for line in text.splitlines()):
        pytest.fail(f"{folder / name}.spice: no core instance")
    return text


def corner_deck(netlist, corner):
    """The bench's netlist behind what signoff supplies at a corner: models,
    the spiral's subcircuit, temperature and parameters."""
    lines = [f"* negr bench of the 5 GHz core at {corner.name}", *corner.model_lines(),
             f".include {MODEL}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n" + netlist


def run_ngspice(folder, deck):
    ngspice_batch(folder, deck)


@pytest.fixture(scope="module")
def band_negr(band, swept_tables, tmp_path_factory):
    """Figures of the negr bench at tt, tune 0.5, on the 5 GHz schematic, and
    the tool's schematic prediction there."""
    sizes, data = band
    folder = tmp_path_factory.mktemp("band_5ghz_negr")
    schematic.write(data, folder)
    netlist = bench_netlist(folder, "tb_negr")

    # the measurement tells schematic from extraction by the core's subcircuit
    # in the run's cells file, which xschem's netlist of the bench also holds
    (folder / CELLS_FILE).write_text(netlist)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        corner = corner_by_name(load_corners(LIMITS), CORNER)
        run_ngspice(folder, corner_deck(netlist, corner))
        figures = measure_negr(folder, CORNER, sizes, swept_tables)
        expected = predict(sizes, CORNER, swept_tables, parasitics=False)
    tune = 0.5
    return data, figures, (expected.alpha_at(tune),
                           float(np.interp(tune, expected.tune,
                                           expected.small_signal_frequency)))


def test_band_resonance_inside_the_window(band_negr):
    data, figures, (_, predicted) = band_negr
    start, stop = schematic.negr_window(data)
    resonance = figures["f_res_ghz"] * 1e9
    assert start < resonance < stop
    assert resonance == pytest.approx(predicted, rel=FREQUENCY_TOLERANCE), (
        f"resonance {resonance / 1e9:.4f} GHz, predicted {predicted / 1e9:.4f} GHz")


def test_band_alpha_comes_out(band_negr):
    _, figures, (predicted, _) = band_negr
    alpha = figures["alpha"]
    assert math.isfinite(alpha) and figures["g_pair_ms"] < 0 < figures["g_tank_ms"]
    assert alpha == pytest.approx(predicted, rel=ALPHA_BOUND), (
        f"alpha {alpha:.3f}, predicted {predicted:.3f} on the schematic")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="5 GHz schematic at tt, tune 0.5: alpha 4.658 simulated against "
                          "5.435 predicted without the layout parasitics (+16.7 %). The pair "
                          "agrees within 2 %, the tank does not: 1.407 mS simulated, 1.182 mS "
                          "as (gm - gds) / alpha of the prediction. A probe with ideal "
                          "capacitors in place of the pair and varactors puts the excess in "
                          "the spiral at 5.59 GHz (1.065 mS against 0.822 mS from its Q at "
                          "5 GHz)")
def test_band_alpha_against_the_schematic_prediction(band_negr):
    _, figures, (predicted, _) = band_negr
    assert figures["alpha"] == pytest.approx(predicted, rel=ALPHA_TOLERANCE), (
        f"alpha {figures['alpha']:.3f}, predicted {predicted:.3f} on the schematic")
