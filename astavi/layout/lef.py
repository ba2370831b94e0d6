"""LEF abstract of a drawn block"""
from pathlib import Path

import klayout.db as db

from .. import netlist
from . import LAYERS, METALS, PURPOSES, LayoutError

# Routing layers of the kit's technology LEF, by the names of LAYERS
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
              "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}

# Direction and use of each port of balun_lna
BLOCK_PINS = {"in": ("INPUT", "SIGNAL"), "outp": ("OUTPUT", "SIGNAL"), "outn": ("OUTPUT", "SIGNAL"),
              "iref": ("INPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}

# Datatypes of a metal whose texts can name a port
LABEL_DATATYPES = (0, PURPOSES["pin"], PURPOSES["text"])


def block_pins():
    """(port, direction, use) of balun_lna, in the order of its subcircuit"""
    ports = netlist.BLOCK_PORTS.split()
    if unknown := [port for port in ports if port not in BLOCK_PINS]:
        raise LayoutError(f"no direction and use are given for the ports {', '.join(unknown)} of balun_lna")
    return [(port, *BLOCK_PINS[port]) for port in ports]


def um(value):
    """A length in nm as um with exactly three decimals"""
    whole, part = divmod(abs(value), 1000)
    return f"{'-' if value < 0 else ''}{whole}.{part:03d}"


def read(gds, cell):
    """The layout of a GDS file and its cell, in nm, or raise LayoutError"""
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read as a layout: {error}") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.top_cells())) or "none"
        raise LayoutError(f"{path} holds no cell {cell} (its top cells: {names})")

    # Write only whole nm, which the kit's technology LEF counts in
    scale = layout.dbu * 1000
    if round(scale) < 1 or abs(scale - round(scale)) > 1e-9:
        raise LayoutError(f"{path} has a database unit of {layout.dbu} um, which is no whole number of nm")
    return layout, top, db.ICplxTrans(round(scale))


def metal(layout, top, name, scale):
    """The metal of one layer in a cell and every cell under it, flat, as drawn"""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).transformed(scale)


def labels(layout, top, scale):
    """{text: [(metal, point)]} of the texts that the cell itself holds on its metals"""
    found = {}
    for name in METALS:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(LAYERS[name][0], datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text.transformed(scale)
                found.setdefault(text.string, []).append((name, db.Point(text.x, text.y)))
    return found


def pin_shapes(drawn, labelled, pins):
    """{port: {metal: Region}}, the drawn shapes that hold each port's labels"""
    missing = [port for port, _, _ in pins if port not in labelled]
    if missing:
        raise LayoutError(f"the cell has no label on its metals for the port{'s' * (len(missing) > 1)} "
                          f"{', '.join(missing)}")
    found = {}
    for port, _, _ in pins:
        for name, point in labelled[port]:
            held = [polygon for polygon in drawn[name].each()
                    if polygon.bbox().contains(point) and polygon.inside(point)]
            if not held:
                raise LayoutError(f"the label {port} at {um(point.x)} {um(point.y)} lies on no {LEF_LAYERS[name]}")
            found.setdefault(port, {}).setdefault(name, db.Region())
            found[port][name] += db.Region(held)

    # Refuse two ports on one piece of metal, which the LEF would give as two pins of one net
    for name in METALS:
        for piece in drawn[name].each_merged():
            ports = sorted({port for port, _, _ in pins for label, point in labelled[port]
                            if label == name and piece.inside(point)})
            if len(ports) > 1:
                box = piece.bbox()
                raise LayoutError(f"the ports {', '.join(ports)} lie on one piece of {LEF_LAYERS[name]} "
                                  f"at {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}")
    return {port: {name: region.merged() for name, region in layers.items()} for port, layers in found.items()}


def statements(region, indent):
    """RECT and POLYGON lines of a region's pieces, in a fixed order"""
    pieces = []
    for polygon in region.decompose_convex_to_region(db.Polygon.PO_any).each():
        box = polygon.bbox()
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        pieces.append(((box.left, box.bottom, box.right, box.top), points, polygon.is_box()))
    lines = []
    for (left, bottom, right, top), points, is_box in sorted(pieces):
        if is_box:
            lines.append(f"{indent}RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;")
        else:
            lines.append(f"{indent}POLYGON {' '.join(f'{um(x)} {um(y)}' for x, y in points)} ;")
    return lines


def abstract(gds, cell, pins):
    """The LEF text of a cell: pins [(port, direction, use)] on the shapes under their labels, and OBS"""
    layout, top, scale = read(gds, cell)
    box = top.bbox().transformed(scale)
    if box.empty():
        raise LayoutError(f"{gds}: the cell {cell} is empty")

    # Move every shape so that the lower-left corner of the cell is at 0 0
    move = db.Trans(-box.left, -box.bottom)
    drawn = {name: metal(layout, top, name, scale).transformed(move) for name in METALS}
    labelled = {text: [(name, move * point) for name, point in places]
                for text, places in labels(layout, top, scale).items()}
    shapes = pin_shapes(drawn, labelled, pins)

    lines = [f"# Written by astavi/layout/lef.py from the cell {cell} of {Path(gds).name}"]
    if box.left == 0 and box.bottom == 0:
        lines.append("# The cell's origin is its lower-left corner, so every shape is where it is drawn.")
    else:
        lines.append(f"# Every shape is moved by {um(move.disp.x)} {um(move.disp.y)} um to put the cell's lower-left "
                     "corner at 0 0. FOREIGN gives where the cell's origin lands.")
    lines.append("# OBS holds all other metal of the cell and the cells placed in it, merged.")
    lines += ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
              f"MACRO {cell}", "  CLASS BLOCK ;", f"  FOREIGN {cell} {um(move.disp.x)} {um(move.disp.y)} ;",
              "  ORIGIN 0.000 0.000 ;", f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;"]

    # Give each port its shapes, in the order of the pins
    for port, direction, use in pins:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name in METALS:
            if name in shapes[port]:
                lines.append(f"      LAYER {LEF_LAYERS[name]} ;")
                lines += statements(shapes[port][name], "        ")
        lines += ["    END", f"  END {port}"]

    # Cover the rest of each metal
    obstruction = []
    for name in METALS:
        taken = sum((layers[name] for layers in shapes.values() if name in layers), db.Region())
        rest = drawn[name].merged() - taken
        if not rest.is_empty():
            obstruction.append(f"    LAYER {LEF_LAYERS[name]} ;")
            obstruction += statements(rest, "      ")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(gds, out, cell, pins):
    """Write the LEF abstract of a cell; return its path

    The old file is removed first, so that a run that fails can't leave a stale one.
    """
    out = Path(out)
    out.unlink(missing_ok=True)
    text = abstract(gds, cell, pins)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
