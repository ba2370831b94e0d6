"""Guard ring and matched groups of a drawn cell"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from astavi import design as design_module
from astavi.layout import GROUP_PROPERTY, LAYERS

# What the check trusts: the ring is found from the drawn layers alone, but the membership of a unit
# in a matched group and side is read from the GROUP_PROPERTY tag that the generator puts on each
# instance. A mistagged unit is caught only through the counts of the design point and the kind of
# its PCell. Devices are the instances of the top cell that are not taps, and any Activ drawn flat.

# Centroids of the two sides may differ by 0.01 um. The generator snaps mirrored places to the
# 5 nm grid, which can move each side's centroid by one step, while one unit out of place moves a
# centroid by a pitch over the unit count, which is hundreds of nm in every array of this cell.
TOLERANCE_UM = 0.01

# A dummy counts as beside its row when its step to the next instance is under 1.5 unit widths
BESIDE = 1.5

# Matched groups of each cell: PCell kind, then the design point's fields for ce units, cb units and dummies
GROUPS = {
    "balun_core": {
        "arm": ("npn13G2", "ce_units", "cb_units", "hbt_dummies"),
        "load": ("rppd", "rc_units", "rc_units", "rc_dummies"),
        "sink": ("nmos", "ce_sink_units", "cb_sink_units", "sink_dummies"),
    },
}
SIDES = ("ce", "cb", "dummy")
TAPS = ("ptap1", "ntap1")


class CheckError(Exception):
    """The check can't run on these inputs"""


def um(value):
    return value / 1000


def place(point):
    x, y = (point.x, point.y) if isinstance(point, db.Point) else point
    return f"({um(x):.3f}, {um(y):.3f})"


def read(gds_path, cell_name):
    """The layout and its top cell, or raise CheckError"""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise CheckError(f"{gds_path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise CheckError(f"{gds_path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if cell_name not in tops:
        raise CheckError(f"{gds_path}: no top cell {cell_name} (top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(cell_name)


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check_ring(layout, cell):
    """Misses of the guard ring, after printing what was found"""
    devices = [instance for instance in cell.each_inst() if instance.cell.basic_name() not in TAPS]
    if not devices:
        return [f"guard ring: {cell.name} has no device instance to enclose"]
    boxes = db.Region()
    for instance in devices:
        boxes.insert(instance.bbox())
    extent = boxes.bbox()

    # Take the tap diffusion that lies around the devices, not inside one of them
    tap = region(layout, cell, "activ") & region(layout, cell, "psd")
    around = [polygon for polygon in tap.each() if not polygon.bbox().inside(extent)]
    if not around:
        return ["guard ring: missing, no ptap1 Activ with pSD around the devices"]
    loops = [polygon for polygon in around if polygon.holes() > 0]
    if not loops:
        return ["guard ring: open, its Activ with pSD makes no closed loop around the devices"]

    # Pick the loop whose hole holds every device
    ring, hole = None, None
    for polygon in loops:
        for n in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(n))))
            if (boxes - inside).is_empty():
                ring, hole = polygon, inside
    if ring is None:
        largest = max(loops, key=lambda polygon: polygon.bbox().area())
        holes = db.Region()
        for n in range(largest.holes()):
            holes.insert(db.Polygon(list(largest.each_point_hole(n))))
        where = ", ".join(place(polygon.bbox().center()) for polygon in list((boxes - holes).each())[:3])
        return [f"guard ring: no closed loop encloses every device; outside the largest one: {where} um"]

    band = db.Region(ring)
    misses = []
    metal = region(layout, cell, "metal1") & band
    closed = any((boxes - db.Region(db.Polygon(list(polygon.each_point_hole(n))))).is_empty()
                 for polygon in metal.each() for n in range(polygon.holes()))
    if not closed:
        misses.append("guard ring: its Metal1 makes no closed loop over the Activ")
    contacts = (region(layout, cell, "cont") & band).count()
    if contacts == 0:
        misses.append("guard ring: no contact joins its Activ to Metal1")
    if not (region(layout, cell, "nwell") & band).is_empty():
        misses.append("guard ring: part of it lies in NWell, where it is no substrate tap")
    stray = region(layout, cell, "activ") - band - hole
    if not stray.is_empty():
        misses.append(f"guard ring: Activ at {place(stray.bbox().center())} um lies outside it")

    outer, inner = ring.bbox(), hole.bbox()
    print(f"guard ring: Activ with pSD closed around {len(devices)} devices, {um(outer.width()):g} x "
          f"{um(outer.height()):g} um outside, {um(inner.width()):g} x {um(inner.height()):g} um hole; "
          f"Metal1 {'closed' if closed else 'open'}, {contacts} contacts")
    return misses


def read_tags(cell, groups):
    """Instance centres of each group and side, and misses of unreadable or missing tags"""
    found = {group: {side: [] for side in SIDES} for group in groups}
    kinds = {kind: group for group, (kind, *_) in groups.items()}
    misses, untagged = [], {}
    for instance in cell.each_inst():
        kind = instance.cell.basic_name()
        centre = instance.bbox().center()
        tag = instance.property(GROUP_PROPERTY)
        if instance.size() > 1 and (tag is not None or kind in kinds):
            misses.append(f"the {kind} at {place(centre)} um is an array of {instance.size()}, not one unit")
            continue
        if tag is None:
            if kind in kinds:
                untagged.setdefault(kind, []).append(centre)
            continue
        words = str(tag).split()
        if len(words) != 2 or words[0] not in groups or words[1] not in SIDES:
            misses.append(f"the {kind} at {place(centre)} um has an unreadable group tag {tag!r}")
            continue
        group, side = words
        if kind != groups[group][0]:
            misses.append(f"{group}: the {kind} at {place(centre)} um is tagged {side}, but the group is of "
                          f"{groups[group][0]}")
            continue
        found[group][side].append((centre.x, centre.y, instance.bbox().width()))
    for kind, centres in untagged.items():
        misses.append(f"{kinds[kind]}: {len(centres)} {kind} instances have no group tag, the first at "
                      f"{place(centres[0])} um")
    return found, misses


def centroid(units):
    return (sum(x for x, _, _ in units) / len(units), sum(y for _, y, _ in units) / len(units))


def check_group(group, units, expected):
    """Misses of one matched group, after printing its centroids and the dummies of each row"""
    misses = []
    for side, count in zip(SIDES, expected):
        if len(units[side]) != count:
            misses.append(f"{group}: {len(units[side])} {side} instances drawn, {count} in the design point")
    for side in ("ce", "cb"):
        if not units[side]:
            misses.append(f"{group}: no {side} instance, so its centroid can't be taken")
    if not units["ce"] or not units["cb"]:
        return misses

    # Compare the centroids of the two sides
    ce, cb = centroid(units["ce"]), centroid(units["cb"])
    apart = um(math.hypot(ce[0] - cb[0], ce[1] - cb[1]))
    print(f"{group}: ce {len(units['ce'])} at {place(ce)} um, cb {len(units['cb'])} at {place(cb)} um, "
          f"{apart:.3f} um apart (at most {TOLERANCE_UM:.3f})")
    if apart > TOLERANCE_UM:
        misses.append(f"{group}: the ce and cb centroids are {apart:.3f} um apart, more than {TOLERANCE_UM:.3f} um")

    # Count the dummies at the two ends of each row, the top row first
    rows = {}
    for side in SIDES:
        for x, y, width in units[side]:
            rows.setdefault(y, []).append((x, side, width))
    totals, lines, row_misses = {"left": 0, "right": 0}, [], []
    for number, (y, row) in enumerate(sorted(rows.items(), reverse=True), 1):
        row.sort()
        sides = [side for _, side, _ in row]
        active = [n for n, side in enumerate(sides) if side != "dummy"]
        ends = {"left": 0, "right": 0}
        for n, (x, side, width) in enumerate(row):
            if side != "dummy":
                continue
            if not active:
                misses.append(f"{group}: the dummy at {place((x, y))} um is in a row with no unit")
                continue
            if active[0] < n < active[-1]:
                misses.append(f"{group}: the dummy at {place((x, y))} um lies between units, not at an end")
                continue
            neighbour = row[n + 1] if n < active[0] else row[n - 1]
            if abs(neighbour[0] - x) > BESIDE * width:
                misses.append(f"{group}: the dummy at {place((x, y))} um is {um(abs(neighbour[0] - x)):.3f} um "
                              f"from the next instance, not beside its row")
                continue
            ends["left" if n < active[0] else "right"] += 1

        # Balance each row alone, since a surplus at one end of a row can hide behind its opposite in another
        name = f"{group} row {number} at y = {um(y):.3f} um"
        counts = (f"{ends['left']} {'dummy' if ends['left'] == 1 else 'dummies'} at the left end and "
                  f"{ends['right']} at the right end")
        lines.append(f"{name}: {counts}")
        if abs(ends["left"] - ends["right"]) > 1:
            row_misses.append(f"{name}: {counts}, more than one apart")
        for end in totals:
            totals[end] += ends[end]

    # Balance the rows together too, so that no end of the group gathers the odd dummies of its rows
    count = len(units["dummy"])
    print(f"{group}: {count} {'dummy' if count == 1 else 'dummies'}, {totals['left']} at the left ends of the rows "
          f"and {totals['right']} at the right ends")
    for line in lines:
        print(line)
    misses += row_misses
    if len(rows) > 1 and abs(totals["left"] - totals["right"]) > 1:
        misses.append(f"{group}: {totals['left']} dummies at the left ends and {totals['right']} at the right ends")
    return misses


def check(gds_path, design_path, cell_name=None):
    """Print what the cell holds and return its misses, or raise CheckError"""
    gds_path = Path(gds_path)
    cell_name = cell_name or gds_path.stem
    if cell_name not in GROUPS:
        raise CheckError(f"no matched groups are known for cell {cell_name} (known: {', '.join(GROUPS)})")
    try:
        point = design_module.load(design_path)
    except design_module.DesignError as error:
        raise CheckError(str(error)) from None
    layout, cell = read(gds_path, cell_name)
    print(f"layout check of {cell_name} in {gds_path}, design point {design_path}")

    misses = check_ring(layout, cell)
    groups = GROUPS[cell_name]
    found, tag_misses = read_tags(cell, groups)
    misses += tag_misses
    for group, (_, *fields) in groups.items():
        expected = [point["balun"][field] for field in fields]
        misses += check_group(group, found[group], expected)
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m astavi.checks.layout",
                                     description="Check the guard ring and the matched groups of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("design")
    parser.add_argument("--cell", help="top cell to check (default: the GDS file's name)")
    args = parser.parse_args(argv)
    try:
        misses = check(args.gds, args.design, args.cell)
    except CheckError as error:
        print(f"FAIL layout check can't run: {error}")
        return 2
    for miss in misses:
        print(f"FAIL {miss}")
    name = args.cell or Path(args.gds).stem
    if misses:
        print(f"LAYOUT CHECK FAIL {name}: {len(misses)} {'miss' if len(misses) == 1 else 'misses'}")
        return 1
    print(f"LAYOUT CHECK PASS {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
