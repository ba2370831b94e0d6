"""Block specification reading"""
import math
import tomllib
from pathlib import Path

from . import config as config_module
from .design import KITS

BLOCK = ("name", "kit", "band_ghz", "vdd", "vdd_range", "source_ohm", "load_ohm", "iref_ua")
ROW_KEYS = {"name", "figure", "min", "max", "unit", "samples", "stretch"}

# Fields of [sizing], each with its least and greatest value
SIZING = {
    "current_margin": (1.0, 3.0),
    "arm_current_ua": (10.0, 5000.0),
    "hbt_units": (1, 64),
    "buffer_units": (1, 64),
    "inverter_l": (0.13, 10.0),
    "buffer_l": (0.13, 10.0),
    "finger_w": (0.15, 10.0),
    "vbc_max_v": (0.0, 0.6),
    "buffer_vd_min_v": (0.1, 1.3),
    "coupling_loss_db": (0.01, 3.0),
    "collector_wiring_ff": (0.0, 1000.0),
    "buffer_gate_wiring_ff": (0.0, 1000.0),
    "input_wiring_ff": (0.0, 1000.0),
    "gain_margin_db": (0.0, 20.0),
}
WHOLE = ("hbt_units", "buffer_units")

# Fields of [refine], each with its least and greatest value
REFINE = {
    "s11_margin_db": (0.0, 10.0),
    "supply_margin_ma": (0.0, 5.0),
    "budget": (10, 100000),
    "population": (5, 1000),
    "seed": (0, 2**31 - 1),
    "spread": (0.01, 1.0),
    "check_interval": (1, 1000),
    "working_corners": (1, 1000),
    "checked_candidates": (1, 1000),
}
REFINE_WHOLE = ("budget", "population", "seed", "check_interval", "working_corners", "checked_candidates")


class SpecError(Exception):
    pass


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load(path):
    """Read and check a block specification, or raise SpecError"""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such specification file")
    try:
        spec = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not a readable TOML specification ({error})") from None

    # Check the block
    block = spec.get("block")
    if not isinstance(block, dict):
        raise SpecError(f"{path}: section [block] is missing")
    for key in BLOCK:
        if key not in block:
            raise SpecError(f"{path}: [block] has no field {key}")
    if block["kit"] not in KITS:
        raise SpecError(f"{path}: kit {block['kit']!r} is not on this machine (known: {', '.join(KITS)})")
    for key in ("band_ghz", "vdd_range"):
        pair = block[key]
        if not (isinstance(pair, list) and len(pair) == 2 and all(number(v) and v > 0 for v in pair)
                and pair[0] < pair[1]):
            raise SpecError(f"{path}: [block] {key} must be two rising positive numbers, not {pair!r}")
    for key in ("vdd", "source_ohm", "load_ohm", "iref_ua"):
        if not number(block[key]) or block[key] <= 0:
            raise SpecError(f"{path}: [block] {key} must be a positive number, not {block[key]!r}")
    if not block["vdd_range"][0] <= block["vdd"] <= block["vdd_range"][1]:
        raise SpecError(f"{path}: [block] vdd {block['vdd']} lies outside vdd_range {block['vdd_range']}")

    # Check the corners and rows
    corners = spec.get("corner")
    if not isinstance(corners, list) or not corners:
        raise SpecError(f"{path}: no [[corner]]")
    try:
        spec["corner"] = [config_module.check(corner, path) for corner in corners]
    except config_module.ConfigError as error:
        raise SpecError(str(error)) from None
    names = [corner["name"] for corner in spec["corner"]]
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: a corner is named twice")
    rows = spec.get("row")
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{path}: no [[row]]")
    seen = set()
    for row in rows:
        check_row(row, path)
        if row["name"] in seen:
            raise SpecError(f"{path}: row {row['name']} is given twice")
        seen.add(row["name"])

    # Check the sizing choices and the refinement's settings
    sizing = section(spec, "sizing", SIZING, WHOLE, path)
    chosen = sizing.get("corners")
    if not isinstance(chosen, list) or not chosen or any(name not in names for name in chosen):
        raise SpecError(f"{path}: [sizing] corners must name corners of the specification, not {chosen!r}")
    if len(set(chosen)) != len(chosen):
        raise SpecError(f"{path}: [sizing] corners names a corner twice")
    refine = section(spec, "refine", REFINE, REFINE_WHOLE, path)
    if refine["checked_candidates"] > refine["population"]:
        raise SpecError(f"{path}: [refine] checked_candidates = {refine['checked_candidates']} is more than the "
                        f"population of {refine['population']}")
    return spec


def section(spec, name, fields, whole, path):
    """A section of numbers, each inside its least and greatest value and whole where asked, or raise SpecError"""
    table = spec.get(name)
    if not isinstance(table, dict):
        raise SpecError(f"{path}: section [{name}] is missing")
    for key, (least, greatest) in fields.items():
        value = table.get(key)
        if not number(value):
            raise SpecError(f"{path}: [{name}] {key} must be a number, not {value!r}")
        if key in whole and not isinstance(value, int):
            raise SpecError(f"{path}: [{name}] {key} must be a whole number, not {value!r}")
        if not least <= value <= greatest:
            raise SpecError(f"{path}: [{name}] {key} = {value} lies outside {least} to {greatest}")
    return table


def check_row(row, path):
    if not isinstance(row, dict) or not isinstance(row.get("name"), str):
        raise SpecError(f"{path}: a [[row]] has no name")
    name = row["name"]
    unknown = sorted(set(row) - ROW_KEYS)
    if unknown:
        raise SpecError(f"{path}: row {name} has unknown keys {', '.join(unknown)}")
    if not isinstance(row.get("figure"), str) or "." not in row["figure"]:
        raise SpecError(f"{path}: row {name} has no figure of the form bench.name")
    bounds = [key for key in ("min", "max") if key in row]
    if len(bounds) != 1:
        raise SpecError(f"{path}: row {name} must have exactly one of min and max")
    if not number(row[bounds[0]]):
        raise SpecError(f"{path}: row {name} has {bounds[0]} = {row[bounds[0]]!r}, not a number")


def row(spec, figure):
    """The corner row of a bench figure (not a mismatch or stretch row), or raise SpecError"""
    found = [item for item in spec["row"] if item["figure"] == figure and "samples" not in item]
    if len(found) != 1:
        raise SpecError(f"the specification has {len(found)} corner rows of {figure}, not one")
    return found[0]


# Benches that the sizing and the refinement run on every candidate
SIMULATED = ("op", "ac", "sp", "noise")


def simulated_rows(spec):
    """Corner rows that the op, ac, sp and noise benches measure, without mismatch and stretch rows"""
    return [row for row in spec["row"] if row["figure"].split(".")[0] in SIMULATED
            and "samples" not in row and not row.get("stretch")]


def row_misses(spec, figures):
    """(row, value) of each simulated row that a corner's figures, {bench.name: value}, miss; a missing one misses"""
    misses = []
    for row in simulated_rows(spec):
        value = figures.get(row["figure"], math.nan)
        if not margin(row, value) >= 0:
            misses.append((row, value))
    return misses


def margin(row, value):
    """Distance of a figure inside its row's limit, negative when it misses; NaN counts as a miss"""
    if not math.isfinite(value):
        return -math.inf
    return value - row["min"] if "min" in row else row["max"] - value


def corners(spec, names=None):
    """The spec's corners by name, in the order asked for"""
    known = {corner["name"]: corner for corner in spec["corner"]}
    names = spec["sizing"]["corners"] if names is None else names
    missing = [name for name in names if name not in known]
    if missing:
        raise SpecError(f"no corner {', '.join(missing)} in the specification")
    return [known[name] for name in names]
