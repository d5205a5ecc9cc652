# ----------------------------------------------------------------------------
# cli.py
# python3 -m mixer.measure CMD: each family's commands on one command line
# ----------------------------------------------------------------------------
"""python3 -m mixer.measure CMD: the commands of every figure family, each
printing its figures as `name = value` lines, or an error and exit status 1."""

import argparse
import math
import sys

from mixer.measure import compression, noise, quadrature, settle, spectrum, stress
from mixer.measure.base import WINDOW, MeasureError

# the families in the order their commands are listed
FAMILIES = (spectrum, noise, quadrature, stress, settle, compression)


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m mixer.measure",
        description="Mixer figures from ngspice dumps; relative paths are read "
                    "from $SIGNOFF_DIR, else the current folder.")
    commands = top.add_subparsers(dest="command", required=True)

    def wave_command(name, function, help_text):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--wave", required=True, help="wrdata file")
        command.add_argument("--t-start", type=float, required=True, help="window start, s")
        command.add_argument("--window", type=float, default=WINDOW, help="window length, s")
        command.set_defaults(function=function)
        return command

    for family in FAMILIES:
        add = getattr(family, "add_commands", None)
        if add is not None:
            add(commands, wave_command)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = arguments.function(arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
