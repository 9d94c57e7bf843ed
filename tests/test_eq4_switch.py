# ============================================================================
# test_eq4_switch.py : eq. 4 against an ideal-switch ngspice run
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from chainsizer import equations

DECK = Path(__file__).resolve().parent / "cases" / "ideal_switch.spice"

TAIL_CURRENT = 1.1e-3      # A
RP_HALF      = 315.0       # ohm, half of the 630 ohm differential resistor


def read_swing(text):
    """The vdiff_pk_v figure printed by the deck, in V."""
    match = re.search(r"^vdiff_pk_v\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert match, f"no 'vdiff_pk_v = number' line in the ngspice output:\n{text[-2000:]}"
    try:
        value = float(match.group(1))
    except ValueError:
        pytest.fail(f"vdiff_pk_v is not a number: {match.group(0)!r}")
    assert value > 0, f"vdiff_pk_v must be positive, got {value}"
    return value


# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "ngspice-45 done\n",
    "vdiff_pk_v = \n",
    "vdiff_pk_v = 0.44V\n",
    "vdiff_pk_v = nan\n",
    "vdiff_pk_v = -0.44\n",
    "vdiff_max = 4.4e-01 at= 2.9e-08\n",
])
def test_garbled_output_fails(text):
    with pytest.raises((AssertionError, pytest.fail.Exception)):
        read_swing(text)


# ---------------------------------------------------------------------------
# Ideal-switch run
# ---------------------------------------------------------------------------

def test_ideal_switch_swing_matches_eq4(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", str(DECK)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=10)
    assert result.returncode == 0, (
        f"ngspice exited {result.returncode}\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")

    swing = read_swing(result.stdout)
    expected = equations.differential_swing(TAIL_CURRENT, RP_HALF)
    assert expected == pytest.approx(0.441, abs=0.0005)
    assert swing == pytest.approx(expected, rel=0.02)
