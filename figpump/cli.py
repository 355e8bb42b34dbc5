"""The figpump command."""

import argparse
import sys

from . import netlist, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figpump")
    commands = parser.add_subparsers(dest="command", required=True)

    emit = commands.add_parser("netlist", help="write cells/*.spice and build/sizing.tcl from a sizing record")
    emit.add_argument("record", nargs="?", default="sizing/cp_integrator.toml")
    emit.add_argument("--cells", default="cells")
    emit.add_argument("--parameters", default="build/sizing.tcl")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            netlist.write(arguments.record, arguments.cells, arguments.parameters)
    except sizing.SizingError as error:
        print(f"figpump: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
