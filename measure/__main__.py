"""Command line: python3 -m measure COMMAND RUN_FOLDER [options]."""

import argparse
import math
import sys
from pathlib import Path

from . import brownout, linestep, loop, model, ramp, startup, tc, toggle
from .wrdata import MeasureError


class Parser(argparse.ArgumentParser):
    # usage errors must exit 1 on one line like every other failure
    def error(self, message):
        raise MeasureError(message)


def seconds(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


def parse(argv):
    parser = Parser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("tc", help="box temperature coefficient")
    command.add_argument("folder", type=Path)

    command = commands.add_parser("startup", help="start-up time and droop")
    command.add_argument("folder", type=Path)
    command.add_argument("--ramp-end", type=seconds, required=True, metavar="SECONDS")

    command = commands.add_parser("toggle", help="range-toggle settling")
    command.add_argument("folder", type=Path)
    command.add_argument("--up", type=seconds, required=True, metavar="SECONDS")
    command.add_argument("--down", type=seconds, required=True, metavar="SECONDS")
    command.add_argument("--stop", type=seconds, metavar="SECONDS")

    command = commands.add_parser("linestep", help="VREF and GATE through AVDD steps")
    command.add_argument("folder", type=Path)
    command.add_argument("--up", type=seconds, required=True, metavar="SECONDS")
    command.add_argument("--down", type=seconds, required=True, metavar="SECONDS")
    command.add_argument("--edge", type=seconds, required=True, metavar="SECONDS")
    command.add_argument("--stop", type=seconds, required=True, metavar="SECONDS")

    command = commands.add_parser("ramp", help="peak and start-up through a slow AVDD ramp")
    command.add_argument("folder", type=Path)
    command.add_argument("--ramp-end", type=seconds, required=True, metavar="SECONDS")
    command.add_argument("--stop", type=seconds, required=True, metavar="SECONDS")

    command = commands.add_parser("brownout", help="peak and recovery after AVDD dips")
    command.add_argument("folder", type=Path)
    command.add_argument("--dip", type=seconds, nargs=2, action="append", required=True,
                         metavar=("START", "LENGTH"))
    command.add_argument("--edge", type=seconds, required=True, metavar="SECONDS")
    command.add_argument("--stop", type=seconds, required=True, metavar="SECONDS")

    command = commands.add_parser("loop", help="phase margin by Tian's method")
    command.add_argument("folder", type=Path)
    command.add_argument("names", nargs="+", metavar="NAME")

    command = commands.add_parser("model", help="Verilog-A model: fit from the block runs, or its error")
    command.add_argument("stage", choices=["fit", "error"])
    command.add_argument("folder", type=Path)

    return parser.parse_args(argv)


def run(arguments):
    if not arguments.folder.is_dir():
        raise MeasureError(f"run folder {arguments.folder} does not exist")
    if arguments.command == "tc":
        return tc.measure(arguments.folder)
    if arguments.command == "startup":
        return startup.measure(arguments.folder, arguments.ramp_end)
    if arguments.command == "toggle":
        return toggle.measure(arguments.folder, arguments.up, arguments.down, arguments.stop)
    if arguments.command == "linestep":
        return linestep.measure(arguments.folder, arguments.up, arguments.down, arguments.edge,
                                arguments.stop)
    if arguments.command == "ramp":
        return ramp.measure(arguments.folder, arguments.ramp_end, arguments.stop)
    if arguments.command == "brownout":
        return brownout.measure(arguments.folder, arguments.dip, arguments.edge, arguments.stop)
    if arguments.command == "model":
        return (model.fit if arguments.stage == "fit" else model.error)(arguments.folder)
    return loop.measure(arguments.folder, arguments.names)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        arguments = parse(argv)
        figures, problems = run(arguments)
    except MeasureError as error:
        figures, problems = [], [str(error)]

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if problems:
        prefix = f"measure {argv[0]}" if argv else "measure"
        print(f"{prefix}: " + "; ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
