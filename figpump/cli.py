"""The figpump command."""

import argparse
import sys

from . import behavioural, cm, coef, equations, kit, model, netlist, noise, ota, settle, sizing, spec, spice, trace


def build_parser():
    parser = argparse.ArgumentParser(prog="figpump")
    commands = parser.add_subparsers(dest="command", required=True)

    emit = commands.add_parser("netlist", help="write cells/*.spice and build/sizing.tcl from a sizing record, or "
                                               "check that they come from it")
    emit.add_argument("record", nargs="?", default="sizing/cp_integrator.toml",
                      help="sizing record (default %(default)s)")
    emit.add_argument("--cells", default="cells", help="folder of the schematics (default %(default)s)")
    emit.add_argument("--parameters", default=None,
                      help="parameter file of the Magic generators (default build/sizing.tcl for cells/, and "
                           "sizing.tcl in the folder of --cells for any other)")
    emit.add_argument("--check", action="store_true",
                      help="write nothing; fail unless the cells and the parameters come from the record as it is")

    equation_model = commands.add_parser("model", help="the equation model: the paper's tables and a design point")
    model.add_arguments(equation_model)

    benches = commands.add_parser("bench", help="benches of our own, run against the equation model")
    behavioural.add_arguments(benches)

    amplifier = commands.add_parser("ota", help="operating point of cp_ota at corners of the locked limits, "
                                              "with its gain by hand")
    ota.add_arguments(amplifier)

    commands.add_parser("cm", help="signoff bench: the output common mode over many periods, in the corner's "
                                   "window (reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)")

    commands.add_parser("settle", help="signoff bench: the settling of both full-scale steps, guarded by the "
                                       "corner's common-mode window (reads SIGNOFF_HEADER, SIGNOFF_NETLIST and "
                                       "SIGNOFF_DIR)")
    commands.add_parser("coef", help="signoff bench: the coefficient of the full-scale step and of the input and "
                                     "DAC paths apart, guarded by the corner's common-mode window (reads "
                                     "SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        if arguments.command == "netlist":
            if arguments.check:
                netlist.check(arguments.record, arguments.cells, arguments.parameters)
            else:
                netlist.write(arguments.record, arguments.cells, arguments.parameters)
        elif arguments.command == "model":
            return model.run(arguments)
        elif arguments.command == "bench":
            return behavioural.run(arguments)
        elif arguments.command == "ota":
            ota.run(arguments)
        elif arguments.command == "cm":
            return cm.main()
        elif arguments.command == "settle":
            return settle.main()
        elif arguments.command == "coef":
            return coef.main()
    except (sizing.SizingError, spec.SpecError, equations.ModelError, behavioural.BenchError, noise.NoiseError,
            spice.SpiceError, kit.KitError, ota.OtaError, trace.TraceError) as error:
        print(f"figpump: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        # a folder given where a file goes, or the reverse
        where = f"{error.filename}: {error.strerror}" if error.filename else str(error)
        print(f"figpump: {where}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        stopped = len(spice.stop())
        runs = f"{stopped} ngspice run{'s' if stopped != 1 else ''} stopped" if stopped else "no ngspice run stopped"
        print(f"figpump: interrupted, {runs} and none started after it", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
