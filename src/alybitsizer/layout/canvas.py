# ---------------------------------------------------------------------------
# canvas.py  Boxes and labels on a klayout.db cell
# ---------------------------------------------------------------------------

import math

import klayout.db as kdb

from .layers import LABEL_OF, LAYERS

DBU = 0.001
GRID = 0.005


def snap(value, grid=GRID):
    """Round up to the manufacturing grid, so clearances never shrink."""
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def _nm(value):
    return int(round(value / DBU))


class Canvas:
    def __init__(self, name, layout=None):
        self.layout = layout or kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.indices = {}

    def _index(self, name):
        if name not in self.indices:
            layer, datatype = LAYERS[name]
            self.indices[name] = self.layout.layer(layer, datatype)
        return self.indices[name]

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        shape = kdb.Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1))
        self.cell.shapes(self._index(layer)).insert(shape)

    def label(self, layer, text, x, y):
        target = self._index(LABEL_OF[layer])
        self.cell.shapes(target).insert(kdb.Text(text, kdb.Trans(_nm(x), _nm(y))))

    def merged(self):
        """Merge the shapes of every layer, so the GDS holds clean polygons."""
        for index in self.indices.values():
            shapes = self.cell.shapes(index)
            region = kdb.Region(shapes)
            if region.is_empty():
                continue
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            shapes.clear()
            shapes.insert(region.merged())
            for text in texts:
                shapes.insert(text)
