"""balun_core layout"""
import json
import sys
from pathlib import Path

import pya

# Find astavi, from the root given by astavi.layout.build or from this file
ROOT = Path(globals().get("root") or Path(__file__).resolve().parents[2])
sys.path.insert(0, str(ROOT))

from astavi import design as design_module  # noqa: E402
from astavi.layout import LAYERS  # noqa: E402
from astavi.layout.shapes import METALS, Canvas, boxes, snap  # noqa: E402

CELL = "balun_core"
RING = 1000            # width of the ptap1 guard ring
RING_JOINT = 300       # Activ between the sides of the ring at each corner
SIDE_GAP = 1500        # from any device to the inside of the ring
ROW_GAP = 800          # between the sink row and the arm array
ARM_GAP = 3500         # between the two rows of the arm array, where the far collector track runs
TRUNK = 300            # width of the Metal4 collector trunks; 0.6 mA on 0.2 to 0.3 um, for the 0.3 mA of an arm
# Widths of the Metal4 trunks by terminal: the collectors stay narrow for their capacitance, and the emitters
# and bases are wide for their resistance, which degenerates each arm once the wires are extracted with it
TRUNKS = {"c": TRUNK, "b": 1000, "e": 1000}
LANDING = 800          # length of the Metal3 pads where an emitter trunk meets its sink bus, for two cuts
TRUNK_CLEAR = 600      # from a trunk to the stubs of a unit
NPN_STUB = 350         # half width of the base stubs of an npn13G2, two cuts of each via
COLLECTOR_STUB = 145   # half width of a collector stub, one cut of each via for the 37.5 uA of a unit
PAD = 500              # height of a collector stub's via pads, for the least metal area of 0.144 um2
LOAD_CLEAR = 1000      # from the highest track of the arm array to the tracks of the loads
SINK_BUS = 300         # height of the Metal2 buses over the sinks; 0.6 mA on 0.2 to 0.3 um
SINK_BUS_SPACE = 600   # least space between two of them
MOS_GAP = 440          # Activ space between two sink units
RPPD_GAP = 600         # between two rppd outlines
TRACK_SPACE = 300      # between the Metal3 tracks beside an rppd row


def mirrored(first, second, count_first, count_second):
    """A row of two kinds that reads the same from both ends as far as the counts allow"""
    pairs = {first: count_first // 2, second: count_second // 2}
    outer = []
    while pairs[first] or pairs[second]:
        # Alternate by pairs (A B B A A B B A) until one kind runs out
        kind = first if (len(outer) + 1) // 2 % 2 == 0 else second
        if not pairs[kind]:
            kind = second if kind == first else first
        outer.append(kind)
        pairs[kind] -= 1
    middle = [kind for kind, count in ((first, count_first), (second, count_second)) if count % 2]
    return outer + middle + outer[::-1]


def with_dummies(row, count, odd_on_left=True):
    """A row with its dummies split between its ends, the odd one at the left end or the right"""
    left = (count + 1) // 2 if odd_on_left else count // 2
    return ["dummy"] * left + row + ["dummy"] * (count - left)


def arm_rows(balun):
    """Two rows of the npn13G2 array; the second one holds the other arm where the first holds one"""
    ce, cb, dummies = balun["ce_units"], balun["cb_units"], balun["hbt_dummies"]
    first = mirrored("ce", "cb", (ce + 1) // 2, cb // 2)
    second = mirrored("cb", "ce", cb - cb // 2, ce - (ce + 1) // 2)
    # Put the odd dummy of the second row at its right end, so that the two rows balance each other
    return [with_dummies(first, (dummies + 1) // 2), with_dummies(second, dummies // 2, odd_on_left=False)]


def load_rows(balun):
    """Two rows of the collector loads; each arm holds one half of the upper row and the other half of the lower"""
    units, dummies = balun["rc_units"], balun["rc_dummies"]
    upper, lower = (units + 1) // 2, units // 2
    lower_dummies = dummies // 4 * 2
    return [with_dummies(["ce"] * upper + ["cb"] * upper, dummies - lower_dummies),
            with_dummies(["cb"] * lower + ["ce"] * lower, lower_dummies)]


def edges(box):
    return box.left, box.bottom, box.right, box.top


class Balun:
    def __init__(self, point):
        self.point = point
        self.balun = point["balun"]
        self.canvas = Canvas(CELL)
        self.counts = {"npn13G2": 0, "rppd": 0, "nmos": 0}

    # Read the devices
    def make_devices(self):
        balun, unit = self.balun, self.point["mirror_unit"]
        length = design_module.rppd_length(balun["rc"] / balun["rc_units"], balun["rc_w"])
        self.npn = self.canvas.device("npn13G2", {"Nx": balun["nx"]})
        self.rppd = self.canvas.device("rppd", {"w": f"{balun['rc_w']:g}u", "l": f"{length:g}u", "b": "0"})
        self.nmos = self.canvas.device("nmos", {"w": f"{unit['w']:g}u", "l": f"{unit['l']:g}u",
                                                "ng": str(unit["ng"])})

        # Take the pins of each device from its PCell
        pins = sorted(boxes(self.npn, "metal1.pin"), key=lambda box: box.bottom)
        emitter = boxes(self.npn, "metal2")
        if len(pins) != 2 or len(emitter) != 1:
            raise RuntimeError(f"npn13G2 drew {len(pins)} Metal1 pins and {len(emitter)} Metal2 shapes, not 2 and 1")
        self.npn_base, self.npn_collector = map(edges, pins)
        self.npn_emitter = edges(emitter[0])
        self.npn_outline = edges(self.npn.bbox())
        pads = sorted(boxes(self.rppd, "metal1.pin"), key=lambda box: box.bottom)
        if len(pads) != 2:
            raise RuntimeError(f"rppd drew {len(pads)} Metal1 pins, not 2")
        self.rppd_bottom, self.rppd_top = map(edges, pads)
        self.rppd_outline = edges(self.rppd.bbox())
        self.stripes = [edges(box) for box in sorted(boxes(self.nmos, "metal1"), key=lambda box: box.left)]
        self.fingers = [edges(box) for box in sorted(boxes(self.nmos, "gatpoly"), key=lambda box: box.left)]
        active = boxes(self.nmos, "activ")
        if len(self.stripes) != unit["ng"] + 1 or len(self.fingers) != unit["ng"] or len(active) != 1:
            raise RuntimeError(f"nmos with ng={unit['ng']} drew {len(self.stripes)} Metal1 stripes and "
                               f"{len(self.fingers)} gates")
        self.active = edges(active[0])

    # Size the floor plan
    def plan(self):
        balun = self.balun
        self.arm = arm_rows(balun)
        self.loads = load_rows(balun)
        self.sinks = with_dummies(mirrored("ce", "cb", balun["ce_sink_units"], balun["cb_sink_units"]),
                                  balun["sink_dummies"])

        left, bottom, right, top = self.npn_outline
        self.npn_pitch, self.npn_row_pitch = right - left, top - bottom
        self.mos_pitch = self.active[2] - self.active[0] + MOS_GAP
        left, _, right, _ = self.rppd_outline
        self.rppd_pitch = right - left + RPPD_GAP
        self.body_width = right + left
        self.plan_loads()
        self.plan_trunks()
        widths = [max(map(len, self.arm)) * self.npn_pitch,
                  len(self.sinks) * self.mos_pitch - MOS_GAP,
                  max(map(len, self.loads)) * self.rppd_pitch + 2 * RPPD_GAP,
                  2 * self.trunk_reach]
        self.width = 2 * (RING + SIDE_GAP) + snap(max(widths), 10)
        self.middle = self.width // 2

        # Stack the rows upwards: sinks, second and first arm row, loads
        self.mos_y = RING + SIDE_GAP - (self.fingers[0][1] - self.active[1])
        gate_top = self.mos_y + self.active[3] + 600
        self.arm_y = [0, 0]
        self.arm_y[1] = gate_top + ROW_GAP - self.npn_outline[1]
        self.arm_y[0] = self.arm_y[1] + self.npn_row_pitch + ARM_GAP

        # Put the loads over the first arm row, with their lower tracks clear of its buses
        lowest = min([bottom for bottom, _ in self.band_tracks("below")] + [self.rppd_outline[1]])
        highest = max(top for _, _, top in self.npn_tracks().values())
        lower_y = max(self.arm_y[0] + highest + LOAD_CLEAR - lowest,
                      self.arm_y[0] + self.npn_outline[3] + 300 - self.rppd_outline[1])
        lower_y = -(-lower_y // 10) * 10
        self.load_y = [lower_y + self.load_row_pitch, lower_y]
        top = self.load_y[0] + max([top for _, top in self.band_tracks("above")] + [self.rppd_outline[3]])
        self.height = top + SIDE_GAP // 2 + RING

    def plan_loads(self):
        """Chains of the collector loads and the Metal3 tracks that join their units"""
        rows, pitch = self.loads, self.rppd_pitch
        self.load_places = [[(n - (len(kinds) - 1) / 2) * pitch for n in range(len(kinds))] for kinds in rows]

        # Run each chain from vdd inwards along the upper row, then outwards along the lower row
        self.chains = {}
        for arm in ("ce", "cb"):
            upper = sorted((n for n, kind in enumerate(rows[0]) if kind == arm),
                           key=lambda n: -abs(self.load_places[0][n]))
            lower = sorted((n for n, kind in enumerate(rows[1]) if kind == arm),
                           key=lambda n: abs(self.load_places[1][n]))
            chain = []
            for index, n in enumerate(upper):
                # Leave the last unit of the upper row at its bottom pad, towards the lower row
                leave = "bottom" if (len(upper) - 1 - index) % 2 == 0 else "top"
                chain.append(((0, n), leave))
            for index, n in enumerate(lower):
                chain.append(((1, n), "bottom" if index % 2 == 0 else "top"))
            self.chains[arm] = [(unit, "top" if leave == "bottom" else "bottom", leave) for unit, leave in chain]

        # Give each pair of mirrored links one track, or two where they cross
        self.tracks = {"above": [], "gap": [], "below": []}
        self.links = {}
        for index in range(len(self.chains["ce"]) - 1):
            pads = {}
            for arm, chain in self.chains.items():
                (row, n), _, leave = chain[index]
                (next_row, next_n), enter, _ = chain[index + 1]
                pads[arm] = [(row, n, leave), (next_row, next_n, enter)]
            band = self.band(*pads["ce"][0])
            spans = {arm: self.span(pads[arm]) for arm in pads}
            apart = spans["ce"][1] + TRACK_SPACE <= spans["cb"][0] or spans["cb"][1] + TRACK_SPACE <= spans["ce"][0]
            for arm in ("ce", "cb"):
                if arm == "ce" or not apart:
                    self.tracks[band].append(500)
                self.links[arm, index] = (pads[arm], band, len(self.tracks[band]) - 1)

        # Feed both chains from one vdd track, the outermost of its band
        self.vdd_pads = [(row, n, enter) for ((row, n), enter, _), *_ in self.chains.values()]
        band = self.band(*self.vdd_pads[0])
        self.tracks[band].append(800)
        self.vdd_track = (band, len(self.tracks[band]) - 1)

        # Space the rows so that the gap tracks clear both
        outline_height = self.rppd_outline[3] - self.rppd_outline[1]
        gap = [top for _, top in self.band_tracks("gap")]
        self.load_row_pitch = max(outline_height + RPPD_GAP,
                                  max(gap, default=self.rppd_top[3]) + 370 - self.rppd_bottom[1])
        self.load_row_pitch = -(-self.load_row_pitch // 10) * 10

    @staticmethod
    def band(row, n, side):
        if (row, side) == (0, "top"):
            return "above"
        return "below" if (row, side) == (1, "bottom") else "gap"

    def band_tracks(self, band):
        """Tracks of a band as (bottom, top), from the upper row's origin above it and the lower row's elsewhere"""
        _, pad_bottom, _, _ = self.rppd_bottom
        _, _, _, pad_top = self.rppd_top
        tracks, offset = [], 370
        for width in self.tracks[band]:
            if band == "below":
                tracks.append((pad_bottom - offset - width, pad_bottom - offset))
            else:
                tracks.append((pad_top + offset, pad_top + offset + width))
            offset += width + TRACK_SPACE
        return tracks

    def stub_span(self, row, n, side):
        """The x of a Metal2 stub on a pad, from the middle; in the gap the rows take opposite halves of a unit"""
        place = self.load_places[row][n]
        left = snap(place - self.body_width / 2)
        if self.band(row, n, side) != "gap":
            return left + 200, left + self.body_width - 200
        on_left = place <= 0 if row == 0 else place > 0
        if on_left:
            return left + 150, left + self.body_width // 2 - 120
        return left + self.body_width // 2 + 120, left + self.body_width - 150

    def span(self, pads):
        spans = [self.stub_span(*pad) for pad in pads]
        return min(left for left, _ in spans), max(right for _, right in spans)

    def npn_places(self, kinds):
        """The x of each unit of an arm row, from the middle"""
        return [n * self.npn_pitch - (len(kinds) - 1) * self.npn_pitch // 2 for n in range(len(kinds))]

    def plan_trunks(self):
        """Metal4 trunks, as x from the middle; each cb trunk mirrors a ce trunk"""
        _, _, emitter_right, _ = self.npn_emitter
        half = min((sum(kind != "dummy" for kind in kinds) - 1) * self.npn_pitch // 2 + emitter_right
                   for kinds in self.arm)
        ends = {}
        for arm, chain in self.chains.items():
            (row, n), _, _ = chain[-1]
            ends[arm] = self.load_places[row][n]
        outputs = [abs(place) for place in ends.values()]
        wanted = {"c": snap(sum(outputs) / 2), "b": snap(0.3 * half), "e": snap(0.55 * half)}
        units = [place for kinds in self.arm for place in self.npn_places(kinds)]

        # Push each trunk out until it clears the one inside it, its own mirror image and the stubs of every unit
        least, last, right = LANDING + 1000, -(LANDING + 1000) // 2, {}
        for name, want in sorted(wanted.items(), key=lambda item: item[1]):
            spot = max(want, last + least)
            while any(abs(abs(spot) - abs(unit)) < NPN_STUB + TRUNK_CLEAR + TRUNKS[name] // 2 for unit in units):
                spot += 50
            right[name] = last = spot
        side = 1 if ends["ce"] > 0 else -1
        self.trunks = {"ce_c": [side * right["c"]], "cb_c": [-side * right["c"]],
                       "ce_b": [-side * right["b"]], "cb_b": [side * right["b"]],
                       "ce_e": [side * right["e"]], "cb_e": [-side * right["e"]]}
        self.trunk_reach = max(right.values()) + LANDING // 2 + 100

    def npn_tracks(self):
        """Tracks over an npn13G2 row, as (metal, bottom, top) from the device's origin"""
        _, _, _, collector_top = self.npn_collector
        _, base_bottom, _, _ = self.npn_base
        _, emitter_bottom, _, emitter_top = self.npn_emitter
        _, outline_bottom, _, outline_top = self.npn_outline

        # Run the far collector track above the outline, 3 um from the near one; the two collectors swing in
        # antiphase, so each fF between them costs about as much gain as 3 fF to vss
        tracks = {"far_b": ("metal3", outline_bottom + 300, outline_bottom + 600),
                  "near_b": ("metal3", base_bottom - 600, base_bottom - 300),
                  "low_e": ("metal3", emitter_bottom, emitter_bottom + 300),
                  "high_e": ("metal3", emitter_top - 300, emitter_top),
                  "near_c": ("metal5", collector_top - 20, collector_top + 280),
                  "far_c": ("metal5", outline_top + 700, outline_top + 1000)}
        spans = sorted((bottom, top) for metal, bottom, top in tracks.values() if metal == "metal3")
        if any(upper[0] - lower[1] < 210 for lower, upper in zip(spans, spans[1:])):
            raise RuntimeError(f"the Metal3 tracks of an npn13G2 row overlap: {tracks}")
        return tracks

    # Draw the ptap1 guard ring
    def draw_ring(self):
        canvas, width, height = self.canvas, self.width, self.height
        side = canvas.device("ptap1", {"w": f"{RING / 1000:g}u", "l": f"{height / 1000:g}u"})
        across = canvas.device("ptap1", {"w": f"{(width - 2 * RING - 2 * RING_JOINT) / 1000:g}u",
                                         "l": f"{RING / 1000:g}u"})
        canvas.place(side, 0, 0)
        canvas.place(side, width - RING, 0)
        canvas.place(across, RING + RING_JOINT, 0)
        canvas.place(across, RING + RING_JOINT, height - RING)

        # Close the corners with Activ and no contacts, since the PCell spaces its contacts by its own length
        for x in (RING, width - RING - RING_JOINT):
            for y in (0, height - RING):
                canvas.box("activ", x, y, x + RING_JOINT, y + RING)
                canvas.box("psd", x - 30, y - 30, x + RING_JOINT + 30, y + RING + 30)

        # Join the Metal1 of the four sides
        reach = RING + RING_JOINT + 700
        for x in (80, width - 80 - reach):
            canvas.box("metal1", x, 180, x + reach, RING - 30)
            canvas.box("metal1", x, height - RING + 30, x + reach, height - 180)
        canvas.label("metal1", "vss", RING // 2, height // 2)

    def tie_to_ring(self, metal, bottom, top, left, right):
        """A wire from one side of the ring to the other side, or from a side to a point"""
        canvas = self.canvas
        canvas.box(metal, left, bottom, right, top)
        for ring_left in (80, self.width - RING + 80):
            if left <= ring_left and ring_left + RING - 160 <= right:
                canvas.stack("metal1", metal, (ring_left, bottom, ring_left + RING - 160, top))

    # Draw the npn13G2 array
    def draw_arm(self):
        canvas, tracks = self.canvas, self.npn_tracks()
        collector, base, emitter = self.npn_collector, self.npn_base, self.npn_emitter
        self.arm_tracks = []
        for row, kinds in enumerate(self.arm):
            y = self.arm_y[row]
            # The first row has the ce collector and base on the near tracks; the second the cb ones
            near = "ce" if row == 0 else "cb"
            far = "cb" if row == 0 else "ce"
            rows = {"c": {near: tracks["near_c"], far: tracks["far_c"]},
                    "b": {near: tracks["near_b"], far: tracks["far_b"]},
                    "e": {near: tracks["high_e"], far: tracks["low_e"]}}
            reach = {"c": COLLECTOR_STUB, "b": NPN_STUB, "e": emitter[2]}
            spans = {}
            for n, (kind, place) in enumerate(zip(kinds, self.npn_places(kinds))):
                x = self.middle + place
                canvas.place(self.npn, x, y, ("arm", kind))
                self.counts["npn13G2"] += 1
                if kind == "dummy":
                    self.draw_npn_dummy(x, y, n < len(kinds) // 2)
                    continue
                for terminal in rows:
                    spans.setdefault((terminal, kind), []).append(x)
                stub_left, stub_right = x - NPN_STUB, x + NPN_STUB

                # Lift the collector to its Metal5 track on a narrow stub, which keeps its edge short over the emitter
                metal, bottom, top = rows["c"][kind]
                left, right = x - COLLECTOR_STUB, x + COLLECTOR_STUB
                canvas.cuts("via1", (left, y + collector[1], right, y + collector[3]), 50, 25)
                canvas.box("metal2", left, y + collector[1] + 20, right, y + top)
                canvas.stack("metal2", "metal4", (left, y + top - PAD, right, y + top))
                canvas.cuts("via4", (left, y + bottom, right, y + top))

                # Drop the base to its Metal3 track
                metal, bottom, top = rows["b"][kind]
                canvas.cuts("via1", (stub_left, y + base[1], stub_right, y + base[3]), 50, 25)
                canvas.box("metal2", stub_left, y + bottom, stub_right, y + max(top, base[3] - 20))
                canvas.cuts("via2", (stub_left, y + bottom, stub_right, y + top))

                # Tie the emitter to its track
                metal, bottom, top = rows["e"][kind]
                canvas.cuts("via2", (x + emitter[0], y + bottom, x + emitter[2], y + top))

            # Run each track from its first unit to its last, and over its trunk
            for (terminal, arm), xs in spans.items():
                metal, bottom, top = rows[terminal][arm]
                spots = [self.middle + spot for spot in self.trunks[f"{arm}_{terminal}"]]
                left = min(min(xs) - reach[terminal], min(spots) - TRUNKS[terminal] // 2)
                right = max(max(xs) + reach[terminal], max(spots) + TRUNKS[terminal] // 2)
                canvas.box(metal, left, y + bottom, right, y + top)
            self.arm_tracks.append(rows)

    def draw_npn_dummy(self, x, y, on_left):
        """Short the three terminals and take them to the ring"""
        canvas = self.canvas
        collector, base, emitter = self.npn_collector, self.npn_base, self.npn_emitter
        canvas.box("metal2", x + base[0], y + base[1], x + base[2], y + collector[3])
        canvas.cuts("via1", (x + collector[0], y + collector[1], x + collector[2], y + collector[3]), 50, 25)
        canvas.cuts("via1", (x + base[0], y + base[1], x + base[2], y + base[3]), 50, 25)
        strap = (y + emitter[1] + 200, y + emitter[3] - 200)
        if on_left:
            self.tie_to_ring("metal2", *strap, 80, x)
        else:
            self.tie_to_ring("metal2", *strap, x, self.width - 80)

    # Draw the emitter sinks
    def draw_sinks(self):
        canvas = self.canvas
        active, stripes, fingers = self.active, self.stripes, self.fingers
        y = self.mos_y
        x0 = self.middle - (len(self.sinks) * self.mos_pitch - MOS_GAP) // 2 - active[0]
        height = active[3] - active[1]
        bus_height = SINK_BUS
        if height - 100 < 3 * bus_height + 2 * SINK_BUS_SPACE:
            raise RuntimeError(f"mirror unit fingers of {height} nm leave no room for three Metal2 buses")
        bottom = y + active[1] + 50
        self.sink_buses = {"vss": (bottom, bottom + bus_height),
                           "ce": (y + (active[1] + active[3] - bus_height) // 2 // 5 * 5,
                                  y + (active[1] + active[3] - bus_height) // 2 // 5 * 5 + bus_height),
                           "cb": (y + active[3] - 50 - bus_height, y + active[3] - 50)}
        bar_bottom, bar_top = y + active[3] + 300, y + active[3] + 600
        gates = []
        for n, kind in enumerate(self.sinks):
            x = x0 + n * self.mos_pitch
            canvas.place(self.nmos, x, y, ("sink", kind))
            self.counts["nmos"] += 1

            # Take sources to vss and drains to their arm's bus
            for k, stripe in enumerate(stripes):
                net = "vss" if k % 2 == 0 or kind == "dummy" else kind
                bus = self.sink_buses[net]
                centre = x + (stripe[0] + stripe[2]) // 2
                pad = (centre - 105, bus[0], centre + 105, bus[1])
                canvas.box("metal1", *pad)
                canvas.cuts("via1", pad, 10, 50)

            # Contact the gates above the Activ, since the PCell leaves them bare
            for finger in fingers:
                canvas.box("gatpoly", x + finger[0], y + finger[3] - 10, x + finger[2], bar_top)
            canvas.box("gatpoly", x + fingers[0][0], bar_bottom, x + fingers[-1][2], bar_top)
            canvas.cuts("cont", (x + fingers[0][0], bar_bottom, x + fingers[-1][2], bar_top), 70, 70)
            if kind == "dummy":
                canvas.box("metal1", x + stripes[0][0], bar_bottom + 20, x + fingers[-1][2], bar_top - 20)
                canvas.box("metal1", x + stripes[0][0], y + active[3] - 100, x + stripes[0][2], bar_bottom + 20)
            else:
                gates.append(x)

        # Join the gates on Metal1 and run the Metal2 buses
        canvas.box("metal1", min(gates) + fingers[0][0], bar_bottom + 20, max(gates) + fingers[-1][2], bar_top - 20)
        canvas.label("metal1", "nb", (min(gates) + max(gates)) // 2 + fingers[0][0], (bar_bottom + bar_top) // 2)

        # Take the gates out over the ring's right side on Metal2, where the block feeds them
        end = max(gates) + fingers[-1][2]
        canvas.cuts("via1", (end - 600, bar_bottom + 20, end, bar_top - 20), 50, 35)
        canvas.box("metal2", end - 600, bar_bottom + 5, self.width, bar_top - 5)
        canvas.label("metal2", "nb", self.width - 150, (bar_bottom + bar_top) // 2)
        left = min(x0 + active[0], self.middle - self.trunk_reach)
        right = max(x0 + (len(self.sinks) - 1) * self.mos_pitch + active[2], self.middle + self.trunk_reach)
        for net in ("ce", "cb"):
            canvas.box("metal2", left, self.sink_buses[net][0], right, self.sink_buses[net][1])
        self.tie_to_ring("metal2", *self.sink_buses["vss"], 80, self.width - 80)

    # Draw the collector loads
    def draw_loads(self):
        canvas, body_width = self.canvas, self.body_width
        for row, kinds in enumerate(self.loads):
            for n, kind in enumerate(kinds):
                x, y = self.load_x(row, n), self.load_y[row]
                canvas.place(self.rppd, x, y, ("load", kind))
                self.counts["rppd"] += 1
                if kind == "dummy":
                    self.draw_rppd_dummy(x, y, n < len(kinds) // 2, row == 0)

        # Join the pads of each link on its Metal3 track
        for pads, band, k in self.links.values():
            track = self.track_y(band, k)
            spans = [self.stub(pad, track) for pad in pads]
            canvas.box("metal3", min(left for left, _ in spans), track[0], max(right for _, right in spans), track[1])

        # Feed the first unit of each chain from the vdd track
        track = self.track_y(*self.vdd_track)
        spans = [self.stub(pad, track) for pad in self.vdd_pads]
        left, right = min(left for left, _ in spans), max(right for _, right in spans)
        canvas.box("metal3", left, track[0], right, track[1])
        canvas.label("metal3", "vdd", (left + right) // 2, (track[0] + track[1]) // 2)

        # Lift the last pad of each chain to Metal4 for its collector trunk
        self.outputs = {}
        for arm, chain in self.chains.items():
            (row, n), _, leave = chain[-1]
            x, y = self.load_x(row, n), self.load_y[row]
            pad = self.rppd_top if leave == "top" else self.rppd_bottom
            region = (x + 200, y + pad[1], x + body_width - 200, y + pad[3])
            canvas.stack("metal1", "metal4", region)
            self.outputs[arm] = region

    def load_x(self, row, n):
        return self.middle + snap(self.load_places[row][n] - self.body_width / 2)

    def track_y(self, band, k):
        bottom, top = self.band_tracks(band)[k]
        y = self.load_y[0] if band == "above" else self.load_y[1]
        return y + bottom, y + top

    def stub(self, pad, track):
        """A Metal2 stub from one pad of an rppd unit to a Metal3 track; return its x span"""
        canvas = self.canvas
        row, n, side = pad
        y = self.load_y[row]
        left, right = (self.middle + x for x in self.stub_span(row, n, side))
        edges = self.rppd_top if side == "top" else self.rppd_bottom
        canvas.cuts("via1", (left, y + edges[1], right, y + edges[3]))
        canvas.box("metal2", left, min(y + edges[1], track[0]), right, max(y + edges[3], track[1]))
        canvas.cuts("via2", (left, track[0], right, track[1]))
        return left, right

    def draw_rppd_dummy(self, x, y, on_left, upper):
        """Short both pads beside the body and take them to the ring: up from the upper row, sideways from the lower"""
        canvas = self.canvas
        body_width = self.body_width
        strip = (x - 450, x - 150) if on_left else (x + body_width + 150, x + body_width + 450)
        for pad in (self.rppd_bottom, self.rppd_top):
            canvas.box("metal1", min(strip[0], x + pad[0]), y + pad[1], max(strip[1], x + pad[2]), y + pad[3])
        if upper:
            canvas.box("metal1", strip[0], y + self.rppd_bottom[1], strip[1], self.height - RING + 500)
            return
        canvas.box("metal1", strip[0], y + self.rppd_bottom[1], strip[1], y + self.rppd_top[3])
        middle = snap((self.rppd_bottom[3] + self.rppd_top[1]) / 2)
        strap = (y + middle - 300, y + middle + 300)
        canvas.cuts("via1", (strip[0], strap[0], strip[1], strap[1]))
        if on_left:
            self.tie_to_ring("metal2", *strap, 80, strip[1])
        else:
            self.tie_to_ring("metal2", *strap, strip[0], self.width - 80)

    # Draw the Metal4 trunks between the rows
    def draw_trunks(self):
        canvas = self.canvas
        heights = {}
        for net, spots in self.trunks.items():
            arm, terminal = net.split("_")
            for spot in spots:
                # Land no wider than the trunk, so that Metal4 stays its own mirror image; one cut carries 0.4 mA
                width = TRUNKS[terminal]
                left, right = self.middle + spot - width // 2, self.middle + spot + width // 2
                heights[net, spot] = []
                for row, rows in enumerate(self.arm_tracks):
                    metal, bottom, top = rows[terminal][arm]
                    landing = (left, self.arm_y[row] + bottom, right, self.arm_y[row] + top)
                    canvas.stack(*sorted((metal, "metal4"), key=METALS.index), landing)
                    heights[net, spot] += [landing[1], landing[3]]

                # Take the whole arm current from the sink bus on two cuts of each via, along the bus and then the trunk
                if terminal == "e":
                    bus = self.sink_buses[arm]
                    pad = (self.middle + spot - LANDING // 2, bus[0], self.middle + spot + LANDING // 2, bus[1])
                    canvas.stack("metal2", "metal3", pad)
                    canvas.stack("metal3", "metal4", (left, bus[0], right, bus[0] + LANDING))
                    heights[net, spot].append(bus[0])
                if terminal == "c":
                    region = self.outputs[arm]
                    canvas.box("metal4", min(left, region[0]), region[1], max(right, region[2]), region[3])
                    heights[net, spot].append(region[3])

        # Run every trunk of a terminal over the same height, so that each one is as long as its mirror image
        for net, spots in self.trunks.items():
            _, terminal = net.split("_")
            reach = [y for (other, _), ys in heights.items() if other.endswith(terminal) for y in ys]
            bottom, top = min(reach), max(reach)
            width = TRUNKS[terminal]
            for spot in spots:
                canvas.box("metal4", self.middle + spot - width // 2, bottom, self.middle + spot + width // 2, top)
            canvas.label("metal4", net, self.middle + spots[0], (bottom + top) // 2)

    def draw(self):
        self.make_devices()
        self.plan()
        self.draw_ring()
        self.draw_sinks()
        self.draw_arm()
        self.draw_loads()
        self.draw_trunks()
        return self.canvas


    def wires(self):
        """The wires that carry an arm's bias current, for the current-density check"""
        balun = self.balun
        rows = []
        for arm in ("ce", "cb"):
            units = balun[f"{arm}_units"]
            rows += [
                {"wire": f"{arm} collector trunk", "net": f"{arm}_c", "metal": "metal4", "width_um": TRUNK / 1000,
                 "branch": f"arm_{arm}", "share": 1.0},
                {"wire": f"{arm} emitter trunk", "net": f"{arm}_e", "metal": "metal4", "width_um": TRUNKS["e"] / 1000,
                 "branch": f"arm_{arm}", "share": 1.0},
                {"wire": f"{arm} sink bus", "net": f"{arm}_e", "metal": "metal2", "width_um": SINK_BUS / 1000,
                 "branch": f"arm_{arm}", "share": 1.0},
                {"wire": f"{arm} collector stub of one unit", "net": f"{arm}_c", "metal": "metal2",
                 "width_um": 2 * COLLECTOR_STUB / 1000, "branch": f"arm_{arm}", "share": 1 / units},
                {"wire": f"{arm} load link track", "net": f"{arm}_c", "metal": "metal3", "width_um": 0.5,
                 "branch": f"arm_{arm}", "share": 1.0},
            ]
        # Count the loads' vdd track, which feeds both arms, and the sinks' vss bus, which returns both arms'
        # current to the ring at its two ends
        rows.append({"wire": "vdd track of the loads", "net": "vdd", "metal": "metal3", "width_um": 0.8,
                     "branch": "arms", "share": 1.0})
        rows.append({"wire": "vss bus of the sinks, to one end", "net": "vss", "metal": "metal2",
                     "width_um": SINK_BUS / 1000, "branch": "arms", "share": 0.5})
        return {"cell": CELL, "wires": rows}


def main():
    point = design_module.load(design)  # noqa: F821 (given by klayout -rd)
    balun = Balun(point)
    canvas = balun.draw()
    path = Path(out)  # noqa: F821
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    path.with_suffix(".wires.json").write_text(json.dumps(balun.wires(), indent=1) + "\n")
    counts = ", ".join(f"{count} {kind}" for kind, count in balun.counts.items())
    print(f"balun_core: {counts}, {balun.width / 1000:g} x {balun.height / 1000:g} um, wrote {path}")


main()
