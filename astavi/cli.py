"""astavi command line"""
import argparse
import subprocess
import sys
from pathlib import Path

from . import config as config_module
from . import design as design_module
from . import kit, netlist, refine, simulate, sizing, tables
from . import spec as spec_module
from .layout import LayoutError, build, lef


def command_netlist(args):
    point = design_module.load(args.design)
    point["_source"] = args.design
    for path in netlist.write(point, Path(args.out)):
        print(f"astavi netlist: wrote {path}")


def command_layout(args):
    for path in build(args.design, Path(args.out)):
        print(f"astavi layout: wrote {path}")


def command_lef(args):
    path = lef.write(args.gds, Path(args.out), "balun_lna", lef.block_pins())
    print(f"astavi lef: wrote {path}")


def command_tables(args):
    for path in tables.build(args.config, args.corners, args.out, args.kit):
        print(f"astavi tables: wrote {path}")


def command_size(args):
    misses = sizing.run(args.spec, args.tables, args.out, args.config, args.jobs)
    if misses:
        names = ", ".join(row["name"] for row, _ in misses)
        raise sizing.SizingError(f"the first point misses {names} at its first corner, see {Path(args.out) / 'first.md'}")


def simulating(step, jobs):
    """Options of a step that runs the benches: the sign-off configuration and the ngspice processes at once"""
    step.add_argument("--config", default="signoff/balun_lna.toml")
    step.add_argument("--jobs", type=int, default=jobs, help="ngspice processes at once, one thread each")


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
    step = steps.add_parser("lef", help="write the LEF abstract of the drawn balun_lna")
    step.add_argument("gds")
    step.add_argument("--out", default="build/lef/balun_lna.lef")
    step.set_defaults(run=command_lef)
    step = steps.add_parser("tables", help="sweep the kit's models and write gm/ID and gm/IC tables")
    step.add_argument("--config", default="signoff/balun_lna.toml")
    step.add_argument("--corners", nargs="+", default=list(tables.DEFAULT_CORNERS))
    step.add_argument("--out", default="build/tables")
    step.add_argument("--kit", default=tables.KIT)
    step.set_defaults(run=command_tables)
    step = steps.add_parser("simulate", help="run design points at corners, one ngspice batch for each corner")
    step.add_argument("designs", nargs="+")
    step.add_argument("--corners", nargs="+", default=["tt"])
    step.add_argument("--out", default="build/simulate")
    simulating(step, 4)
    step.set_defaults(run=simulate.command)
    step = steps.add_parser("refine", help="refine the first sizing over every corner of the sign-off")
    step.add_argument("spec")
    step.add_argument("--first", default="build/balun_lna/first.toml")
    step.add_argument("--out", default="build/balun_lna")
    step.add_argument("--design", default="designs/balun_lna.toml")
    step.add_argument("--budget", type=int, help="candidate evaluations, the specification's [refine] budget if not given")
    step.add_argument("--population", type=int, help="candidates a generation, the specification's if not given")
    step.add_argument("--corners", nargs="+", help="corners of the configuration to refine over, all if not given")
    simulating(step, 6)
    step.set_defaults(run=refine.main)
    step = steps.add_parser("size", help="size a block from its specification and simulate the first point")
    step.add_argument("spec")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--out", default="build/balun_lna")
    simulating(step, 3)
    step.set_defaults(run=command_size)
    args = parser.parse_args(argv)
    try:
        code = args.run(args)
    except design_module.DesignError as error:
        print(f"astavi {args.step}: {error}", file=sys.stderr)
        return 2
    except (tables.TablesError, spec_module.SpecError, config_module.ConfigError) as error:
        print(f"astavi {args.step}: {error}", file=sys.stderr)
        return 2
    except (refine.RefineError, simulate.SimulateError, kit.KitError) as error:
        print(f"astavi {args.step}: {error}", file=sys.stderr)
        return 1
    except sizing.SizingError as error:
        print(f"astavi {args.step}: {error}", file=sys.stderr)
        return 1
    except LayoutError as error:
        print(f"astavi {args.step}: {error}", file=sys.stderr)
        return 1
    except subprocess.CalledProcessError as error:
        print(f"astavi {args.step}: {error}", file=sys.stderr)
        return 1
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
