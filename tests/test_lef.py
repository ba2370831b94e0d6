"""Tests of the LEF abstract of the drawn block"""
import os
import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from astavi import netlist
from astavi.layout import LAYERS, METALS, LayoutError, build
from astavi.layout import lef
from conftest import DESIGN, ROOT, run_astavi

VIEW = ROOT / "views" / "balun_lna.lef"
LEF_NAMES = {name: key for key, name in lef.LEF_LAYERS.items()}


def parse(text):
    """The macro of a LEF file as a dict, its shapes as Regions in nm; fails on any statement it does not know"""
    text = re.sub(r"#.*", "", text)
    statements = [words.split() for words in text.replace("\n", " ").split(";")]
    macro = {"pins": {}, "obs": {}}
    shapes, layer, pin = None, None, None
    for words in statements:
        while words and words[0] in ("MACRO", "PIN", "PORT", "OBS", "END"):
            word = words.pop(0)
            if word == "MACRO":
                macro["name"] = words.pop(0)
            elif word == "PIN":
                pin = macro["pins"].setdefault(words.pop(0), {"shapes": {}})
            elif word == "PORT":
                shapes = pin["shapes"]
            elif word == "OBS":
                shapes = macro["obs"]
            elif shapes is not None:
                shapes, layer = None, None
            elif pin is not None:
                assert words.pop(0) in macro["pins"]
                pin = None
            elif words and words[0] == macro.get("name"):
                words.pop(0)
            elif words and words[0] == "LIBRARY":
                words.pop(0)
        if not words:
            continue
        word, rest = words[0], words[1:]
        if shapes is not None and word == "LAYER":
            layer = rest[0]
        elif shapes is not None and word in ("RECT", "POLYGON"):
            numbers = [round(float(part) * 1000) for part in rest]
            points = [db.Point(x, y) for x, y in zip(numbers[::2], numbers[1::2])]
            shape = db.Box(*points) if word == "RECT" else db.Polygon(points)
            shapes.setdefault(layer, db.Region()).insert(shape)
        elif pin is not None and word in ("DIRECTION", "USE"):
            pin[word.lower()] = rest[0]
        elif word in ("CLASS", "FOREIGN", "ORIGIN", "SYMMETRY", "VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            macro[word.lower()] = rest
        elif word == "SIZE":
            assert rest[1] == "BY", words
            macro["size"] = (round(float(rest[0]) * 1000), round(float(rest[2]) * 1000))
        else:
            raise AssertionError(f"unknown LEF statement {' '.join(words)}")
    return macro


def drawn(gds, cell):
    """{metal: merged Region} of a cell and every cell under it, the cell's box and its port labels, in nm"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    assert layout.dbu == 0.001
    metals = {}
    for name in METALS:
        index = layout.find_layer(*LAYERS[name])
        metals[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    labels = []
    for name in METALS:
        for layer in (LAYERS[name], LAYERS[f"{name}.pin"], LAYERS[f"{name}.text"]):
            index = layout.find_layer(*layer)
            for shape in [] if index is None else top.shapes(index).each(db.Shapes.STexts):
                labels.append((shape.text.string, name, db.Point(shape.text.x, shape.text.y)))
    return metals, top.bbox(), labels


def moved(metals, box):
    """Metals moved so that the box's lower-left corner is at 0 0, as the LEF gives them"""
    return {name: region.moved(-box.left, -box.bottom) for name, region in metals.items()}


def covers(macro, metals):
    """Check that the pins and OBS of each layer are exactly the drawn metal and do not overlap"""
    for name, region in metals.items():
        layer = lef.LEF_LAYERS[name]
        pins = sum((pin["shapes"].get(layer, db.Region()) for pin in macro["pins"].values()), db.Region())
        obstruction = macro["obs"].get(layer, db.Region())
        cover = pins + obstruction
        print(f"{layer}: drawn {region.area() / 1e6:.3f} um2, pins {pins.area() / 1e6:.3f} um2, "
              f"OBS {obstruction.area() / 1e6:.3f} um2")
        assert (region - cover).is_empty(), f"{layer} metal under no PIN or OBS"
        assert (cover - region).is_empty(), f"{layer} PIN or OBS on no metal"
        assert (pins & obstruction).is_empty(), f"{layer} OBS over a pin"
        assert cover.merged().area() == region.area()
    assert set(LEF_NAMES[layer] for layer in macro["obs"]) <= set(metals)


def pins_on_labels(macro, metals, labels, ports):
    """Check that each port is a PIN whose shapes lie on its labels' metal and hold each label"""
    assert list(macro["pins"]) == [port for port, _, _ in ports]
    for port, direction, use in ports:
        pin = macro["pins"][port]
        print(f"PIN {port}: {pin['direction']} {pin['use']} on {', '.join(pin['shapes'])}")
        assert (pin["direction"], pin["use"]) == (direction, use)
        places = [(name, point) for text, name, point in labels if text == port]
        assert places, f"the GDS has no label {port}"
        assert set(pin["shapes"]) == {lef.LEF_LAYERS[name] for name, _ in places}
        for name, point in places:
            shapes = pin["shapes"][lef.LEF_LAYERS[name]]
            assert (shapes - metals[name]).is_empty(), f"PIN {port} off the {name} that its label is on"
            assert any(polygon.inside(point) for polygon in shapes.each_merged()), f"PIN {port} misses its label"


# The drawn block

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The block drawn from the design point, and its LEF as astavi lef writes it"""
    folder = tmp_path_factory.mktemp("lef")
    print(f"drawing balun_core and balun_lna from {DESIGN}")
    gds = build(DESIGN, folder / "gds")[-1]
    out = folder / "lef" / "balun_lna.lef"
    result = run_astavi("lef", gds, "--out", out)
    print(result.stdout.strip(), result.stderr.strip())
    assert result.returncode == 0
    return gds, out


def test_every_port_is_a_pin_on_its_label(block):
    gds, out = block
    metals, _, labels = drawn(gds, "balun_lna")
    ports = [(port, *lef.BLOCK_PINS[port]) for port in netlist.BLOCK_PORTS.split()]
    pins_on_labels(parse(out.read_text()), metals, labels, ports)


def test_pins_and_obs_cover_every_metal(block):
    gds, out = block
    metals, box, _ = drawn(gds, "balun_lna")
    covers(parse(out.read_text()), moved(metals, box))


def test_size_is_the_cells_box(block):
    gds, out = block
    _, box, _ = drawn(gds, "balun_lna")
    macro = parse(out.read_text())
    print(f"SIZE {macro['size']} nm, the cell's box {box}")
    assert macro["size"] == (box.width(), box.height())
    assert macro["origin"] == ["0.000", "0.000"]
    assert macro["class"] == ["BLOCK"]
    assert macro["foreign"] == ["balun_lna", lef.um(-box.left), lef.um(-box.bottom)]


def test_two_runs_give_identical_bytes(block, tmp_path):
    gds, out = block
    again = lef.write(gds, tmp_path / "again.lef", "balun_lna", lef.block_pins())
    assert again.read_bytes() == out.read_bytes()
    text = out.read_text()
    assert text.splitlines()[0] == "# Written by astavi/layout/lef.py from the cell balun_lna of balun_lna.gds"
    assert str(gds.parent) not in text and str(ROOT) not in text


def test_committed_view_is_the_drawn_blocks(block):
    _, out = block
    print(f"comparing {VIEW} with the LEF of the block drawn from {DESIGN}")
    assert VIEW.is_file(), f"{VIEW} is missing"
    assert VIEW.read_bytes() == out.read_bytes(), "the view differs: run make lef and copy build/lef/balun_lna.lef"


@pytest.mark.parametrize("port", netlist.BLOCK_PORTS.split())
def test_block_without_a_port_label_fails(block, tmp_path, port):
    gds, _ = block
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("balun_lna")
    removed = 0
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            if shape.text.string == port:
                top.shapes(index).erase(shape)
                removed += 1
    print(f"removed {removed} labels {port}")
    assert removed
    copy = tmp_path / "balun_lna.gds"
    layout.write(str(copy))
    with pytest.raises(LayoutError, match=rf"no label on its metals for the port {port}$"):
        lef.abstract(copy, "balun_lna", lef.block_pins())


def test_layer_names_are_routing_layers_of_the_kit():
    pdk_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    path = pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    print(f"reading the layers of {path}")
    assert path.is_file(), f"{path} is missing"
    routing = set(re.findall(r"^LAYER\s+(\S+)\s+TYPE\s+ROUTING\s*;", path.read_text(), re.M))
    print(f"routing layers: {', '.join(sorted(routing))}")
    assert set(lef.LEF_LAYERS) == set(METALS)
    assert set(lef.LEF_LAYERS.values()) <= routing


def test_block_pins_follow_the_subcircuit():
    pins = lef.block_pins()
    assert [port for port, _, _ in pins] == netlist.BLOCK_PORTS.split()
    assert {port: use for port, _, use in pins if use != "SIGNAL"} == {"vdd": "POWER", "vss": "GROUND"}


# Small cells that the tests make

PROBE_PINS = [("a", "INPUT", "SIGNAL"), ("b", "OUTPUT", "SIGNAL"), ("c", "INOUT", "POWER")]


def probe(path, offset=(0, 0), labels=("a", "b", "c"), label_b=(1500, 500), short=False):
    """Write a GDS of a cell probe: metal in a rotated subcell, a 45-degree polygon, a pin that enters a plate

    The label a sits on Metal2 in the cell itself, b on Metal1 of the subcell and c on the end of a Metal4
    tab that reaches into a plate, so that the OBS of Metal4 is the plate with the tab cut out.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top, part = layout.create_cell("probe"), layout.create_cell("part")
    dx, dy = offset
    layer = {name: layout.layer(*LAYERS[name]) for name in LAYERS}

    part.shapes(layer["metal1"]).insert(db.Box(0, 0, 3000, 1000))
    part.shapes(layer["metal1"]).insert(db.Box(2000, 0, 3000, 4000))
    top.insert(db.CellInstArray(part.cell_index(), db.Trans(db.Trans.R90, dx + 6000, dy + 1000)))
    top.insert(db.CellInstArray(part.cell_index(), db.Trans(dx + 7000, dy + 6000)))
    top.shapes(layer["metal2"]).insert(db.Box(dx, dy, dx + 8000, dy + 1000))
    top.shapes(layer["metal2"]).insert(db.Box(dx + 4000, dy, dx + 5000, dy + 9000))
    top.shapes(layer["metal3"]).insert(db.Polygon([db.Point(dx + x, dy + y) for x, y in
                                                   [(0, 2000), (3000, 2000), (5000, 4000), (0, 4000)]]))
    top.shapes(layer["metal4"]).insert(db.Box(dx, dy + 5000, dx + 6000, dy + 10000))
    top.shapes(layer["metal4"]).insert(db.Box(dx + 2000, dy + 4000, dx + 3000, dy + 8000))
    if short:
        top.shapes(layer["metal2"]).insert(db.Box(dx + 4000, dy + 9000, dx + 10000, dy + 9500))
        top.shapes(layer["metal2"]).insert(db.Box(dx + 9000, dy + 6000, dx + 10000, dy + 9500))

    # Label b lies on the subcell placed at 7 6 um, whose first box runs from 7 to 10 um in x
    places = {"a": ("metal2.text", 500, 500), "b": ("metal1.text", 7000 + label_b[0], 6000 + label_b[1]),
              "c": ("metal4.text", 2500, 4500)}
    if short:
        places["b"] = ("metal2.text", 9500, 7000)
    for name in labels:
        text_layer, x, y = places[name]
        top.shapes(layer[text_layer]).insert(db.Text(name, db.Trans(dx + x, dy + y)))
    layout.write(str(path))
    return path


def test_small_cell_pins_and_cover(tmp_path):
    gds = probe(tmp_path / "probe.gds")
    out = lef.write(gds, tmp_path / "probe.lef", "probe", PROBE_PINS)
    text = out.read_text()
    print(text)
    macro = parse(text)
    metals, box, labels = drawn(gds, "probe")
    assert box == db.Box(0, 0, 10000, 10000)
    pins_on_labels(macro, metals, labels, PROBE_PINS)
    covers(macro, metals)
    assert "POLYGON" in text
    assert macro["pins"]["c"]["shapes"]["Metal4"].area() == 1000 * 4000
    assert "# The cell's origin is its lower-left corner" in text


def test_moved_cell_is_given_from_its_lower_left_corner(tmp_path):
    offset = (-3000, 2000)
    gds = probe(tmp_path / "probe.gds", offset=offset)
    text = lef.abstract(gds, "probe", PROBE_PINS)
    print("\n".join(text.splitlines()[:12]))
    macro = parse(text)
    metals, box, labels = drawn(gds, "probe")
    print(f"the cell's box {box}")
    assert box.p1 == db.Point(*offset)
    assert macro["size"] == (box.width(), box.height())
    assert macro["origin"] == ["0.000", "0.000"]
    assert macro["foreign"] == ["probe", lef.um(-box.left), lef.um(-box.bottom)]
    assert f"moved by {lef.um(-box.left)} {lef.um(-box.bottom)} um" in text
    shifted = [(name, layer, db.Point(point.x - box.left, point.y - box.bottom)) for name, layer, point in labels]
    pins_on_labels(macro, moved(metals, box), shifted, PROBE_PINS)
    covers(macro, moved(metals, box))


@pytest.mark.parametrize("missing", ["a", "b", "c"])
def test_missing_label_fails_and_leaves_no_lef(tmp_path, missing):
    gds = probe(tmp_path / "probe.gds", labels=[name for name in "abc" if name != missing])
    out = tmp_path / "probe.lef"
    out.write_text("stale\n")
    with pytest.raises(LayoutError, match=rf"no label on its metals for the port {missing}$") as error:
        lef.write(gds, out, "probe", PROBE_PINS)
    print(error.value)
    assert not out.exists()


def test_label_off_metal_fails(tmp_path):
    gds = probe(tmp_path / "probe.gds", label_b=(1500, 2500))
    with pytest.raises(LayoutError, match=r"the label b at 8\.500 8\.500 lies on no Metal1") as error:
        lef.abstract(gds, "probe", PROBE_PINS)
    print(error.value)


def test_two_ports_on_one_piece_fail(tmp_path):
    gds = probe(tmp_path / "probe.gds", short=True)
    with pytest.raises(LayoutError, match=r"the ports a, b lie on one piece of Metal2") as error:
        lef.abstract(gds, "probe", PROBE_PINS)
    print(error.value)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS file"):
        lef.write(tmp_path / "none.gds", tmp_path / "probe.lef", "probe", PROBE_PINS)
    result = run_astavi("lef", tmp_path / "none.gds", "--out", tmp_path / "balun_lna.lef")
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.startswith("astavi lef: ") and "no such GDS file" in result.stderr
    assert not (tmp_path / "balun_lna.lef").exists()


@pytest.mark.parametrize("content", ["random", "truncated", "empty", "text"])
def test_garbled_gds_fails(tmp_path, content):
    whole = probe(tmp_path / "whole.gds").read_bytes()
    data = {"random": random.Random(7).randbytes(2000), "truncated": whole[:len(whole) // 2], "empty": b"",
            "text": b"probe a b c\n"}[content]
    gds = tmp_path / "probe.gds"
    gds.write_bytes(data)
    with pytest.raises(LayoutError, match="can't be read as a layout") as error:
        lef.write(gds, tmp_path / "probe.lef", "probe", PROBE_PINS)
    print(error.value)
    assert not (tmp_path / "probe.lef").exists()


def test_missing_cell_fails(tmp_path):
    gds = probe(tmp_path / "probe.gds")
    with pytest.raises(LayoutError, match=r"holds no cell balun_lna \(its top cells: probe\)"):
        lef.abstract(gds, "balun_lna", PROBE_PINS)


def test_coarser_database_unit_gives_the_same_lef(tmp_path):
    gds = probe(tmp_path / "probe.gds")
    layout = db.Layout()
    layout.read(str(gds))
    layout.dbu = 0.005
    layout.transform(db.ICplxTrans(0.2))
    coarse = tmp_path / "coarse" / "probe.gds"
    coarse.parent.mkdir()
    layout.write(str(coarse))
    assert lef.abstract(coarse, "probe", PROBE_PINS) == lef.abstract(gds, "probe", PROBE_PINS)
