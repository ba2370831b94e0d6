"""Guard ring, matched groups and mirrored paths of a drawn cell"""
import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from astavi import design as design_module
from astavi.layout import GROUP_PROPERTY, LAYERS, METALS

# What the check trusts: the ring and the output paths are found from the drawn layers alone, but the
# membership of a unit in a matched group and side is read from the GROUP_PROPERTY tag that the
# generator puts on each instance. A mistagged unit is caught only through the counts of the design
# point and the kind of its PCell. Devices are the instances that are not taps, and any Activ drawn
# flat.

# Centroids of the two sides may differ by 0.01 um. The generator snaps mirrored places to the
# 5 nm grid, which can move each side's centroid by one step, while one unit out of place moves a
# centroid by a pitch over the unit count, which is hundreds of nm in every array of this cell.
# Mirrored unit centres get the same tolerance; the shapes of the output paths must mirror exactly.
TOLERANCE_UM = 0.01

# A dummy counts as beside its row when its step to the next instance is under 1.5 unit widths, or
# within the tolerance of the largest step between two units of the row, for rows of narrow units
# that are spaced wider than half a unit
BESIDE = 1.5


class Group(NamedTuple):
    """A matched group: its PCell kinds, the count of each side, the sides that share one centroid, and
    whether its ce and cb sides are mirror images about the block's axis"""
    kinds: tuple
    sides: dict
    centroid: tuple = ()
    mirrored: bool = False


# Matched groups of each cell. A count is a sum of terms, each a whole number or a design point field
# as (section, field) or (section, field, times); a side of two kinds has a count of each kind.
GROUPS = {
    "balun_core": {
        "arm": Group(("npn13G2",), {"ce": (("balun", "ce_units"),), "cb": (("balun", "cb_units"),),
                                    "dummy": (("balun", "hbt_dummies"),)}, ("ce", "cb")),
        "load": Group(("rppd",), {"ce": (("balun", "rc_units"),), "cb": (("balun", "rc_units"),),
                                  "dummy": (("balun", "rc_dummies"),)}, ("ce", "cb")),
        "sink": Group(("nmos",), {"ce": (("balun", "ce_sink_units"),), "cb": (("balun", "cb_sink_units"),),
                                  "dummy": (("balun", "sink_dummies"),)}, ("ce", "cb")),
    },
    "balun_lna": {
        "pmos": Group(("pmos",), {"diode": (("bias", "pmos_diode_units"),),
                                  "inverter": (("bias", "pmos_inverter_units"),),
                                  "buffer": (("bias", "pmos_buffer_units"),),
                                  "dummy": (("bias", "pmos_dummies"),)}, ("diode", "inverter", "buffer")),
        "nbias": Group(("nmos",), {"ref": (("bias", "ref_units"),), "feed": (("bias", "feed_units"),),
                                   "cascode": (("bias", "feed_cascode_units"),),
                                   "stack": (("bias", "cascode_bias_units"),),
                                   "dummy": (("bias", "mirror_dummies"),)}, ("ref", "feed")),
        "ndiode": Group(("nmos",), {"inverter": (1,), "buffer": (1,),
                                    "cascode": (("bias", "inverter_cascode_units"),),
                                    "dummy": (("bias", "diode_dummies"),)}),
        "buffer": Group(("nmos",), {"ce": (("buffer", "ce_units"),), "cb": (("buffer", "cb_units"),),
                                    "dummy": (("buffer", "dummies", 2),)}, mirrored=True),
        "outpath": Group(("cmim", "rppd"), {side: {"cmim": (("buffer", "c_couple_units"),), "rppd": (2,)}
                                            for side in ("ce", "cb")}, mirrored=True),
    },
}
TAPS = ("ptap1", "ntap1")

# Cells whose every instance of a grouped PCell kind must carry a tag; a block also holds untagged
# devices of those kinds (the inverter, the bias resistors and capacitors)
EVERY_UNIT_TAGGED = ("balun_core",)

# Blocks by top cell: the ringed cell that each one holds, whose bounding box sets the mirror axis
BLOCKS = {"balun_lna": "balun_core"}

# Labels of the output paths of each side, besides the output that [ports] gives it, and of the other ports
PATH_LABELS = {"ce": ("cce", "gce"), "cb": ("ccb", "gcb")}
PORT_LABELS = ("in", "iref", "vdd", "vss")

# Conductors of the output paths, and what joins them. As in the kit's LVS, a TopVia1 or Vmim on MIM
# ("capvia") joins TopMetal1 to the MIM top plate and not to the Metal5 under it. Cont joins Metal1
# alone, since Activ and GatPoly would join a transistor's source to its drain.
CONDUCTORS = {"cont": "Cont", "metal1": "Metal1", "via1": "Via1", "metal2": "Metal2", "via2": "Via2",
              "metal3": "Metal3", "via3": "Via3", "metal4": "Metal4", "via4": "Via4", "metal5": "Metal5",
              "topvia1": "TopVia1", "capvia": "TopVia1 or Vmim on MIM", "mim": "MIM", "topmetal1": "TopMetal1",
              "topvia2": "TopVia2", "topmetal2": "TopMetal2"}
JOINS = (("cont", "metal1"), ("metal1", "via1"), ("via1", "metal2"), ("metal2", "via2"), ("via2", "metal3"),
         ("metal3", "via3"), ("via3", "metal4"), ("metal4", "via4"), ("via4", "metal5"), ("metal5", "topvia1"),
         ("topvia1", "topmetal1"), ("mim", "capvia"), ("capvia", "topmetal1"), ("topmetal1", "topvia2"),
         ("topvia2", "topmetal2"))


class CheckError(Exception):
    """The check can't run on these inputs"""


class Unit(NamedTuple):
    """A placed device in the top cell's frame"""
    x: float
    y: float
    box: db.Box
    kind: str
    cell: str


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


def region(layout, cell, name, transform=None):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    return (found.transformed(transform) if transform else found).merged()


def hole_of(polygon, n):
    return db.Region(db.Polygon(list(polygon.each_point_hole(n))))


def devices(cell, inner=None):
    """Device instances under a cell as (instance, box in the cell's frame, owner); the owner is the inner
    cell for those placed in it and the cell itself for the others"""
    found = []

    def visit(parent, transform, owner):
        for instance in parent.each_inst():
            child = instance.cell
            if child.is_proxy() or child.child_instances() == 0:
                found.append((instance, transform * instance.bbox(), owner))
                continue
            for member in instance.cell_inst.each_cplx_trans():
                visit(child, transform * member, inner if child.name == inner else owner)

    visit(cell, db.ICplxTrans(), cell.name)
    return found


def check_ring(layout, cell, boxes, title, within=None, activ=None):
    """Misses of the guard ring around boxes, after printing what was found, and the ring's hole"""
    if not boxes:
        return [f"{title}: {cell.name} has no device instance to enclose"], None
    inside = db.Region()
    for box in boxes:
        inside.insert(box)
    extent = inside.bbox()
    clip = (lambda found: found & db.Region(within)) if within else (lambda found: found)

    # Take the tap diffusion that lies around the devices, not inside one of them
    tap = clip(region(layout, cell, "activ") & region(layout, cell, "psd"))
    around = [polygon for polygon in tap.each() if not polygon.bbox().inside(extent)]
    if not around:
        return [f"{title}: missing, no ptap1 Activ with pSD around the devices"], None
    loops = [polygon for polygon in around if polygon.holes() > 0]
    if not loops:
        return [f"{title}: open, its Activ with pSD makes no closed loop around the devices"], None

    # Pick the loop whose hole holds every device
    ring, hole = None, None
    for polygon in loops:
        for n in range(polygon.holes()):
            if (inside - hole_of(polygon, n)).is_empty():
                ring, hole = polygon, hole_of(polygon, n)
    if ring is None:
        largest = max(loops, key=lambda polygon: polygon.bbox().area())
        holes = db.Region()
        for n in range(largest.holes()):
            holes += hole_of(largest, n)
        where = ", ".join(place(polygon.bbox().center()) for polygon in list((inside - holes).each())[:3])
        return [f"{title}: no closed loop encloses every device; outside the largest one: {where} um"], None

    band = db.Region(ring)
    misses = []
    metal = region(layout, cell, "metal1") & band
    closed = any((inside - hole_of(polygon, n)).is_empty() for polygon in metal.each() for n in range(polygon.holes()))
    if not closed:
        misses.append(f"{title}: its Metal1 makes no closed loop over the Activ")
    contacts = (region(layout, cell, "cont") & band).count()
    if contacts == 0:
        misses.append(f"{title}: no contact joins its Activ to Metal1")
    if not (region(layout, cell, "nwell") & band).is_empty():
        misses.append(f"{title}: part of it lies in NWell, where it is no substrate tap")
    stray = (activ if activ is not None else region(layout, cell, "activ")) - band - hole
    if not stray.is_empty():
        misses.append(f"{title}: Activ at {place(stray.bbox().center())} um lies outside it")

    outer, inner = ring.bbox(), hole.bbox()
    print(f"{title}: Activ with pSD closed around {len(boxes)} devices, {um(outer.width()):g} x "
          f"{um(outer.height()):g} um outside, {um(inner.width()):g} x {um(inner.height()):g} um hole; "
          f"Metal1 {'closed' if closed else 'open'}, {contacts} contacts")
    return misses, hole


def read_tags(found_devices, owner, groups):
    """Units of each group and side among the devices of one owner, and misses of unreadable or missing tags"""
    found = {group: {side: [] for side in spec.sides} for group, spec in groups.items()}
    kinds = {kind: group for group, spec in groups.items() for kind in spec.kinds}
    misses, untagged = [], {}
    for instance, box, where in found_devices:
        if where != owner:
            continue
        kind = instance.cell.basic_name()
        centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
        tag = instance.property(GROUP_PROPERTY)
        if instance.size() > 1 and (tag is not None or kind in kinds):
            misses.append(f"the {kind} at {place(centre)} um is an array of {instance.size()}, not one unit")
            continue
        if tag is None:
            if kind in kinds and owner in EVERY_UNIT_TAGGED:
                untagged.setdefault(kind, []).append(centre)
            continue
        words = str(tag).split()
        if len(words) != 2 or words[0] not in groups or words[1] not in groups[words[0]].sides:
            misses.append(f"the {kind} at {place(centre)} um has an unreadable group tag {tag!r}")
            continue
        group, side = words
        if kind not in groups[group].kinds:
            misses.append(f"{group}: the {kind} at {place(centre)} um is tagged {side}, but the group is of "
                          f"{' and '.join(groups[group].kinds)}")
            continue
        found[group][side].append(Unit(*centre, box, kind, instance.cell.name))
    for kind, centres in untagged.items():
        misses.append(f"{kinds[kind]}: {len(centres)} {kind} instances have no group tag, the first at "
                      f"{place(centres[0])} um")
    return found, misses


def count(point, terms, design_path, cell_name):
    """A side's count from the design point, or raise CheckError"""
    total = 0
    for term in terms:
        if isinstance(term, int):
            total += term
            continue
        section, field, *times = term
        value = point.get(section, {}).get(field)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            said = "no field" if value is None else f"{value!r} and not a whole number in"
            raise CheckError(f"{design_path}: [{section}] has {said} {field}, which the layout check of "
                             f"{cell_name} needs")
        total += value * (times[0] if times else 1)
    return total


def centroid(units):
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


def check_group(name, group, units, expected, axis2=None):
    """Misses of one matched group, after printing its centroids, its mirror image and the dummies of each row"""
    misses = []
    for side, wanted in expected.items():
        for kind, number in (wanted.items() if isinstance(wanted, dict) else [(None, wanted)]):
            drawn = sum(kind in (None, unit.kind) for unit in units[side])
            if drawn != number:
                misses.append(f"{name}: {drawn} {side} {f'{kind} ' if kind else ''}instances drawn, {number} in "
                              f"the design point")
    if not any(units.values()):
        return misses + [f"{name}: no instance carries a tag of this group"]
    needed = group.centroid + (("ce", "cb") if group.mirrored else ())
    for side in needed:
        if not units[side]:
            misses.append(f"{name}: no {side} instance, so its "
                          f"{'centroid' if side in group.centroid else 'mirror image'} can't be taken")
    if any(not units[side] for side in needed):
        return misses

    # Compare the centroids of the matched sides, pair by pair, and keep the farthest pair
    if group.centroid:
        centres = {side: centroid(units[side]) for side in group.centroid}
        pairs = [(a, b) for n, a in enumerate(group.centroid) for b in group.centroid[n + 1:]]
        apart, a, b = max((um(math.dist(centres[a], centres[b])), a, b) for a, b in pairs)
        listed = ", ".join(f"{side} {len(units[side])} at {place(centres[side])} um" for side in group.centroid)
        farthest = f"{apart:.3f} um apart" if len(pairs) == 1 else f"{a} and {b} the farthest, {apart:.3f} um apart"
        print(f"{name}: {listed}, {farthest} (at most {TOLERANCE_UM:.3f})")
        if apart > TOLERANCE_UM:
            misses.append(f"{name}: the {a} and {b} centroids are {apart:.3f} um apart, more than "
                          f"{TOLERANCE_UM:.3f} um")
    if group.mirrored:
        if axis2 is None:
            return misses + [f"{name}: no mirror axis, so its mirror image can't be checked"]
        misses += check_mirror(name, units, axis2)
    if "dummy" not in group.sides:
        return misses

    # Count the dummies at the row ends, of each half alone in a mirrored group, whose odd dummies mirror
    if not group.mirrored:
        return misses + check_rows(name, name, units)
    for half, keep in (("above", lambda unit: 2 * unit.y >= axis2), ("below", lambda unit: 2 * unit.y < axis2)):
        kept = {side: [unit for unit in units[side] if keep(unit)] for side in units}
        if any(kept.values()):
            misses += check_rows(name, f"{name} {half} the axis", kept)
    return misses


def check_mirror(name, units, axis2):
    """Misses of a group whose ce and cb units, and its dummies, are mirror images about y = axis2 / 2"""
    misses, worst = [], None
    for side, other in (("ce", "cb"), ("cb", "ce"), ("dummy", "dummy")):
        for unit in units.get(side, []):
            image = (unit.x, axis2 - unit.y)
            same = [candidate for candidate in units.get(other, []) if candidate.kind == unit.kind]
            if not same:
                misses.append(f"{name}: the {side} {unit.kind} at {place(unit[:2])} um has no {other} {unit.kind} "
                              f"to mirror onto")
                continue
            nearest = min(same, key=lambda candidate: math.dist(candidate[:2], image))
            offset = um(math.dist(nearest[:2], image))
            # Compare the variants of each pair once, from its ce unit or its dummy above the axis
            once = side == "ce" or (side == "dummy" and 2 * unit.y >= axis2)
            if once and offset <= TOLERANCE_UM and nearest.cell != unit.cell:
                misses.append(f"{name}: the {side} {unit.kind} at {place(unit[:2])} um is {unit.cell}, its mirror "
                              f"image {nearest.cell}")
            if worst is None or offset > worst[0]:
                worst = (offset, side, unit, other, nearest)
    if worst is None:
        return misses
    offset, side, unit, other, nearest = worst
    dummies = len(units.get("dummy", []))
    print(f"{name}: {len(units['ce'])} ce and {len(units['cb'])} cb units mirrored about y = {um(axis2 / 2):.3f} um"
          f"{f' and {dummies} dummies' if 'dummy' in units else ''}, the worst {offset:.3f} um off (at most "
          f"{TOLERANCE_UM:.3f}), the {side} {unit.kind} at {place(unit[:2])} um")
    if offset > TOLERANCE_UM:
        misses.append(f"{name}: the {side} {unit.kind} at {place(unit[:2])} um is {offset:.3f} um off the mirror "
                      f"image of the nearest {other}, at {place((nearest.x, axis2 - nearest.y))} um, more than "
                      f"{TOLERANCE_UM:.3f} um")
    return misses


def rows_of(units):
    """Rows of units along x or y, whichever gives fewer rows (x on a tie), as (axis, rows)"""
    # Join a unit to a row when at least half of its extent across the row overlaps the row, since units that
    # abut along a row overlap their neighbours by a few nm once one of them is out of place
    def rows(low, high):
        found, end = [], None
        for unit in sorted(units, key=low):
            if found and 2 * (min(end, high(unit)) - low(unit)) >= high(unit) - low(unit):
                found[-1].append(unit)
                end = max(end, high(unit))
            else:
                found.append([unit])
                end = high(unit)
        return found

    along_x = rows(lambda unit: unit.box.bottom, lambda unit: unit.box.top)
    along_y = rows(lambda unit: unit.box.left, lambda unit: unit.box.right)
    return ("x", along_x) if len(along_x) <= len(along_y) else ("y", along_y)


def check_rows(name, title, units):
    """Misses of the dummies at the row ends, after printing them; rows run along x (top row first) or y (left first)"""
    tagged = [(unit, side) for side in units for unit in units[side]]
    axis, rows = rows_of([unit for unit, _ in tagged])
    sides = {id(unit): side for unit, side in tagged}
    if axis == "x":
        start, finish, across = "left", "right", "y"
        along, extent = (lambda unit: unit.x), (lambda unit: unit.box.width())
        middle = lambda row: (min(unit.box.bottom for unit in row) + max(unit.box.top for unit in row)) / 2
        rows.sort(key=middle, reverse=True)
    else:
        start, finish, across = "bottom", "top", "x"
        along, extent = (lambda unit: unit.y), (lambda unit: unit.box.height())
        middle = lambda row: (min(unit.box.left for unit in row) + max(unit.box.right for unit in row)) / 2
        rows.sort(key=middle)

    # Count the dummies at the two ends of each row
    misses, totals, lines, row_misses = [], {start: 0, finish: 0}, [], []
    for number, row in enumerate(rows, 1):
        row.sort(key=along)
        kinds = [sides[id(unit)] for unit in row]
        active = [n for n, side in enumerate(kinds) if side != "dummy"]
        pitch = max((along(row[n + 1]) - along(row[n]) for n in range(len(row) - 1)
                     if kinds[n] != "dummy" and kinds[n + 1] != "dummy"), default=0)
        ends = {start: 0, finish: 0}
        for n, unit in enumerate(row):
            if kinds[n] != "dummy":
                continue
            if not active:
                misses.append(f"{name}: the dummy at {place(unit[:2])} um is in a row with no unit")
                continue
            if active[0] < n < active[-1]:
                misses.append(f"{name}: the dummy at {place(unit[:2])} um lies between units, not at an end")
                continue
            neighbour = row[n + 1] if n < active[0] else row[n - 1]
            step = abs(along(neighbour) - along(unit))
            if step > max(BESIDE * (extent(unit) + extent(neighbour)) / 2, pitch + TOLERANCE_UM * 1000):
                misses.append(f"{name}: the dummy at {place(unit[:2])} um is {um(step):.3f} um "
                              f"from the next instance, not beside its row")
                continue
            ends[start if n < active[0] else finish] += 1

        # Balance each row alone, since a surplus at one end of a row can hide behind its opposite in another
        label = f"{name} row {number} at {across} = {um(middle(row)):.3f} um"
        counts = (f"{ends[start]} {'dummy' if ends[start] == 1 else 'dummies'} at the {start} end and "
                  f"{ends[finish]} at the {finish} end")
        lines.append(f"{label}: {counts}")
        if abs(ends[start] - ends[finish]) > 1:
            row_misses.append(f"{label}: {counts}, more than one apart")
        for end in totals:
            totals[end] += ends[end]

    # Balance the rows together too, so that no end of the group gathers the odd dummies of its rows
    dummies = len(units["dummy"])
    print(f"{title}: {dummies} {'dummy' if dummies == 1 else 'dummies'}, {totals[start]} at the {start} ends of the "
          f"rows and {totals[finish]} at the {finish} ends")
    for line in lines:
        print(line)
    misses += row_misses
    if len(rows) > 1 and abs(totals[start] - totals[finish]) > 1:
        misses.append(f"{title}: {totals[start]} dummies at the {start} ends and {totals[finish]} at the {finish} ends")
    return misses


def check_groups(found_devices, owner, point, design_path, cell_name, prefix="", axis2=None):
    """Misses of the groups of one owner, whose names take the prefix"""
    groups = GROUPS[owner]
    def counts(terms):
        if isinstance(terms, dict):
            return {kind: count(point, each, design_path, cell_name) for kind, each in terms.items()}
        return count(point, terms, design_path, cell_name)

    expected = {group: {side: counts(terms) for side, terms in spec.sides.items()} for group, spec in groups.items()}
    found, misses = read_tags(found_devices, owner, groups)
    misses = [f"{prefix}{miss}" for miss in misses]
    for group, spec in groups.items():
        misses += check_group(f"{prefix}{group}", spec, found[group], expected[group], axis2)
    return misses


def read_labels(layout, cell):
    """Text labels of the cell itself on each metal, as {text: [(metal, point)]}"""
    labels = {}
    for metal in METALS:
        index = layout.find_layer(*LAYERS[f"{metal}.text"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp.to_p()))
    return labels


def conductors(layout, cell):
    """Merged flat regions of the conductors, with TopVia1 split at the MIM as the kit's LVS does"""
    layers = {name: region(layout, cell, name) for name in CONDUCTORS if name != "capvia"}
    layers["capvia"] = ((layers["topvia1"] + region(layout, cell, "vmim")) & layers["mim"]).merged()
    layers["topvia1"] = (layers["topvia1"] - layers["mim"]).merged()
    return layers


def trace(layers, points):
    """The shapes of each conductor that are joined to the labels at points, given as [(metal, point)]"""
    neighbours = {name: [] for name in layers}
    for a, b in JOINS:
        neighbours[a].append(b)
        neighbours[b].append(a)
    seeds = {name: db.Region() for name in layers}
    for metal, point in points:
        seeds[metal].insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    net = {name: layers[name].interacting(seeds[name]) for name in layers}
    changed = {name for name in layers if not net[name].is_empty()}
    while changed:
        touched = {other for name in changed for other in neighbours[name]}
        changed = set()
        for name in touched:
            touch = seeds[name].dup()
            for other in neighbours[name]:
                touch += net[other]
            grown = layers[name].interacting(touch)
            if grown.count() != net[name].count():
                net[name] = grown
                changed.add(name)
    return net


def check_paths(layout, cell, core_box, labels, sides):
    """Misses of the output paths outside the ringed cell, which must be mirror images about its box's middle"""
    misses = []
    layers = conductors(layout, cell)
    traced = {}
    for side, names in sides.items():
        for name in names:
            points = labels.get(name, [])
            if not points:
                continue
            net = trace(layers, points)
            bare = [(metal, point) for metal, point in points if layers[metal].interacting(
                db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()]
            for metal, point in bare:
                misses.append(f"output paths: the label {name} at {place(point)} um lies on no "
                              f"{CONDUCTORS[metal]} shape")
            traced[name] = net

    # Keep the nets apart: each traced net must reach no other label
    names = [name for names in sides.values() for name in names] + list(PORT_LABELS)
    for n, name in enumerate(names):
        if name not in traced:
            continue
        for other in names:
            if other == name or (other in traced and names.index(other) < n):
                continue
            reached = any(not traced[name][metal].interacting(
                db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
                for metal, point in labels.get(other, []))
            if reached:
                misses.append(f"output paths: the nets of {name} and {other} are joined")
    missing = [name for names in sides.values() for name in names if name not in traced]
    if missing:
        return misses + [f"output paths: can't be compared without the labels {', '.join(missing)}"]

    # Mirror the cb side about the horizontal line through the middle of the ringed cell's box
    axis2 = core_box.bottom + core_box.top
    mirror = db.Trans(db.Trans.M0, db.Vector(0, axis2))
    outside = db.Region(cell.bbox()) - db.Region(core_box)
    names = {side: ", ".join(sides[side]) for side in sides}
    print(f"output paths: {names['ce']} (ce) against the mirror image of {names['cb']} (cb) about "
          f"y = {um(axis2 / 2):.3f} um, outside balun_core")
    differ, area, first = [], 0, None
    for layer, title in CONDUCTORS.items():
        shapes = {}
        for side in sides:
            shapes[side] = db.Region()
            for name in sides[side]:
                shapes[side] += traced[name][layer]
            shapes[side] = (shapes[side].merged() & outside).merged()
        if shapes["ce"].is_empty() and shapes["cb"].is_empty():
            continue
        image = shapes["cb"].transformed(mirror)
        off = shapes["ce"] ^ image
        area += off.area()
        print(f"output paths: {title}: {shapes['ce'].count()} ce and {shapes['cb'].count()} cb shapes, "
              f"{um(um(off.area())):.4f} um2 off the mirror image")
        if off.is_empty():
            continue
        differ.append(title)
        if first is None:
            # Name the first difference from the left where it is drawn, on the ce side or mirrored back to the cb side
            spot = min(off.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)).bbox()
            if not (shapes["ce"] & db.Region(spot)).is_empty():
                first = f"first on {title} at {place(spot.center())} um on the ce side, which the cb side lacks"
            else:
                spot = mirror * spot
                first = f"first on {title} at {place(spot.center())} um on the cb side, which the ce side lacks"
    print(f"output paths: {um(um(area)):.4f} um2 off the mirror image in all")
    if differ:
        misses.append(f"output paths: the ce side and the mirror image of the cb side differ by {um(um(area)):.4f} um2 "
                      f"on {', '.join(differ)}; {first}")
    return misses


def check_block(layout, cell, point, design_path):
    """Misses of a block: the ring of its ringed cell, the groups of both cells, and the mirrored output paths"""
    inner = BLOCKS[cell.name]
    ports = point.get("ports", {})
    if sorted((ports.get("outn"), ports.get("outp")), key=str) != ["cb", "ce"]:
        raise CheckError(f"{design_path}: [ports] must give outn and outp the sides ce and cb, one each")
    sides = {side: PATH_LABELS[side] + tuple(port for port in ("outn", "outp") if ports[port] == side)
             for side in PATH_LABELS}
    found_devices = devices(cell, inner)
    cores = [instance for instance in cell.each_inst() if instance.cell.name == inner]
    if len(cores) != 1 or cores[0].size() != 1:
        placed = sum(instance.size() for instance in cores)
        misses = [f"{cell.name} holds {placed} instances of {inner}, not one, so its guard ring and mirror axis "
                  f"can't be checked"]
        misses += check_groups(found_devices, cell.name, point, design_path, cell.name)
        return misses + [f"output paths: no mirror axis without one {inner}"]
    core = cores[0]
    core_box = core.bbox()
    axis2 = core_box.bottom + core_box.top
    turn = core.cplx_trans
    print(f"{inner} at {place(core_box.center())} um, turned by {turn.angle:g} degrees"
          f"{' and mirrored' if turn.is_mirror() else ''}, mirror axis at y = {um(axis2 / 2):.3f} um")

    # Check the inner cell's ring in the flattened block, and keep the block's own devices out of its hole
    title = f"guard ring of {inner}"
    inner_boxes = [box for instance, box, owner in found_devices
                   if owner == inner and instance.cell.basic_name() not in TAPS]
    activ = region(layout, core.cell, "activ", core.cplx_trans)
    misses, hole = check_ring(layout, cell, inner_boxes, title, core_box, activ)
    if hole is not None:
        intruders = [(instance, box) for instance, box, owner in found_devices
                     if owner == cell.name and instance.cell.basic_name() not in TAPS
                     and not (db.Region(box) & hole).is_empty()]
        for instance, box in intruders:
            misses.append(f"{title}: the {instance.cell.basic_name()} of {cell.name} at {place(box.center())} um "
                          f"lies inside its hole")
        flat = db.Region(cell.shapes(layout.layer(*LAYERS["activ"]))) & hole
        if not flat.is_empty():
            misses.append(f"{title}: Activ of {cell.name} at {place(flat.bbox().center())} um lies inside its hole")
        if not intruders and flat.is_empty():
            print(f"{title}: no device of {cell.name} inside its hole")

    # Check the groups of the inner cell through its instance, then the block's own
    misses += check_groups(found_devices, inner, point, design_path, cell.name, f"{inner} ")
    misses += check_groups(found_devices, cell.name, point, design_path, cell.name, axis2=axis2)

    # Check the labels, then the mirror image of the output paths
    labels = read_labels(layout, cell)
    for name in [name for names in sides.values() for name in names] + list(PORT_LABELS):
        if name not in labels:
            misses.append(f"no label {name} in {cell.name}")
    print("labels: " + ", ".join(f"{name} on {CONDUCTORS[labels[name][0][0]]}" for name in sorted(labels)))
    return misses + check_paths(layout, cell, core_box, labels, sides)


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
    if cell_name in BLOCKS:
        return check_block(layout, cell, point, design_path)

    found_devices = devices(cell)
    boxes = [box for instance, box, _ in found_devices if instance.cell.basic_name() not in TAPS]
    misses, _ = check_ring(layout, cell, boxes, "guard ring")
    return misses + check_groups(found_devices, cell_name, point, design_path, cell_name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m astavi.checks.layout",
                                     description="Check the guard ring, the matched groups and the mirrored output "
                                                 "paths of a drawn cell")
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
