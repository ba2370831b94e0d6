"""astavi command line"""
import argparse
import subprocess
import sys
from pathlib import Path

from . import design as design_module
from . import netlist
from .layout import LayoutError, build


def command_netlist(args):
    point = design_module.load(args.design)
    point["_source"] = args.design
    for path in netlist.write(point, Path(args.out)):
        print(f"astavi netlist: wrote {path}")


def command_layout(args):
    for path in build(args.design, Path(args.out)):
        print(f"astavi layout: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="astavi", description="Sizing and sign-off of RF blocks on IHP SG13G2")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("netlist", help="write the SPICE netlists of a design point")
    step.add_argument("design")
    step.add_argument("--out", default="build/netlist")
    step.set_defaults(run=command_netlist)
    step = steps.add_parser("layout", help="draw the GDS of the drawn cells of a design point")
    step.add_argument("design")
    step.add_argument("--out", default="build/gds")
    step.set_defaults(run=command_layout)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except design_module.DesignError as error:
        print(f"astavi {args.step}: {error}", file=sys.stderr)
        return 2
    except LayoutError as error:
        print(f"astavi {args.step}: {error}", file=sys.stderr)
        return 1
    except subprocess.CalledProcessError as error:
        print(f"astavi {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
