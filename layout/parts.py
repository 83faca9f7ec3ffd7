import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

GDS = Path(__file__).resolve().parent.parent / "build/gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut between each metal and the next: layer, size, space, enclosure below, enclosure above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
}


def box(name):
    """Bounding box of build/gds/NAME.gds in its own coordinates."""
    source = pya.Layout()
    source.read(str(GDS / f"{name}.gds"))
    return source.top_cell().dbbox()


class Drawing:
    """One cell drawn from the kit's PCells and plain shapes, written to build/gds/NAME.gds."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, x, y))

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        """Centred array of square cuts inside the box."""
        columns = max(1, int((x2 - x1 + space) // (size + space) + 1e-9))
        rows = max(1, int((y2 - y1 + space) // (size + space) + 1e-9))
        x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = round(x0 + column * (size + space), 3), round(y0 + row * (size + space), 3)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Metal on every level from lower to upper over the box, joined by cuts."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            layer, size, space, below, above = CUTS[metal]
            margin = max(below, above)
            self.cuts(layer, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def via(self, lower, upper, x, y, width=0.4, height=0.4):
        self.stack(lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def poly_bar(self, x1, y1, x2, y2):
        """Poly strap with a row of contacts and Metal1 over them."""
        self.rect("GatPoly", x1, y1, x2, y2)
        self.cuts("Cont", 0.16, 0.2, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.rect("Metal1", x1 + 0.02, y1 + 0.05, x2 - 0.02, y2 - 0.05)

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return cell

    def mos(self, kind, finger, length, fingers, x, y, mirror=False):
        return Mos(self, kind, finger, length, fingers, x, y, mirror)

    def mim(self, side, x, y, length=None):
        """cap_cmim, side wide and length tall (square by default), with the lower left corner of its MIM at x, y."""
        length = side if length is None else length
        self.pcell("cmim", x, y, w=f"{side}u", l=f"{length}u")
        return pya.DBox(x, y, x + side, y + length)

    def top_plate_tab(self, plate, x, y):
        """Top plate down to Metal3 at x, y through a TopMetal1 tab and a Metal5 island off the plate."""
        self.stack("Metal3", "Metal5", x - 1.1, y - 0.9, x + 1.1, y + 0.9)
        self.cuts("TopVia1", 0.42, 0.42, x - 1.0, y - 0.8, x + 1.0, y + 0.8)
        inner_x = min(max(x, plate.left + 1.0), plate.right - 1.0)
        inner_y = min(max(y, plate.bottom + 1.0), plate.top - 1.0)
        self.rect("TopMetal1", x - 1.1, y - 1.1, x + 1.1, y + 1.1)
        self.rect("TopMetal1", min(x, inner_x) - 1.1, min(y, inner_y) - 1.1, max(x, inner_x) + 1.1, max(y, inner_y) + 1.1)

    def bottom_plate_tab(self, plate, x, y):
        """Bottom plate down to Metal3 at x, y."""
        self.stack("Metal3", "Metal5", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        inner_x = min(max(x, plate.left), plate.right)
        inner_y = min(max(y, plate.bottom), plate.top)
        self.rect("Metal5", min(x, inner_x) - 0.6, min(y, inner_y) - 0.6, max(x, inner_x) + 0.6, max(y, inner_y) + 0.6)

    def block(self, name, x, y):
        """Place build/gds/NAME.gds with its origin at x, y; returns its pins as name: (layer, x, y) and its box."""
        source = pya.Layout()
        source.read(str(GDS / f"{name}.gds"))
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        layers = {number: layer for layer, (number, _) in LAYERS.items()}
        pins = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != 25 or info.layer not in layers:
                continue
            for shape in source.top_cell().shapes(index).each():
                if shape.is_text():
                    pins[shape.text.string] = (layers[info.layer], round(x + shape.dtext.x, 3), round(y + shape.dtext.y, 3))
        return pins, source.top_cell().dbbox().moved(pya.DVector(x, y))

    def write(self):
        options = pya.SaveLayoutOptions()
        options.gds2_libname = f"written by layout/{self.name}.py"
        GDS.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(GDS / f"{self.name}.gds"), options)


class Mos:
    """A placed multi-finger PCell; columns and fingers are counted as the PCell draws them."""

    def __init__(self, drawing, kind, finger, length, fingers, x, y, mirror=False):
        self.drawing = drawing
        self.pitch = length + 0.38
        self.length, self.fingers = length, fingers
        self.width = 0.3 + fingers * self.pitch
        self.x, self.y, self.mirror = x, y, mirror
        params = {"w": f"{round(finger * fingers, 3)}u", "l": f"{length}u", "ng": str(fingers)}
        cell = drawing.layout.create_cell(kind, "SG13_dev", params)
        if mirror:
            place = pya.DTrans(pya.DTrans.M90, pya.DVector(x + self.width, y))
        else:
            place = pya.DTrans(pya.DVector(x, y))
        drawing.top.insert(pya.DCellInstArray(cell.cell_index(), place))

    def _x(self, local):
        return self.x + self.width - local if self.mirror else self.x + local

    def column(self, k):
        """Centre of diffusion column k."""
        return round(self._x(0.15 + k * self.pitch), 3)

    def gate(self, j):
        """Left and right edges of finger j, from 1."""
        a, b = self._x(0.34 + (j - 1) * self.pitch), self._x(0.34 + (j - 1) * self.pitch + self.length)
        return round(min(a, b), 3), round(max(a, b), 3)

    def strap(self, k, y1, y2):
        """Extend column k's Metal1 to y1..y2."""
        x = self.column(k)
        self.drawing.rect("Metal1", x - 0.08, y1, x + 0.08, y2)
