"""Tests of the balun_lna layout generator"""
import collections
import json
import subprocess
import sys

import klayout.db as db
import pytest

from astavi import design, netlist
from astavi.layout import LAYERS, METALS, LayoutError, build
from conftest import DESIGN, ROOT, labels_on_metal, read_gds, with_fields

# PCell of each model that the netlists name
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim", "npn13G2": "npn13G2"}


def drawn_counts(layout):
    """PCell instances of balun_lna and of the balun_core under it, by the PCell's name, without taps"""
    counts = collections.Counter()
    for instance in layout.cell("balun_lna").each_inst():
        cell = instance.cell
        if cell.name == "balun_core":
            for inner in cell.each_inst():
                counts[inner.cell.basic_name()] += inner.size() * instance.size()
        else:
            counts[cell.basic_name()] += instance.size()
    for tap in ("ptap1", "ntap1"):
        counts.pop(tap, None)
    return counts


def netlist_counts(point):
    """Devices of the block's schematic, balun_core's included, by the PCell that draws each"""
    counts = collections.Counter()
    for line in netlist.block(point)[1:-1] + netlist.core(point)[1:-1]:
        words = line.split()
        if not words or not words[0].startswith("x") or words[0] == "xcore":
            continue
        model = next((word for word in words if word in MODELS), None)
        assert model, f"no known model in {line!r}"
        counts[MODELS[model]] += 1
    return counts


def draw(path, folder):
    paths = build(path, folder)
    assert [p.name for p in paths] == ["balun_core.gds", "balun_lna.gds"]
    return paths[1]


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    print(f"drawing balun_core and balun_lna from {DESIGN}")
    return draw(DESIGN, folder)


def test_device_counts_equal_the_netlists(block):
    drawn, expected = drawn_counts(read_gds(block)), netlist_counts(design.load(DESIGN))
    print(f"drawn: {dict(drawn)}")
    print(f"netlist: {dict(expected)}")
    assert drawn == expected


def test_other_point_draws_its_own_counts(tmp_path):
    point = design.load(DESIGN)
    buffer_units = point["buffer"]["ce_units"] + 2
    sink_units = max(1, point["balun"]["ce_sink_units"] - 4)
    path = with_fields(tmp_path, {("buffer", "ce_units"): str(buffer_units), ("buffer", "cb_units"): str(buffer_units),
                                  ("balun", "ce_sink_units"): str(sink_units),
                                  ("balun", "cb_sink_units"): str(sink_units)})
    print(f"drawing {path} with {buffer_units} buffer units and {sink_units} sink units on each side")
    drawn, expected = drawn_counts(read_gds(draw(path, tmp_path / "gds"))), netlist_counts(design.load(path))
    print(f"drawn: {dict(drawn)}")
    assert drawn == expected
    assert drawn != netlist_counts(point)


def test_every_port_is_labelled_on_metal_in_the_top_cell(block):
    found = labels_on_metal(read_gds(block), "balun_lna")
    print(f"labels of the top cell: {dict(found)}")
    for port in netlist.BLOCK_PORTS.split():
        assert found.get(port), f"port {port} has no label in the top cell"
        assert all(on for _, on in found[port]), f"a label of {port} lies off its metal"


def test_ports_sit_on_their_edges(block):
    layout = read_gds(block)
    top = layout.cell("balun_lna")
    box = top.bbox()
    places = {}
    for name in METALS:
        index = layout.find_layer(*LAYERS[f"{name}.text"])
        if index is not None:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                places[shape.text.string] = (shape.text.x, shape.text.y)
    print(f"block {box}, labels {places}")
    edge = 5000
    assert places["in"][0] - box.left < edge, "in is not on the left edge"
    for port in ("outp", "outn"):
        assert box.right - places[port][0] < edge, f"{port} is off the right edge"
    assert places["iref"][1] - box.bottom < edge, "iref is not on the bottom edge"


def test_wire_table_is_written_beside_the_gds(block):
    table = json.loads(block.with_suffix(".wires.json").read_text())
    print(f"{len(table['wires'])} wires: {[wire['wire'] for wire in table['wires']]}")
    assert table["cell"] == "balun_lna"
    branches = {wire["branch"] for wire in table["wires"]}
    assert {"supply", "inverter", "buffer_ce", "buffer_cb"} <= branches


def check_block(gds, design_path=DESIGN):
    result = subprocess.run([sys.executable, "-m", "astavi.checks.layout", str(gds), str(design_path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    print(result.stderr.strip())
    return result


def test_drawn_block_passes_the_layout_check(block):
    result = check_block(block)
    assert result.returncode == 0
    assert "LAYOUT CHECK PASS balun_lna" in result.stdout


def test_one_buffer_unit_moved_a_grid_step_fails_the_check(block, tmp_path):
    layout = read_gds(block)
    top = layout.cell("balun_lna")
    from astavi.layout import GROUP_PROPERTY
    moved = [instance for instance in top.each_inst() if instance.property(GROUP_PROPERTY) == "buffer ce"][0]
    print(f"moving the buffer unit at {moved.bbox().center()} by 5 nm")
    moved.transform(db.Trans(5, 0))
    copy = tmp_path / "balun_lna.gds"
    layout.write(str(copy))
    result = check_block(copy)
    assert result.returncode == 1
    assert "LAYOUT CHECK FAIL balun_lna" in result.stdout


@pytest.mark.parametrize("fields, message", [
    ({("inverter", "c_gate_units"): "5"}, "gate capacitor units don't fit the floorplan"),
    ({("bias", "c_base_units"): "5"}, "capacitor units on vb don't fit the floorplan"),
])
def test_capacitors_that_do_not_fit_fail_clearly(tmp_path, fields, message):
    path = with_fields(tmp_path, fields)
    out = tmp_path / "gds"
    print(f"drawing {path} with {fields}")
    with pytest.raises(LayoutError, match=message) as error:
        build(path, out)
    print(str(error.value).splitlines()[-1])
    assert not (out / "balun_lna.gds").exists()


@pytest.mark.xfail(strict=True, reason="listed miss: balun_core is placed turned by 270 degrees, and the kit's KLayout "
                                       "LVS reads an npn13G2's emitter width from its x-extent, so every turned unit "
                                       "extracts with we and le exchanged (design review F1)")
def test_npn13g2_units_keep_an_orientation_that_the_kits_lvs_reads(block):
    layout = read_gds(block)
    turned = []
    for path in layout.cell("balun_lna").begin_instances_rec():
        if path.inst_cell().basic_name() != "npn13G2":
            continue
        trans = path.trans() * path.inst_trans()
        if trans.rot() % 2:
            turned.append(trans)
    print(f"{len(turned)} npn13G2 units turned by a quarter or three quarters")
    assert not turned


@pytest.mark.parametrize("fields", [
    {("bias", "ref_units"): "1"},
    {("bias", "r_base_ce"): "2000"},
    {("balun", "cb_units"): "2"},
], ids=["odd_reference_and_feed", "short_rbce", "small_cb_arm"])
def test_patched_points_of_the_faults_draw(tmp_path, fields):
    # The faults' patched design points must draw, so that their copies reach the check that catches them
    path = with_fields(tmp_path, fields)
    print(f"drawing {path} with {fields}")
    drawn, expected = drawn_counts(read_gds(draw(path, tmp_path / "gds"))), netlist_counts(design.load(path))
    print(f"drawn: {dict(drawn)}")
    assert drawn == expected
