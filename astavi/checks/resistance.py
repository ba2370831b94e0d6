"""Resistance of the signal wires"""
import argparse
import math
import shlex
import sys
from collections import namedtuple
from pathlib import Path

from astavi.checks import CheckError, DocumentError, into, read_list

CELL = "balun_lna"

Value = namedtuple("Value", "target maximum")

# Sheet resistance of each metal in ohm per square, from SG13G2 Process Specification Rev. 1.2, section 2.13
# (Resistances, Line Width Deltas, Temperature Coefficients), RSMET1 to RSTM2
SHEETS = {
    "metal1": Value(0.110, 0.135),
    "metal2": Value(0.088, 0.103),
    "metal3": Value(0.088, 0.103),
    "metal4": Value(0.088, 0.103),
    "metal5": Value(0.088, 0.103),
    "topmetal1": Value(0.018, 0.021),
    "topmetal2": Value(0.011, 0.0145),
}

# Resistance of one cut in ohm, from section 2.14 (Contact & Via Resistances) of the same document, RVIA1 to
# RTV2. Contacts are refused, because that section gives their resistance by what they land on, which a
# piece does not name.
CUTS = {
    "via1": Value(9.0, 20.0),
    "via2": Value(9.0, 20.0),
    "via3": Value(9.0, 20.0),
    "via4": Value(9.0, 20.0),
    "topvia1": Value(2.2, 4.0),
    "topvia2": Value(1.1, 2.2),
}

# Limits of the project, judged at the maximum values. One ohm in series with the 50 ohm source adds about
# 0.09 dB of noise figure, which the noise figure margin of the specification covers, and one ohm in series
# with the 50 ohm load costs about 0.17 dB of gain.
IN_LIMIT_OHM = 1.0
OUT_LIMIT_OHM = 1.0
LIMITS = {"in": IN_LIMIT_OHM, "outp": OUT_LIMIT_OHM, "outn": OUT_LIMIT_OHM}

# The output wires are drawn as mirror images, so their totals at the target values may differ by this much
MIRROR_LIMIT_OHM = 0.01
MIRROR = ("outp", "outn")

# Totals are sums of quotients of decimal text, so a path at its limit may land a hair over it
EPSILON_OHM = 1e-9

METAL_KEYS = {"metal", "length_um", "width_um"}
VIA_KEYS = {"via", "cuts"}
PATH_KEYS = {"net", "path", "pieces"}


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_piece(piece, where):
    """One piece of a path, or raise CheckError"""
    if not isinstance(piece, dict):
        raise CheckError(f"{where} is not an object")
    keys = set(piece)
    if keys == METAL_KEYS:
        if piece["metal"] not in SHEETS:
            raise CheckError(f"{where} has metal {piece['metal']!r}, not one of {', '.join(SHEETS)}")
        for key in ("length_um", "width_um"):
            if not number(piece[key]) or piece[key] <= 0:
                raise CheckError(f"{where} has {key} {piece[key]!r}, not a positive number")
        return dict(piece)
    if keys == VIA_KEYS:
        if piece["via"] not in CUTS:
            raise CheckError(f"{where} has via {piece['via']!r}, not one of {', '.join(CUTS)}")
        cuts = piece["cuts"]
        if isinstance(cuts, bool) or not isinstance(cuts, int) or cuts < 1:
            raise CheckError(f"{where} has cuts {cuts!r}, not a whole number of at least 1")
        return dict(piece)
    raise CheckError(f"{where} has the keys {', '.join(sorted(map(str, keys))) or 'none'}, not "
                     f"{', '.join(sorted(METAL_KEYS))} nor {', '.join(sorted(VIA_KEYS))}")


def check_path(entry, where):
    """One path of the table, or raise CheckError"""
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is not an object")
    if set(entry) != PATH_KEYS:
        raise CheckError(f"{where} has the keys {', '.join(sorted(map(str, entry)))}, not "
                         f"{', '.join(sorted(PATH_KEYS))}")
    net, name, pieces = entry["net"], entry["path"], entry["pieces"]
    if not isinstance(net, str) or net not in LIMITS:
        raise CheckError(f"{where} is of net {net!r}, which has no limit, not one of {', '.join(LIMITS)}")
    if not isinstance(name, str) or not name.strip():
        raise CheckError(f"{where} of net {net} has no name")
    where = f"{where} of net {net}"
    if not isinstance(pieces, list) or not pieces:
        raise CheckError(f"{where} has no list of pieces")
    return {"net": net, "path": name,
            "pieces": [check_piece(piece, f"{where}, piece {n + 1}") for n, piece in enumerate(pieces)]}


def read_paths(path):
    """The paths of a wire table, one of each net of LIMITS in that order, or raise CheckError"""
    paths = [check_path(entry, f"{path}: path {n + 1}") for n, entry in enumerate(read_list(path, "paths", CELL))]

    # Ask for exactly one path of each net, since a limit without its path would pass unseen
    nets = [entry["net"] for entry in paths]
    wrong = [f"{nets.count(net)} paths of net {net}" for net in LIMITS if nets.count(net) != 1]
    if wrong:
        raise CheckError(f"{path}: {', '.join(wrong)}, not one")
    return sorted(paths, key=lambda entry: list(LIMITS).index(entry["net"]))


def squares(piece):
    return piece["length_um"] / piece["width_um"]


def piece_resistance(piece):
    """Resistance of one piece in ohm at the target and maximum values"""
    if "metal" in piece:
        sheet = SHEETS[piece["metal"]]
        return Value(squares(piece) * sheet.target, squares(piece) * sheet.maximum)
    cut = CUTS[piece["via"]]
    return Value(cut.target / piece["cuts"], cut.maximum / piece["cuts"])


def path_resistance(pieces):
    """Resistance of pieces in series in ohm at the target and maximum values"""
    values = [piece_resistance(piece) for piece in pieces]
    return Value(sum(value.target for value in values), sum(value.maximum for value in values))


def judge(paths):
    """A row of each path with its misses, and the mirror row of the outputs' difference"""
    rows = []
    for entry in paths:
        total = path_resistance(entry["pieces"])
        limit = LIMITS[entry["net"]]
        misses = []
        if total.maximum > limit + EPSILON_OHM:
            misses.append(f"{total.maximum:.6f} ohm at the maximum values is over its limit of {limit:g} ohm")
        rows.append(dict(entry, total=total, limit=limit, misses=misses))

    # Compare the outputs at the target values, the larger one whichever it is
    totals = {row["net"]: row["total"].target for row in rows}
    difference = abs(totals[MIRROR[0]] - totals[MIRROR[1]])
    misses = []
    if difference > MIRROR_LIMIT_OHM + EPSILON_OHM:
        larger = max(MIRROR, key=totals.get)
        misses.append(f"{larger} is {difference:.6f} ohm over the other output at the target values, more than "
                      f"{MIRROR_LIMIT_OHM:g} ohm")
    mirror = {"nets": MIRROR, "difference": difference, "limit": MIRROR_LIMIT_OHM, "misses": misses}
    return rows, mirror


def piece_text(piece):
    if "metal" in piece:
        return (f"{piece['metal']} {piece['length_um']:g} x {piece['width_um']:g} um, "
                f"{squares(piece):.4g} squares")
    return f"{piece['via']} {piece['cuts']} cuts"


def verdict(misses):
    return "miss" if misses else "met"


def report(rows, mirror):
    """The printed lines of every path, its pieces and the outputs' difference"""
    lines = []
    for row in rows:
        lines.append(f"path {row['net']} ({row['path']})")
        for piece in row["pieces"]:
            value = piece_resistance(piece)
            lines.append(f"  piece {piece_text(piece)} = {value.target:.6f} ohm at target, "
                         f"{value.maximum:.6f} ohm at maximum")
        lines.append(f"  total = {row['total'].target:.6f} ohm at target, {row['total'].maximum:.6f} ohm at "
                     f"maximum; limit {row['limit']:g} ohm at maximum, {verdict(row['misses'])}")
    lines.append(f"difference of {' and '.join(mirror['nets'])} = {mirror['difference']:.6f} ohm at target; "
                 f"limit {mirror['limit']:g} ohm, {verdict(mirror['misses'])}")
    return lines


def table(rows, mirror):
    head = ["net", "path", "at target (ohm)", "at maximum (ohm)", "limit (ohm)", "result"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [row["net"], row["path"], f"{row['total'].target:.4f}", f"{row['total'].maximum:.4f}",
                 f"{row['limit']:g} at maximum", verdict(row["misses"])]
        lines.append("| " + " | ".join(cells) + " |")
    cells = [" and ".join(mirror["nets"]), "difference of the two paths", f"{mirror['difference']:.4f}", "",
             f"{mirror['limit']:g} at target", verdict(mirror["misses"])]
    lines.append("| " + " | ".join(cells) + " |")
    return lines


INTRO = """# Resistance of the input and output wires of balun_lna

The table is written by `{command}`. The sign-off extraction of balun_lna leaves out wire resistance,
so this check stands in for it on the wires that matter at 3 GHz, from each signal pin to its devices.
Each path is taken from the path table that the layout generator writes, as pieces of metal and via
cuts in series. The sheet and via resistances are the target and maximum values of SG13G2 Process
Specification Rev. 1.2, sections 2.13 and 2.14, which are given at 27 C.

Each path may have at most its limit at the maximum values. The outputs are drawn as mirror images,
so their paths may differ by at most {mirror:g} ohm at the target values.

"""


def document(rows, mirror, command):
    misses = sum(1 for row in rows + [mirror] if row["misses"])
    summary = ("Every path meets its limits." if not misses else
               f"{misses} of {len(rows) + 1} limits are missed.")
    text = INTRO.format(command=command, mirror=MIRROR_LIMIT_OHM)
    return text + summary + "\n\n" + "\n".join(table(rows, mirror)) + "\n"


# Lines that enclose the table in the block's document, which --into replaces
BEGIN = "<!-- resistance table, written by make resistance-table -->"
END = "<!-- end of the resistance table -->"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m astavi.checks.resistance",
                                     description="Check the resistance of the input and output wires")
    parser.add_argument("wires", help="wire table of balun_lna with its paths (balun_lna.wires.json)")
    parser.add_argument("--table", help="write the rows as a Markdown page")
    parser.add_argument("--into", help="put the rows into this document, between its table's marker lines")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m astavi.checks.resistance"] + [shlex.quote(word) for word in
                                                                 (sys.argv[1:] if argv is None else argv)])
    try:
        paths = read_paths(args.wires)
    except CheckError as error:
        print(f"RESISTANCE CHECK FAIL can't run: {error}")
        return 2

    # Print every path and write the page
    rows, mirror = judge(paths)
    print("\n".join(report(rows, mirror)))
    if args.table:
        try:
            Path(args.table).write_text(document(rows, mirror, command))
        except OSError as error:
            print(f"RESISTANCE CHECK FAIL can't run: {args.table}: the page can't be written ({error})")
            return 2
        print(f"wrote {args.table}")
    if args.into:
        try:
            into(args.into, document(rows, mirror, command), BEGIN, END)
        except DocumentError as error:
            print(f"RESISTANCE CHECK FAIL can't run: {error}")
            return 2
        print(f"wrote the table into {args.into}")

    # Name every miss
    misses = [(row["net"], miss) for row in rows for miss in row["misses"]]
    misses += [(" and ".join(mirror["nets"]), miss) for miss in mirror["misses"]]
    for net, miss in misses:
        print(f"FAIL {net}: {miss}")
    if misses:
        print(f"RESISTANCE CHECK FAIL {len(misses)} {'miss' if len(misses) == 1 else 'misses'}")
        return 1
    print(f"RESISTANCE CHECK PASS {len(rows)} paths")
    return 0


if __name__ == "__main__":
    sys.exit(main())
