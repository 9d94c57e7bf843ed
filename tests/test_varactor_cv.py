# ============================================================================
# test_varactor_cv.py : varactor half capacitance study at tt
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from chainsizer.tables import read_columns

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "bench"


@pytest.fixture(scope="module")
def study():
    subprocess.run(["make", "-s", "varactor-cv"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    sweep = read_columns(BENCH / "varactor_cv.txt", ["vtune_v", "cell_fF", "direct_fF"])
    charge = read_columns(BENCH / "varactor_charge.txt", ["vtune_v", "ac_fF", "charge_fF"])
    return sweep, charge


def test_sweep_covers_the_control_range(study):
    sweep, _ = study
    assert len(sweep["vtune_v"]) == 25
    assert sweep["vtune_v"][0] == 0 and sweep["vtune_v"][-1] == pytest.approx(1.2)


def test_cell_capacitance_is_monotonic(study):
    sweep, _ = study
    cell = sweep["cell_fF"]
    assert all(later > earlier for earlier, later in zip(cell, cell[1:]))
    assert cell[-1] > 2.5 * cell[0]


def test_direct_tie_folds_inside_the_range(study):
    sweep, _ = study
    direct = sweep["direct_fF"]
    lowest = direct.index(min(direct))
    assert 0 < lowest < len(direct) - 1
    assert direct[-1] > min(direct) * 1.1


def test_ac_capacitance_agrees_with_step_charge(study):
    _, charge = study
    assert charge["vtune_v"] == [0.0, 1.2]
    for ac, step in zip(charge["ac_fF"], charge["charge_fF"]):
        assert step == pytest.approx(ac, rel=0.02)
    assert charge["charge_fF"][1] > charge["charge_fF"][0]
