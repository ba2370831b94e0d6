"""Tests of the layout checker"""
import random
import subprocess
import sys

import klayout.db as db
import pytest

from astavi import design as design_module
from astavi.checks.layout import BESIDE, GROUPS, TOLERANCE_UM
from astavi.layout import GROUP_PROPERTY, LAYERS, build
from conftest import DESIGN, ROOT, expected_counts, with_fields


def check(gds, design=DESIGN, *extra):
    """Run the checker as make check-layout does, and print what it says"""
    print(f"checking {gds} against {design}")
    result = subprocess.run([sys.executable, "-m", "astavi.checks.layout", str(gds), str(design), *extra],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    print(result.stderr.strip())
    return result


def edited(source, path, change):
    """Write a copy of a GDS with one change made to its top cell"""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell("balun_core"))
    layout.write(str(path))
    return path


def fails_with(gds, tmp_path, change, message, design=DESIGN):
    """The check of an edited copy exits 1 and prints message"""
    result = check(edited(gds, tmp_path / "balun_core.gds", change), design)
    assert result.returncode == 1
    assert message in result.stdout
    return result


def tagged(cell, tag):
    return [instance for instance in cell.each_inst() if instance.property(GROUP_PROPERTY) == tag]


def shift(tag, dx, dy=0):
    def change(layout, cell):
        for instance in tagged(cell, tag):
            instance.transform(db.Trans(dx, dy))
    return change


def cut(box, layers):
    """Flatten the ring's taps and clear a box out of some layers"""
    def change(layout, cell):
        for instance in list(cell.each_inst()):
            if instance.cell.basic_name() == "ptap1":
                instance.flatten()
        for name in layers:
            shapes = cell.shapes(layout.layer(*LAYERS[name]))
            left = db.Region(shapes) - db.Region(box)
            shapes.clear()
            shapes.insert(left)
    return change


def is_dummy(instance):
    return str(instance.property(GROUP_PROPERTY)).endswith(" dummy")


def rows_of(cell, group):
    """Instances of a group by row, the top row first, each as (x, instance) from left to right"""
    rows = {}
    for instance in cell.each_inst():
        if str(instance.property(GROUP_PROPERTY)).startswith(f"{group} "):
            centre = instance.bbox().center()
            rows.setdefault(centre.y, []).append((centre.x, instance))
    return [(y, sorted(rows[y], key=lambda item: item[0])) for y in sorted(rows, reverse=True)]


def ends(row):
    """Dummies at the left and right end of a row"""
    sides = [is_dummy(instance) for _, instance in row]
    units = [n for n, dummy in enumerate(sides) if not dummy]
    return sum(sides[:units[0]]), sum(sides[units[-1] + 1:])


def arrange(group, arrangement):
    """Give rows of a group new dummy ends, as {row: (left, right)}, on the row's own places from the left"""
    def change(layout, cell):
        rows = rows_of(cell, group)
        extra = []
        for index, (left, right) in arrangement.items():
            _, row = rows[index]
            units = [instance for _, instance in row if not is_dummy(instance)]
            dummies = [instance for _, instance in row if is_dummy(instance)]
            assert left + right <= len(dummies), f"{group} row {index + 1} has {len(dummies)} dummies"
            order = dummies[:left] + units + dummies[left:left + right]

            # Delete the dummies left over, which the design point must then leave out
            extra += dummies[left + right:]
            for (x, _), instance in zip(row, order):
                instance.transform(db.Trans(x - instance.bbox().center().x, 0))
        for instance in extra:
            instance.delete()
    return change


def row_label(layout, group, index):
    """The checker's name of a row, found from the edited layout"""
    y, _ = rows_of(layout.cell("balun_core"), group)[index]
    return f"{group} row {index + 1} at y = {y / 1000:.3f} um"


def ring_side(layout, cell):
    """A box across the middle of the ring's left side"""
    height = cell.bbox().height()
    return db.Box(-100, height // 2 - 500, 1100, height // 2 + 500)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    print(f"drawing balun_core from {DESIGN}")
    return build(DESIGN, folder)[0]


@pytest.fixture(scope="module")
def dummied(gds, tmp_path_factory):
    """A GDS and its design point with at least two dummies in each arm row and two beside the sinks"""
    balun = design_module.load(DESIGN)["balun"]
    changes = {("balun", field): str(least) for field, least in (("hbt_dummies", 4), ("sink_dummies", 2))
               if balun[field] < least}
    if not changes:
        print(f"{DESIGN} has enough dummies for the dummy tests")
        return gds, DESIGN
    folder = tmp_path_factory.mktemp("dummied")
    path = with_fields(folder, changes)
    print(f"drawing balun_core from {path}")
    return build(path, folder / "gds")[0], path


def test_built_cell_passes(gds):
    devices = sum(expected_counts(design_module.load(DESIGN)).values())
    result = check(gds)
    assert result.returncode == 0
    assert f"guard ring: Activ with pSD closed around {devices} devices" in result.stdout
    assert "Metal1 closed" in result.stdout
    lines = result.stdout.splitlines()
    for group in GROUPS["balun_core"]:
        assert any(line.startswith(f"{group}: ce ") and "0.000 um apart" in line for line in lines), group
        assert any(line.startswith(f"{group} row 1 at y = ") for line in lines), group
    assert "LAYOUT CHECK PASS balun_core" in result.stdout


def test_removed_ring_fails(gds, tmp_path):
    def change(layout, cell):
        for instance in list(cell.each_inst()):
            if instance.cell.basic_name() == "ptap1":
                instance.delete()
        for name in ("activ", "psd"):
            cell.shapes(layout.layer(*LAYERS[name])).clear()

    fails_with(gds, tmp_path, change, "FAIL guard ring: missing")


@pytest.mark.parametrize("layers, says", [
    (("activ", "psd", "metal1", "cont"), "FAIL guard ring: open"),
    (("activ",), "FAIL guard ring: open"),
    (("metal1",), "FAIL guard ring: its Metal1 makes no closed loop"),
])
def test_ring_with_a_gap_fails(gds, tmp_path, layers, says):
    layout = db.Layout()
    layout.read(str(gds))
    box = ring_side(layout, layout.cell("balun_core"))
    print(f"cutting {', '.join(layers)} at {box}")
    result = check(edited(gds, tmp_path / "balun_core.gds", cut(box, layers)))
    assert result.returncode == 1
    assert says in result.stdout


@pytest.mark.parametrize("group", ["arm", "load", "sink"])
@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("past, passes", [(1, False), (-1, True)])
def test_centroid_limit(gds, tmp_path, group, sign, past, passes):
    # Shift every ce unit by 1 nm past or inside the tolerance, which moves the ce centroid by as much
    nm = sign * (round(TOLERANCE_UM * 1000) + past)
    order = "ce left of cb" if nm < 0 else "cb left of ce"
    print(f"{group}: ce units moved by {nm} nm, {order}")
    result = check(edited(gds, tmp_path / "balun_core.gds", shift(f"{group} ce", nm)))
    if passes:
        assert result.returncode == 0
        assert f"{group}: ce " in result.stdout and f"{abs(nm) / 1000:.3f} um apart" in result.stdout
    else:
        assert result.returncode == 1
        assert f"FAIL {group}: the ce and cb centroids are {abs(nm) / 1000:.3f} um apart" in result.stdout


def test_centroid_off_in_y_fails(gds, tmp_path):
    result = check(edited(gds, tmp_path / "balun_core.gds", shift("load cb", 0, 11)))
    assert result.returncode == 1
    assert "FAIL load: the ce and cb centroids are 0.011 um apart" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "balun_core.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stdout


@pytest.mark.parametrize("content", ["random", "truncated", "empty"])
def test_garbled_gds_fails(gds, tmp_path, content):
    path = tmp_path / "balun_core.gds"
    data = gds.read_bytes()
    data = {"random": random.Random(7).randbytes(4096), "truncated": data[:len(data) // 2], "empty": b""}
    path.write_bytes(data[content])
    result = check(path)
    assert result.returncode == 2
    assert "not a readable GDS" in result.stdout


def test_missing_top_cell_fails(gds, tmp_path):
    def change(layout, cell):
        cell.name = "other"

    result = check(edited(gds, tmp_path / "balun_core.gds", change))
    assert result.returncode == 2
    assert "no top cell balun_core" in result.stdout


def test_missing_design_fails(gds, tmp_path):
    result = check(gds, tmp_path / "none.toml")
    assert result.returncode == 2
    assert "no such design file" in result.stdout


def test_other_dummy_count_in_design_fails(gds, tmp_path):
    drawn = design_module.load(DESIGN)["balun"]["sink_dummies"]
    design = with_fields(tmp_path, {("balun", "sink_dummies"): str(drawn + 2)})
    result = check(gds, design)
    assert result.returncode == 1
    assert f"FAIL sink: {drawn} dummy instances drawn, {drawn + 2} in the design point" in result.stdout


def test_group_with_no_instance_fails(gds, tmp_path):
    def change(layout, cell):
        for instance in tagged(cell, "load ce"):
            instance.delete()

    fails_with(gds, tmp_path, change, "FAIL load: no ce instance")


def test_dummy_between_units_fails(dummied, tmp_path):
    # Swap the left dummy of the sinks with the second unit from the left
    def change(layout, cell):
        [(_, row)] = rows_of(cell, "sink")
        first = next(n for n, (_, instance) in enumerate(row) if not is_dummy(instance))
        (left, dummy), (right, unit) = row[0], row[first + 1]
        dummy.transform(db.Trans(right - left, 0))
        unit.transform(db.Trans(left - right, 0))

    gds, design = dummied
    fails_with(gds, tmp_path, change, "lies between units, not at an end", design)


def test_unreadable_tag_fails(dummied, tmp_path):
    def change(layout, cell):
        tagged(cell, "arm dummy")[0].set_property(GROUP_PROPERTY, "arm spare")

    gds, design = dummied
    fails_with(gds, tmp_path, change, "unreadable group tag 'arm spare'", design)


def test_device_outside_the_ring_fails(dummied, tmp_path):
    def change(layout, cell):
        tagged(cell, "sink dummy")[0].transform(db.Trans(0, -20000))

    gds, design = dummied
    fails_with(gds, tmp_path, change, "FAIL guard ring: no closed loop encloses every device", design)


def beside_limit_move(layout):
    """A row whose left dummy has room in the ring to move out to the limit, sinks first, as (group, row, nm)"""
    cell = layout.cell("balun_core")
    taps = [instance.bbox() for instance in cell.each_inst() if instance.cell.basic_name() == "ptap1"]
    inside = min(taps, key=lambda box: box.left).right
    for group in ("sink", "arm", "load"):
        for index, (_, row) in enumerate(rows_of(cell, group)):
            (x, dummy), (next_x, _) = row[:2]
            if not is_dummy(dummy):
                continue
            nm = int(BESIDE * dummy.bbox().width()) - (next_x - x)
            room = dummy.bbox().left - inside
            print(f"{group} row {index + 1}: left dummy {nm} nm from the limit, {room} nm from the ring")
            if nm + 1 < room:
                return group, index, nm
    pytest.fail("no row has room inside the ring to move its left dummy out to the limit")


@pytest.mark.parametrize("past, passes", [(1, False), (0, True)])
def test_dummy_beside_its_row_limit(dummied, tmp_path, past, passes):
    # Move a left dummy out until its step to the next instance is just past or at 1.5 unit widths
    gds, design = dummied
    layout = db.Layout()
    layout.read(str(gds))
    group, index, nm = beside_limit_move(layout)
    nm += past
    print(f"{group} row {index + 1}: left dummy moved out by {nm} nm")

    def change(layout, cell):
        _, row = rows_of(cell, group)[index]
        row[0][1].transform(db.Trans(-nm, 0))

    result = check(edited(gds, tmp_path / "balun_core.gds", change), design)
    assert result.returncode == (0 if passes else 1)
    assert ("not beside its row" in result.stdout) != passes


def test_dummies_at_one_end_of_each_arm_row_fail(dummied, tmp_path):
    # Shift arm row 1 right by k places and take k right dummies round to its left end; row 2 the other way.
    # The ends of the group keep their dummy counts; with as many ce and cb units in each row, the centroids stay.
    gds, design = dummied
    layout = db.Layout()
    layout.read(str(gds))
    rows = [row for _, row in rows_of(layout.cell("balun_core"), "arm")]
    assert len(rows) == 2, f"the arm has {len(rows)} rows, not 2"
    (left_1, right_1), (left_2, right_2) = map(ends, rows)
    k = min(right_1, left_2)
    wanted = [(left_1 + k, right_1 - k), (left_2 - k, right_2 + k)]
    print(f"arm row ends {ends(rows[0])} and {ends(rows[1])}, moving {k} in each row to {wanted}")
    assert k >= 1

    path = edited(gds, tmp_path / "balun_core.gds", arrange("arm", dict(enumerate(wanted))))
    layout = db.Layout()
    layout.read(str(path))
    rows = [row for _, row in rows_of(layout.cell("balun_core"), "arm")]
    assert list(map(ends, rows)) == wanted
    assert abs(sum(left for left, _ in wanted) - sum(right for _, right in wanted)) <= 1

    result = check(path, design)
    assert result.returncode == 1
    for index, (left, right) in enumerate(wanted):
        counts = f"{left} {'dummy' if left == 1 else 'dummies'} at the left end and {right} at the right end"
        assert f"FAIL {row_label(layout, 'arm', index)}: {counts}" in result.stdout
    for other in ("dummy instances drawn", "between units", "not beside its row"):
        assert other not in result.stdout


def test_odd_dummies_at_the_left_of_both_arm_rows_fail(dummied, tmp_path):
    # Keep an odd count of dummies in each arm row, the extra one at its left end: every row is
    # balanced, but the left ends of the group hold two more than the right ends
    gds, design = dummied
    layout = db.Layout()
    layout.read(str(gds))
    rows = [row for _, row in rows_of(layout.cell("balun_core"), "arm")]
    counts = [sum(map(is_dummy, (instance for _, instance in row))) for row in rows]
    kept = [count if count % 2 else count - 1 for count in counts]
    wanted = {index: ((count + 1) // 2, count // 2) for index, count in enumerate(kept)}
    print(f"arm rows hold {counts} dummies, keeping {kept} as {wanted}")
    design = with_fields(tmp_path, {("balun", "hbt_dummies"): str(sum(kept))}, source=design)

    result = check(edited(gds, tmp_path / "balun_core.gds", arrange("arm", wanted)), design)
    left, right = (sum(ends[n] for ends in wanted.values()) for n in (0, 1))
    assert result.returncode == 1
    assert f"FAIL arm: {left} dummies at the left ends and {right} at the right ends" in result.stdout
    assert "FAIL arm row" not in result.stdout


def test_one_dummy_in_each_arm_row_is_drawn_balanced(tmp_path):
    # The generator puts the odd dummy of the first arm row at its left end and of the second at its right
    design = with_fields(tmp_path, {("balun", "hbt_dummies"): "2"})
    print(f"drawing balun_core from {design}")
    result = check(build(design, tmp_path / "gds")[0], design)
    assert result.returncode == 0
    assert "arm: 2 dummies, 1 at the left ends of the rows and 1 at the right ends" in result.stdout


@pytest.mark.parametrize("apart, passes", [(2, False), (1, True)])
def test_sink_dummies_limit(dummied, tmp_path, apart, passes):
    # Keep as many sink dummies as give the wanted difference, and put the extra one at the left end
    gds, design = dummied
    drawn = design_module.load(design)["balun"]["sink_dummies"]
    kept = drawn if drawn % 2 == apart % 2 else drawn - 1
    left, right = (kept + apart) // 2, (kept - apart) // 2
    print(f"sink: {drawn} dummies drawn, {kept} kept, {left} at the left end and {right} at the right end")
    if kept != drawn:
        design = with_fields(tmp_path, {("balun", "sink_dummies"): str(kept)}, source=design)

    path = edited(gds, tmp_path / "balun_core.gds", arrange("sink", {0: (left, right)}))
    layout = db.Layout()
    layout.read(str(path))
    result = check(path, design)
    counts = f"{left} {'dummy' if left == 1 else 'dummies'} at the left end and {right} at the right end"
    assert f"{row_label(layout, 'sink', 0)}: {counts}" in result.stdout
    if passes:
        assert result.returncode == 0
    else:
        assert result.returncode == 1
        assert f"FAIL {row_label(layout, 'sink', 0)}: {counts}" in result.stdout
