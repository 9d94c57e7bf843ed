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

    commands.add_parser("paper", help="the X-band paper's figures from its own inputs")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sweep":
            from chainsizer import sweep as module
        elif arguments.command == "size":
            from chainsizer import sizing as module
        elif arguments.command == "predict":
            from chainsizer import predict as module
        else:
            from chainsizer import paper as module
        return module.run(arguments)
    except (UsageError, ValueError, OSError, RuntimeError) as error:
        print(f"chainsizer {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
