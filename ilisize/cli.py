import argparse
import sys

from . import CELL
from .errors import IlisizeError

SIZES = f"sizes/{CELL}.toml"


def netlist(arguments):
    from . import kit, netlist as netlist_module
    kit.root()
    print(netlist_module.write(arguments.sizes, arguments.out))


def table(arguments):
    from . import table as table_module
    table_module.write(arguments.sizes, arguments.out)
    print(f"{arguments.out}/{CELL}_states.csv")


def layout(arguments):
    from . import kit, layout as layout_module
    kit.root()
    outline = layout_module.write(arguments.sizes, arguments.out)
    print(f"{arguments.out}: {outline['width']:g} um by {outline['height']:g} um, {outline['area']:g} um2")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilisize", description="Sizes, lays out and signs off the SG13G2 vector modulator.")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("netlist", help="write the schematic netlist from the sizes")
    step.add_argument("--sizes", default=SIZES)
    step.add_argument("--out", default=f"cells/{CELL}.spice")
    step.set_defaults(run=netlist)
    step = steps.add_parser("table", help="write the state table of the 256 control states")
    step.add_argument("--sizes", default=SIZES)
    step.add_argument("--out", default="cells", help="folder of the table and its ngspice form")
    step.set_defaults(run=table)
    step = steps.add_parser("layout", help="write the GDS from the sizes")
    step.add_argument("--sizes", default=SIZES)
    step.add_argument("--out", default=f"build/gds/{CELL}.gds")
    step.set_defaults(run=layout)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except IlisizeError as error:
        print(f"ilisize {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
