# ============================================================================
# conftest.py : layout import path and swept tables
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

# ---------------------------------------------------------------------------
# Swept tables
# ---------------------------------------------------------------------------
# CHAINSIZER_TABLES names a finished sweep to reuse. Without it the sweep
# runs once per session into a temporary folder, about 25 s on six workers.

REPOSITORY    = Path(__file__).resolve().parents[1]
SWEEP_TIMEOUT = 300


@pytest.fixture(scope="session")
def swept_tables(tmp_path_factory):
    from chainsizer.gmid import read_manifest

    named = os.environ.get("CHAINSIZER_TABLES")
    if named:
        read_manifest(named)
        yield Path(named)
        return

    folder = tmp_path_factory.mktemp("tables")
    command = [sys.executable, "-m", "chainsizer", "sweep",
               "--limits", str(REPOSITORY / "signoff" / "vco.limits.toml"),
               "--out", str(folder), "--jobs", str(min(6, os.cpu_count() or 1))]
    try:
        result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True,
                                timeout=SWEEP_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"sweep ran past {SWEEP_TIMEOUT} s")
    if result.returncode != 0:
        pytest.fail(f"sweep exited {result.returncode}\n{result.stderr[-2000:]}")
    read_manifest(folder)
    yield folder

    # the tables take about 140 MB, too much to leave in pytest's kept folders
    shutil.rmtree(folder, ignore_errors=True)


# ---------------------------------------------------------------------------
# xschem netlists
# ---------------------------------------------------------------------------

XSCHEM_TIMEOUT = 60           # s


def xschem_netlist(folder, name, subcircuit):
    """xschem's netlist of one schematic written into folder, as `make netlists`
    makes it: a .subckt for a cell, a top-level deck for a testbench."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    shutil.copy(REPOSITORY / "xschem" / "xschemrc", folder / "xschemrc")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    setting = "set top_is_subckt 1; set undo_type memory" if subcircuit else "set undo_type memory"
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl", setting,
               "-o", ".", "-N", f"{name}.spice", f"{name}.sch"]
    result = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home),
                                                          PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    path = folder / f"{name}.spice"
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"xschem exited {result.returncode}\n{result.stderr[-1500:]}")
    text = path.read_text()
    if "IS MISSING" in text:
        pytest.fail(f"{path}: a symbol is missing")
    return text


# ---------------------------------------------------------------------------
# ngspice with the kit's settings
# ---------------------------------------------------------------------------

NGSPICE_TIMEOUT = 60          # s


def ngspice_batch(folder, deck):
    """Run deck in batch mode in folder with the kit's .spiceinit on one
    thread, and return what ngspice printed. A missing tool, an error line, a
    non-zero exit or a time-out fails the test."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"no kit .spiceinit at {spiceinit}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.spice").write_text(deck)
    try:
        result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"{folder}: ngspice ran past {NGSPICE_TIMEOUT} s")
    faults = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or faults:
        pytest.fail(f"{folder}: ngspice exited {result.returncode}\n" + "\n".join(faults[:5])
                    + result.stdout[-1500:])
    return result.stdout
