"""Tests of the layout checker"""
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

from astavi import design as design_module
from astavi import layout as layout_module
from astavi.checks.layout import BESIDE, GROUPS, TOLERANCE_UM, CheckError, count
from astavi.layout import GROUP_PROPERTY, LAYERS
from conftest import DESIGN, ROOT, expected_counts, with_fields


def build(design, folder):
    """Draw balun_core alone, since the block's tests build their own block around it"""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(layout_module, "CELLS", ("balun_core",))
        return layout_module.build(design, folder)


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


@pytest.mark.parametrize("cell, drawn", [("balun_core", "gds"), ("balun_lna", "block")])
@pytest.mark.parametrize("content", ["random", "truncated", "empty"])
def test_garbled_gds_fails(request, tmp_path, content, cell, drawn):
    path = tmp_path / f"{cell}.gds"
    data = request.getfixturevalue(drawn).read_bytes()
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


# Build a synthetic block: a drawn balun_core placed in a balun_lna of stand-in devices

LIBRARY = "nokit"
MOS_LENGTH = 2000      # Activ length of a stand-in MOS unit along its row
PITCH = 2500           # between stand-in MOS units in a row
CAP = 20000            # side of a stand-in cap_cmim
RPPD = 5000            # body length of a stand-in rppd
CUTS = {"cont": 160, "via1": 190, "via2": 190, "via3": 190, "via4": 190, "topvia1": 420}
STACK = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1")
VIAS = ("via1", "via2", "via3", "via4", "topvia1")


def mos_shapes(w, pmos):
    shapes = [("activ", (0, 0, MOS_LENGTH, w)), ("gatpoly", (900, -300, 1100, w + 800)),
              ("gatpoly", (800, w + 200, 1200, w + 700)), ("cont", (920, w + 370, 1080, w + 530)),
              ("metal1", (800, w + 250, 1200, w + 650))]
    for left in (100, 1500):
        shapes += [("metal1", (left, 100, left + 400, w - 100)), ("cont", (left + 120, 200, left + 280, 360))]
    if pmos:
        shapes += [("psd", (-200, -200, MOS_LENGTH + 200, w + 200)),
                   ("nwell", (-400, -400, MOS_LENGTH + 400, w + 1000))]
    return shapes


def cmim_shapes(w, _):
    # Contact the top plate with a Vmim, as the kit's PCell does, and with a TopVia1, which lands on the MIM too
    middle = w // 2
    return [("metal5", (-600, -600, w + 600, w + 600)), ("mim", (0, 0, w, w)),
            ("topmetal1", (300, 300, w - 300, w - 300)),
            ("vmim", (middle - 210, middle - 210, middle + 210, middle + 210)),
            ("topvia1", (middle + 1000, middle - 210, middle + 1420, middle + 210))]


def rppd_shapes(_, l):
    shapes = [("gatpoly", (0, -1000, 1000, l + 1000))]
    for bottom in (-800, l + 200):
        shapes += [("metal1", (0, bottom, 1000, bottom + 600)), ("cont", (420, bottom + 220, 580, bottom + 380))]
    return shapes


STAND_INS = {"nmos": lambda w, l: mos_shapes(w, False), "pmos": lambda w, l: mos_shapes(w, True),
             "cmim": cmim_shapes, "rppd": rppd_shapes}


class StandIn(db.PCellDeclarationHelper):
    """A device of simple shapes under the kit's PCell name, with w and l in nm"""

    def __init__(self, kind):
        super().__init__()
        self.kind = kind
        self.param("w", self.TypeInt, "width or side (nm)", default=2000)
        self.param("l", self.TypeInt, "length (nm)", default=RPPD)

    def display_text_impl(self):
        return f"{self.kind} w={self.w} l={self.l}"

    def produce_impl(self):
        for name, box in STAND_INS[self.kind](self.w, self.l):
            self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.Box(*box))


def stand_in_library():
    """Register the stand-in devices once; their GDS reads back as cold proxies of the same names"""
    if db.Library.library_by_name(LIBRARY) is None:
        library = db.Library()
        library.description = "stand-in devices of the layout check's tests"
        for kind in STAND_INS:
            library.layout().register_pcell(kind, StandIn(kind))
        library.register(LIBRARY)


def common_row(counts, matched, dummies):
    """Sides of a row: the matched sides as a palindrome about its middle, the others beside them, and the
    dummies at both ends, the odd one at the left"""
    odd = [side for side in matched if counts[side] % 2]
    assert len(odd) <= 1, f"the matched sides {odd} have odd counts, which one row can't centre"
    half, left = [], {side: counts[side] // 2 for side in matched}
    while any(left.values()):
        for side in matched:
            if left[side]:
                half.append(side)
                left[side] -= 1
    others = [side for side in counts if side not in matched for _ in range(counts[side])]
    split = (len(others) + 1) // 2
    row = others[:split] + half + odd + half[::-1] + others[split:]
    return ["dummy"] * ((dummies + 1) // 2) + row + ["dummy"] * (dummies // 2)


def nm(um_value):
    return int(round(um_value * 1000 / 5)) * 5


class Block:
    """A synthetic balun_lna: a drawn balun_core, stand-in groups beside it, and output paths drawn once for
    each side, the cb side as the exact mirror image of the ce side about the core's middle"""

    def __init__(self, core_gds, point, orientation):
        stand_in_library()
        self.point = point
        self.layout = db.Layout()
        self.layout.read(str(core_gds))
        core = self.layout.cell("balun_core")
        self.top = self.layout.create_cell("balun_lna")

        # Place the core with its middle on y = 0, which is then the mirror axis
        box = db.Trans(orientation, 0, 0) * core.bbox()
        assert (box.bottom + box.top) % 10 == 0, f"balun_core's box {box} has no middle on the 5 nm grid"
        self.core_trans = db.Trans(orientation, -box.left, -(box.bottom + box.top) // 2)
        self.top.insert(db.CellInstArray(core.cell_index(), self.core_trans))
        self.core_box = self.core_trans * core.bbox()
        self.wires = {}

        # Take the collector trunks, which the output paths extend along x out of the core's box
        self.trunks = {side: self.trunk(core, f"{side}_c") for side in ("ce", "cb")}
        ce, cb = self.trunks["ce"], self.trunks["cb"]
        assert cb == db.Box(ce.left, -ce.top, ce.right, -ce.bottom), f"the collector trunks {ce} and {cb} don't mirror"
        assert ce.width() > ce.height() and ce.right < self.core_box.right, f"the ce trunk {ce} doesn't point right"
        sign = 1 if ce.center().y > 0 else -1
        ports = point["ports"]
        for side, s in (("ce", sign), ("cb", -sign)):
            output = next(port for port in ("outn", "outp") if ports[port] == side)
            self.draw_path(side, s, (f"c{side}", f"g{side}", output))
        self.draw_bias()
        self.draw_ports()

    def trunk(self, core, net):
        """The Metal4 trunk under a label of balun_core, in the block's frame"""
        metal4 = db.Region(core.begin_shapes_rec(self.layout.layer(*LAYERS["metal4"]))).merged()
        points = [shape.text.trans.disp for shape in core.shapes(self.layout.layer(*LAYERS["metal4.text"])).each()
                  if shape.is_text() and shape.text.string == net]
        assert len(points) == 1, f"balun_core has {len(points)} Metal4 labels {net}"
        x, y = points[0].x, points[0].y
        found = metal4.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        assert found.count() == 1, f"{net} lies on {found.count()} Metal4 shapes"
        return self.core_trans * found.bbox()

    def box(self, layer, s, x1, u1, x2, u2, name=None):
        """A box at u from the axis on the side s, where u grows away from the axis"""
        y1, y2 = sorted((s * u1, s * u2))
        box = db.Box(x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        if name:
            self.wires[name] = (layer, box)

    def cut(self, layer, s, x, u):
        half = CUTS[layer] // 2
        self.box(layer, s, x - half, u - half, x + half, u + half)

    def stack(self, s, x1, u1, x2, u2, lower, upper):
        metals = STACK[STACK.index(lower):STACK.index(upper) + 1]
        for metal in metals:
            self.box(metal, s, x1, u1, x2, u2)
        for metal in metals[1:]:
            self.cut(VIAS[STACK.index(metal) - 1], s, (x1 + x2) // 2, (u1 + u2) // 2)

    def device(self, kind, s, x, u, tag=None, w=2000, l=RPPD):
        """A stand-in device with its origin at u from the axis, mirrored on the side below it"""
        cell = self.layout.create_cell(kind, LIBRARY, {"w": w, "l": l})
        trans = db.Trans(db.Trans.R0 if s > 0 else db.Trans.M0, x, s * u)
        if tag is None:
            self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        else:
            self.top.insert(db.CellInstArray(cell.cell_index(), trans),
                            self.layout.properties_id([[GROUP_PROPERTY, tag]]))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[f"{metal}.text"])).insert(db.Text(text, db.Trans(x, y)))

    def draw_path(self, side, s, names):
        """The collector wire, coupling caps, buffer, gate resistor and drain load of one side"""
        collector, gate, output = names
        buffer = self.point["buffer"]
        trunk, right = self.trunks[side], self.core_box.right
        low, high = sorted((abs(trunk.bottom), abs(trunk.top)))

        # Extend the trunk out of the core on Metal4 and lift it to the caps' bottom plates on Metal5
        self.box("metal4", s, trunk.right - 1000, low, right + 6000, high, f"{side} collector metal4")
        self.label("metal4", collector, right + 2000, s * ((low + high) // 2 // 5 * 5))
        self.stack(s, right + 4000, low, right + 6000, high, "metal4", "metal5")
        caps = [right + 9000 + n * (CAP + 3000) for n in range(buffer["c_couple_units"])]
        self.box("metal5", s, right + 4000, low, caps[-1] + CAP, 3600, f"{side} collector metal5")
        for x in caps:
            self.device("cmim", s, x, 4000, f"outpath {side}", w=CAP)

        # Put the buffer row beside the caps, with its gate resistor and drain load at its right end
        width, u = nm(buffer["w"]), 4000
        row = common_row({side: buffer[f"{side}_units"]}, (side,), buffer["dummies"])
        xs = [caps[-1] + CAP + 8000 + n * PITCH for n in range(len(row))]
        for x, kind in zip(xs, row):
            self.device("nmos", s, x, u, f"buffer {kind}", w=width)
        active = [x for x, kind in zip(xs, row) if kind != "dummy"]
        resistor, load = xs[-1] + PITCH + 1000, xs[-1] + PITCH + 4000
        self.device("rppd", s, resistor, u + width + 1050, f"outpath {side}")
        drain = u + width // 2 // 5 * 5
        self.device("rppd", s, load, drain - RPPD - 500, f"outpath {side}")

        # Join the gates on a Metal2 bar to the gate resistor, and the caps' top plates down to the bar
        self.box("metal2", s, active[0] + 800, u + width + 250, resistor + 1000, u + width + 650, f"{side} gate bar")
        for x in active + [resistor - 200]:
            self.cut("via1", s, x + 1000, u + width + 450)
        top_plate = 4000 + CAP // 2
        spot = active[0] + 1300
        self.box("topmetal1", s, caps[0] + 300, top_plate - 1000, spot + 1000, top_plate + 1000,
                 f"{side} gate topmetal1")
        self.box("topmetal1", s, spot, top_plate - 1000, spot + 1000, u + width + 1250)
        self.stack(s, spot, u + width + 250, spot + 1000, u + width + 1250, "metal2", "topmetal1")

        # Take the drains on a Metal2 bus through the drain load's top pad to the right edge
        end = load + 6000
        self.box("metal2", s, active[0] + 1500, drain - 300, end, drain + 300, f"{side} drain bus")
        for x in active:
            self.cut("via1", s, x + 1700, drain)
        self.cut("via1", s, load + 500, drain)
        self.label("metal2", output, end - 500, s * drain)
        self.label("metal2", gate, active[0] + 1000, s * (u + width + 450))

    def draw_bias(self):
        """The PMOS row along x, the NMOS bias column along y and the diode row of units of two widths"""
        bias, unit, pmos = self.point["bias"], self.point["mirror_unit"], self.point["pmos_unit"]
        counts = {"diode": bias["pmos_diode_units"], "inverter": bias["pmos_inverter_units"],
                  "buffer": bias["pmos_buffer_units"]}
        row = common_row(counts, ("diode", "inverter", "buffer"), bias["pmos_dummies"])
        for n, side in enumerate(row):
            self.device("pmos", 1, -10000 - (len(row) - n) * 3000, 30000, f"pmos {side}", w=nm(pmos["w"]))

        counts = {"ref": bias["ref_units"], "feed": bias["feed_units"], "cascode": bias["feed_cascode_units"],
                  "stack": bias["cascode_bias_units"]}
        column = common_row(counts, ("ref", "feed"), bias["mirror_dummies"])
        pitch = nm(unit["w"]) + 1600
        for n, side in enumerate(column):
            self.device("nmos", 1, -20000, 20000 - (len(column) - n) * pitch, f"nbias {side}", w=nm(unit["w"]))

        widths = {"inverter": nm(bias["inverter_diode_w"]), "buffer": nm(bias["buffer_diode_w"])}
        counts = {"inverter": 1, "buffer": 1, "cascode": bias["inverter_cascode_units"]}
        row = common_row(counts, (), bias["diode_dummies"])
        for n, side in enumerate(row):
            width = widths.get(side, widths["inverter"])
            self.device("nmos", 1, -80000 + n * PITCH, -150000, f"ndiode {side}", w=width)

        # Place an untagged device, as the inverter's own transistors are
        self.device("nmos", 1, -120000, -150000, w=20000)

    def draw_ports(self):
        left, right = self.top.bbox().left - 5000, self.top.bbox().right
        ports = (("metal3", "vdd", (left, 60000, right, 61000)), ("metal1", "vss", (left, -160000, right, -159000)),
                 ("metal2", "in", (left, -1000, left + 2000, 1000)),
                 ("metal1", "iref", (left, 5000, left + 2000, 7000)))
        for metal, name, box in ports:
            self.box(metal, 1, *box)
            self.label(metal, name, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def edited_block(source, path, change):
    """Write a copy of a block with one change made to its top cell"""
    stand_in_library()
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell("balun_lna"))
    layout.write(str(path))
    return path


def block_fails_with(block, tmp_path, change, *messages, count=1):
    """The check of an edited copy of the block exits 1 with count misses (None for any) and prints every message"""
    result = check(edited_block(block, tmp_path / "balun_lna.gds", change))
    assert result.returncode == 1
    for message in messages:
        assert message in result.stdout, message
    if count is not None:
        assert f"LAYOUT CHECK FAIL balun_lna: {count} {'miss' if count == 1 else 'misses'}" in result.stdout
    return result


def units_of(cell, tag):
    """Instances of a tag, ordered by x and then y of their centres"""
    return sorted(tagged(cell, tag), key=lambda instance: (instance.bbox().center().x, instance.bbox().center().y))


def group_units(cell, group):
    return [instance for instance in cell.each_inst() if str(instance.property(GROUP_PROPERTY)).startswith(f"{group} ")]


def add_box(layout, cell, layer, box):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def centre_of(instance):
    box = instance.bbox()
    return f"({(box.left + box.right) / 2000:.3f}, {(box.bottom + box.top) / 2000:.3f})"


@pytest.fixture(scope="module")
def point():
    return design_module.load(DESIGN)


@pytest.fixture(scope="module")
def synthetic(gds, point, tmp_path_factory):
    print(f"drawing a synthetic balun_lna around {gds}, balun_core at r270")
    drawn = Block(gds, point, db.Trans.R270)
    drawn.path = drawn.write(tmp_path_factory.mktemp("block") / "balun_lna.gds")
    return drawn


@pytest.fixture(scope="module")
def block(synthetic):
    return synthetic.path


@pytest.fixture(scope="module")
def wires(synthetic):
    return synthetic.wires


@pytest.mark.parametrize("orientation", ["r270", "m45"])
def test_block_passes(gds, point, tmp_path, orientation):
    print(f"drawing a synthetic balun_lna around {gds}, balun_core at {orientation}")
    path = Block(gds, point, getattr(db.Trans, orientation.upper())).write(tmp_path / "balun_lna.gds")
    result = check(path)
    assert result.returncode == 0
    devices = sum(expected_counts(point).values())
    assert f"guard ring of balun_core: Activ with pSD closed around {devices} devices" in result.stdout
    assert "guard ring of balun_core: no device of balun_lna inside its hole" in result.stdout
    lines = result.stdout.splitlines()

    # The core's rows run along y once it is turned by a quarter
    for group in GROUPS["balun_core"]:
        assert any(line.startswith(f"balun_core {group}: ce ") and "0.000 um apart" in line for line in lines), group
        assert any(line.startswith(f"balun_core {group} row 1 at x = ") for line in lines), group
    bias, buffer = point["bias"], point["buffer"]
    assert any(line.startswith(f"pmos: diode {bias['pmos_diode_units']} at ") and line.endswith(
        "0.000 um apart (at most 0.010)") for line in lines)
    assert any(line.startswith(f"nbias: ref {bias['ref_units']} at ") and "0.000 um apart" in line for line in lines)
    assert any(line.startswith("nbias row 1 at x = ") for line in lines)
    assert any(line.startswith("ndiode row 1 at y = ") for line in lines)
    assert any(line.startswith(f"buffer: {buffer['ce_units']} ce and {buffer['cb_units']} cb units mirrored") and
               "the worst 0.000 um off" in line for line in lines)
    assert any(line.startswith("outpath: ") and "the worst 0.000 um off" in line for line in lines)
    assert "output paths: 0.0000 um2 off the mirror image in all" in result.stdout
    for layer in ("Metal4", "Metal5", "MIM", "TopVia1 or Vmim on MIM", "TopMetal1", "Via1", "Metal2", "Cont"):
        assert any(line.startswith(f"output paths: {layer}: ") for line in lines), layer
    assert "LAYOUT CHECK PASS balun_lna" in result.stdout


def test_buffer_unit_moved_one_step_fails(block, point, tmp_path):
    # One grid step is within the tolerance of the unit centres, but the unit's drain and gate are on the output paths
    def change(layout, cell):
        units_of(cell, "buffer ce")[0].transform(db.Trans(5, 0))

    result = block_fails_with(block, tmp_path, change,
                              "FAIL output paths: the ce side and the mirror image of the cb side")
    assert "the worst 0.005 um off" in result.stdout


@pytest.mark.parametrize("name", ["ce gate topmetal1", "cb drain bus", "ce collector metal4", "cb gate bar"])
def test_path_wire_moved_fails(block, wires, tmp_path, name):
    layer, box = wires[name]
    print(f"moving the {layer} box {box} of the {name} by 5 nm")

    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS[layer]))
        [shape] = [shape for shape in shapes.each() if shape.box == box]
        shape.transform(db.Trans(0, 5))

    title = {"topmetal1": "TopMetal1", "metal2": "Metal2", "metal4": "Metal4"}[layer]
    result = block_fails_with(block, tmp_path, change, "FAIL output paths: the ce side and the mirror image")
    assert f"on {title}" in result.stdout.split("FAIL output paths")[1]


def test_inner_ring_opened_fails(block, tmp_path):
    def change(layout, cell):
        core = layout.cell("balun_core")
        cut(ring_side(layout, core), ("activ", "psd", "metal1", "cont"))(layout, core)

    block_fails_with(block, tmp_path, change, "FAIL guard ring of balun_core: open")


@pytest.mark.parametrize("what", ["device", "activ"])
def test_block_device_in_ring_hole_fails(block, tmp_path, what):
    def change(layout, cell):
        [core] = [instance for instance in cell.each_inst() if instance.cell.name == "balun_core"]
        middle = core.bbox().center()
        if what == "device":
            nmos = layout.create_cell("nmos", LIBRARY, {"w": 2000, "l": RPPD})
            cell.insert(db.CellInstArray(nmos.cell_index(), db.Trans(middle.x, middle.y)))
        else:
            add_box(layout, cell, "activ", db.Box(middle.x, middle.y, middle.x + 1000, middle.y + 1000))

    says = {"device": "the nmos of balun_lna at", "activ": "Activ of balun_lna"}
    block_fails_with(block, tmp_path, change, f"FAIL guard ring of balun_core: {says[what]}", "lies inside its hole")


@pytest.mark.parametrize("past, passes", [(1, False), (-1, True)])
def test_pmos_centroid_limit(block, point, tmp_path, past, passes):
    # Move one diode unit across the row so that the diode centroid moves 1 nm past or inside the tolerance
    units = point["bias"]["pmos_diode_units"]
    off = round(TOLERANCE_UM * 1000) + past
    print(f"pmos: one of {units} diode units moved by {units * off} nm, its centroid by {off} nm")

    def change(layout, cell):
        units_of(cell, "pmos diode")[0].transform(db.Trans(0, units * off))

    result = check(edited_block(block, tmp_path / "balun_lna.gds", change))
    if passes:
        assert result.returncode == 0
        assert f"{off / 1000:.3f} um apart (at most 0.010)" in result.stdout
    else:
        assert result.returncode == 1
        assert "FAIL pmos: the diode and " in result.stdout
        assert f"centroids are {off / 1000:.3f} um apart" in result.stdout
        assert "LAYOUT CHECK FAIL balun_lna: 1 miss" in result.stdout


@pytest.mark.parametrize("diode, inverter", [(15, 25), (25, 15)])
def test_pmos_farthest_pair_in_both_orders(block, point, tmp_path, diode, inverter):
    # Move the diode and inverter centroids by unequal steps; the buffer centroid stays
    bias = point["bias"]
    moves = {"diode": diode, "inverter": inverter, "buffer": 0}
    pairs = {("diode", "inverter"), ("diode", "buffer"), ("inverter", "buffer")}
    a, b = max(pairs, key=lambda pair: abs(moves[pair[0]] - moves[pair[1]]))
    apart = abs(moves[a] - moves[b])
    print(f"pmos: diode centroid moved {diode} nm, inverter {inverter} nm; the farthest pair is {a} and {b}")

    def change(layout, cell):
        for side in ("diode", "inverter"):
            units_of(cell, f"pmos {side}")[0].transform(db.Trans(0, bias[f"pmos_{side}_units"] * moves[side]))

    result = check(edited_block(block, tmp_path / "balun_lna.gds", change))
    assert result.returncode == 1
    assert f"FAIL pmos: the {a} and {b} centroids are {apart / 1000:.3f} um apart" in result.stdout
    assert f"{a} and {b} the farthest, {apart / 1000:.3f} um apart" in result.stdout
    assert "LAYOUT CHECK FAIL balun_lna: 1 miss" in result.stdout


@pytest.mark.parametrize("first, second", [(15, 20), (20, 15)])
def test_buffer_worst_offset_in_both_orders(block, tmp_path, first, second):
    moved = {}

    def change(layout, cell):
        units = units_of(cell, "buffer ce")
        for unit, nm_step in zip(units, (first, second)):
            unit.transform(db.Trans(nm_step, 0))
        worst = units[0] if first > second else units[1]
        moved["place"] = centre_of(worst)

    result = check(edited_block(block, tmp_path / "balun_lna.gds", change))
    worst = max(first, second)
    print(f"buffer: ce units moved by {first} and {second} nm, the worst at {moved['place']} um")
    assert result.returncode == 1
    says = f"FAIL buffer: the ce nmos at {moved['place']} um is {worst / 1000:.3f} um off the mirror image"
    assert says in result.stdout


def test_inner_group_read_through_the_instance_fails(block, tmp_path):
    def change(layout, cell):
        shift("arm ce", 11)(layout, layout.cell("balun_core"))

    block_fails_with(block, tmp_path, change, "FAIL balun_core arm: the ce and cb centroids are 0.011 um apart")


def test_dummy_inside_a_column_fails(block, tmp_path):
    # Swap the lowest dummy of the NMOS bias column, which runs along y, with the unit above it
    def change(layout, cell):
        column = sorted(group_units(cell, "nbias"), key=lambda instance: instance.bbox().center().y)
        first = next(n for n, instance in enumerate(column) if not is_dummy(instance))
        dummy, unit = column[0], column[first + 1]
        step = unit.bbox().center().y - dummy.bbox().center().y
        dummy.transform(db.Trans(0, step))
        unit.transform(db.Trans(0, -step))

    block_fails_with(block, tmp_path, change, "FAIL nbias: the dummy at", "lies between units, not at an end")


def test_joined_collectors_fail(block, wires, tmp_path):
    # Join the two collector wires across the axis; the join is its own mirror image
    _, ce = wires["ce collector metal5"]
    _, cb = wires["cb collector metal5"]

    def change(layout, cell):
        add_box(layout, cell, "metal5", db.Box(ce.left, min(ce.bottom, cb.bottom), ce.left + 1000, max(ce.top, cb.top)))

    result = block_fails_with(block, tmp_path, change, "FAIL output paths: the nets of cce and ccb are joined")
    assert "FAIL output paths: the ce side and the mirror image" not in result.stdout


def test_topvia1_off_the_mim_joins_the_plates(block, tmp_path):
    # A TopVia1 on the bottom plate's margin, beside the MIM, joins TopMetal1 to Metal5 and so gce to cce
    def change(layout, cell):
        cap = next(instance for instance in units_of(cell, "outpath ce") if instance.cell.basic_name() == "cmim").bbox()
        middle = cap.center().y
        print(f"TopVia1 on the left margin of the cap at {cap}, with TopMetal1 to its top plate")
        add_box(layout, cell, "topvia1", db.Box(cap.left + 100, middle - 210, cap.left + 520, middle + 210))
        add_box(layout, cell, "topmetal1", db.Box(cap.left + 100, middle - 400, cap.left + 1200, middle + 400))

    block_fails_with(block, tmp_path, change, "FAIL output paths: the nets of cce and gce are joined", count=2)


def test_missing_cce_label_fails(block, tmp_path):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["metal4.text"]))
        for shape in [shape for shape in shapes.each() if shape.text.string == "cce"]:
            shape.delete()

    block_fails_with(block, tmp_path, change, "FAIL no label cce in balun_lna",
                     "FAIL output paths: can't be compared without the labels cce", count=2)


def test_block_without_core_fails(block, tmp_path):
    def change(layout, cell):
        for instance in [instance for instance in cell.each_inst() if instance.cell.name == "balun_core"]:
            instance.delete()

    mirrored = [group for group, spec in GROUPS["balun_lna"].items() if spec.mirrored]
    result = block_fails_with(block, tmp_path, change, "FAIL balun_lna holds 0 instances of balun_core, not one",
                              "FAIL output paths: no mirror axis", count=2 + len(mirrored))
    for group in mirrored:
        assert f"FAIL {group}: no mirror axis, so its mirror image can't be checked" in result.stdout


def test_block_group_with_no_instance_fails(block, tmp_path):
    def change(layout, cell):
        for instance in group_units(cell, "ndiode"):
            instance.delete()

    sides = GROUPS["balun_lna"]["ndiode"].sides
    block_fails_with(block, tmp_path, change, "FAIL ndiode: no instance carries a tag of this group",
                     count=len(sides) + 1)


def test_block_unreadable_tag_fails(block, tmp_path):
    def change(layout, cell):
        units_of(cell, "buffer dummy")[0].set_property(GROUP_PROPERTY, "buffer spare")

    block_fails_with(block, tmp_path, change, "unreadable group tag 'buffer spare'", count=None)


def test_block_design_without_dummy_field_fails(block, tmp_path):
    design = with_fields(tmp_path, {("bias", "pmos_dummies"): None})
    result = check(block, design)
    assert result.returncode == 2
    assert "FAIL layout check can't run" in result.stdout and "pmos_dummies" in result.stdout


def test_label_off_its_wire_fails(block, tmp_path):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["metal2.text"]))
        [shape] = [shape for shape in shapes.each() if shape.text.string == "gce"]
        shape.transform(db.Trans(0, -20000))

    result = block_fails_with(block, tmp_path, change, "FAIL output paths: the label gce at", "lies on no Metal2 shape",
                              count=None)
    assert "FAIL output paths: the ce side and the mirror image of the cb side differ" in result.stdout


def test_other_variant_in_the_mirror_image_fails(block, tmp_path):
    # Put a cb buffer unit of another variant, with the same shapes, at the same place
    def change(layout, cell):
        unit = units_of(cell, "buffer cb")[0]
        other = layout.create_cell("nmos", LIBRARY, {"w": unit.cell.pcell_parameters_by_name()["w"], "l": RPPD + 5})
        unit.cell_index = other.cell_index()

    block_fails_with(block, tmp_path, change, "FAIL buffer: the ce nmos at", "its mirror image nmos$")


@pytest.mark.parametrize("moved", [("ce gate bar", "cb drain bus"), ("cb gate bar", "ce drain bus")])
def test_first_place_in_both_orders(block, wires, tmp_path, moved):
    # Both differences are on Metal2; the one whose left end is further left is named first, on either side
    first = min(moved, key=lambda name: wires[name][1].left)
    _, box = wires[first]
    print(f"moving {' and '.join(moved)} by 5 nm; the first place is on the {first}, {box}")

    def change(layout, cell):
        for name in moved:
            layer, box = wires[name]
            [shape] = [shape for shape in cell.shapes(layout.layer(*LAYERS[layer])).each() if shape.box == box]
            shape.transform(db.Trans(0, 5))

    result = block_fails_with(block, tmp_path, change, "FAIL output paths: the ce side and the mirror image")
    x, y = map(float, re.search(r"first on Metal2 at \((\S+), (\S+)\) um", result.stdout).groups())
    other = wires[next(name for name in moved if name != first)][1]
    assert box.left / 1000 < x < min(box.right, other.left) / 1000
    low, high = sorted((abs(box.bottom), abs(box.top)))
    assert low / 1000 - 0.005 <= abs(y) <= high / 1000 + 0.005


@pytest.mark.parametrize("value", [None, -1, 1.5, True, "two"])
def test_count_refuses_a_missing_or_garbled_field(value):
    point = {"bias": {} if value is None else {"pmos_dummies": value}}
    print(f"[bias] pmos_dummies = {value!r}")
    with pytest.raises(CheckError, match="pmos_dummies, which the layout check of balun_lna needs"):
        count(point, (("bias", "pmos_dummies"),), "design.toml", "balun_lna")
    assert count({"bias": {"pmos_dummies": 3}}, (("bias", "pmos_dummies", 2), 1), "design.toml", "balun_lna") == 7


def test_outpath_counts_each_kind(block, point, tmp_path):
    # Drop one rppd of each side, which keeps the two sides mirror images
    def change(layout, cell):
        for side in ("ce", "cb"):
            units = units_of(cell, f"outpath {side}")
            [*_, last] = [instance for instance in units if instance.cell.basic_name() == "rppd"]
            last.delete()

    block_fails_with(block, tmp_path, change, "FAIL outpath: 1 ce rppd instances drawn, 2 in the design point",
                     "FAIL outpath: 1 cb rppd instances drawn, 2 in the design point", count=None)


@pytest.mark.xfail(strict=True, reason="listed miss: only the output nets are compared, so another net drawn beside "
                                       "one output path and not beside the other, such as a vss shield, passes")
def test_unmirrored_neighbour_fails(block, wires, tmp_path):
    _, bus = wires["ce drain bus"]

    def change(layout, cell):
        add_box(layout, cell, "metal2", db.Box(bus.left, bus.bottom - 900, bus.right, bus.bottom - 500))

    block_fails_with(block, tmp_path, change, "FAIL output paths", count=None)


@pytest.mark.xfail(strict=True, reason="listed miss: a dummy is compared with its mirror image by its centre and "
                                       "variant, not by its orientation, and it is on none of the output nets")
def test_unmirrored_dummy_fails(block, tmp_path):
    # Turn a buffer dummy back to the orientation of the other side, keeping its centre
    def change(layout, cell):
        dummy = units_of(cell, "buffer dummy")[0]
        centre = dummy.bbox().center()
        dummy.trans = db.Trans(db.Trans.R0 if dummy.trans.is_mirror() else db.Trans.M0, 0, 0)
        moved = dummy.bbox().center()
        dummy.transform(db.Trans(centre.x - moved.x, centre.y - moved.y))
        print(f"buffer dummy turned to {dummy.trans}, centre {dummy.bbox().center()} as before {centre}")

    block_fails_with(block, tmp_path, change, "FAIL buffer", count=None)


def test_dummies_at_the_pitch_of_a_sparse_row_pass(block, tmp_path):
    # Spread the diode row to a pitch of two unit lengths, dummies included, as the drawn block spaces narrow units
    pitch = 2 * MOS_LENGTH + 200
    print(f"ndiode row spread to a pitch of {pitch} nm, units {MOS_LENGTH} nm long")

    def change(layout, cell):
        row = sorted(group_units(cell, "ndiode"), key=lambda instance: instance.bbox().left)
        start = row[0].bbox().left
        for n, instance in enumerate(row):
            instance.transform(db.Trans(start + n * pitch - instance.bbox().left, 0))

    result = check(edited_block(block, tmp_path / "balun_lna.gds", change))
    assert result.returncode == 0
