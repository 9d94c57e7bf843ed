# ============================================================================
# test_paper.py : X-band figures of merit and the paper command
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from chainsizer import equations, paper

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------
# Figures from the paper's inputs
# ---------------------------------------------------------------------------

def test_fom_matches_the_paper():
    fom = equations.figure_of_merit(paper.PHASE_NOISE, paper.OPERATING, paper.OFFSET,
                                    paper.POWER)
    assert fom == pytest.approx(-188.95, abs=0.05)
    assert paper.figure_of_merit() == fom


def test_fom_t_matches_the_paper():
    ftr = equations.tuning_range_fraction(paper.TUNING_LOW, paper.TUNING_HIGH, paper.OPERATING)
    fom_t = equations.figure_of_merit_tuning(paper.figure_of_merit(), ftr)
    assert fom_t == pytest.approx(-190.5, abs=0.05)
    assert paper.figure_of_merit_tuning() == fom_t


def test_fom_t_needs_the_operating_frequency():
    # FTR on the 10 GHz centre misses the printed -190.5 dBc/Hz by about 0.6 dB
    ftr = equations.tuning_range_fraction(paper.TUNING_LOW, paper.TUNING_HIGH, 10e9)
    fom_t = equations.figure_of_merit_tuning(paper.figure_of_merit(), ftr)
    assert fom_t == pytest.approx(-191.09, abs=0.05)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def figure(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    assert match, f"no '{name} = ...' line in:\n{text}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def printed():
    result = subprocess.run([sys.executable, "-m", "chainsizer", "paper"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_command_prints_both_figures(printed):
    assert figure(printed, "fom_dbc_hz") == pytest.approx(-188.95, abs=0.05)
    assert figure(printed, "fom_t_dbc_hz") == pytest.approx(-190.5, abs=0.05)
    assert "-188.95" in printed and "-190.5" in printed


def test_command_prints_the_ism_comparison(printed):
    assert "comparison" in printed
    assert figure(printed, "inductance_nh") == 3
    assert figure(printed, "capacitance_pf") == 1.2
    assert figure(printed, "reported_ghz") == 3.74
    # 1 / (2 pi sqrt(3 nH * 1.2 pF)) = 1 / (2 pi * 60 ps) = 2.6526 GHz
    assert figure(printed, "formula_ghz") == pytest.approx(2.6526, rel=0.01)
