"""Specification table of balun_lna over the corners"""
import argparse
import csv
import hashlib
import math
import re
import shlex
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import config as config_module
from . import simulate, wiring

HEADER = ["row", "where", "value", "unit", "netlist"]
KINDS = ("schematic", "extracted")
KIND_WORDS = {"schematic": "the schematic", "extracted": "the extracted netlists"}

# Kind of each word of the netlist column, since signoff writes layout for the values of an extracted netlist
NETLISTS = {"schematic": "schematic", "extracted": "extracted", "layout": "extracted"}

# Decimals of a value by its unit, where a unitless row has the empty unit
DECIMALS = {"dB": 2, "dBm": 2, "deg": 2, "mA": 2, "V": 3, "": 3}

# Keys of a [[spec]] row that change what a value is judged against, which this table does not read
UNREAD_KEYS = ("at", "statistic")

# Signal nets of balun_lna whose extracted wiring is set beside the allowance, and the pair of arm collectors
SIGNAL_NETS = ("in", "o1", "cce", "ccb", "gce", "gcb", "outp", "outn")
COLLECTORS = ("cce", "ccb")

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

    # Words of the netlist column as the file gives them
    words: list = field(default_factory=list)

    # Values by kind, row and corner, and samples by kind, row, corner and sample number
    at_corners: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)

    # Line number of each (row, where, kind) in its file
    lines: dict = field(default_factory=dict)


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
    stretch = row.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecTableError(f"row {name} has stretch = {stretch!r}, not true or false")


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


def merge(out, paths):
    """Write the lines of several values.csv files under one header, and give how many were written"""
    if any(Path(out).resolve() == Path(path).resolve() for path in paths):
        raise SpecTableError(f"{out}: the merged file can't also be read")
    seen = {}
    lines = []
    for path in paths:
        for number, fields in read_lines(path):
            key = (fields[0], fields[1], NETLISTS.get(fields[4], fields[4]))
            if key in seen:
                raise SpecTableError(f"{path}: line {number}: {key[0]} at {key[1]} on the {key[2]} is given "
                                     f"twice (first on {seen[key]})")
            seen[key] = f"line {number} of {path}"
            lines.append(fields)
    with open(out, "w", newline="") as file:
        csv.writer(file, lineterminator="\n").writerows([HEADER] + lines)
    return len(lines)


def load(config, path):
    """Every value of values.csv, checked against the configuration's rows and corners"""
    corners = [corner["name"] for corner in config_module.read(config)]
    locked = sum(len(table.get("corner", [])) for _, table in config_module.tables(config)[:1])
    rows = config_module.rows(config)
    for name, row in rows.items():
        check_row(name, row)
    values = Values(corners=corners, locked=locked, rows=rows)
    seen = values.lines

    # Check each line alone
    for number, (name, where, text, unit, word) in read_lines(path):
        place = f"{path}: line {number}"
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise SpecTableError(f"{place}: value {text!r} of {name} at {where} is not a finite number")
        value = float(text)
        if name not in rows:
            raise SpecTableError(f"{place}: row {name!r} is not a [[spec]] row of the configuration")
        row = rows[name]
        if unit != unit_of(row):
            raise SpecTableError(f"{place}: row {name} is in {unit!r}, but the limits give {unit_of(row)!r}")
        if word not in NETLISTS:
            raise SpecTableError(f"{place}: netlist {word!r} is not one of {', '.join(NETLISTS)}")
        kind = NETLISTS[word]
        key = (name, where, kind)
        if key in seen:
            raise SpecTableError(f"{place}: {name} at {where} on the {kind} is given twice "
                                 f"(first on line {seen[key]})")
        seen[key] = number
        if kind not in values.kinds:
            values.kinds.append(kind)
        if word not in values.words:
            values.words.append(word)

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
    values.words.sort(key=list(NETLISTS).index)
    return values


def combine(first, second, paths):
    """The values of two files as one, or raise SpecTableError on a line that both give"""
    for key, number in second.lines.items():
        if key in first.lines:
            name, where, kind = key
            raise SpecTableError(f"{name} at {where} on the {kind} is given in both {paths[0]} (line "
                                 f"{first.lines[key]}) and {paths[1]} (line {number})")
    both = Values(corners=first.corners, locked=first.locked, rows=first.rows,
                  kinds=sorted(set(first.kinds) | set(second.kinds), key=KINDS.index),
                  lines={**first.lines, **second.lines})
    for source in (first, second):
        for kind, by_row in source.at_corners.items():
            for name, found in by_row.items():
                both.at_corners.setdefault(kind, {}).setdefault(name, {}).update(found)
        for kind, by_row in source.samples.items():
            for name, by_corner in by_row.items():
                for corner, found in by_corner.items():
                    both.samples.setdefault(kind, {}).setdefault(name, {}).setdefault(corner, {}).update(found)
    return both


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


def signed(value, places):
    text = f"{value:+.{places}f}"
    return text[1:] if re.fullmatch(r"[-+]0\.?0*", text) else text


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


def listing(names):
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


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
        listed = listing(missing)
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


def places(values, kind, name):
    """Every value of a row on one netlist, by corner or by 'CORNER sample N', in the configuration's order"""
    if name in values.at_corners.get(kind, {}):
        found = values.at_corners[kind][name]
        return {corner: found[corner] for corner in values.corners if corner in found}
    by_corner = values.samples.get(kind, {}).get(name, {})
    return {f"{corner} sample {sample}": value for corner in values.corners if corner in by_corner
            for sample, value in sorted(by_corner[corner].items())}


def side_by_side(values, caption):
    """The worst of each row on the schematic beside its worst after extraction, and the rows left out"""
    lines = [caption, "", "| row | limit | worst on the schematic | at | worst after extraction | at | change | "
             "met after extraction |", "|" + "---|" * 8]
    reasons = {f"values on {KIND_WORDS[kind]} only": [] for kind in KINDS}
    reasons["no value on either netlist"] = []
    for name, row in values.rows.items():
        found = {kind: places(values, kind, name) for kind in KINDS}
        if not all(found.values()):
            on = [kind for kind in KINDS if found[kind]]
            reasons[f"values on {KIND_WORDS[on[0]]} only" if on else "no value on either netlist"].append(name)
            continue
        (before_at, before), (after_at, after) = (worst(row, found[kind]) for kind in KINDS)
        marks = [word for word in (unit_of(row), "stretch" if row.get("stretch") else "") if word]
        label = f"{name} ({', '.join(marks)})" if marks else name
        cells = [label, limit(row), shown(name, row, before), before_at, shown(name, row, after), after_at,
                 signed(after - before, decimals(name, row)), "**no (miss)**" if past(row, after) else "yes"]
        lines.append("| " + " | ".join(cells) + " |")

    # Say so when no row has values on both, and give the reason for each row left out
    if len(lines) == 4:
        lines = ["No row has values on both the schematic and the extracted netlists, so none is compared here."]
    for reason, names in reasons.items():
        if names:
            many = len(names) > 1
            lines += ["", paragraph(f"The {'rows' if many else 'row'} {listing(names)} {'have' if many else 'has'} "
                                    f"{reason}, so {'they are' if many else 'it is'} not compared.")]
    return lines


def allowances(spec):
    """The wiring allowance in fF by net from a specification's [sizing], or raise SpecTableError"""
    path = Path(spec)
    if not path.is_file():
        raise SpecTableError(f"{path}: no such specification")
    try:
        sizing = tomllib.loads(path.read_text()).get("sizing")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecTableError(f"{path}: not a readable TOML file ({error})") from None
    if not isinstance(sizing, dict):
        raise SpecTableError(f"{path}: no [sizing] table")
    for key in simulate.WIRING:
        value = sizing.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SpecTableError(f"{path}: [sizing] has {key} = {value!r}, not a capacitance of 0 fF or more")
    return simulate.wiring_allowance(sizing)


def net_table(netlist, spec, table):
    """The wiring capacitance of each signal net beside its allowance, and that between the collectors"""
    allowance = allowances(spec)
    fields = {net: key for key, nets in simulate.WIRING.items() for net in nets}
    try:
        found = wiring.capacitors(netlist)
    except wiring.WiringError as error:
        raise SpecTableError(str(error)) from None

    # Name the netlist, since a missing net's message does not
    try:
        total, between = wiring.totals(found, list(SIGNAL_NETS))
    except wiring.WiringError as error:
        raise SpecTableError(f"{netlist}: {error}") from None

    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    lines = [f"Table {table}. The wiring capacitance of the signal nets in `{netlist}`, whose SHA-256 begins "
             f"{digest[:16]}, beside the allowance of the [sizing] of `{spec}`.", "",
             "| net | extracted (fF) | allowance (fF) | extracted less allowance (fF) |", "|" + "---|" * 4]
    for net in SIGNAL_NETS:
        if net in allowance:
            cells = [net, f"{total[net]:.2f}", f"{allowance[net]:.2f} ({fields[net]})",
                     signed(total[net] - allowance[net], 2)]
        else:
            cells = [net, f"{total[net]:.2f}", "no allowance", "not compared"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"Between {COLLECTORS[0]} and {COLLECTORS[1]} the netlist holds {between[COLLECTORS]:.2f} fF, "
                  "which counts in the sum of each."]
    return lines


INTRO = ("This page is generated by {command} (`make spec-table`) from the values.csv of a `signoff run {config}`, "
         "whose SHA-256 begins {digest}. Its values are on {on}, since the netlist column of values.csv says "
         "{kinds}. A figure past its row's limit is in bold and marked (miss).")
INTRO_TWO = ("This page is generated by {command} (`make spec-table`) from the values.csv of a "
             "`signoff run {config}`, whose SHA-256 begins {digest}, and {second}, whose SHA-256 begins {also}. "
             "Its values are on {on}, since the netlist column of the first file says {kinds} and that of the "
             "second says {also_kinds}. A figure past its row's limit is in bold and marked (miss).")


def paragraph(text):
    """Text filled to 100 columns, with no break inside a code span"""
    kept = re.sub(r"(`+)(.+?)(?<!`)\1(?!`)", lambda match: match[0].replace(" ", "\0"), text)
    return textwrap.fill(kept, width=100, break_long_words=False, break_on_hyphens=False).replace("\0", " ")


def command(config, path, out, options):
    """The generator's command as a code span, fenced past any backtick that it holds"""
    words = ["python3", "-m", "astavi.spectable", str(config), str(path), str(out)]
    for option, value in options:
        if value is not None:
            words += [option, str(value)]
    text = shlex.join(words)
    fence = "`" * (max((len(run) for run in re.findall("`+", text)), default=0) + 1)
    return f"{fence}{text}{fence}"


def about(values, corner_captions, sample_captions, compared=None, nets=None):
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
    if compared:
        words.append(f"{compared} sets the worst of each row on the schematic beside its worst after extraction, "
                     "over the corners or, for a mismatch row, over every sample. The change is the extracted "
                     "worst less the schematic worst in the row's unit, and the two worsts can lie at different "
                     "corners.")
    if nets:
        words.append(f"{nets} gives the wiring capacitance of each signal net in the extracted netlist, which is "
                     "the sum of every capacitor between the net and any other net, beside the allowance that the "
                     "refinement assumed for that net, a capacitor to vss on the schematic.")
    return paragraph(" ".join(words))


def spoken(kinds):
    return " or ".join(kinds) + (" on every line" if len(kinds) == 1 else "")


def page(config, path, out, also=None, name=None, netlist=None, spec=None):
    values = load(config, path)
    digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    first_words = list(values.words)
    if also is not None:
        second = load(config, also)
        values = combine(values, second, (path, also))
    lines = []
    table = 0
    corner_captions, sample_captions = [], []
    compared = nets = None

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

    # Compare the netlists, also where a second file leaves one of them without values
    if len(values.kinds) == len(KINDS) or also is not None:
        table += 1
        compared = f"Table {table}"
        lines += ["", "## Schematic and extraction side by side", ""]
        lines += side_by_side(values, f"Table {table}. The worst of each row on the schematic and after "
                                      "extraction.")

    # Set the extracted wiring beside the allowance
    if netlist is not None:
        table += 1
        nets = f"Table {table}"
        lines += ["", "## Extracted capacitance of the signal nets", ""]
        lines += net_table(netlist, spec, table)

    # Open with the generator
    options = [("--also", also), ("--name", name), ("--netlist", netlist), ("--spec", spec)]
    words = {"command": command(config, path, out, options), "config": config, "digest": digest[:16],
             "on": " and on ".join(KIND_WORDS[kind] for kind in values.kinds), "kinds": spoken(first_words)}
    if also is None:
        intro = paragraph(INTRO.format(**words))
    else:
        intro = paragraph(INTRO_TWO.format(
            **words, second=f"the values.csv of {name}" if name else "a second values.csv",
            also=hashlib.sha256(Path(also).read_bytes()).hexdigest()[:16], also_kinds=spoken(second.words)))
    text = ["# Specification of balun_lna over the corners", "", intro, "",
            about(values, corner_captions, sample_captions, compared, nets)]
    return "\n".join(text + lines) + "\n"


def merge_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m astavi.spectable --merge",
                                     description="Write the lines of several values.csv files under one header")
    parser.add_argument("out", metavar="OUT")
    parser.add_argument("paths", metavar="VALUES", nargs="+")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2
    try:
        count = merge(args.out, args.paths)
    except (SpecTableError, UnicodeDecodeError, OSError) as error:
        print(f"spectable: {error}", file=sys.stderr)
        return 1
    print(f"spectable: wrote {count} values of {len(args.paths)} files to {args.out}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--merge"]:
        return merge_main(argv[1:])
    parser = argparse.ArgumentParser(
        prog="python3 -m astavi.spectable", description="Write the specification table of balun_lna over the corners",
        epilog="python3 -m astavi.spectable --merge OUT VALUES [VALUES ...] writes the lines of several "
               "values.csv files under one header.")
    parser.add_argument("config", metavar="CONFIG")
    parser.add_argument("path", metavar="VALUES_CSV")
    parser.add_argument("out", metavar="OUT")
    parser.add_argument("--also", metavar="VALUES2", help="a second values.csv, such as one of schematic values")
    parser.add_argument("--name", metavar="TEXT", help="the run of the second values.csv, as the page names it")
    parser.add_argument("--netlist", metavar="EXTRACTED", help="the extracted netlist of balun_lna")
    parser.add_argument("--spec", metavar="SPEC", help="the specification whose [sizing] gives the allowance")
    try:
        args = parser.parse_args(argv)
        if args.name is not None and args.also is None:
            parser.error("--name names the run of --also, which is not given")
        if (args.netlist is None) != (args.spec is None):
            parser.error("--netlist and --spec go together")
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2
    try:
        text = page(args.config, args.path, args.out, also=args.also, name=args.name, netlist=args.netlist,
                    spec=args.spec)
        Path(args.out).write_text(text)
    except (SpecTableError, config_module.ConfigError, UnicodeDecodeError, OSError) as error:
        print(f"spectable: {error}", file=sys.stderr)
        return 1
    print(f"spectable: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
