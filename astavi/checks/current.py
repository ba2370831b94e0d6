"""Current density of the bias wires"""
import argparse
import math
import re
import shlex
import sys
from collections import namedtuple
from pathlib import Path

from astavi import config as config_module
from astavi import design as design_module
from astavi import kit, netlist
from astavi.checks import CheckError, DocumentError, read_list
from astavi.checks import into as document_into

CORNER = "ff_hot"
BENCH = Path("benches/op.sp")

# Limits of SG13G2 Process Specification, section 2.15, for 11 years at 105 C. They are used at ff_hot
# (85 C), the locked corner of the largest supply current, which is on the safe side. A wire at or under
# the knee width may carry the fixed current, a wider one the density times its width. The least widths
# are M1.a, Mn.a, TM1.a and TM2.a of SG13G2 Layout Rules, sections 5.16, 5.17, 5.22 and 5.25.
Metal = namedtuple("Metal", "least_um knee_um fixed_ma density_ma_um")
METALS = {
    "metal1": Metal(0.16, 0.36, 0.36, 1.0),
    "metal2": Metal(0.20, 0.30, 0.6, 2.0),
    "metal3": Metal(0.20, 0.30, 0.6, 2.0),
    "metal4": Metal(0.20, 0.30, 0.6, 2.0),
    "metal5": Metal(0.20, 0.30, 0.6, 2.0),
    "topmetal1": Metal(1.64, None, None, 15.0),
    "topmetal2": Metal(2.00, None, None, 16.0),
}

# Current per cut of each via layer in mA, from the same section, and the vias that land on each metal
VIAS = {"cont": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4, "topvia2": 10.0}
LANDING = {
    "metal1": ("cont", "via1"), "metal2": ("via1", "via2"), "metal3": ("via2", "via3"),
    "metal4": ("via3", "via4"), "metal5": ("via4", "topvia1"), "topmetal1": ("topvia1", "topvia2"),
    "topmetal2": ("topvia2",),
}

# Widths are read from decimal text, so a wire may fall short of its least width by this much
EPSILON_UM = 1e-6

REQUIRED = ("wire", "net", "metal", "width_um", "branch", "share")
OPTIONAL = ("cuts", "via")
DEFAULT_CELLS = ("balun_core", "balun_lna")

# Branches of unit arrays: instance under the block, the cell that draws them and the design point's count
UNITS = {
    "arm_ce": ("xcore.xmsce", "balun_core", ("balun", "ce_sink_units")),
    "arm_cb": ("xcore.xmscb", "balun_core", ("balun", "cb_sink_units")),
    "buffer_ce": ("xmbce", "balun_lna", ("buffer", "ce_units")),
    "buffer_cb": ("xmbcb", "balun_lna", ("buffer", "cb_units")),
    "pmos_diode": ("xmpd", "balun_lna", ("bias", "pmos_diode_units")),
    "pmos_inverter": ("xmpi", "balun_lna", ("bias", "pmos_inverter_units")),
    "pmos_buffer": ("xmpb", "balun_lna", ("bias", "pmos_buffer_units")),
    "ref": ("xmref", "balun_lna", ("bias", "ref_units")),
}

# Branches of one device under the block
SINGLES = {"inverter": "xmin", "cascode_bias": "xrcas"}

# Branches at the bench's sources: the current from vdd, and that current with the reference current,
# which vss returns
SOURCES = {"supply": "-i(vvdd)", "ground": "-i(vvdd) + i(viref)"}

# Branches that add others, such as the loads' vdd track that feeds both arms
SUMS = {"arms": ("arm_ce", "arm_cb")}

BRANCHES = tuple(SOURCES) + tuple(SINGLES) + tuple(UNITS) + tuple(SUMS)

# Devices inside the kit's subcircuits, and the figure that gives their current. The rppd's r3_cmc
# device gives no figure named i, and its ibody is the current through it, whose sign is dropped.
INNER = {"sg13_lv_nmos": ("nsg13_lv_nmos", "ids"), "sg13_lv_pmos": ("nsg13_lv_pmos", "ids"), "rppd": ("nr1", "ibody")}


def least_width(metal, current_ma):
    """Least width in um of a wire of one metal for a current in mA"""
    rule = METALS[metal]
    if rule.fixed_ma is not None and current_ma <= rule.fixed_ma:
        return rule.least_um
    return max(rule.least_um, current_ma / rule.density_ma_um)


def least_cuts(via, current_ma):
    # Round down a quotient that lands a hair over a whole number only through binary fractions
    return max(1, math.ceil(current_ma / VIAS[via] - 1e-9))


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_wire(wire, where):
    """One entry of a wire table, or raise CheckError"""
    if not isinstance(wire, dict):
        raise CheckError(f"{where}: an entry is not an object")
    name = wire.get("wire")
    if not isinstance(name, str) or not name.strip():
        raise CheckError(f"{where}: an entry has no wire name")
    where = f"{where}: wire {name!r}"
    missing = [key for key in REQUIRED if key not in wire]
    if missing:
        raise CheckError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(wire) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise CheckError(f"{where} has unknown keys {', '.join(unknown)}")
    if not isinstance(wire["net"], str) or not wire["net"]:
        raise CheckError(f"{where} has net {wire['net']!r}, not a net name")
    if wire["metal"] not in METALS:
        raise CheckError(f"{where} has metal {wire['metal']!r}, not one of {', '.join(METALS)}")
    if not number(wire["width_um"]) or wire["width_um"] <= 0:
        raise CheckError(f"{where} has width_um {wire['width_um']!r}, not a positive number")
    if wire["branch"] not in BRANCHES:
        raise CheckError(f"{where} has branch {wire['branch']!r}, not one of {', '.join(BRANCHES)}")
    if not number(wire["share"]) or not 0 < wire["share"] <= 1:
        raise CheckError(f"{where} has share {wire['share']!r}, not a fraction over 0 and at most 1")

    # Take the cuts and their via together, since one is no use without the other
    if ("cuts" in wire) != ("via" in wire):
        raise CheckError(f"{where} gives {'cuts' if 'cuts' in wire else 'via'} without "
                         f"{'via' if 'cuts' in wire else 'cuts'}")
    if "via" in wire:
        if wire["via"] not in VIAS:
            raise CheckError(f"{where} has via {wire['via']!r}, not one of {', '.join(VIAS)}")
        if wire["via"] not in LANDING[wire["metal"]]:
            raise CheckError(f"{where} has via {wire['via']}, which does not land on {wire['metal']}")
        if isinstance(wire["cuts"], bool) or not isinstance(wire["cuts"], int) or wire["cuts"] < 1:
            raise CheckError(f"{where} has cuts {wire['cuts']!r}, not a whole number of at least 1")
    return dict(wire)


def read_table(path, cell):
    """The wires of one cell's table, each with its cell, or raise CheckError"""
    wires = [check_wire(wire, path) for wire in read_list(path, "wires", cell)]

    # Refuse a name used twice, since the rows are known by their names
    names = [wire["wire"] for wire in wires]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CheckError(f"{path}: wires named twice: {', '.join(twice)}")
    for wire in wires:
        wire["cell"] = cell
    return wires


def read_tables(folder, cells):
    return [wire for cell in cells for wire in read_table(Path(folder) / f"{cell}.wires.json", cell)]


def corner_of(config):
    """The locked corner from the limits that the configuration includes, and the configuration's options"""
    (limits, locked), (_, own) = config_module.tables(config)
    found = [corner for corner in locked.get("corner", []) if corner.get("name") == CORNER]
    if len(found) != 1:
        raise CheckError(f"{limits}: {len(found)} corners named {CORNER}, not one")
    options = own.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise CheckError(f"{config}: [spice] options is not text")
    return config_module.check(found[0], limits), options


def instances(text, cell):
    """Instance lines of one subcircuit of a netlist, by name"""
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends\b", text, re.M | re.S)
    if not match:
        raise CheckError(f"the netlist has no subcircuit {cell}")
    found = {}
    for line in match[0].splitlines()[1:-1]:
        words = line.split()
        if words and words[0].startswith("x"):
            found[words[0]] = words
    return found


def current_of(name, words):
    """The ngspice vector of the current through one instance of the kit's devices"""
    model = [word for word in words[1:] if "=" not in word][-1]
    if model not in INNER:
        raise CheckError(f"{name} is a {model}, not one of {', '.join(INNER)}")
    inner, figure = INNER[model]
    return f"@n.xdut.{name}.{inner}[{figure}]"


def branch_terms(folder, point):
    """ngspice expressions of each branch: a source expression or a list of device currents to add"""
    files = {"balun_lna": Path(folder) / "balun_lna.spice", "balun_core": Path(folder) / "balun_core.spice"}
    for path in files.values():
        if not path.is_file():
            raise CheckError(f"{path}: no such netlist, which astavi netlist writes")
    cells = {cell: instances(path.read_text(), cell) for cell, path in files.items()}

    terms = dict(SOURCES)
    for branch, name in SINGLES.items():
        if name not in cells["balun_lna"]:
            raise CheckError(f"the netlist of balun_lna has no {name}, the device of the {branch} branch")
        terms[branch] = [current_of(name, cells["balun_lna"][name])]

    # Take the units from the netlist, and hold them to the design point's count to catch a stale netlist
    for branch, (prefix, cell, (section, field)) in UNITS.items():
        head, _, stem = prefix.rpartition(".")
        numbers = sorted(int(name[len(stem):]) for name in cells[cell] if re.fullmatch(rf"{stem}\d+", name))
        count = point[section][field]
        if numbers != list(range(1, count + 1)):
            raise CheckError(f"the netlist of {cell} has units {numbers} of {stem}, but the design point's "
                             f"[{section}] {field} is {count}; run astavi netlist again")
        terms[branch] = [current_of(f"{head}.{stem}{n}" if head else f"{stem}{n}", cells[cell][f"{stem}{n}"])
                         for n in numbers]
    return terms


def deck(corner, options, terms, bench=BENCH):
    """The op bench's circuit at the corner, with a control block that prints every branch current in mA"""
    bench = Path(bench)
    if not bench.is_file():
        raise CheckError(f"{bench}: no such bench")
    lines = bench.read_text().splitlines()[1:]
    if ".control" not in lines:
        raise CheckError(f"{bench}: no .control block")
    body = lines[:lines.index(".control")]
    for source in ("vvdd vdd 0", "viref irefs iref 0"):
        if not any(line.startswith(source) for line in body):
            raise CheckError(f"{bench}: no line '{source}', which the branch currents are taken at")

    # Print each branch in mA
    control = [".control", "op"]
    for branch, term in terms.items():
        if isinstance(term, str):
            control.append(f"let {branch}_ma = 1e3*({term})")
            continue

        # Add the units one line at a time to keep the lines short, then take the magnitude, since the
        # PMOS currents may come out negative
        control.append(f"let {branch}_ma = 0")
        control += [f"let {branch}_ma = {branch}_ma + {vector}" for vector in term]
        control.append(f"let {branch}_ma = 1e3*abs({branch}_ma)")
    control += [f"print {branch}_ma" for branch in terms] + [".endc", ".end"]
    head = [f"* balun_lna branch currents at {corner['name']}"] + kit.corner_lines(corner, options)
    return "\n".join(head + [".include cells.spice"] + body + control) + "\n"


def branch_currents(config, folder, point, out, bench=BENCH):
    """Every branch current in mA at the locked corner, the corner, or raise CheckError"""
    # Run the op bench's circuit with the parameters that astavi netlist wrote
    try:
        corner, options = corner_of(config)
        terms = branch_terms(folder, point)
        parameters = Path(folder) / netlist.PARAMETERS
        if not parameters.is_file():
            raise CheckError(f"{parameters}: no such file, which astavi netlist writes beside the block")
        cells = "".join((Path(folder) / name).read_text()
                        for name in (netlist.PARAMETERS, "balun_lna.spice", "balun_core.spice"))
        result = kit.run_deck(out, cells, deck(corner, options, terms, bench), f"op at {corner['name']}")
        found = kit.printed(result.stdout, [f"{branch}_ma" for branch in terms], f"{Path(out) / 'run.log'}")
    except (config_module.ConfigError, kit.KitError) as error:
        raise CheckError(str(error)) from None
    currents = {branch: found[f"{branch}_ma"] for branch in terms}
    currents.update({name: sum(currents[part] for part in parts) for name, parts in SUMS.items()})
    negative = [branch for branch, value in currents.items() if value < 0]
    if negative:
        raise CheckError(f"the current of {', '.join(negative)} flows the wrong way")
    return currents, corner


def judge(wires, currents):
    """A row of each wire, the least margin first, each with its misses"""
    # Compare each wire's width, then its cuts
    rows = []
    for wire in wires:
        current = wire["share"] * currents[wire["branch"]]
        least = least_width(wire["metal"], current)
        row = dict(wire, current_ma=current, least_um=least, margin=wire["width_um"] / least, misses=[])
        if wire["width_um"] < least - EPSILON_UM:
            row["misses"].append(f"{wire['metal']} {wire['width_um']:g} um is under its least width {least:.4f} um "
                                 f"for {current:.4f} mA")
        if "cuts" in wire:
            row["least_cuts"] = least_cuts(wire["via"], current)
            if wire["cuts"] < row["least_cuts"]:
                row["misses"].append(f"{wire['cuts']} {wire['via']} cuts are fewer than the {row['least_cuts']} "
                                     f"that {current:.4f} mA needs")
        rows.append(row)
    return sorted(rows, key=lambda row: (row["margin"], row.get("cuts", 0) / row.get("least_cuts", 1),
                                         row["cell"], row["wire"]))


def branch_text(row):
    return row["branch"] if row["share"] == 1 else f"{row['branch']} x {row['share']:.4g}"


def cuts_text(row):
    return f"{row['cuts']} {row['via']} (least {row['least_cuts']})" if "cuts" in row else "none given"


def table(rows, corner):
    head = ["wire", "cell", "net", "metal", "width (um)", "branch", f"current at {corner['name']} (mA)",
            "least width (um)", "margin", "via cuts", "result"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [row["wire"], row["cell"], row["net"], row["metal"], f"{row['width_um']:g}", branch_text(row),
                 f"{row['current_ma']:.4f}", f"{row['least_um']:.4f}", f"{row['margin']:.3f}", cuts_text(row),
                 "miss" if row["misses"] else "met"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


INTRO = """# Current density of the bias wires of balun_lna

The table is written by `{command}`. It holds every wire of the wire tables of {cells}, the least
margin first. A wire's current is its share of the branch current from the DC operating point of
the schematic at {corner} ({process}, vdd {vdd} V, {temp} C, iref_scale {iref_scale}). The least
width and the least number of via cuts come from the maximum current densities of SG13G2 Process
Specification, section 2.15, which are given for 11 years at 105 C. The margin is the width over
the least width. The check reads the widths from the tables that the layout generators write, and
it does not measure them in the GDS.

"""


def document(rows, corner, cells, command):
    misses = sum(1 for row in rows if row["misses"])
    verdict = ("Every wire meets its least width and via cuts." if not misses else
               f"{misses} of {len(rows)} wires miss their least width or via cuts.")
    text = INTRO.format(command=command, cells=" and ".join(cells), corner=corner["name"],
                        process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                        iref_scale=corner["params"]["iref_scale"])
    return text + verdict + "\n\n" + "\n".join(table(rows, corner)) + "\n"


# Lines that enclose the table in the block's document, which --into replaces
BEGIN = "<!-- current-density table, written by make current-table -->"
END = "<!-- end of the current-density table -->"


def into(path, text):
    """Put text between the BEGIN and END lines of a document, or raise CheckError"""
    try:
        document_into(path, text, BEGIN, END)
    except DocumentError as error:
        raise CheckError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m astavi.checks.current",
                                     description="Check the bias wires against the kit's current densities")
    parser.add_argument("gds", help="folder of the drawn cells and their CELL.wires.json tables")
    parser.add_argument("design", help="design point of the block")
    parser.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    parser.add_argument("--config", default="signoff/balun_lna.toml", help="signoff configuration with the limits")
    parser.add_argument("--netlist", default="build/netlist", help="folder that astavi netlist wrote")
    parser.add_argument("--out", default="build/current", help="folder of the ngspice run")
    parser.add_argument("--table", help="write the rows as a Markdown page")
    parser.add_argument("--into", help="put the rows into this document, between its table's marker lines")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m astavi.checks.current"] + [shlex.quote(word) for word in
                                                              (sys.argv[1:] if argv is None else argv)])
    try:
        point = design_module.load(args.design)
        wires = read_tables(args.gds, args.cells)
        currents, corner = branch_currents(args.config, args.netlist, point, args.out)
    except (CheckError, design_module.DesignError) as error:
        print(f"CURRENT CHECK FAIL can't run: {error}")
        return 2

    # Print the branch currents and the rows
    print(f"branch currents at {corner['name']} on the schematic:")
    for branch, value in currents.items():
        print(f"branch {branch} = {value:.10g} mA")
    rows = judge(wires, currents)
    print("\n".join(table(rows, corner)))
    if args.table:
        Path(args.table).write_text(document(rows, corner, args.cells, command))
        print(f"wrote {args.table}")
    if args.into:
        try:
            into(args.into, document(rows, corner, args.cells, command))
        except CheckError as error:
            print(f"CURRENT CHECK FAIL can't run: {error}")
            return 2
        print(f"wrote the table into {args.into}")

    # Name every miss
    misses = [(row, miss) for row in rows for miss in row["misses"]]
    for row, miss in misses:
        print(f"FAIL {row['cell']} {row['wire']}: {miss}")
    if misses:
        print(f"CURRENT CHECK FAIL {len(misses)} {'miss' if len(misses) == 1 else 'misses'}")
        return 1
    print(f"CURRENT CHECK PASS {len(rows)} wires")
    return 0


if __name__ == "__main__":
    sys.exit(main())
