# ============================================================================
# build.py : write every VCO core layout as GDS
# ============================================================================

import argparse
import importlib
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import LayoutError

CELLS = ["vco_pair", "vco_tail", "vco_varactor", "vco_bias", "vco_core"]
SIZES = Path("design/vco_sizes.json")


def read_sizes(path):
    try:
        sizes = json.loads(path.read_text())
    except OSError as error:
        sys.exit(f"build.py: cannot read the sizes {path}: {error.strerror}")
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        sys.exit(f"build.py: the sizes {path} are not valid JSON: {error}")
    if not isinstance(sizes, dict):
        sys.exit(f"build.py: the sizes {path} hold no table of devices")
    return sizes


def main(argv):
    parser = argparse.ArgumentParser(prog="build.py",
                                     description="Write the VCO core cell layouts as GDS.")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("sizes", type=Path, nargs="?", default=SIZES,
                        help=f"sizing tool output (default {SIZES})")
    parser.add_argument("--cell", action="append", choices=CELLS, dest="cells",
                        help="draw only this cell (may be repeated)")
    args = parser.parse_args(argv[1:])
    sizes = read_sizes(args.sizes)

    # Every cell is drawn before any is written, so a bad entry leaves no
    # mixture of old and new GDS behind.
    canvases = {}
    for name in args.cells or CELLS:
        module = importlib.import_module(name)
        try:
            canvases[name] = module.build(sizes)
        except LayoutError as error:
            sys.exit(f"build.py: {name} from {args.sizes}: {error}")

    args.outdir.mkdir(parents=True, exist_ok=True)
    for name, canvas in canvases.items():
        canvas.write(args.outdir / f"{name}.gds")
        print(f"layout {name}: {args.outdir / name}.gds")


if __name__ == "__main__":
    main(sys.argv)
