"""balun_lna layout"""
import json
import sys
from pathlib import Path

import pya

# Find astavi, from the root given by astavi.layout.build or from this file
ROOT = Path(globals().get("root") or Path(__file__).resolve().parents[2])
sys.path.insert(0, str(ROOT))

from astavi import design as design_module  # noqa: E402
from astavi.layout import LAYERS, LayoutError  # noqa: E402
from astavi.layout.shapes import Canvas, boxes, snap  # noqa: E402

CELL = "balun_lna"
CORE = "balun_core"

# Rails, as widths and spaces in nm
RAIL = 8000            # each rail and strap, Metal3; 9 mA at 2 mA/um needs 4.5 um
RAIL_GAP = 1500        # between the outer vdd and the inner vss rail
EDGE_SPACE = 3000      # from the inner rails to the first zone

# Capacitor grid
CAP_SPACE = 3000       # between the MIM edges of neighbouring capacitors
AXIS_GAP = 10000       # between the two rows next to the balun's axis, where o1 and rbce run
PLATE = 600            # Metal5 around each MIM, as the PCell draws it

# Channel between the grid and the balun
TRACK = 2000           # TopMetal1 tracks from the rows to the trunks
TRACK_SPACE = 2200     # TM1.b asks for 1.64 um
STACK = 2400           # side of a via stack from TopMetal1 down to Metal4
STUB = 1000            # Metal4 stubs from the stacks to the trunks
TRUNK_STUB = 300       # Metal4 of a trunk's own width where it leaves balun_core

# Transistor rows
UNIT_GAP = 1400        # Activ space between the units of a row, which leaves room for the gate stubs
BAR = 300              # height of a gate contact bar
BAR_GAP = 300          # from the Activ to the gate bar
GATE_STUB = 450        # from a unit's Activ to the centre of its gate stub
CHANNEL_TRACK = 300    # Metal3 tracks of the bias channel
CHANNEL_PITCH = 600
TAP = 1000             # height of the tap strip over a row

# Inverter
INV_BUS = 4000         # Metal3 buses of the inverter; 5.5 mA at ff_hot needs 2.75 um
RING_M1 = 300          # Metal1 that joins the gate bars at both ends
STRAP = 290            # Metal2 straps from the source and drain stripes

# Output zone
OUT_SPACE = 6000       # from balun_core to the collector stacks
OUT_BUS = 3500         # height of each output bus, Metal3 with Metal4 over it
IN_STUB = 6000         # width of the input's TopMetal1 from the pin to the gate capacitors
GATE_WIRE = 300        # Metal4 of each buffer gate from its coupling capacitor to its row
MAX_COLUMNS = 4        # capacitor units in a row of the grid
VSS_STRAP = 10000      # Metal5 straps from the vss capacitor plates to the inner rail
OVERLAY_PITCH = 20000  # between the via stacks that join a rail's TopMetal1 overlay to its Metal3


def piece(metal, length, width):
    """A straight piece of a signal wire, in um"""
    return {"metal": metal, "length_um": length / 1000, "width_um": width / 1000}


def spread(counts):
    """One half of a row: the halves of each kind's count, spread evenly along it"""
    halves = {kind: count // 2 for kind, count in counts.items() if count // 2}
    total = sum(halves.values())
    placed = {kind: 0 for kind in halves}
    order = []
    for n in range(total):
        # Take the kind furthest behind its even share at this place
        kind = max(halves, key=lambda k: ((n + 1) * halves[k] / total - placed[k], halves[k]))
        order.append(kind)
        placed[kind] += 1
    return order


def centred_row(matched, others, dummies):
    """A row whose matched kinds share one centre, the unmatched ones split to both sides, dummies at the ends"""
    # Put the odd unit of each kind in the middle; two or more odd kinds can only come near one centre
    odd = [kind for kind, count in matched.items() if count % 2]
    half = spread(matched)
    core = half + odd + half[::-1]
    side = spread(others)
    left = side + [kind for kind, count in others.items() if count % 2]
    row = side[::-1] + core + left
    return ["dummy"] * ((dummies + 1) // 2) + row + ["dummy"] * (dummies // 2)


class Unit:
    """The drawn geometry of one MOS PCell variant"""

    def __init__(self, canvas, kind, w, l, ng):
        self.cell = canvas.device(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        self.kind = kind
        self.stripes = sorted(boxes(self.cell, "metal1"), key=lambda box: box.left)
        self.fingers = sorted(boxes(self.cell, "gatpoly"), key=lambda box: box.left)
        active = boxes(self.cell, "activ")
        if len(self.stripes) != ng + 1 or len(self.fingers) != ng or len(active) != 1:
            raise LayoutError(f"{kind} w={w:g} ng={ng} drew {len(self.stripes)} Metal1 stripes, "
                              f"{len(self.fingers)} gates and {len(active)} Activ shapes")
        self.active = active[0]
        self.width = self.active.right - self.active.left
        self.height = self.active.top - self.active.bottom


class Block:
    def __init__(self, point, core_path):
        self.point = point
        self.canvas = Canvas(CELL)
        self.counts = {}
        self.wires = []
        self.rail_crossings = []
        self.paths = []
        self.core_path = Path(core_path)

    # Read balun_core and its ports
    def load_core(self):
        if not self.core_path.is_file():
            raise LayoutError(f"{self.core_path}: no GDS of balun_core; it is drawn first")
        layout = self.canvas.layout
        layout.read(str(self.core_path))
        self.core = layout.cell(CORE)
        if self.core is None:
            raise LayoutError(f"{self.core_path} holds no cell {CORE}")
        self.core_box = self.core.bbox()

        # Take each port's label and the shape under it, in the cell's own frame, the gates' exit apart
        self.ports = {}
        for metal in ("metal1", "metal2", "metal3", "metal4"):
            drawn = pya.Region(self.core.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
            for shape in self.core.shapes(layout.layer(*LAYERS[f"{metal}.text"])).each(pya.Shapes.STexts):
                text = shape.text
                point = pya.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
                under = [polygon.bbox() for polygon in drawn.interacting(pya.Region(point)).each()]
                if len(under) != 1:
                    raise LayoutError(f"balun_core's label {text.string} lies on {len(under)} {metal} shapes")
                name = "nb_exit" if (text.string, metal) == ("nb", "metal2") else text.string
                self.ports[name] = (metal, under[0])
        missing = {"ce_c", "cb_c", "ce_b", "cb_b", "ce_e", "cb_e", "nb_exit", "vdd"} - set(self.ports)
        if missing:
            raise LayoutError(f"balun_core has no label of {', '.join(sorted(missing))}")

        # Take the mirror axis of the arms from the two collector trunks
        self.core_axis = (self.ports["ce_c"][1].center().x + self.ports["cb_c"][1].center().x) // 2

    # Size the floor plan
    def plan(self):
        point, canvas = self.point, self.canvas
        balun, bias, buffer, inverter = point["balun"], point["bias"], point["buffer"], point["inverter"]
        unit_pf = point["capacitor"]["unit_pf"]
        self.side = snap(design_module.cmim_side(unit_pf) * 1000)
        self.cap = canvas.device("cmim", {"w": f"{self.side / 1000:g}u", "l": f"{self.side / 1000:g}u"})
        self.foot = self.side + 2 * PLATE
        self.pitch = self.side + CAP_SPACE
        couple_side = snap(design_module.cmim_side(buffer["c_couple_unit_pf"]) * 1000)
        self.couple_side = couple_side
        self.couple = canvas.device("cmim", {"w": f"{couple_side / 1000:g}u", "l": f"{couple_side / 1000:g}u"})

        # Order the rows of the grid as the trunks that they feed leave balun_core
        trunks = {"bce": "ce_b", "ecb": "cb_e", "ece": "ce_e", "vb": "cb_b"}
        self.offsets = {net: self.offset(port) for net, port in trunks.items()}
        counts = {"bce": balun["c_base_ce_units"], "ecb": balun["c_couple_units"], "ece": balun["c_bypass_units"],
                  "vb": bias["c_base_units"]}
        order = sorted(counts, key=lambda net: -self.offsets[net])
        self.rows = {"u1": order[0], "u0": order[1], "l0": order[2], "l1": order[3]}
        self.counts_of = counts
        self.columns = max(counts.values())
        if self.columns > MAX_COLUMNS:
            worst = max(counts, key=counts.get)
            raise LayoutError(f"{counts[worst]} capacitor units on {worst} don't fit the floorplan, whose grid "
                              f"holds {MAX_COLUMNS} in a row")
        if inverter["c_gate_units"] > 4:
            raise LayoutError(f"{inverter['c_gate_units']} gate capacitor units don't fit the floorplan, whose "
                              f"column beside the inverter holds 4")
        plates = {self.rows["u0"], self.rows["u1"]}
        if plates not in ({"bce", "ecb"}, {"vb", "ece"}):
            raise LayoutError(f"the trunks of balun_core leave in an order that puts {sorted(plates)} on one side")

        # Size the transistor rows first, since the bias zone sets the height of everything under the grid
        self.plan_bias()
        self.plan_inverter()

        # Stack the zones upwards: rails, bias zone, grid
        self.inner_rail = (RAIL + RAIL_GAP, 2 * RAIL + RAIL_GAP)
        grid_bottom = self.bias_top + EDGE_SPACE
        self.row_y = {"l1": grid_bottom, "l0": grid_bottom + self.pitch}
        self.axis = grid_bottom + self.pitch + self.foot + AXIS_GAP // 2
        self.axis = -(-self.axis // 10) * 10
        self.row_y["u0"] = self.axis + AXIS_GAP // 2
        self.row_y["u1"] = self.row_y["u0"] + self.pitch
        self.height = 2 * self.axis

        # Place the zones left to right: straps, gate capacitors, inverter, grid, channel, balun, outputs
        self.gate_x = 2 * RAIL + RAIL_GAP + EDGE_SPACE
        self.inverter_x = self.gate_x + self.foot + EDGE_SPACE
        self.grid_x = self.inverter_x + self.inverter_width + EDGE_SPACE
        self.grid_right = self.grid_x + (self.columns - 1) * self.pitch + self.foot
        self.resistor_x = self.grid_right + 2000
        self.track_x = {"inner": self.resistor_x + 9000}
        self.track_x["outer"] = self.track_x["inner"] + TRACK + TRACK_SPACE
        self.core_x = self.track_x["outer"] + TRACK + 4000
        bottom, top = self.core_box.bottom, self.core_box.top
        self.core_trans = pya.Trans(3, False, self.core_x - bottom, self.axis + self.core_axis)
        self.core_right = self.core_x + top - bottom
        self.plan_outputs()
        self.width = self.out_right + EDGE_SPACE + RAIL
        if self.bias_right > self.core_right:
            raise LayoutError(f"the bias rows reach x = {self.bias_right / 1000:g} um, past balun_core's right "
                              f"side at {self.core_right / 1000:g} um")

    def offset(self, port):
        """How far above the axis a trunk of balun_core leaves it, after the rotation"""
        _, box = self.ports[port]
        return -(box.center().x - self.core_axis)

    def to_block(self, box):
        """A box of balun_core's frame in the block's"""
        return box.transformed(self.core_trans)

    # Size the bias rows and their channel
    def plan_bias(self):
        point, canvas = self.point, self.canvas
        bias, mirror, pmos, inverter, buffer = (point["bias"], point["mirror_unit"], point["pmos_unit"],
                                                point["inverter"], point["buffer"])
        unit = Unit(canvas, "nmos", mirror["w"], mirror["l"], mirror["ng"])
        pmos_unit = Unit(canvas, "pmos", pmos["w"], pmos["l"], pmos["ng"])
        diode = Unit(canvas, "nmos", bias["inverter_diode_w"], inverter["l"], bias["inverter_diode_ng"])
        buffer_diode = Unit(canvas, "nmos", bias["buffer_diode_w"], buffer["l"], bias["buffer_diode_ng"])

        def stripes(cell, source, drain):
            return [source if k % 2 == 0 else drain for k in range(len(cell.stripes))]

        # Chain the stacked diodes that bias the feed cascode from ncas down to vss
        stack = bias["cascode_bias_units"]
        nodes = ["ncas"] + [f"mcs_{n}" for n in range(1, stack)] + ["vss"]
        kinds = {"ref": (unit, "iref", stripes(unit, "vss", "iref")),
                 "feed": (unit, "iref", stripes(unit, "vss", "nfd")),
                 "cascode": (unit, "ncas", stripes(unit, "nfd", "pb")),
                 "dummy": (unit, "vss", stripes(unit, "vss", "vss"))}
        order = centred_row({"ref": bias["ref_units"], "feed": bias["feed_units"]},
                            {"cascode": bias["feed_cascode_units"], "stack": stack}, bias["mirror_dummies"])
        mirror_row, taken = [], 0
        for kind in order:
            if kind == "stack":
                drain, source = nodes[taken], nodes[taken + 1]
                mirror_row.append((unit, ("nbias", "stack"), drain, stripes(unit, source, drain)))
                taken += 1
                continue
            cell, gate, nets = kinds[kind]
            mirror_row.append((cell, ("nbias", kind), gate, nets))

        # Order the PMOS mirror about one centre
        order = centred_row({"diode": bias["pmos_diode_units"], "inverter": bias["pmos_inverter_units"],
                             "buffer": bias["pmos_buffer_units"]}, {}, bias["pmos_dummies"])
        drains = {"diode": "pb", "inverter": "ninv", "buffer": "nbuf", "dummy": "vdd"}
        pmos_row = [(pmos_unit, ("pmos", kind), "vdd" if kind == "dummy" else "pb",
                     stripes(pmos_unit, "vdd", drains[kind])) for kind in order]

        # Put the small diodes and the inverter diode's cascode in a row of their own
        diodes = ([(diode, ("ndiode", "cascode"), "vdd", stripes(diode, "nid", "ninv"))]
                  * bias["inverter_cascode_units"]
                  + [(diode, ("ndiode", "inverter"), "ninv", stripes(diode, "vss", "nid")),
                     (buffer_diode, ("ndiode", "buffer"), "nbuf", stripes(buffer_diode, "vss", "nbuf"))])
        dummies = bias["diode_dummies"]
        dummy = (diode, ("ndiode", "dummy"), "vss", stripes(diode, "vss", "vss"))
        diode_row = [dummy] * ((dummies + 1) // 2) + diodes + [dummy] * (dummies // 2)

        # Stack the channel's tracks over the inner vss rail, then the rows
        self.channel_nets = ["vdd", "iref", "nfd", "pb", *nodes[:-1], "ninv", "nid", "nbuf"]
        base = 2 * RAIL + RAIL_GAP + 600
        self.channel = {net: (base + n * CHANNEL_PITCH, base + n * CHANNEL_PITCH + CHANNEL_TRACK)
                        for n, net in enumerate(self.channel_nets)}
        self.rows_y = base + len(self.channel_nets) * CHANNEL_PITCH + 1500
        tallest = max(cell.height for cell in (unit, pmos_unit, diode, buffer_diode))
        self.tap_y = self.rows_y + tallest + BAR_GAP + BAR + 700
        self.bias_top = self.tap_y + TAP + 800
        self.bias_rows = [("nmos", mirror_row), ("nmos", diode_row), ("pmos", pmos_row)]

        # Set the rows side by side, then the cascode bias resistor
        x = 2 * RAIL + RAIL_GAP + EDGE_SPACE + 2000
        self.row_x = []
        for _, row in self.bias_rows:
            self.row_x.append(x)
            x += sum(cell.width + UNIT_GAP for cell, *_ in row) + 4000
        self.rcas_x = x
        length = design_module.rppd_length(bias["r_cascode_bias"], point["resistor"]["w_bias"])
        self.rcas = canvas.device("rppd", {"w": f"{point['resistor']['w_bias']:g}u", "l": f"{length:g}u", "b": "0"})
        self.bias_right = x + snap(length * 1000) + 3000

    # Size the inverter
    def plan_inverter(self):
        inverter = self.point["inverter"]
        self.nmos = Unit(self.canvas, "nmos", inverter["wn"], inverter["l"], inverter["ngn"])
        self.pmos = Unit(self.canvas, "pmos", inverter["wp"], inverter["l"], inverter["ngp"])
        self.inverter_width = 10000 + max(self.nmos.width, self.pmos.width) + 3600

    # Size the output zone of one half; the other half is its mirror image about the axis
    def plan_outputs(self):
        point = self.point
        buffer, bias, resistor = point["buffer"], point["bias"], point["resistor"]
        self.buffer = Unit(self.canvas, "nmos", buffer["w"], buffer["l"], buffer["ng"])
        self.rg_length = snap(design_module.rppd_length(bias["r_gate_buffer"], resistor["w_bias"]) * 1000)
        self.rg = self.canvas.device("rppd", {"w": f"{resistor['w_bias']:g}u", "l": f"{self.rg_length / 1000:g}u",
                                              "b": "0"})
        self.rd_length = snap(design_module.rppd_length(buffer["rd"], buffer["rd_w"]) * 1000)
        self.rd = self.canvas.device("rppd", {"w": f"{buffer['rd_w']:g}u", "l": f"{self.rd_length / 1000:g}u",
                                              "b": "0"})
        self.rd_w = snap(buffer["rd_w"] * 1000)

        self.vdd_link_x = self.core_right + 800
        self.nbuf_x = self.core_right + 3000
        self.out_x = self.core_right + OUT_SPACE
        self.couple_x = self.out_x + STACK + 3000 + PLATE
        self.tab_x = self.couple_x + self.couple_side + PLATE
        self.gate_x_wire = self.tab_x + 1000
        self.rg_x = self.gate_x_wire + 2500
        self.buffer_x = self.rg_x + 3500
        units = buffer["ce_units"] + buffer["dummies"]
        if buffer["cb_units"] != buffer["ce_units"]:
            raise LayoutError(f"the buffers have {buffer['ce_units']} and {buffer['cb_units']} units, which can't be "
                              f"drawn as mirror images")
        self.buffer_pitch = self.buffer.width + 1000
        self.rd_x = self.buffer_x + units * self.buffer_pitch + 1500
        self.out_right = self.rd_x + self.rd_w + 3000

    # Draw the rails: an outer vdd and an inner vss, along the bottom, the left side and the top
    def draw_rails(self):
        canvas, width, height = self.canvas, self.width, self.height
        for bottom, top in ((0, RAIL), (height - RAIL, height)):
            canvas.box("metal3", 0, bottom, width, top)
        canvas.box("metal3", 0, 0, RAIL, height)
        inner = RAIL + RAIL_GAP
        for bottom, top in ((inner, inner + RAIL), (height - inner - RAIL, height - inner)):
            canvas.box("metal3", inner, bottom, width, top)
        canvas.box("metal3", inner, inner, inner + RAIL, height - inner)
        canvas.label("metal3", "vdd", RAIL // 2, height // 2)
        canvas.label("metal3", "vss", inner + RAIL // 2, height // 2)
        self.wire("outer vdd rail", "vdd", "metal3", RAIL, "supply", 1.0)
        self.wire("inner vss rail", "vss", "metal3", RAIL, "supply", 1.0)

    def path(self, net, name, pieces):
        """A signal wire in series pieces, for the own check of its resistance"""
        self.paths.append({"net": net, "path": name, "pieces": pieces})

    def wire(self, name, net, metal, width, branch, share, cuts=None, via=None):
        """A wire that carries bias current, for the current-density check"""
        row = {"wire": name, "net": net, "metal": metal, "width_um": width / 1000, "branch": branch,
               "share": share}
        if cuts is not None:
            row.update(cuts=cuts, via=via)
        self.wires.append(row)

    def bridge(self, x, width, low, high, lower_rail=True):
        """Metal4 from a Metal3 wire across the inner vss rail into the outer vdd rail, at x"""
        canvas = self.canvas
        if lower_rail:
            rail = (0, RAIL)
            canvas.box("metal4", x, rail[0] + 500, x + width, high)
            canvas.cuts("via3", (x, rail[0] + 500, x + width, rail[1] - 500))
            canvas.cuts("via3", (x, low, x + width, high))
        else:
            rail = (self.height - RAIL, self.height)
            canvas.box("metal4", x, low, x + width, rail[1] - 500)
            canvas.cuts("via3", (x, rail[0] + 500, x + width, rail[1] - 500))
            canvas.cuts("via3", (x, low, x + width, high))

    # Place balun_core, turned so that its arms mirror about the block's axis
    def place_core(self):
        canvas = self.canvas
        canvas.top.insert(pya.CellInstArray(self.core.cell_index(), self.core_trans))
        self.counts["balun_core"] = 1

        # Tie its ring to both inner vss rails, on Metal1 and Metal2 from the ring's sides
        ring = self.to_block(self.core_box)
        x = ring.right - 6000
        inner = RAIL + RAIL_GAP
        for low, high, outside in ((inner + RAIL - 3000, ring.bottom + 700, (inner + RAIL, ring.bottom - 500)),
                                   (ring.top - 700, self.height - inner - RAIL + 3000,
                                    (ring.top + 500, self.height - inner - RAIL))):
            canvas.box("metal1", x, low, x + 2000, high)
            canvas.box("metal2", x, outside[0], x + 2000, outside[1])
            canvas.cuts("via1", (x, outside[0] + 100, x + 2000, outside[1] - 100))
        canvas.stack("metal1", "metal3", (x, inner + RAIL - 2500, x + 2000, inner + RAIL - 500))
        canvas.stack("metal1", "metal3", (x, self.height - inner - RAIL + 500, x + 2000,
                                          self.height - inner - RAIL + 2500))

        # Run the loads' vdd out over the ring's right side and to both vdd rails
        _, track = self.ports["vdd"]
        track = self.to_block(track)
        link = self.vdd_link_x
        canvas.box("metal3", track.left, self.axis - 500, link + 1200, self.axis + 500)
        top = self.height - inner - RAIL - 1000
        bottom = self.bias_top + 1000
        canvas.box("metal3", link, bottom, link + 1200, top)
        self.bridge(link, 1200, bottom, bottom + 1500)
        self.rail_crossings.append((link, link + 1200, "vdd link"))
        self.bridge(link, 1200, top - 1500, top, lower_rail=False)
        self.wire("vdd link to the collector loads", "vdd", "metal3", 1000, "arms", 1.0)
        self.wire("ring tie to a vss rail", "vss", "metal1", 2000, "arms", 1.0)

    # Draw the capacitor grid and the gate capacitors
    def draw_grid(self):
        canvas, side, foot = self.canvas, self.side, self.foot
        self.plates = {}
        for key, net in self.rows.items():
            count = self.counts_of[net]
            y = self.row_y[key]
            first = self.columns - count
            for column in range(first, self.columns):
                x = self.grid_x + column * self.pitch
                canvas.place(self.cap, x + PLATE, y + PLATE)
                self.counts["cmim"] = self.counts.get("cmim", 0) + 1
            left, right = self.grid_x + first * self.pitch, self.grid_x + (self.columns - 1) * self.pitch + foot

            # Join the plates of the row: Metal5 under it, TopMetal1 over it
            canvas.box("metal5", left, y, right, y + foot)
            canvas.box("topmetal1", left + PLATE + 515, y + PLATE + 515, right - PLATE - 515, y + PLATE + side - 515)
            self.plates[key] = (left, y, right, y + foot)

        # Join the top plates of the two rows on the inverter output's side, and the bottom plates on the other
        self.o1_side = "u" if self.rows["u0"] in ("bce", "ecb") else "l"
        for inner, outer in (("u0", "u1"), ("l0", "l1")):
            a, b = self.plates[inner], self.plates[outer]
            left, right = max(a[0], b[0]), min(a[2], b[2])
            low, high = min(a[3], b[3]), max(a[1], b[1])
            if inner[0] == self.o1_side:
                canvas.box("topmetal1", left + PLATE + 515, low - PLATE - 515 - 100, right - PLATE - 515,
                           high + PLATE + 515 + 100)
            else:
                canvas.box("metal5", left, low - 100, right, high + 100)

        # Tie the vss plates to the inner vss rail through Metal5 straps, one for each column
        vss = "l" if self.o1_side == "u" else "u"
        outer = self.plates[f"{vss}1"]
        inner = RAIL + RAIL_GAP
        for column in range(self.columns - self.counts_of[self.rows[f"{vss}1"]], self.columns):
            x = snap(self.grid_x + column * self.pitch + foot / 2 - VSS_STRAP / 2)
            self.rail_crossings.append((x, x + VSS_STRAP, "vss strap"))
            if vss == "l":
                canvas.box("metal5", x, inner + 500, x + VSS_STRAP, outer[1] + 100)
                canvas.stack("metal3", "metal5", (x, inner + 500, x + VSS_STRAP, inner + RAIL - 500))
            else:
                canvas.box("metal5", x, outer[3] - 100, x + VSS_STRAP, self.height - inner - 500)
                canvas.stack("metal3", "metal5", (x, self.height - inner - RAIL + 500, x + VSS_STRAP,
                                                  self.height - inner - 500))

        # Stack the gate capacitors about the axis: in on their top plates, gn on their bottom plates
        units = self.point["inverter"]["c_gate_units"]
        places = [self.row_y[key] for key in ("u0", "l0", "u1", "l1")[:units]]
        x = self.gate_x
        for y in places:
            canvas.place(self.cap, x + PLATE, y + PLATE)
            self.counts["cmim"] = self.counts.get("cmim", 0) + 1
        low, high = min(places), max(places) + foot
        canvas.box("metal5", x, low, x + foot, high)
        canvas.box("topmetal1", x + PLATE + 515, low + PLATE + 515, x + PLATE + side - 515, high - PLATE - 515)
        self.gate_plate = (x, low, x + foot, high)

    # Draw the channel: each row's top plate down a TopMetal1 track to the trunk that it feeds
    def draw_channel(self):
        canvas = self.canvas
        trunks = {"bce": "ce_b", "ecb": "cb_e", "ece": "ce_e", "vb": "cb_b"}
        if {self.rows["u0"], self.rows["l0"]} != {"bce", "vb"}:
            raise LayoutError(f"the inner trunks of balun_core feed {self.rows['u0']} and {self.rows['l0']}, "
                              f"not bce and vb, so rbce can't join them across the axis")
        self.connectors = {}
        spots = {}
        for key, net in self.rows.items():
            upper = key.startswith("u")
            position = "inner" if key.endswith("0") else "outer"
            x = self.track_x[position]
            left, bottom, right, top = self.plates[key]
            plate = (bottom + PLATE + 515, top - PLATE - 515)
            y = self.axis + self.offsets[net]
            metal = self.plate_metal(net)

            # Take the connector from the plate's edge nearest the axis, on the metal of the row's own plates
            reach = 25000 if position == "inner" else 8000
            low, high = (plate[0], plate[0] + reach) if upper else (plate[1] - reach, plate[1])
            canvas.box(metal, right - PLATE - 2000, low, x + TRACK, high)
            self.connectors[net] = (low, high)

            # Run the track to the trunk's height and stack down to Metal4 there
            canvas.box(metal, x, min(low, y - STACK // 2), x + TRACK, max(high, y + STACK // 2))
            canvas.stack("metal4", metal, (x, y - STACK // 2, x + TRACK, y + STACK // 2))
            spots[net] = (x, y)

        # Keep each stub clear of the other side's stack, which it passes under
        for net, (x, y) in spots.items():
            for other, (other_x, other_y) in spots.items():
                if other_x > x and abs(other_y - y) < STACK // 2 + STUB // 2 + 600:
                    raise LayoutError(f"the Metal4 stub of {net} at y = {(y - self.axis) / 1000:g} um passes the "
                                      f"stack of {other} at {(other_y - self.axis) / 1000:g} um from the axis")

        # Take each stub into balun_core along its trunk
        for net, (x, y) in spots.items():
            _, trunk = self.ports[trunks[net]]
            trunk = self.to_block(trunk)
            width = min(trunk.height(), STUB)
            canvas.box("metal4", x, y - STUB // 2, self.core_x - 1000, y + STUB // 2)
            canvas.box("metal4", self.core_x - 1500, y - width // 2, trunk.left + width, y + width // 2)

        self.draw_base_resistors()

    def plate_metal(self, net):
        """The metal of a grid row's own plates: Metal5 under the inverter output's top plates, else TopMetal1"""
        return "metal5" if net in ("bce", "ecb") else "topmetal1"

    def draw_base_resistors(self):
        """rbce across the axis between the inner connectors, and rbb from vb to vdd"""
        canvas, point = self.canvas, self.point
        bias, width = point["bias"], point["resistor"]["w_bias"]
        upper = self.rows["u0"]
        x = self.resistor_x + 1000
        length = snap(design_module.rppd_length(bias["r_base_ce"], width) * 1000)
        cell = canvas.device("rppd", {"w": f"{width:g}u", "l": f"{length / 1000:g}u", "b": "0"})
        bottom = self.axis - length // 2
        canvas.place(cell, x, bottom)
        self.counts["rppd"] = self.counts.get("rppd", 0) + 1
        pads = {"bottom": bottom - 280, "top": bottom + length + 280}
        nets = {"top": upper, "bottom": "vb" if upper == "bce" else "bce"}
        for end, y in pads.items():
            low, high = self.connectors[nets[end]]
            metal = self.plate_metal(nets[end])
            if abs(y - self.axis) > max(abs(low - self.axis), abs(high - self.axis)) - STACK // 2:
                raise LayoutError(f"rbce's {end} pad at {(y - self.axis) / 1000:g} um from the axis is past the "
                                  f"connector of {nets[end]}, which rbce of {length / 1000:g} um outgrows")

            # Reach a pad that lies nearer the axis than the connector on the connector's own metal
            if not low + STACK // 2 <= y <= high - STACK // 2:
                canvas.box(metal, x - 950, min(y - STACK // 2, low), x + 1450, max(y + STACK // 2, high))
            canvas.stack("metal1", metal, (x - 950, y - STACK // 2, x + 1450, y + STACK // 2))

        # Put rbb on the vb side, its vb pad on the connector and its vdd pad on a Metal4 wire to the rails
        length = snap(design_module.rppd_length(bias["r_base_supply"], width) * 1000)
        cell = canvas.device("rppd", {"w": f"{width:g}u", "l": f"{length / 1000:g}u", "b": "0"})
        x = self.resistor_x + 5500
        low, high = self.connectors["vb"]
        up = self.rows["u0"] == "vb"
        if up:
            vb_pad = low + STACK // 2 + 200
            bottom = vb_pad + 280
            vdd_pad = bottom + length + 280
        else:
            vb_pad = high - STACK // 2 - 200
            bottom = vb_pad - 280 - length
            vdd_pad = bottom - 280
        canvas.place(cell, x, bottom)
        self.counts["rppd"] += 1
        canvas.stack("metal1", "topmetal1", (x - 950, vb_pad - STACK // 2, x + 1450, vb_pad + STACK // 2))
        canvas.stack("metal1", "metal4", (x - 500, vdd_pad - 700, x + 1000, vdd_pad + 700))
        inner = RAIL + RAIL_GAP
        if up:
            canvas.box("metal4", x - 500, vdd_pad, x + 1000, self.height - 500)
            canvas.cuts("via3", (x - 500, self.height - RAIL + 500, x + 1000, self.height - 500))
        else:
            canvas.box("metal4", x - 500, 500, x + 1000, vdd_pad)
            canvas.cuts("via3", (x - 500, 500, x + 1000, RAIL - 500))
        self.rail_crossings.append((x - 500, x + 1000, "rbb"))

    # Draw the inverter: both transistors with gate bars at both ends of their fingers, joined in a Metal1 ring
    def ringed(self, unit, x0, y0, up, down, tap, tapped):
        """A finger array whose odd stripes go up on Metal2 straps to up[1] and even ones down to down[1]

        up and down are (net, bus bottom, bus top); tap is the y of a tap strip that the straps of the
        tapped net cross and tie to.
        Return the x of the straps of each net and the ring's Metal1 box.
        """
        canvas = self.canvas
        active = unit.active
        dx, dy = x0 - active.left, y0 - active.bottom
        canvas.place(unit.cell, dx, dy)
        self.counts[unit.kind] = self.counts.get(unit.kind, 0) + 1
        width, height = unit.width, unit.height
        top_bar = (y0 + height + BAR_GAP, y0 + height + BAR_GAP + BAR)
        bottom_bar = (y0 - BAR_GAP - BAR, y0 - BAR_GAP)
        first, last = unit.fingers[0].left + dx, unit.fingers[-1].right + dx

        # Extend every finger to both bars and contact both bars along their length
        for finger in unit.fingers:
            canvas.box("gatpoly", finger.left + dx, bottom_bar[0], finger.right + dx, y0 + 10)
            canvas.box("gatpoly", finger.left + dx, y0 + height - 10, finger.right + dx, top_bar[1])
        for bar in (top_bar, bottom_bar):
            canvas.box("gatpoly", first, bar[0], last, bar[1])
            canvas.cuts("cont", (first, bar[0], last, bar[1]), 70, 70)
            canvas.box("metal1", x0 - 600, bar[0] + 20, x0 + width + 600, bar[1] - 20)
        ring = (x0 - 600, bottom_bar[0] + 20, x0 + width + 600, top_bar[1] - 20)
        canvas.box("metal1", x0 - 600, ring[1], x0 - 300, ring[3])
        canvas.box("metal1", x0 + width + 300, ring[1], x0 + width + 600, ring[3])

        # Lift each stripe onto a Metal2 strap to its bus
        straps = {up[0]: [], down[0]: []}
        for k, stripe in enumerate(unit.stripes):
            centre = (stripe.left + stripe.right) // 2 + dx
            pad = (centre - 105, y0 + 300, centre + 105, y0 + height - 300)
            canvas.box("metal1", *pad)
            canvas.cuts("via1", pad, 10, 50)
            net, low, high = up if k % 2 else down
            if k % 2:
                canvas.box("metal2", centre - STRAP // 2, y0 + 300, centre + STRAP // 2, high)
            else:
                canvas.box("metal2", centre - STRAP // 2, low, centre + STRAP // 2, y0 + height - 300)
            if net == tapped:
                canvas.cuts("via1", (centre - STRAP // 2, tap + 160, centre + STRAP // 2, tap + TAP - 160))
            canvas.cuts("via2", (centre - STRAP // 2, low, centre + STRAP // 2, high))
            straps[net].append(centre)
        return straps, ring

    def draw_inverter(self):
        canvas, point = self.canvas, self.point
        nmos, pmos = self.nmos, self.pmos
        axis, x0 = self.axis, self.inverter_x + 10000
        o1 = (axis - INV_BUS // 2, axis + INV_BUS // 2)
        yn = o1[0] - 600 - BAR - BAR_GAP - nmos.height
        yp = o1[1] + 600 + BAR + BAR_GAP

        # Put a tap strip and the supply bus beyond the outer gate bar of each transistor
        n_tap = yn - BAR_GAP - BAR - 600 - TAP
        vss = (n_tap - 600 - INV_BUS, n_tap - 600)
        p_tap = yp + pmos.height + BAR_GAP + BAR + 600
        vdd = (p_tap + TAP + 600, p_tap + TAP + 600 + INV_BUS)
        n_straps, n_ring = self.ringed(nmos, x0, yn, ("o1",) + o1, ("vss",) + vss, n_tap, "vss")
        p_straps, p_ring = self.ringed(pmos, x0, yp, ("vdd",) + vdd, ("o1",) + o1, p_tap, "vdd")
        self.tap(x0 - 300, n_tap, nmos.width + 600, "ptap1")
        self.tap(x0 - 300, p_tap, pmos.width + 600, "ntap1")
        canvas.box("nwell", x0 - 400, yp - 310, x0 + pmos.width + 400, p_tap + TAP + 400)

        # Run the buses: o1 from RF to the grid, vss and vdd out to the left straps
        o1_row = "u0" if self.o1_side == "u" else "l0"
        plate = self.plates[o1_row]
        end = plate[0] - 1500
        canvas.box("metal3", self.inverter_x + 6000, o1[0], end, o1[1])

        # Lift o1 to the top plates of its rows beside the grid, in the gap about the axis
        canvas.stack("metal3", "topmetal1", (end - 3000, o1[0], end, o1[1]))
        into = plate[1] + PLATE + 515 + 3000 if self.o1_side == "u" else plate[3] - PLATE - 515 - 3000
        canvas.box("topmetal1", end - 3000, min(o1[0], into), plate[0] + PLATE + 515 + 3000, max(o1[1], into))

        # Double the o1 bus on Metal4 from the transistors to the grid, joined every 10 um
        start = self.inverter_x + 9000
        canvas.box("metal4", start, o1[0], end, o1[1])
        for x in range(start, end - 3000, 10000):
            canvas.cuts("via3", (x, o1[0], x + 2000, o1[1]))
        right = max(p_ring[2], n_ring[2]) + 600
        inner = RAIL + RAIL_GAP
        canvas.box("metal3", inner, vss[0], right, vss[1])
        canvas.box("metal3", inner + RAIL + 1500, vdd[0], right, vdd[1])
        canvas.box("metal4", 500, vdd[0], inner + RAIL + 3500, vdd[1])
        bridge_cuts = min(canvas.cuts("via3", (500, vdd[0], RAIL - 500, vdd[1])),
                          canvas.cuts("via3", (inner + RAIL + 1500, vdd[0], inner + RAIL + 3500, vdd[1])))

        # Feed the PMOS gate from in and the NMOS gate from gn, both on the left side of their rings
        rf = self.draw_rf(o1)
        in_stack = (self.inverter_x, rf - 600, self.inverter_x + 5400, yp + pmos.height // 2 + 2000)
        cuts = canvas.stack("metal1", "topmetal1", in_stack)
        canvas.box("metal1", in_stack[2] - 100, yp + pmos.height // 2 - 2000, x0 - 300, yp + pmos.height // 2 + 2000)
        plate = self.gate_plate
        canvas.box("topmetal1", plate[2] - PLATE - 2000, in_stack[1], in_stack[2], in_stack[3])

        # List the input's wire from its pin to the PMOS gate ring, for the own check of its resistance
        tm1 = (plate[0] + PLATE + 515, plate[2] - PLATE - 515)
        self.path("in", "pin to the PMOS gate ring", [
            piece("topmetal1", tm1[0] - 1500, IN_STUB),
            piece("topmetal1", tm1[1] - tm1[0], plate[3] - plate[1] - 2 * PLATE - 1030),
            piece("topmetal1", in_stack[2] - tm1[1], in_stack[3] - in_stack[1]),
            *[{"via": cut, "cuts": count} for cut, count in cuts.items()],
            piece("metal1", x0 - 300 - in_stack[2], 4000)])
        middle = yn + nmos.height // 2
        gn_stack = (self.inverter_x, middle - 1200, self.inverter_x + 2400, middle + 1200)
        canvas.stack("metal1", "metal5", gn_stack)
        canvas.box("metal5", plate[2] - 100, gn_stack[1], gn_stack[2], gn_stack[3])
        canvas.box("metal1", gn_stack[2] - 100, middle - 300, x0 - 300, middle + 300)
        self.draw_rgn(gn_stack)
        self.inverter_rows = (vss, vdd)

        # Count the inverter's wires for the current-density check
        cuts = (nmos.height - 600 - 100 + 220) // 410
        for device, nets in (("NMOS", ("o1", "vss")), ("PMOS", ("vdd", "o1"))):
            fingers = point["inverter"]["ngn" if device == "NMOS" else "ngp"]
            for net, role in zip(nets, ("drain", "source") if device == "NMOS" else ("source", "drain")):
                self.wire(f"inverter {device} {role} strap", net, "metal2", STRAP, "inverter", 2 / fingers,
                          cuts, "via1")
        self.wire("inverter o1 bus", "o1", "metal3", INV_BUS, "inverter", 1.0)
        self.wire("inverter vss bus", "vss", "metal3", INV_BUS, "inverter", 1.0)
        self.wire("inverter vdd bus", "vdd", "metal3", INV_BUS, "inverter", 1.0)
        self.wire("inverter vdd bridge over the vss strap", "vdd", "metal4", INV_BUS, "inverter", 1.0,
                  bridge_cuts, "via3")

    def tap(self, x, y, width, kind):
        """A tap strip of the kit's ptap1 or ntap1, width long and TAP high"""
        cell = self.canvas.device(kind, {"w": f"{width / 1000:g}u", "l": f"{TAP / 1000:g}u"})
        self.canvas.place(cell, x, y)
        self.counts[kind] = self.counts.get(kind, 0) + 1

    def draw_rf(self, o1):
        """RF beside the inverter: its lower pad on the o1 bus, its upper pad on in; return the upper pad's y"""
        canvas, point = self.canvas, self.point
        width = snap(point["resistor"]["w_signal"] * 1000)
        length = snap(design_module.rppd_length(point["inverter"]["rf"], point["resistor"]["w_signal"]) * 1000)
        cell = canvas.device("rppd", {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "b": "0"})
        x, y = self.inverter_x + 6500, o1[0] + 1000 + 280
        canvas.place(cell, x, y)
        self.counts["rppd"] = self.counts.get("rppd", 0) + 1
        canvas.stack("metal1", "metal3", (x + 20, y - 430, x + width - 20, y - 130))
        upper = y + length + 280
        canvas.box("metal1", self.inverter_x + 5300, upper - 150, x + width - 20, upper + 150)
        if upper + 300 > o1[1]:
            raise LayoutError(f"RF of {length / 1000:g} um reaches past the o1 bus beside it")
        return upper

    def draw_rgn(self, gn_stack):
        """rgn from the gn stack down to a Metal4 riser of the bias channel's ninv track"""
        canvas, point = self.canvas, self.point
        width = point["resistor"]["w_bias"]
        length = snap(design_module.rppd_length(point["bias"]["r_gate_inverter"], width) * 1000)
        cell = canvas.device("rppd", {"w": f"{width:g}u", "l": f"{length / 1000:g}u", "b": "0"})
        x = self.inverter_x + 950
        top = gn_stack[1] - 1500
        y = top - 280 - length
        bottom = y - 280
        if bottom - 1200 < self.bias_top:
            raise LayoutError(f"rgn of {length / 1000:g} um doesn't fit between the inverter and the bias rows")
        canvas.place(cell, x, y)
        self.counts["rppd"] = self.counts.get("rppd", 0) + 1
        canvas.box("metal1", x + 20, top - 150, x + 480, gn_stack[1] + 100)
        canvas.stack("metal1", "metal4", (x - 500, bottom - 700, x + 1000, bottom + 700))
        self.riser("ninv", x - 500, x + 1000, bottom)

    # Draw the bias rows over their channel
    def draw_bias(self):
        canvas = self.canvas
        self.stubs = {net: [] for net in self.channel_nets + ["vss"]}
        y0 = self.rows_y
        for (kind, row), x in zip(self.bias_rows, self.row_x):
            left = x
            for unit, tag, gate, nets in row:
                self.bias_unit(unit, tag, gate, nets, x, y0)
                x += unit.width + UNIT_GAP
            right = x - UNIT_GAP + GATE_STUB + 600

            # Put a tap strip over the row and tie it to its supply at the row's left end
            net = "vdd" if kind == "pmos" else "vss"
            self.tap(left - 1500, self.tap_y, right - left + 1500, "ntap1" if kind == "pmos" else "ptap1")
            self.stub(net, left - 1000, self.tap_y + 160, self.tap_y + TAP - 160)
            if kind == "pmos":
                canvas.box("nwell", left - 1900, y0 - 400, right + 400, self.tap_y + TAP + 400)
                middle = (left + right) // 2
                for spot in (left - 500, middle, right - 1500):
                    spot = self.clear_spot(spot, 1000)
                    self.bridge(spot, 1000, *self.channel["vdd"])
                    self.rail_crossings.append((spot, spot + 1000, "vdd bridge"))
                    self.stubs["vdd"].append((spot, spot + 1000))

        # Lay the cascode bias resistor along the row band, turned a quarter, with both pads down to the channel
        length = self.rcas.bbox().height() - 1220
        px, py = self.rcas_x + length + 500, y0 + 1000
        canvas.place(self.rcas, px, py, rotation=1)
        self.counts["rppd"] = self.counts.get("rppd", 0) + 1
        width = snap(self.point["resistor"]["w_bias"] * 1000)
        for net, (low, high) in (("ncas", (px - length - 430, px - length - 130)), ("vdd", (px + 130, px + 430))):
            self.stub(net, (low + high) // 2, py + 20, py + width - 20)

    def bias_unit(self, unit, tag, gate, nets, x, y0):
        """One unit of a bias row, its stripes and gate taken down to the channel on Metal2 stubs"""
        canvas = self.canvas
        active = unit.active
        dx, dy = x - active.left, y0 - active.bottom
        canvas.place(unit.cell, dx, dy, tag)
        self.counts[unit.kind] = self.counts.get(unit.kind, 0) + 1
        top = y0 + unit.height
        bar = (top + BAR_GAP, top + BAR_GAP + BAR)
        first = unit.fingers[0].left + dx
        last = max(unit.fingers[-1].right + dx, first + 300)
        for finger in unit.fingers:
            canvas.box("gatpoly", finger.left + dx, top - 10, finger.right + dx, bar[1])
        canvas.box("gatpoly", first, bar[0], last, bar[1])
        canvas.cuts("cont", (first, bar[0], last, bar[1]), 70, 70)
        spot = x + unit.width + GATE_STUB
        canvas.box("metal1", first, bar[0] + 20, spot + STRAP // 2, bar[1] - 20)
        self.stub(gate, spot, bar[0] + 20, bar[1] - 20)
        for stripe, net in zip(unit.stripes, nets):
            centre = (stripe.left + stripe.right) // 2 + dx
            pad = (centre - 105, y0 + 200, centre + 105, y0 + 900)
            canvas.box("metal1", *pad)
            self.stub(net, centre, y0 + 200, y0 + 900)

    def stub(self, net, centre, low, high):
        """A via1 on Metal1 at [low, high] and a Metal2 stub from there down to the net's channel track"""
        canvas = self.canvas
        canvas.cuts("via1", (centre - STRAP // 2, low, centre + STRAP // 2, high), 50, 35)
        if net == "vss":
            bottom = 2 * RAIL + RAIL_GAP - 700
            canvas.box("metal2", centre - STRAP // 2, bottom, centre + STRAP // 2, high)
            canvas.cuts("via2", (centre - STRAP // 2, bottom, centre + STRAP // 2, bottom + 500))
        else:
            track = self.channel[net]
            canvas.box("metal2", centre - STRAP // 2, track[0], centre + STRAP // 2, high)
            canvas.cuts("via2", (centre - STRAP // 2, track[0], centre + STRAP // 2, track[1]), 50, 55)
        self.stubs[net].append((centre - STRAP // 2, centre + STRAP // 2))

    def riser(self, net, left, right, end):
        """A Metal4 wire from a channel track up to end, with its via3 on the track"""
        canvas = self.canvas
        track = self.channel[net]
        canvas.box("metal4", left, track[0], right, end)
        canvas.cuts("via3", (left, track[0], right, track[1]), 50, 55)
        self.stubs[net].append((left, right))

    def draw_tracks(self):
        """Each channel track from its first stub or riser to its last"""
        for net, spans in self.stubs.items():
            if net == "vss":
                continue
            if len(spans) < 2:
                raise LayoutError(f"the bias channel's net {net} has {len(spans)} connection, so it joins nothing")
            track = self.channel[net]
            self.canvas.box("metal3", min(left for left, _ in spans) - 100, track[0],
                            max(right for _, right in spans) + 100, track[1])

    # Draw both output paths, the lower one as the mirror image of the upper one about the axis
    def draw_outputs(self):
        canvas = self.canvas
        upper = "ce" if self.offset("ce_c") > 0 else "cb"
        lower = "cb" if upper == "ce" else "ce"
        if self.offset(f"{lower}_c") >= 0:
            raise LayoutError("both collector trunks of balun_core leave above its axis")
        ports = self.point["ports"]
        names = {arm: {"collector": f"c{arm}", "gate": f"g{arm}",
                       "out": "outp" if ports["outp"] == arm else "outn"} for arm in ("ce", "cb")}
        for arm, trans in ((upper, pya.Trans()), (lower, pya.Trans(0, True, 0, 2 * self.axis))):
            canvas.trans = trans
            self.draw_output(arm, upper, names[arm])
        canvas.trans = pya.Trans()

        # Join the two gate resistors' nbuf pads across the axis and feed them from the channel on Metal2
        axis, x = self.axis, self.rg_x
        canvas.box("metal1", x + 20, axis - 1700, x + 480, axis + 1700)
        canvas.cuts("via1", (x + 20, axis - 300, x + 480, axis + 300))
        canvas.box("metal2", self.nbuf_x, axis - 300, x + 480, axis + 300)
        track = self.channel["nbuf"]
        canvas.box("metal2", self.nbuf_x, track[0], self.nbuf_x + 600, axis + 300)
        canvas.cuts("via2", (self.nbuf_x, track[0], self.nbuf_x + 600, track[1]), 50, 55)
        self.stubs["nbuf"].append((self.nbuf_x, self.nbuf_x + 600))

    def draw_output(self, arm, upper, names):
        """One output path in the upper half's frame: collector, coupling capacitor, gate resistor, buffer and
        drain load"""
        canvas, point, axis = self.canvas, self.point, self.axis
        buffer = point["buffer"]
        tag = ("outpath", arm)
        offset = self.offset(f"{upper}_c")

        # Take the collector out of balun_core on Metal4 and up to TopMetal1 beside the capacitor
        _, trunk = self.ports[f"{upper}_c"]
        trunk = self.to_block(trunk)
        y = axis + offset
        canvas.box("metal4", trunk.right - TRUNK_STUB, y - TRUNK_STUB // 2, self.core_right + 600,
                   y + TRUNK_STUB // 2)
        stack_y = axis + max(offset, STACK // 2 + 1000)
        canvas.box("metal4", self.core_right + 500, y - STUB // 2, self.out_x + STACK, y + STUB // 2)
        canvas.box("metal4", self.out_x, min(y - STUB // 2, stack_y - STACK // 2), self.out_x + STACK,
                   max(y + STUB // 2, stack_y + STACK // 2))
        canvas.stack("metal4", "topmetal1", (self.out_x, stack_y - STACK // 2, self.out_x + STACK,
                                               stack_y + STACK // 2))
        canvas.label("metal4", names["collector"], self.core_right + 1500, y)

        # Place the coupling capacitor with its top plate on the collector and its bottom plate on the gate
        side = self.couple_side
        mim = (self.couple_x, axis + 3000 + PLATE)
        canvas.place(self.couple, *mim, tag)
        self.counts["cmim"] = self.counts.get("cmim", 0) + 1
        canvas.box("topmetal1", self.out_x, stack_y - STACK // 2, mim[0] + 515 + 2000, mim[1] + 515 + 2000)
        tab = (self.tab_x - 100, mim[1] + side - 2400, self.tab_x + 1900, mim[1] + side)
        canvas.box("metal5", *tab)
        canvas.cuts("via4", (self.tab_x + 500, tab[1], self.tab_x + 1500, tab[3]))

        # Draw the buffer row under the inner vss rail, its drains down to the output bus
        unit = self.buffer
        rail = self.height - 2 * RAIL - RAIL_GAP
        y_b = rail - 2500 - unit.height
        bar = (y_b - BAR_GAP - BAR, y_b - BAR_GAP)
        out_bus = (bar[0] - 600 - OUT_BUS, bar[0] - 600)
        tap_y = y_b + unit.height + BAR_GAP + BAR + 300
        units = ["dummy"] * ((buffer["dummies"] + 1) // 2) + [arm] * buffer[f"{arm}_units"] \
            + ["dummy"] * (buffer["dummies"] // 2)
        active = []
        for n, kind in enumerate(units):
            x = self.buffer_x + n * self.buffer_pitch
            self.buffer_unit(unit, x, y_b, kind, ("buffer", kind), rail, out_bus, tap_y)
            if kind != "dummy":
                active.append(x)
        first = min(active) - unit.active.left + unit.fingers[0].left
        last = max(active) - unit.active.left + unit.fingers[-1].right
        canvas.box("gatpoly", first, bar[0], last, bar[1])
        canvas.cuts("cont", (first, bar[0], last, bar[1]), 70, 70)
        wire = (self.tab_x + 500, self.tab_x + 1500)
        canvas.box("metal1", wire[0], bar[0] + 20, last, bar[1] - 20)
        row_end = self.buffer_x + (len(units) - 1) * self.buffer_pitch + unit.width
        self.tap(self.buffer_x - 500, tap_y, row_end - self.buffer_x + 1000, "ptap1")

        # Run the gate up from the capacitor's tab to the bar, and to the gate resistor near the axis
        rg_y = axis + 1500 + 280
        pad = rg_y + self.rg_length + 280
        # Keep the long run of the gate narrow for its capacitance; it carries no bias current
        narrow = ((wire[0] + wire[1]) // 2 - GATE_WIRE // 2, (wire[0] + wire[1]) // 2 + GATE_WIRE // 2)
        canvas.box("metal4", wire[0], tab[1], wire[1], tab[3])
        canvas.box("metal4", narrow[0], min(tab[1], pad - 500), narrow[1], bar[1] + 700)
        canvas.stack("metal1", "metal4", (wire[0], bar[0] - 500, wire[1], bar[1] + 500))
        canvas.label("metal4", names["gate"], (wire[0] + wire[1]) // 2, (tab[1] + bar[0]) // 2)
        canvas.place(self.rg, self.rg_x, rg_y, tag)
        self.counts["rppd"] = self.counts.get("rppd", 0) + 1
        canvas.stack("metal1", "metal4", (self.rg_x - 500, pad - 700, self.rg_x + 1000, pad + 700))
        canvas.box("metal4", wire[0], pad - 500, self.rg_x + 1000, pad + 500)

        # Run the output bus to the right edge and hang the drain load between it and the outer vdd rail
        canvas.box("metal3", self.buffer_x - 500, out_bus[0], self.width, out_bus[1])
        canvas.label("metal3", names["out"], self.width - 1000, (out_bus[0] + out_bus[1]) // 2)

        # Double the output bus on Metal4 from the buffer to the edge, joined every 5 um
        canvas.box("metal4", self.buffer_x - 500, out_bus[0], self.width - 500, out_bus[1])
        overlay = 0
        for x in range(self.buffer_x - 500, self.width - 2500, 5000):
            overlay += canvas.cuts("via3", (x, out_bus[0], x + 2000, out_bus[1]))
        middle = (min(active) + max(active) + unit.width) // 2
        drains = len(active) * (len(unit.stripes) // 2)
        self.path(names["out"], "pin to the middle of the buffer's drains", [
            piece("metal3", self.width - 1000 - middle, 2 * (out_bus[1] - out_bus[0])),
            {"via": "via2", "cuts": drains * self.drain_cuts},
            piece("metal2", y_b + 300 - out_bus[1], drains * STRAP)])
        rd_y = out_bus[0] + 500 + 430
        canvas.place(self.rd, self.rd_x, rd_y, tag)
        self.counts["rppd"] += 1
        canvas.stack("metal1", "metal3", (self.rd_x + 20, rd_y - 430, self.rd_x + self.rd_w - 20, rd_y - 130))
        top = rd_y + self.rd_length + 280
        if top + 700 > rail - 500:
            raise LayoutError(f"the drain load of {self.rd_length / 1000:g} um reaches into the vss rail")
        pad_cuts = canvas.stack("metal1", "metal4", (self.rd_x + 20, top - 150, self.rd_x + self.rd_w - 20, top + 150))
        canvas.box("metal4", self.rd_x + 20, top - 150, self.rd_x + self.rd_w - 20, self.height - 500)
        rail_cuts = canvas.cuts("via3", (self.rd_x + 20, self.height - RAIL + 500, self.rd_x + self.rd_w - 20,
                                         self.height - 500))

        # Count the wires of the buffer's current
        ng, count = buffer["ng"], buffer[f"{arm}_units"]
        self.wire(f"buffer {arm} source strap", "vss", "metal2", STRAP, f"buffer_{arm}", 2 / (ng * count),
                  self.source_cuts, "via2")
        self.wire(f"buffer {arm} drain strap", names["out"], "metal2", STRAP, f"buffer_{arm}", 2 / (ng * count),
                  self.drain_cuts, "via2")
        self.wire(f"buffer {arm} output bus", names["out"], "metal3", OUT_BUS, f"buffer_{arm}", 1.0)
        self.wire(f"drain load {arm} to the vdd rail", "vdd", "metal4", self.rd_w - 40, f"buffer_{arm}", 1.0,
                  rail_cuts, "via3")
        self.wire(f"drain load {arm} pad stack", "vdd", "metal1", self.rd_w - 40, f"buffer_{arm}", 1.0,
                  min(pad_cuts.values()), "via1")

    def buffer_unit(self, unit, x, y, kind, tag, rail, out_bus, tap_y):
        """One buffer unit: sources up to the vss rail, drains down to the output bus; a dummy's gate up to the tap"""
        canvas = self.canvas
        dx, dy = x - unit.active.left, y - unit.active.bottom
        canvas.place(unit.cell, dx, dy, tag)
        self.counts["nmos"] = self.counts.get("nmos", 0) + 1
        top = y + unit.height
        for finger in unit.fingers:
            if kind == "dummy":
                canvas.box("gatpoly", finger.left + dx, top - 10, finger.right + dx, top + BAR_GAP + BAR)
            else:
                canvas.box("gatpoly", finger.left + dx, y - BAR_GAP - BAR, finger.right + dx, y + 10)
        if kind == "dummy":
            first, last = unit.fingers[0].left + dx, unit.fingers[-1].right + dx
            canvas.box("gatpoly", first, top + BAR_GAP, last, top + BAR_GAP + BAR)
            canvas.cuts("cont", (first, top + BAR_GAP, last, top + BAR_GAP + BAR), 70, 70)
            canvas.box("metal1", first, top + BAR_GAP + 20, last, tap_y + 500)
        for k, stripe in enumerate(unit.stripes):
            centre = (stripe.left + stripe.right) // 2 + dx
            pad = (centre - 105, y + 300, centre + 105, top - 300)
            canvas.box("metal1", *pad)
            canvas.cuts("via1", pad, 10, 50)
            if k % 2 == 0 or kind == "dummy":
                canvas.box("metal2", centre - STRAP // 2, y + 300, centre + STRAP // 2, rail + 1500)
                canvas.cuts("via1", (centre - STRAP // 2, tap_y + 160, centre + STRAP // 2, tap_y + TAP - 160))
                self.source_cuts = canvas.cuts("via2", (centre - STRAP // 2, rail + 500, centre + STRAP // 2,
                                                        rail + 1500))
            else:
                canvas.box("metal2", centre - STRAP // 2, out_bus[0], centre + STRAP // 2, top - 300)
                self.drain_cuts = canvas.cuts("via2", (centre - STRAP // 2, out_bus[0], centre + STRAP // 2,
                                                       out_bus[1]))

    # Label the ports in the top cell
    def draw_ports(self):
        canvas, axis = self.canvas, self.axis
        plate = self.gate_plate
        canvas.box("topmetal1", 500, axis - IN_STUB // 2, plate[0] + PLATE + 2000, axis + IN_STUB // 2)
        canvas.label("topmetal1", "in", 1500, axis)

        # Bring iref in on Metal4 across the bottom rails, beside the NMOS mirror row
        x = self.row_x[0] - 3500
        track = self.channel["iref"]
        canvas.box("metal4", x, 500, x + 1500, track[1])
        canvas.cuts("via3", (x, track[0], x + 1500, track[1]), 50, 55)
        canvas.label("metal4", "iref", x + 750, 1500)
        self.stubs["iref"].append((x, x + 1500))
        self.rail_crossings.append((x, x + 1500, "iref"))

        # Feed balun_core's sink gates from the iref track on Metal2
        metal, exit_box = self.ports["nb_exit"]
        exit_box = self.to_block(exit_box)
        canvas.box("metal2", exit_box.left, track[0], exit_box.right, exit_box.top)
        canvas.cuts("via2", (exit_box.left, track[0], exit_box.right, track[1]), 50, 55)
        self.stubs["iref"].append((exit_box.left, exit_box.right))
        if self.bias_right > exit_box.left - 2000:
            raise LayoutError(f"the bias rows reach x = {self.bias_right / 1000:g} um, past the sink gates' feed "
                              f"at {exit_box.left / 1000:g} um")

    def clear_spot(self, x, width):
        """The first x from x rightwards where a Metal4 wire of this width crosses the bottom rails clear of others"""
        while any(x < right + 600 and left < x + width + 600 for left, right, _ in self.rail_crossings):
            x += 500
        return x

    def check_crossings(self):
        """Refuse two Metal4 wires that cross the bottom rails at the same place"""
        spans = sorted(self.rail_crossings)
        for (left, right, name), (other_left, _, other) in zip(spans, spans[1:]):
            if other_left < right + 600:
                raise LayoutError(f"the {name} and {other} wires cross the rails at x = {left / 1000:g} um together")

    # Lay TopMetal1 over the rails, joined to their Metal3 wherever no other Metal4 or Metal5 is near
    def draw_overlays(self):
        canvas, width, height = self.canvas, self.width, self.height
        layout = canvas.layout
        taken = pya.Region()
        for name in ("metal4", "metal5"):
            taken += pya.Region(canvas.top.begin_shapes_rec(canvas.layer(name)))
        taken.merge()
        inner = RAIL + RAIL_GAP
        rails = [(0, 0, width, RAIL), (0, height - RAIL, width, height), (0, 0, RAIL, height),
                 (inner, inner, width, inner + RAIL), (inner, height - inner - RAIL, width, height - inner),
                 (inner, inner, inner + RAIL, height - inner)]
        reach = IN_STUB // 2 + 1800
        crossing = pya.Region(pya.Box(0, self.axis - reach, inner + RAIL, self.axis + reach))
        for left, bottom, right, top in rails:
            overlay = pya.Region(pya.Box(left + 500, bottom + 500, right - 500, top - 500)) - crossing
            for polygon in overlay.each():
                box = polygon.bbox()
                canvas.box("topmetal1", box.left, box.bottom, box.right, box.top)
            horizontal = right - left > top - bottom
            length = (right - left) if horizontal else (top - bottom)
            stacks = 0
            # Keep a strap's stacks off the ends that the horizontal rails cover
            first = 2000 if horizontal else RAIL + RAIL_GAP + RAIL + 2000
            for along in range(first, length - first - 4000, OVERLAY_PITCH):
                if horizontal:
                    region = (left + along, bottom + 500, left + along + 4000, top - 500)
                else:
                    region = (left + 500, bottom + along, right - 500, bottom + along + 4000)
                box = pya.Box(*region)
                if not (taken & pya.Region(box.enlarged(700, 700))).is_empty():
                    continue
                if not (crossing & pya.Region(box.enlarged(1700, 1700))).is_empty():
                    continue
                canvas.stack("metal3", "topmetal1", region)
                stacks += 1
            if stacks < 2:
                raise LayoutError(f"the rail at ({left / 1000:g}, {bottom / 1000:g}) um has room for {stacks} via "
                                  f"stacks to its TopMetal1")

    def draw(self):
        self.load_core()
        self.plan()
        self.draw_rails()
        self.place_core()
        self.draw_grid()
        self.draw_channel()
        self.draw_bias()
        self.draw_inverter()
        self.draw_outputs()
        self.draw_ports()
        self.draw_tracks()
        self.check_crossings()
        self.draw_overlays()
        return self.canvas


def main():
    point = design_module.load(design)  # noqa: F821 (given by klayout -rd)
    path = Path(out)  # noqa: F821
    try:
        block = Block(point, path.parent / f"{CORE}.gds")
        canvas = block.draw()
    except (LayoutError, design_module.DesignError) as error:
        print(f"balun_lna: {error}", file=sys.stderr)
        sys.exit(1)
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    table = {"cell": CELL, "wires": block.wires, "paths": block.paths}
    path.with_suffix(".wires.json").write_text(json.dumps(table, indent=1) + "\n")
    counts = ", ".join(f"{count} {kind}" for kind, count in sorted(block.counts.items()))
    area = block.width * block.height / 1e6
    mim = pya.Region(canvas.top.begin_shapes_rec(canvas.layer("mim"))).merged().area() / 1e6
    print(f"balun_lna: {counts}, {block.width / 1000:g} x {block.height / 1000:g} um, {area:.0f} um2, "
          f"MIM {mim:.0f} um2 ({mim / area:.1%}), wrote {path}")


main()
