#!/usr/bin/env python3
# ============================================================================
# make_small_tables.py : coarse tt nmos table for unit tests
# ============================================================================
# Usage: python3 tests/cases/make_small_tables.py

import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from chainsizer import sweep                                   # noqa: E402
from chainsizer.corners import corner_by_name, load_corners    # noqa: E402

CORNER      = "tt"
DEVICE      = "nmos"
LENGTH_UM   = 0.13
STEP        = 0.1
TOP         = 2.0
SOURCE_BULK = (0.0, 0.5, 1.0)
OUT         = ROOT / "tests" / "cases" / "small_tables"


def main():
    corner = corner_by_name(load_corners(ROOT / "signoff" / "vco.limits.toml"), CORNER)
    spiceinit = sweep.kit_spiceinit()
    sweep.kit_environment()

    # one run folder per VSB
    results = {}
    with tempfile.TemporaryDirectory(prefix="small_tables_") as scratch:
        for source_bulk in SOURCE_BULK:
            deck, points = sweep.mos_deck(corner, DEVICE, LENGTH_UM, source_bulk,
                                          step=STEP, top=TOP)
            raw = sweep.simulate(Path(scratch) / f"vsb{source_bulk}", deck, spiceinit, True)
            results[(LENGTH_UM, source_bulk)] = sweep.read_mos(raw, DEVICE, points)

    OUT.mkdir(parents=True, exist_ok=True)
    grid = np.round(np.arange(points) * STEP, 6)
    sweep.save_mos(OUT / f"{CORNER}_{DEVICE}.npz", results, (LENGTH_UM,), SOURCE_BULK, grid)
    sweep.write_manifest(OUT, [corner], generator="tests/cases/make_small_tables.py",
                         voltage_step=STEP)
    print(f"small tables in {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
