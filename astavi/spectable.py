"""Specification table of balun_lna over the corners"""
import csv
import hashlib
import math
import re
import statistics
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from . import config as config_module

HEADER = ["row", "where", "value", "unit", "netlist"]
KINDS = ("schematic", "extracted")
KIND_WORDS = {"schematic": "the schematic", "extracted": "the extracted netlists"}

# Decimals of a value by its unit, where a unitless row has the empty unit
DECIMALS = {"dB": 2, "dBm": 2, "deg": 2, "mA": 2, "V": 3, "": 3}

# Keys of a [[spec]] row that change what a value is judged against, which this table does not read
UNREAD_KEYS = ("at", "statistic")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SAMPLE = re.compile(r"(\S+) sample ([1-9]\d*)")


class SpecTableError(Exception):
    pass


@dataclass
class Values:
    corners: list
    locked: int
    rows: dict
    kinds: list = field(default_factory=list)

    # Values by kind, row and corner, and samples by kind, row, corner and sample number
    at_corners: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)


def check_row(name, row):
    """Raise SpecTableError on a [[spec]] row whose limits or samples can't be read"""
    for key in UNREAD_KEYS:
        if key in row:
            raise SpecTableError(f"row {name} has {key} = {row[key]!r}, which spectable does not read")
    if "min" not in row and "max" not in row:
        raise SpecTableError(f"row {name} has no min and no max")
    for key in ("min", "max"):
        value = row.get(key, 0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecTableError(f"row {name} has {key} = {value!r}, not a number")
    samples = row.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 2):
        raise SpecTableError(f"row {name} has samples = {samples!r}, not a whole number of 2 or more")
    unit = row.get("unit", "")
    if not isinstance(unit, str):
        raise SpecTableError(f"row {name} has unit = {unit!r}, not a string")


def unit_of(row):
    return row.get("unit", "")


def decimals(name, row):
    unit = unit_of(row)
    if unit not in DECIMALS:
        raise SpecTableError(f"row {name} has unit {unit!r}, which has no number format here "
                             f"({', '.join(repr(unit) for unit in DECIMALS)})")
    return DECIMALS[unit]


def read_lines(path):
    """The data lines of values.csv as lists of five fields, with their line numbers"""
    path = Path(path)
    if not path.is_file():
        raise SpecTableError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise SpecTableError(f"{path}: not a text file ({error})") from None
    if not text.strip():
        raise SpecTableError(f"{path}: the file is empty")
    try:
        lines = list(csv.reader(text.splitlines(), strict=True))
    except csv.Error as error:
        raise SpecTableError(f"{path}: not a readable CSV file ({error})") from None
    if lines[0] != HEADER:
        raise SpecTableError(f"{path}: the header is {','.join(lines[0])!r}, not {','.join(HEADER)!r}")
    if len(lines) == 1:
        raise SpecTableError(f"{path}: no values under the header")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise SpecTableError(f"{path}: line {number} has {len(fields)} fields, not {len(HEADER)}")
    return list(enumerate(lines[1:], start=2))


def load(config, path):
    """Every value of values.csv, checked against the configuration's rows and corners"""
    corners = [corner["name"] for corner in config_module.read(config)]
    locked = sum(len(table.get("corner", [])) for _, table in config_module.tables(config)[:1])
    rows = config_module.rows(config)
    for name, row in rows.items():
        check_row(name, row)
    values = Values(corners=corners, locked=locked, rows=rows)
    seen = {}

    # Check each line alone
    for number, (name, where, text, unit, kind) in read_lines(path):
        place = f"{path}: line {number}"
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise SpecTableError(f"{place}: value {text!r} of {name} at {where} is not a finite number")
        value = float(text)
        if name not in rows:
            raise SpecTableError(f"{place}: row {name!r} is not a [[spec]] row of the configuration")
        row = rows[name]
        if unit != unit_of(row):
            raise SpecTableError(f"{place}: row {name} is in {unit!r}, but the limits give {unit_of(row)!r}")
        if kind not in KINDS:
            raise SpecTableError(f"{place}: netlist {kind!r} is not one of {', '.join(KINDS)}")
        key = (name, where, kind)
        if key in seen:
            raise SpecTableError(f"{place}: {name} at {where} on the {kind} is given twice "
                                 f"(first on line {seen[key]})")
        seen[key] = number
        if kind not in values.kinds:
            values.kinds.append(kind)

        # Split corner and sample
        if "samples" in row:
            match = SAMPLE.fullmatch(where)
            if not match:
                raise SpecTableError(f"{place}: {name} has samples, but {where!r} is not 'CORNER sample N'")
            corner, sample = match[1], int(match[2])
            if corner not in corners:
                raise SpecTableError(f"{place}: corner {corner!r} of {name} is not a corner of {config}")
            if sample > row["samples"]:
                raise SpecTableError(f"{place}: {name} has sample {sample}, past its {row['samples']} samples")
            values.samples.setdefault(kind, {}).setdefault(name, {}).setdefault(corner, {})[sample] = value
        else:
            if where not in corners:
                raise SpecTableError(f"{place}: corner {where!r} of {name} is not a corner of {config}")
            values.at_corners.setdefault(kind, {}).setdefault(name, {})[where] = value

    # Check every corner and sample
    for kind, by_row in values.at_corners.items():
        for name, found in by_row.items():
            wanted = rows[name].get("corners", corners)
            missing = [corner for corner in wanted if corner not in found]
            if missing:
                raise SpecTableError(f"{path}: {name} on the {kind} has {len(found)} corners but misses "
                                     f"{', '.join(missing)}")
    for kind, by_row in values.samples.items():
        for name, by_corner in by_row.items():
            for corner, found in by_corner.items():
                if len(found) != rows[name]["samples"]:
                    raise SpecTableError(f"{path}: {name} at {corner} on the {kind} has {len(found)} samples, "
                                         f"not its {rows[name]['samples']}")
    values.kinds.sort(key=KINDS.index)
    return values


def past(row, value):
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def shortfall(row, value):
    """How far a value lies past its limit, negative when inside, in the row's unit"""
    over = value - row["max"] if "max" in row else -math.inf
    under = row["min"] - value if "min" in row else -math.inf
    return max(over, under)


def worst(row, found):
    """The (place, value) furthest past or least inside the limit, the first place on a tie"""
    return max(found.items(), key=lambda item: shortfall(row, item[1]))


def number(value, places):
    text = f"{value:.{places}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def shown(name, row, value, units=False):
    """A value at its row's decimals, with more where rounding would hide a miss, marked when past"""
    places = decimals(name, row)
    unit = f" {unit_of(row)}" if unit_of(row) and units else ""
    if not past(row, value):
        return number(value, places) + unit
    while places < 9 and not past(row, float(number(value, places))):
        places += 1
    return f"**{number(value, places)}{unit} (miss)**"


def limit(row, units=True):
    unit = f" {unit_of(row)}" if unit_of(row) and units else ""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        words.append(f"at most {row['max']:g}{unit}")
    return " and ".join(words)


def head(name, row):
    unit = f" ({unit_of(row)})" if unit_of(row) else ""
    return f"{name}{unit}, {limit(row, units=False)}"


def corner_table(values, kind, caption):
    by_row = values.at_corners.get(kind, {})
    names = [name for name in values.rows if name in by_row]
    if not names:
        lines = [f"No row is measured at the corners on {KIND_WORDS[kind]}."]
    else:
        lines = [caption, "", "| corner | " + " | ".join(head(name, values.rows[name]) for name in names) + " |",
                 "|" + "---|" * (len(names) + 1)]

    # Skip corners that no row asks for
    for corner in values.corners if names else []:
        if all(corner not in by_row[name] for name in names):
            continue
        cells = [shown(name, values.rows[name], by_row[name][corner]) if corner in by_row[name] else "not asked"
                 for name in names]
        lines.append("| " + " | ".join([corner] + cells) + " |")

    # List rows without values
    measured = set(by_row) | set(values.samples.get(kind, {}))
    missing = [name for name in values.rows if name not in measured]
    lines.append("")
    if missing:
        listed = ", ".join(missing[:-1]) + " and " + missing[-1] if len(missing) > 1 else missing[0]
        verb = "have" if len(missing) > 1 else "has"
        lines.append(f"The {'rows' if len(missing) > 1 else 'row'} {listed} {verb} no value on "
                     f"{KIND_WORDS[kind]}, so {'they are' if len(missing) > 1 else 'it is'} not measured here.")
        lines.append("")

    # Give the worst of each row
    for name in names:
        row = values.rows[name]
        corner, value = worst(row, {corner: by_row[name][corner] for corner in values.corners
                                    if corner in by_row[name]})
        misses = sum(past(row, found) for found in by_row[name].values())
        count = ("no corner misses it" if not misses else
                 f"{misses} of its {len(by_row[name])} corners miss it" if misses > 1 else
                 f"1 of its {len(by_row[name])} corners misses it")
        lines.append(f"- {name} is worst at {corner} with {shown(name, row, value, units=True)}, "
                     f"where the limit is {limit(row)}, and {count}.")
    return lines


def sample_table(values, kind, caption):
    by_row = values.samples.get(kind, {})
    lines = [caption, "", "| row | corner | limit | samples | worst sample | worst value | least | greatest | "
             "mean | standard deviation | samples past the limit |", "|" + "---|" * 11]
    for name in [name for name in values.rows if name in by_row]:
        row = values.rows[name]
        places = decimals(name, row)
        unit = f" ({unit_of(row)})" if unit_of(row) else ""
        for corner in [corner for corner in values.corners if corner in by_row[name]]:
            found = by_row[name][corner]
            sample, value = worst(row, dict(sorted(found.items())))
            numbers = list(found.values())
            cells = [f"{name}{unit}", corner, limit(row), str(len(found)), str(sample), shown(name, row, value),
                     number(min(numbers), places), number(max(numbers), places),
                     number(statistics.mean(numbers), places), number(statistics.stdev(numbers), places),
                     str(sum(past(row, found) for found in numbers))]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


INTRO = ("This page is generated by `python3 -m astavi.spectable {config} {path} {out}` (`make spec-table`) "
         "from the values.csv of a `signoff run {config}`, whose SHA-256 begins {digest}. Its values are on "
         "{on}, since the netlist column of values.csv says {kinds}. A figure past its row's limit is in bold "
         "and marked (miss).")


def paragraph(text):
    """Text filled to 100 columns, with no break inside a code span"""
    spans = text.split("`")
    kept = "`".join(span.replace(" ", "\0") if index % 2 else span for index, span in enumerate(spans))
    return textwrap.fill(kept, width=100, break_long_words=False, break_on_hyphens=False).replace("\0", " ")


def about(values, corner_captions, sample_captions):
    """The paragraph that says what each table holds"""
    words = [f"{' and '.join(corner_captions)} {'has' if len(corner_captions) == 1 else 'have'} a line for "
             f"each corner in the configuration's order. The first {values.locked} of its {len(values.corners)} "
             "corners come from the locked limits of the specification, and the rest from the project's own "
             "configuration. "
             "A column holds a row of the specification that is measured at every corner, headed with its "
             "unit and limit, and the lines under the table give the worst corner of each row."]
    if sample_captions:
        words.append(f"{' and '.join(sample_captions)} {'holds' if len(sample_captions) == 1 else 'hold'} the "
                     "mismatch rows, with a line for each row and corner over its fixed-seed samples. Its "
                     "standard deviation is that of a sample, with the sum of squares divided by the number of "
                     "samples less one.")
    return paragraph(" ".join(words))


def page(config, path, out):
    values = load(config, path)
    digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    lines = []
    table = 0
    corner_captions, sample_captions = [], []

    # Write a section per netlist
    for kind in values.kinds:
        table += 1
        corner_captions.append(f"Table {table}")
        lines += ["", f"## Corner rows on {KIND_WORDS[kind]}", ""]
        lines += corner_table(values, kind, f"Table {table}. The rows measured at every corner on "
                                            f"{KIND_WORDS[kind]}.")
        if values.samples.get(kind):
            table += 1
            sample_captions.append(f"Table {table}")
            lines += ["", f"## Mismatch rows on {KIND_WORDS[kind]}", ""]
            lines += sample_table(values, kind, f"Table {table}. The mismatch rows on {KIND_WORDS[kind]}.")

    # Open with the generator
    kinds = " or ".join(values.kinds) + (" on every line" if len(values.kinds) == 1 else "")
    intro = paragraph(INTRO.format(config=config, path=path, out=out, digest=digest[:16], kinds=kinds,
                                   on=" and on ".join(KIND_WORDS[kind] for kind in values.kinds)))
    text = ["# Specification of balun_lna over the corners", "", intro, "",
            about(values, corner_captions, sample_captions)]
    return "\n".join(text + lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m astavi.spectable CONFIG VALUES_CSV OUT", file=sys.stderr)
        return 2
    config, path, out = argv
    try:
        text = page(config, path, out)
        Path(out).write_text(text)
    except (SpecTableError, config_module.ConfigError, UnicodeDecodeError, OSError) as error:
        print(f"spectable: {error}", file=sys.stderr)
        return 1
    print(f"spectable: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
