"""Drawing helpers on IHP SG13G2"""
import pya

from astavi.layout import GROUP_PROPERTY, LAYERS, METALS
VIAS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3",
        ("metal4", "metal5"): "via4", ("metal5", "topmetal1"): "topvia1", ("topmetal1", "topmetal2"): "topvia2"}

# Cut sizes and spaces in nm; arrays past 3 by 3 cuts (4 by 4 for contacts) need the wider space
CUT = {"cont": (160, 180, 200, 4), "via1": (190, 220, 290, 3), "via2": (190, 220, 290, 3),
       "via3": (190, 220, 290, 3), "via4": (190, 220, 290, 3), "topvia1": (420, 420, 420, 1000),
       "topvia2": (900, 1060, 1060, 1000)}

# Least enclosure of a cut by the metals around it (TV1.d and TV2.c, TV2.d), which a stack keeps
ENCLOSURE = {"topvia1": 420, "topvia2": 500}


def boxes(cell, name):
    """Bounding boxes of the merged shapes of one layer in a cell and every cell under it"""
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return [polygon.bbox() for polygon in region.merged().each()]


class Canvas:
    """A top cell with its layers, drawn in integer nm"""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("the library SG13_dev is not loaded; is KLAYOUT_PATH the kit's klayout folder?")
        self.devices = {}

        # Draw through this transformation, so that one routine can draw a half and its mirror image
        self.trans = pya.Trans()

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {name} box ({left}, {bottom}, {right}, {top})")
        self.top.shapes(self.layer(name)).insert(pya.Box(left, bottom, right, top).transformed(self.trans))
        return (left, bottom, right, top)

    def label(self, metal, text, x, y):
        point = self.trans * pya.Point(x, y)
        self.top.shapes(self.layer(f"{metal}.text")).insert(pya.Text(text, pya.Trans(point.x, point.y)))

    def device(self, kind, parameters):
        """A PCell variant of SG13_dev, made once for each set of parameters"""
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(kind, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {kind}")
            self.devices[key] = cell
        return self.devices[key]

    def place(self, cell, x, y, group=None, rotation=0):
        """Place a cell; a matched unit carries its group and side, such as ("arm", "ce"), for the layout check"""
        instance = pya.CellInstArray(cell.cell_index(), self.trans * pya.Trans(rotation, False, x, y))
        if group is None:
            self.top.insert(instance)
            return
        properties = self.layout.properties_id([[GROUP_PROPERTY, " ".join(group)]])
        self.top.insert(instance, properties)

    def cuts(self, cut, region, margin_x=50, margin_y=50):
        """Fill a region with as many cuts as fit, centred; return their count"""
        size, space, wide_space, most = CUT[cut]
        left, bottom, right, top = region
        width, height = right - left - 2 * margin_x, top - bottom - 2 * margin_y
        count_x = (width + space) // (size + space)
        count_y = (height + space) // (size + space)
        if count_x > most and count_y > most:
            space = wide_space
            count_x = (width + space) // (size + space)
            count_y = (height + space) // (size + space)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no {cut} fits in {region}")
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        x0 = left + margin_x + (width - span_x) // 10 * 5
        y0 = bottom + margin_y + (height - span_y) // 10 * 5
        for i in range(count_x):
            for j in range(count_y):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return count_x * count_y

    def stack(self, lower, upper, region, margin_x=50, margin_y=50):
        """Vias from one metal up to another over a region that every metal between covers; return the cuts"""
        order = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in order:
            self.box(metal, *region)
        counts = {}
        for below, above in zip(order, order[1:]):
            cut = VIAS[below, above]
            least = ENCLOSURE.get(cut, 0)
            counts[cut] = self.cuts(cut, region, max(margin_x, least), max(margin_y, least))
        return counts

    def write(self, path):
        self.layout.write(str(path))


def snap(value, grid=5):
    return int(round(value / grid)) * grid
