"""gm/ID and gm/IC tables of the kit"""
import bisect
import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import config as config_module
from . import kit as kit_module

KIT = kit_module.KIT
DEFAULT_CORNERS = ("tt", "ss_cold", "ff_hot_low")
MOS_LIBRARIES = kit_module.LIBS["mos"][1]
HBT_LIBRARIES = kit_module.LIBS["hbt"][1]
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Bias grid of the sweeps, in um and V
# Take the test devices on ten fingers of 4 um, since a single finger has about a third more overlap capacitance per um
WIDTH_UM = 40.0
FINGERS = 10
LENGTHS = (0.13, 0.15, 0.18, 0.24, 0.36, 0.5, 1.0, 2.0)
DRAINS = tuple(round(0.1 * step, 4) for step in range(1, 14))
GATES = tuple(round(0.2 + 0.025 * step, 4) for step in range(41))
COLLECTORS = (0.5, 1.0)
BASES = tuple(round(0.6 + 0.005 * step, 4) for step in range(81))

# The PMOS source and bulk sit at this supply, and its gate and drain hang below it
SUPPLY = 1.2

MOS_DEVICES = {"sg13_lv_nmos": "n.xn.nsg13_lv_nmos", "sg13_lv_pmos": "n.xp.nsg13_lv_pmos"}
NPN_DEVICE = "npn13G2"
NPN = "q.xq.qnpn13g2"
NPN_MODEL = "xq:npn13g2_nx_vbic"
MOS_VALUES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "cdd", "cjd", "sid")
NPN_VALUES = ("ic", "gm", "beta", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")

MOS_COLUMNS = ("corner", "l_um", "vds_v", "vgs_v", "id_per_um", "gm_per_um", "gds_per_um", "gm_id", "gm_gds",
               "cgg_per_um", "cgd_per_um", "cdd_per_um", "ft_hz", "gamma")
NPN_COLUMNS = ("corner", "vce_v", "vbe_v", "ic_a", "gm_a_per_v", "gm_ic", "beta", "ft_hz", "cpi_f", "cmu_f", "ccs_f")
FILES = {"sg13_lv_nmos": "sg13_lv_nmos.csv", "sg13_lv_pmos": "sg13_lv_pmos.csv", NPN_DEVICE: "npn13G2.csv"}
COMMENT = "# written by astavi tables from the kit's models at corners "

# Match a grid value within this many volts or um
GRID_TOLERANCE = 1e-6

# Place the ac point of the npn this far below the ft estimated from the op values
FT_DIVIDER = 50

LOG = "ngspice.log"
DONE = "tables_done"

# Lines of an ngspice log that tell of a failed command or analysis
FAILURE = re.compile(r"\berror\b|\baborted\b|iteration limit|timestep too small", re.I)

# A number as ngspice writes it: 1.5, -2e-03, 4.77863E+09
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TablesError(Exception):
    pass


def kit_folder(kit=KIT):
    """The ngspice folder of the kit under PDK_ROOT, or raise TablesError"""
    if kit != KIT:
        raise TablesError(f"kit {kit!r} is not on this machine; the only kit is {KIT}")
    try:
        return kit_module.ngspice_folder()
    except kit_module.KitError as error:
        raise TablesError(str(error)) from None


def corners_of(config, names):
    """The corners of a configuration by name, in the order asked, or raise TablesError"""
    try:
        table = config_module.by_name(config)
    except config_module.ConfigError as error:
        raise TablesError(str(error)) from None
    unknown = [name for name in names if name not in table]
    if unknown:
        raise TablesError(f"no corner {', '.join(unknown)} in {config}; known corners: {', '.join(table)}")
    if len(set(names)) != len(names):
        raise TablesError(f"a corner is named twice: {' '.join(names)}")
    return [table[name] for name in names]


def text(value):
    return f"{value:g}"


def deck(corner, models):
    """The ngspice deck of one corner, which sweeps the three test devices"""
    if corner["process"] not in MOS_LIBRARIES or corner["hbt"] not in HBT_LIBRARIES:
        raise TablesError(f"corner {corner['name']}: no library for process {corner['process']!r} "
                          f"or hbt {corner['hbt']!r}")
    nmos, pmos = MOS_DEVICES["sg13_lv_nmos"], MOS_DEVICES["sg13_lv_pmos"]
    saves = ["v(g)", "v(d)", "v(gp)", "v(dp)", "v(sup)"]
    saves += [f"@{nmos}[{name}]" for name in MOS_VALUES] + [f"@{pmos}[{name}]" for name in MOS_VALUES]
    npn_saves = ["v(b)", "v(c)"] + [f"@{NPN}[{name}]" for name in NPN_VALUES]
    capacitance = " + ".join([f"@{NPN}[{name}]" for name in ("cbe", "cbex", "cbc", "cbcx", "cbep")]
                             + [f"@{NPN_MODEL}[cbeo]", f"@{NPN_MODEL}[cbco]"])
    lines = [
        f"* gm/ID and gm/IC tables at corner {corner['name']}",
        f".lib {models / 'cornerMOSlv.lib'} {MOS_LIBRARIES[corner['process']]}",
        f".lib {models / 'cornerHBT.lib'} {HBT_LIBRARIES[corner['hbt']]}",
        f".temp {corner['temp']}",
        f".param length={text(LENGTHS[0])}",
        "",
        "* Bias the NMOS with source and bulk at 0",
        f"vgs g 0 dc {text(GATES[0])}",
        f"vds d 0 dc {text(DRAINS[0])}",
        f"xn d g 0 0 sg13_lv_nmos w={text(WIDTH_UM)}u l={{length*1u}} ng={FINGERS}",
        "",
        "* Bias the PMOS from the supply, with VSG and VSD equal to the NMOS's VGS and VDS",
        f"vsup sup 0 dc {text(SUPPLY)}",
        "egp gp sup g 0 -1",
        "edp dp sup d 0 -1",
        f"xp dp gp sup sup sg13_lv_pmos w={text(WIDTH_UM)}u l={{length*1u}} ng={FINGERS}",
        "",
        "* Bias the npn with emitter and substrate at 0",
        f"vbe b 0 dc {text(BASES[0])} ac 1",
        f"vce c 0 dc {text(COLLECTORS[-1])}",
        "xq c b 0 0 npn13G2 Nx=1",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "",
        "* Sweep the MOS devices at each length",
        f"foreach length {' '.join(text(length) for length in LENGTHS)}",
        "  alterparam length=$length",
        "  reset",
        # A reset forgets the saved vectors, and a dc sweep keeps device values only when saved
        f"  save {' '.join(saves)}",
        f"  dc vgs {text(GATES[0])} {text(GATES[-1])} {text(GATES[1] - GATES[0])} "
        f"vds {text(DRAINS[0])} {text(DRAINS[-1])} {text(DRAINS[1] - DRAINS[0])}",
        f"  wrdata mos_$length {' '.join(saves)}",
        "  destroy all",
        "end",
        "",
        "* Sweep the npn",
        f"save {' '.join(npn_saves)}",
        f"dc vbe {text(BASES[0])} {text(BASES[-1])} {text(round(BASES[1] - BASES[0], 4))} "
        f"vce {text(COLLECTORS[0])} {text(COLLECTORS[-1])} {text(COLLECTORS[1] - COLLECTORS[0])}",
        f"wrdata npn {' '.join(npn_saves)}",
        "destroy all",
        f"print @{NPN_MODEL}[cbeo] @{NPN_MODEL}[cbco]",
        "",
        # Take ft from 1/h21, whose imaginary part is f/ft for a one-pole current gain whatever the beta corner,
        # at a frequency well below ft; the op estimate of ft is high at large currents, which only lowers f
        "* Measure the npn's ft at each bias",
        "save vbe#branch vce#branch",
        f"foreach collector {' '.join(text(value) for value in COLLECTORS)}",
        "  alter vce dc=$collector",
        f"  foreach base {' '.join(text(value) for value in BASES)}",
        "    alter vbe dc=$base",
        "    op",
        f"    let current = @{NPN}[ic]",
        "    set current = $&current",
        f"    let frequency_point = @{NPN}[gm] / (2 * pi * ({capacitance})) / {FT_DIVIDER}",
        "    ac lin 1 $&frequency_point $&frequency_point",
        "    let ft = real(frequency) / imag(i(vbe) / i(vce))",
        "    echo npn_ft $collector $base $&ft $current",
        "    destroy all",
        "  end",
        "end",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_data(path, names):
    """The columns of one wrdata file as {name: [values]}, or raise TablesError"""
    if not path.is_file():
        raise TablesError(f"{path}: ngspice wrote no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TablesError(f"{path}: empty")
    head = lines[0].split()
    expected = ["v-sweep"] + names
    if head != expected:
        raise TablesError(f"{path}: columns {' '.join(head)}, expected {' '.join(expected)}")
    columns = {name: [] for name in expected}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise TablesError(f"{path}: line {number} has {len(fields)} values, expected {len(expected)}")
        for name, field in zip(expected, fields):
            try:
                value = float(field)
            except ValueError:
                raise TablesError(f"{path}: line {number}: unreadable value {field!r}") from None
            if not math.isfinite(value):
                raise TablesError(f"{path}: line {number}: {name} is not finite ({field})")
            columns[name].append(value)
    return columns


def grid_value(value, grid, what, source):
    """The grid value that a swept value stands for, or raise TablesError"""
    index = min(range(len(grid)), key=lambda k: abs(grid[k] - value))
    if abs(grid[index] - value) > GRID_TOLERANCE:
        raise TablesError(f"{source}: {what} = {value:g} V is not on the grid")
    return grid[index]


def finite(value, what, source):
    if not math.isfinite(value):
        raise TablesError(f"{source}: {what} is not finite ({value})")
    return value


def positive(value, what, source):
    if not (math.isfinite(value) and value > 0):
        raise TablesError(f"{source}: {what} = {value:g} is not positive")
    return value


def mos_row(corner, length, vds, vgs, values, source):
    """One table row from the op values of one MOS device"""
    kelvin = corner["temp"] + ZERO_CELSIUS
    where = f"{source} at l = {length} um, vds = {vds} V, vgs = {vgs} V"
    ids = positive(values["ids"], "ids", where)
    gm = positive(values["gm"], "gm", where)
    gds = positive(values["gds"], "gds", where)

    # Add the overlaps, which PSP keeps apart from its intrinsic charges
    cgg = positive(values["cgg"] + values["cgsol"] + values["cgdol"], "cgg with overlaps", where)
    cgd = values["cgd"] + values["cgdol"]
    cdd = values["cdd"] + values["cgdol"] + values["cjd"]
    row = {"corner": corner["name"], "l_um": length, "vds_v": vds, "vgs_v": vgs,
           "id_per_um": ids / WIDTH_UM, "gm_per_um": gm / WIDTH_UM, "gds_per_um": gds / WIDTH_UM,
           "gm_id": gm / ids, "gm_gds": gm / gds, "cgg_per_um": cgg / WIDTH_UM, "cgd_per_um": cgd / WIDTH_UM,
           "cdd_per_um": cdd / WIDTH_UM, "ft_hz": gm / (2 * math.pi * cgg),
           "gamma": values["sid"] / (4 * BOLTZMANN * kelvin * gm)}
    for key, value in row.items():
        if key != "corner":
            finite(value, key, where)
    return row


def parse_mos(corner, folder):
    """Rows of both MOS devices from the data files of one run, or raise TablesError"""
    rows = {device: {} for device in MOS_DEVICES}
    saves = ["v(g)", "v(d)", "v(gp)", "v(dp)", "v(sup)"]
    for device in MOS_DEVICES.values():
        saves += [f"@{device}[{name}]" for name in MOS_VALUES]
    for length in LENGTHS:
        path = folder / f"mos_{text(length)}"
        data = read_data(path, saves)
        for index in range(len(data["v-sweep"])):
            for device, instance in MOS_DEVICES.items():
                if device == "sg13_lv_nmos":
                    vgs, vds = data["v(g)"][index], data["v(d)"][index]
                else:
                    # Take VSG and VSD from the nodes; PSP reports the PMOS's currents and gm as magnitudes
                    vgs = data["v(sup)"][index] - data["v(gp)"][index]
                    vds = data["v(sup)"][index] - data["v(dp)"][index]
                vgs = grid_value(vgs, GATES, "vgs", path)
                vds = grid_value(vds, DRAINS, "vds", path)
                key = (length, vds, vgs)
                if key in rows[device]:
                    raise TablesError(f"{path}: {device} has the bias vds = {vds} V, vgs = {vgs} V twice")
                values = {name: data[f"@{instance}[{name}]"][index] for name in MOS_VALUES}
                rows[device][key] = mos_row(corner, length, vds, vgs, values, f"{path} {device}")
    for device in MOS_DEVICES:
        missing = [key for key in product((LENGTHS, DRAINS, GATES)) if key not in rows[device]]
        if missing:
            length, vds, vgs = missing[0]
            raise TablesError(f"{folder}: {device} lacks {len(missing)} bias points, such as l = {length} um, "
                              f"vds = {vds} V, vgs = {vgs} V")
    return {device: [table[key] for key in sorted(table)] for device, table in rows.items()}


def parse_log(log):
    """The npn's overlaps, and its ft and ic by bias from the ngspice log, or raise TablesError"""
    lines = log.splitlines()
    errors = [line for line in lines if FAILURE.search(line)]
    if errors:
        raise TablesError(f"ngspice reported an error: {errors[0].strip()}")
    if not any(line.strip() == DONE for line in lines):
        raise TablesError(f"the ngspice log does not end its sweeps (no line {DONE})")
    overlaps = {}
    for name in ("cbeo", "cbco"):
        found = [line for line in lines if line.startswith(f"@{NPN_MODEL}[{name}]")]
        if len(found) != 1:
            raise TablesError(f"the ngspice log holds {len(found)} lines of the npn's {name}, expected 1")
        match = re.fullmatch(rf"@{re.escape(NPN_MODEL)}\[{name}\]\s*=\s*({NUMBER})\s*", found[0])
        if not match:
            raise TablesError(f"unreadable line of the npn's {name}: {found[0]!r}")
        overlaps[name] = positive(float(match[1]), name, "the ngspice log")
    ft = {}
    for line in lines:
        if not line.startswith("npn_ft"):
            continue
        match = re.fullmatch(rf"npn_ft ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*", line)
        if not match:
            raise TablesError(f"unreadable ft line in the ngspice log: {line!r}")
        vce = grid_value(float(match[1]), COLLECTORS, "vce", "the ngspice log")
        vbe = grid_value(float(match[2]), BASES, "vbe", "the ngspice log")
        if (vce, vbe) in ft:
            raise TablesError(f"the ngspice log holds ft at vce = {vce} V, vbe = {vbe} V twice")
        where = f"vce = {vce} V, vbe = {vbe} V"
        ft[vce, vbe] = (positive(float(match[3]), f"ft at {where}", "the ngspice log"),
                        positive(float(match[4]), f"ic at {where}", "the ngspice log"))
    missing = [(vce, vbe) for vce in COLLECTORS for vbe in BASES if (vce, vbe) not in ft]
    if missing:
        raise TablesError(f"the ngspice log lacks ft at {len(missing)} bias points, such as vce = {missing[0][0]} V, "
                          f"vbe = {missing[0][1]} V")
    return overlaps, ft


def parse_npn(corner, folder, overlaps, ft):
    """Rows of the npn from the data file of one run, or raise TablesError"""
    path = folder / "npn"
    data = read_data(path, ["v(b)", "v(c)"] + [f"@{NPN}[{name}]" for name in NPN_VALUES])
    rows = {}
    for index in range(len(data["v-sweep"])):
        vbe = grid_value(data["v(b)"][index], BASES, "vbe", path)
        vce = grid_value(data["v(c)"][index], COLLECTORS, "vce", path)
        if (vce, vbe) in rows:
            raise TablesError(f"{path}: the bias vce = {vce} V, vbe = {vbe} V is there twice")
        where = f"{path} at vce = {vce} V, vbe = {vbe} V"
        values = {name: data[f"@{NPN}[{name}]"][index] for name in NPN_VALUES}
        ic = positive(values["ic"], "ic", where)
        gm = positive(values["gm"], "gm", where)

        # Check that the op of the ft point found the same bias as the dc sweep
        ft_point, ft_current = ft[vce, vbe]
        if not math.isclose(ft_current, ic, rel_tol=1e-3):
            raise TablesError(f"{where}: the op of the ft point has ic = {ft_current:g} A, the dc sweep {ic:g} A")

        # Add the constant overlaps to the junction charges, and count the parasitic pnp's base-emitter
        # junction, which lies between the base and the collector, as base-collector capacitance. The
        # substrate junction cbcp sees the subcircuit's substrate resistor and capacitor in series. gm is
        # the intrinsic dIc/dVbe at the inner junction, below the terminal value by the emitter resistance
        cpi = values["cbe"] + values["cbex"] + overlaps["cbeo"]
        cmu = values["cbc"] + values["cbcx"] + values["cbep"] + overlaps["cbco"]
        rows[vce, vbe] = {"corner": corner["name"], "vce_v": vce, "vbe_v": vbe, "ic_a": ic, "gm_a_per_v": gm,
                          "gm_ic": gm / ic, "beta": finite(values["beta"], "beta", where), "ft_hz": ft_point,
                          "cpi_f": positive(cpi, "cpi", where), "cmu_f": positive(cmu, "cmu", where),
                          "ccs_f": positive(values["cbcp"], "ccs", where)}
    missing = [(vce, vbe) for vce in COLLECTORS for vbe in BASES if (vce, vbe) not in rows]
    if missing:
        raise TablesError(f"{path}: lacks {len(missing)} bias points, such as vce = {missing[0][0]} V, "
                          f"vbe = {missing[0][1]} V")
    return [rows[key] for key in sorted(rows)]


def parse(corner, folder):
    """Every row of one corner's run folder as {device: [rows]}, or raise TablesError"""
    folder = Path(folder)
    log = folder / LOG
    if not log.is_file():
        raise TablesError(f"{log}: no ngspice log")
    try:
        overlaps, ft = parse_log(log.read_text(errors="replace"))
        rows = parse_mos(corner, folder)
        rows[NPN_DEVICE] = parse_npn(corner, folder, overlaps, ft)
    except TablesError as error:
        raise TablesError(f"corner {corner['name']}: {error}") from None
    return rows


def simulate(corner, folder, kit):
    """Run the sweeps of one corner in its own folder, keeping deck and log, and parse them"""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck(corner, kit / "models"))
    start = time.monotonic()
    try:
        run = kit_module.run_ngspice(folder, "deck.sp", LOG, timeout=600)
    except kit_module.KitError as error:
        raise TablesError(f"corner {corner['name']}: {error}") from None
    if run.returncode != 0:
        raise TablesError(f"corner {corner['name']}: ngspice exited {run.returncode}, see {folder / LOG}")
    rows = parse(corner, folder)
    print(f"astavi tables: corner {corner['name']} swept in {time.monotonic() - start:.1f} s", flush=True)
    return rows


def number(value):
    return f"{value:.10g}" if isinstance(value, float) else str(value)


def write(out, corners, results):
    """Write the three tables through temporary names, and return their paths"""
    out.mkdir(parents=True, exist_ok=True)
    comment = COMMENT + ", ".join(corner["name"] for corner in corners) + "\n"
    written = []
    for device, name in FILES.items():
        columns = NPN_COLUMNS if device == NPN_DEVICE else MOS_COLUMNS
        lines = [comment, ",".join(columns) + "\n"]
        for rows in results:
            lines += [",".join(number(row[column]) for column in columns) + "\n" for row in rows[device]]
        temporary = out / (name + ".part")
        temporary.write_text("".join(lines))
        written.append((temporary, out / name))
    for temporary, path in written:
        os.replace(temporary, path)
    return [path for _, path in written]


def build(config="signoff/balun_lna.toml", names=DEFAULT_CORNERS, out="build/tables", kit=KIT, jobs=3):
    """Sweep the kit's models at the corners and write the tables; return the paths written"""
    folder = kit_folder(kit)
    if shutil.which("ngspice") is None:
        raise TablesError("ngspice is not on the PATH")
    corners = corners_of(config, list(names))
    out = Path(out)
    for corner in corners:
        print(f"astavi tables: running ngspice at corner {corner['name']} in {out / 'run' / corner['name']}",
              flush=True)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3, len(corners)))) as pool:
        futures = [pool.submit(simulate, corner, out / "run" / corner["name"], folder) for corner in corners]
        results = [future.result() for future in futures]
    return write(out, corners, results)


def read_table(path, columns):
    """The corners named in a table's comment and its rows as dicts, or raise TablesError"""
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(COMMENT):
        raise TablesError(f"{path}: the first line is not the comment of astavi tables")
    named = [name.strip() for name in lines[0][len(COMMENT):].split(",")]
    if len(lines) < 2 or lines[1].split(",") != list(columns):
        raise TablesError(f"{path}: the columns are not {','.join(columns)}")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise TablesError(f"{path}: line {line_number} has {len(fields)} values, expected {len(columns)}")
        row = {"corner": fields[0]}
        for column, field in zip(columns[1:], fields[1:]):
            try:
                row[column] = float(field)
            except ValueError:
                raise TablesError(f"{path}: line {line_number}: {column} is not a number ({field!r})") from None
            if not math.isfinite(row[column]):
                raise TablesError(f"{path}: line {line_number}: {column} is not finite ({field})")
        rows.append(row)
    found = sorted({row["corner"] for row in rows})
    if found != sorted(named):
        raise TablesError(f"{path}: rows of corners {', '.join(found)}, but the comment names {', '.join(named)}")
    return named, rows


def grouped(path, rows, keys, sweep, grids):
    """Rows by corner and the fixed keys, each group sorted along the sweep and complete, or raise TablesError"""
    groups = {}
    for row in rows:
        key = (row["corner"],) + tuple(row[name] for name in keys)
        groups.setdefault(key, []).append(row)
    corners = sorted({row["corner"] for row in rows})
    for corner in corners:
        expected = [(corner,) + values for values in product(grids[:-1])]
        for key in expected:
            found = groups.get(key, [])
            values = sorted(row[sweep] for row in found)
            if len(values) != len(grids[-1]) or any(abs(value - point) > GRID_TOLERANCE
                                                    for value, point in zip(values, grids[-1])):
                where = ", ".join(f"{name} = {value:g}" for name, value in zip(keys, key[1:]))
                raise TablesError(f"{path}: corner {corner}, {where} has {len(found)} rows, not the "
                                  f"{len(grids[-1])} of the {sweep} grid once each")
    if len(groups) != len(corners) * len(product(grids[:-1])):
        raise TablesError(f"{path}: rows off the grid of {', '.join(keys)}")
    return {key: sorted(found, key=lambda row: row[sweep]) for key, found in groups.items()}


def product(grids):
    combinations = [()]
    for grid in grids:
        combinations = [done + (value,) for done in combinations for value in grid]
    return combinations


def interpolate(rows, axis, value, what):
    """Every column of rows interpolated linearly at value of axis, the rows sorted along axis"""
    if not real(value):
        raise TablesError(f"{what} is not a finite number")
    points = [axis(row) for row in rows]
    if not (points[0] <= value <= points[-1]):
        raise TablesError(f"{what} is outside the table's range {points[0]:.6g} to {points[-1]:.6g}")
    index = bisect.bisect_left(points, value)
    if points[index] == value:
        return dict(rows[index])
    low, high = rows[index - 1], rows[index]
    weight = (value - points[index - 1]) / (points[index] - points[index - 1])
    return {key: low[key] if isinstance(low[key], str) else low[key] + weight * (high[key] - low[key]) for key in low}


def strong_branch(rows):
    """The rows from the largest gm/ID on along the sweep, as long as gm/ID falls"""
    top = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    branch = [rows[top]]
    for row in rows[top + 1:]:
        if row["gm_id"] >= branch[-1]["gm_id"]:
            break
        branch.append(row)
    return branch


class Tables:
    """The three tables of one folder, read back and checked"""

    # Columns of the MOS arrays that at() and vgs() interpolate over VDS and VGS
    ARRAYS = ("id_per_um", "gm_per_um", "gds_per_um", "cgg_per_um", "cgd_per_um", "cdd_per_um", "gamma")

    def __init__(self, mos, npn, corners):
        self.groups = mos
        self.npn_groups = npn
        self.corners = corners
        self.arrays = {}
        self.gates = np.array(GATES)
        self.drains = np.array(DRAINS)

    def check_corner(self, corner):
        if corner not in self.corners:
            raise TablesError(f"no corner {corner!r} in the tables; known corners: {', '.join(self.corners)}")

    def mos_rows(self, device, corner, l_um, vds_v):
        if device not in MOS_DEVICES:
            raise TablesError(f"no MOS device {device!r} in the tables; known MOS devices: {', '.join(MOS_DEVICES)}")
        self.check_corner(corner)
        length = on_grid(l_um, LENGTHS, "l_um")
        vds = on_grid(vds_v, DRAINS, "vds_v")
        return self.groups[device][corner, length, vds]

    def mos(self, device, corner, l_um, vds_v, gm_id):
        """Every column at a gm/ID on the strong-inversion side of the vgs sweep"""
        branch = strong_branch(self.mos_rows(device, corner, l_um, vds_v))
        where = f"{device} at {corner}, l = {l_um} um, vds = {vds_v} V"
        point = interpolate(branch[::-1], lambda row: row["gm_id"], gm_id, f"gm/ID = {gm_id!r} of {where}")
        point["gm_id"] = gm_id
        return point

    def mos_at_vgs(self, device, corner, l_um, vds_v, vgs_v):
        """Every column at a gate voltage, VSG for the PMOS"""
        rows = self.mos_rows(device, corner, l_um, vds_v)
        where = f"{device} at {corner}, l = {l_um} um, vds = {vds_v} V"
        return interpolate(rows, lambda row: row["vgs_v"], vgs_v, f"vgs = {vgs_v!r} V of {where}")

    def grid(self, device, corner, l_um):
        """Every interpolated column as a VDS by VGS array, built once"""
        key = (device, corner, l_um)
        if key not in self.arrays:
            table = {name: np.zeros((len(DRAINS), len(GATES))) for name in self.ARRAYS}
            for index, vds in enumerate(DRAINS):
                rows = self.mos_rows(device, corner, l_um, vds)
                for name in self.ARRAYS:
                    table[name][index] = [row[name] for row in rows]
            self.arrays[key] = table
        return self.arrays[key]

    def check_drain(self, device, corner, vds):
        vds = np.asarray(vds, dtype=float)
        if np.any(vds < DRAINS[0] - GRID_TOLERANCE) or np.any(vds > DRAINS[-1] + GRID_TOLERANCE):
            raise TablesError(f"{device} at {corner}: vds = {np.min(vds):.4g} to {np.max(vds):.4g} V lies outside "
                              f"the table's {DRAINS[0]:g} to {DRAINS[-1]:g} V")
        return np.clip(vds, DRAINS[0], DRAINS[-1])

    def along(self, device, corner, l_um, vds, name="id_per_um"):
        """One column over the VGS grid at one VDS, or at an array of VDS (one for each VGS), linear in VDS"""
        values = self.grid(device, corner, l_um)[name]
        vds = self.check_drain(device, corner, np.broadcast_to(np.asarray(vds, dtype=float), self.gates.shape))
        upper = np.clip(np.searchsorted(self.drains, vds), 1, len(DRAINS) - 1)
        weight = (vds - self.drains[upper - 1]) / (self.drains[upper] - self.drains[upper - 1])
        columns = np.arange(len(GATES))
        return (1 - weight) * values[upper - 1, columns] + weight * values[upper, columns]

    def at(self, device, corner, l_um, vds_v, vgs_v):
        """Every interpolated column at a VDS and VGS off the grid, bilinear between the table's points"""
        if not GATES[0] - GRID_TOLERANCE <= vgs_v <= GATES[-1] + GRID_TOLERANCE:
            raise TablesError(f"{device} at {corner}: vgs = {vgs_v:.4g} V lies outside the table's "
                              f"{GATES[0]:g} to {GATES[-1]:g} V")
        table = self.grid(device, corner, l_um)
        vds = float(self.check_drain(device, corner, vds_v))
        row = min(max(int(np.searchsorted(self.drains, vds)), 1), len(DRAINS) - 1)
        column = min(max(int(np.searchsorted(self.gates, vgs_v)), 1), len(GATES) - 1)
        across = (vds - DRAINS[row - 1]) / (DRAINS[row] - DRAINS[row - 1])
        along = (vgs_v - GATES[column - 1]) / (GATES[column] - GATES[column - 1])
        out = {}
        for name, values in table.items():
            low = values[row - 1, column - 1] + along * (values[row - 1, column] - values[row - 1, column - 1])
            high = values[row, column - 1] + along * (values[row, column] - values[row, column - 1])
            out[name] = float(low + across * (high - low))
        return out

    def vgs(self, device, corner, l_um, density, vds_v=None, diode=False):
        """VGS at which the device carries density A/um, at vds_v or with VDS = VGS, interpolated in log(id)"""
        current = self.along(device, corner, l_um, self.gates if diode else vds_v)
        if not np.all(np.diff(current) > 0):
            raise TablesError(f"{device} at {corner}: the drain current does not rise with VGS")
        if not current[0] <= density <= current[-1]:
            raise TablesError(f"{device} at {corner}: {density * 1e6:.4g} uA/um lies outside the table's "
                              f"{current[0] * 1e6:.4g} to {current[-1] * 1e6:.4g} uA/um")
        return float(np.interp(math.log(density), np.log(current), self.gates))

    def npn(self, corner, vce_v, ic_a):
        """Every column of the npn at a collector current, interpolated in log(ic)"""
        self.check_corner(corner)
        vce = on_grid(vce_v, COLLECTORS, "vce_v")
        rows = self.npn_groups[corner, vce]
        if not (real(ic_a) and ic_a > 0):
            raise TablesError(f"ic = {ic_a!r} A is not a positive current")
        point = interpolate(rows, lambda row: math.log(row["ic_a"]), math.log(ic_a),
                            f"ic = {ic_a:g} A of npn13G2 at {corner}, vce = {vce_v} V (log of ic)")
        point["ic_a"] = ic_a
        return point


def real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def on_grid(value, grid, what):
    for point in grid:
        if real(value) and abs(value - point) <= GRID_TOLERANCE:
            return point
    raise TablesError(f"{what} = {value!r} is not a grid value; the grid is {', '.join(text(p) for p in grid)}")


def load(folder):
    """The tables of a folder written by build, or raise TablesError"""
    folder = Path(folder)
    groups, named = {}, None
    for device in MOS_DEVICES:
        path = folder / FILES[device]
        corners, rows = read_table(path, MOS_COLUMNS)
        named = named or corners
        if corners != named:
            raise TablesError(f"{path}: corners {', '.join(corners)}, but another table has {', '.join(named)}")
        groups[device] = grouped(path, rows, ("l_um", "vds_v"), "vgs_v", (LENGTHS, DRAINS, GATES))
    path = folder / FILES[NPN_DEVICE]
    corners, rows = read_table(path, NPN_COLUMNS)
    if corners != named:
        raise TablesError(f"{path}: corners {', '.join(corners)}, but another table has {', '.join(named)}")
    npn = grouped(path, rows, ("vce_v",), "vbe_v", (COLLECTORS, BASES))
    for key, found in npn.items():
        currents = [row["ic_a"] for row in found]
        if any(high <= low for low, high in zip(currents, currents[1:])):
            raise TablesError(f"{path}: ic does not rise with vbe at corner {key[0]}, vce = {key[1]} V")
    return Tables(groups, npn, named)
