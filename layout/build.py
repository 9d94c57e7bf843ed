# ============================================================================
# build.py : write every VCO core layout as GDS
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco_pair
import vco_tail
import vco_varactor

CELLS = {"vco_pair": vco_pair, "vco_tail": vco_tail, "vco_varactor": vco_varactor}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: build.py OUTDIR")
    outdir = Path(argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    for name, module in CELLS.items():
        canvas = module.build()
        canvas.write(outdir / f"{name}.gds")
        print(f"layout {name}: {outdir / name}.gds")


if __name__ == "__main__":
    main(sys.argv)
