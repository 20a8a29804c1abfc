# ----------------------------------------------------------------------------
# cli.py    command line of the opahold tool
# ----------------------------------------------------------------------------

import argparse
import sys

from opahold import sfdr


def _sfdr(arguments):
    result = sfdr.sfdr_of_file(arguments.file, arguments.samples, arguments.cycles)
    print(result.lines())


def parser():
    top = argparse.ArgumentParser(prog="opahold", description="Sizing and sign-off of the bootstrapped sampling switch.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    spectrum = commands.add_parser("sfdr", help="SFDR of the held values in an ngspice wrdata table")
    spectrum.add_argument("file", metavar="FILE", help="table of time, v(vout), time, v(clk)")
    spectrum.add_argument("--samples", type=int, default=sfdr.SAMPLES, help="held values taken from the end (default %(default)s)")
    spectrum.add_argument("--cycles",  type=int, default=sfdr.CYCLES,  help="carrier cycles in the record (default %(default)s)")
    spectrum.set_defaults(action=_sfdr)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.action(arguments)
    except sfdr.SfdrError as error:
        print(f"opahold {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
