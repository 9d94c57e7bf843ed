# ============================================================================
# __main__.py : chainsizer command line
# ============================================================================

import argparse
import sys


class UsageError(RuntimeError):
    """A command was given inputs it cannot use."""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chainsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="gm/ID and varactor tables from ngspice")
    sweep.add_argument("--limits", default="signoff/vco.limits.toml")
    sweep.add_argument("--out", default="build/tables")
    sweep.add_argument("--jobs", type=int, default=2)

    size = commands.add_parser("size", help="size the VCO core from its requirements")
    size.add_argument("design")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--out", default="design/vco_sizes.json")
    size.add_argument("--report", default="design/vco_sizing.txt")

    predict = commands.add_parser("predict", help="centre frequency, alpha and amplitude")
    predict.add_argument("sizes")
    predict.add_argument("--corner", required=True)
    predict.add_argument("--tables", default="build/tables")

    inductor = commands.add_parser("inductor", help="lumped model of the inductor3 spiral")
    inductor.add_argument("--w", type=float, default=5.0, help="line width, um")
    inductor.add_argument("--s", type=float, default=2.1, help="line space, um")
    inductor.add_argument("--d", type=float, default=180.0, help="inner diameter, um")
    inductor.add_argument("--turns", type=int, default=2)
    inductor.add_argument("--frequency", type=float, default=10.0, help="GHz")
    inductor.add_argument("--temp", type=float, default=27.0, help="C")
    inductor.add_argument("--tm2-scale", type=float, default=1.0)
    inductor.add_argument("--itf", help="metal data, default the kit's typical ITF")
    inductor.add_argument("--spice", metavar="FILE", help="write the ngspice subcircuit")
    inductor.add_argument("--propose", type=float, metavar="NH",
                          help="two-turn geometries near this differential L")

    commands.add_parser("paper", help="the X-band paper's figures from its own inputs")

    schematic = commands.add_parser("schematic", help="write the sizes into the xschem views")
    schematic.add_argument("sizes", nargs="?", default="design/vco_sizes.json")
    schematic.add_argument("--out", default="xschem")

    measure = commands.add_parser("measure", help="figures of a VCO bench run")
    measure.add_argument("bench", choices=("startup", "tuning", "negr", "pushing", "noise"))
    measure.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    measure.add_argument("--corner", help="corner for the prediction, default $SIGNOFF_CORNER")
    measure.add_argument("--sizes", default="design/vco_sizes.json")
    measure.add_argument("--tables", default="build/tables")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sweep":
            from chainsizer import sweep as module
        elif arguments.command == "size":
            from chainsizer import sizing as module
        elif arguments.command == "predict":
            from chainsizer import predict as module
        elif arguments.command == "inductor":
            from chainsizer import spiral as module
        elif arguments.command == "schematic":
            from chainsizer import schematic as module
        elif arguments.command == "measure":
            from chainsizer import measure as module
        else:
            from chainsizer import paper as module
        return module.run(arguments)
    except (UsageError, ValueError, OSError, RuntimeError) as error:
        print(f"chainsizer {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
