"""Tests of the layout checker"""
import random
import subprocess
import sys

import klayout.db as db
import pytest

from astavi.checks.layout import TOLERANCE_UM
from astavi.layout import GROUP_PROPERTY, LAYERS, build
from conftest import DESIGN, ROOT, changed_design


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

def fails_with(gds, tmp_path, change, message):
    """The check of an edited copy exits 1 and prints message"""
    result = check(edited(gds, tmp_path / "balun_core.gds", change))
    assert result.returncode == 1
    assert message in result.stdout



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


def ring_side(layout, cell):
    """A box across the middle of the ring's left side"""
    height = cell.bbox().height()
    return db.Box(-100, height // 2 - 500, 1100, height // 2 + 500)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    print(f"drawing balun_core from {DESIGN}")
    return build(DESIGN, folder)[0]


def test_built_cell_passes(gds):
    result = check(gds)
    assert result.returncode == 0
    assert "guard ring: Activ with pSD closed around 52 devices" in result.stdout
    assert "Metal1 closed" in result.stdout
    for group in ("arm", "load", "sink"):
        assert f"{group}: ce " in result.stdout and "0.000 um apart" in result.stdout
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
    data = {"random": random.Random(7).randbytes(4096), "truncated": gds.read_bytes()[:80000], "empty": b""}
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
    design = changed_design(tmp_path, r"^sink_dummies = 2\b", "sink_dummies = 4")
    result = check(gds, design)
    assert result.returncode == 1
    assert "FAIL sink: 2 dummy instances drawn, 4 in the design point" in result.stdout


def test_group_with_no_instance_fails(gds, tmp_path):
    def change(layout, cell):
        for instance in tagged(cell, "load ce"):
            instance.delete()

    fails_with(gds, tmp_path, change, "FAIL load: no ce instance")


def test_dummy_between_units_fails(gds, tmp_path):
    # Swap the left dummy of the sinks with the unit two places in
    def change(layout, cell):
        row = sorted((instance.bbox().center().x, instance) for instance in cell.each_inst()
                     if str(instance.property(GROUP_PROPERTY)).startswith("sink "))
        (left, dummy), (right, unit) = row[0], row[2]
        dummy.transform(db.Trans(right - left, 0))
        unit.transform(db.Trans(left - right, 0))

    fails_with(gds, tmp_path, change, "lies between units, not at an end")


def test_unreadable_tag_fails(gds, tmp_path):
    def change(layout, cell):
        tagged(cell, "arm dummy")[0].set_property(GROUP_PROPERTY, "arm spare")

    fails_with(gds, tmp_path, change, "unreadable group tag 'arm spare'")


def test_device_outside_the_ring_fails(gds, tmp_path):
    def change(layout, cell):
        tagged(cell, "sink dummy")[0].transform(db.Trans(0, -20000))

    fails_with(gds, tmp_path, change, "FAIL guard ring: no closed loop encloses every device")


def sink_dummies(cell):
    return sorted((instance.bbox().center().x, instance) for instance in tagged(cell, "sink dummy"))


@pytest.mark.parametrize("nm, passes", [(1100, False), (1080, True)])
def test_dummy_beside_its_row_limit(gds, tmp_path, nm, passes):
    # Move the left sink dummy out; it stays beside the row up to 1.5 unit widths from its neighbour
    def change(layout, cell):
        sink_dummies(cell)[0][1].transform(db.Trans(-nm, 0))

    print(f"left sink dummy moved out by {nm} nm")
    result = check(edited(gds, tmp_path / "balun_core.gds", change))
    assert result.returncode == (0 if passes else 1)
    assert ("not beside its row" in result.stdout) != passes


def test_dummies_at_one_end_fail(gds, tmp_path):
    # Move the sink row one pitch right, and its right dummy round to the left end
    def change(layout, cell):
        (left, _), (right, dummy) = sink_dummies(cell)
        pitch = (right - left) // (len(tagged(cell, "sink ce")) + len(tagged(cell, "sink cb")) + 1)
        for instance in cell.each_inst():
            if str(instance.property(GROUP_PROPERTY)).startswith("sink ") and instance != dummy:
                instance.transform(db.Trans(pitch, 0))
        dummy.transform(db.Trans(left - right, 0))

    fails_with(gds, tmp_path, change, "FAIL sink: 2 dummies at the left ends and 0 at the right ends")


def test_one_dummy_at_one_end_passes(gds, tmp_path):
    def change(layout, cell):
        sink_dummies(cell)[1][1].delete()

    design = changed_design(tmp_path, r"^sink_dummies = 2\b", "sink_dummies = 1")
    result = check(edited(gds, tmp_path / "balun_core.gds", change), design)
    assert result.returncode == 0
    assert "sink: 1 dummy, 1 at the left ends of the rows and 0 at the right ends" in result.stdout
