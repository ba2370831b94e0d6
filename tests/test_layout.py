"""Tests of the balun_core layout generator"""
import collections

import klayout.db as db
import pytest

from astavi import design, netlist
from astavi.layout import GROUP_PROPERTY, LAYERS, LayoutError, build
from conftest import DESIGN, expected_counts, labels_on_metal, read_gds, run_astavi, with_fields


def device_counts(layout):
    """Instances of each PCell placed in balun_core, by the PCell's name"""
    counts = collections.Counter()
    for instance in layout.cell("balun_core").each_inst():
        counts[instance.cell.basic_name()] += instance.size()
    return counts


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    print(f"drawing balun_core from {DESIGN}")
    paths = build(DESIGN, folder, cells=("balun_core",))
    assert paths == [folder / "balun_core.gds"]
    return read_gds(paths[0])


def test_top_cell_is_balun_core(drawn):
    names = [cell.name for cell in drawn.top_cells()]
    print(f"top cells: {names}")
    assert names == ["balun_core"]


def test_device_counts_follow_the_design_point(drawn):
    counts = device_counts(drawn)
    print(f"devices: {dict(counts)}")
    for kind, count in expected_counts(design.load(DESIGN)).items():
        assert counts[kind] == count, f"{kind}: {counts[kind]} drawn, {count} in the design point"
    assert counts["ptap1"] >= 4, "the guard ring has fewer than four ptap1 sides"


def test_every_port_is_labelled_on_its_metal(drawn):
    found = labels_on_metal(drawn, "balun_core")
    print(f"labels: {dict(found)}")
    for port in netlist.CORE_PORTS.split():
        assert found.get(port), f"port {port} has no label on metal"
        assert all(on for _, on in found[port]), f"a label of {port} lies off its metal"


def centres(layout, tag):
    return sorted((instance.bbox().center().x, instance.bbox().center().y)
                  for instance in layout.cell("balun_core").each_inst() if instance.property(GROUP_PROPERTY) == tag)


def test_collector_loads_mirror_each_other(drawn):
    axis = drawn.cell("balun_core").bbox().center().x
    ce, cb = centres(drawn, "load ce"), centres(drawn, "load cb")
    print(f"load ce at {ce}, cb at {cb}, axis at x = {axis}")
    assert ce and sorted((2 * axis - x, y) for x, y in ce) == cb


@pytest.mark.parametrize("layer", ["metal4", "metal5"])
def test_trunks_and_collector_tracks_are_their_own_mirror_image(drawn, layer):
    top = drawn.cell("balun_core")
    axis = top.bbox().center().x
    metal = db.Region(top.begin_shapes_rec(drawn.find_layer(*LAYERS[layer]))).merged()
    mirrored = metal.transformed(db.Trans(db.Trans.M90, 2 * axis, 0))
    print(f"{layer}: {metal.count()} shapes, {(metal ^ mirrored).area() / 1e6:g} um2 off its mirror image")
    assert not metal.is_empty() and (metal ^ mirrored).is_empty()


def test_other_cb_units_give_other_npn13g2_counts(tmp_path, drawn):
    # Take a quarter of the cb units, or three more where there is only one
    drawn_cb = design.load(DESIGN)["balun"]["cb_units"]
    cb = drawn_cb // 4 if drawn_cb >= 4 else drawn_cb + 3
    path = with_fields(tmp_path, {("balun", "cb_units"): str(cb)})
    print(f"drawing balun_core from {path} with cb_units = {cb}, not {drawn_cb}")
    counts = device_counts(read_gds(build(path, tmp_path / "gds", cells=("balun_core",))[0]))
    print(f"devices: {dict(counts)}")
    expected = collections.Counter(expected_counts(design.load(path)))
    assert counts == expected + collections.Counter(ptap1=counts["ptap1"])
    assert device_counts(drawn)["npn13G2"] - counts["npn13G2"] == drawn_cb - cb


def test_missing_design_fails_clearly(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        build(tmp_path / "none.toml", tmp_path / "gds")
    result = run_astavi("layout", tmp_path / "none.toml", "--out", tmp_path / "gds")
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "no such design file" in result.stderr
    assert not (tmp_path / "gds" / "balun_core.gds").exists()


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="klayout is not on PATH"):
        build(DESIGN, tmp_path / "gds")
    print("no klayout: LayoutError raised")


def test_generator_error_fails_and_leaves_no_gds(tmp_path):
    # Fingers of 0.5 um leave no room for the three Metal2 buses over a sink unit
    fingers = design.load(DESIGN)["mirror_unit"]["ng"]
    path = with_fields(tmp_path, {("mirror_unit", "w"): f"{0.5 * fingers:g}"})
    out = tmp_path / "gds"
    out.mkdir()
    (out / "balun_core.gds").write_bytes(b"stale")
    with pytest.raises(LayoutError, match="no room for three Metal2 buses") as error:
        build(path, out)
    print(str(error.value).splitlines()[0])
    assert not (out / "balun_core.gds").exists()
