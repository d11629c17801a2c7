"""Drawing canvas."""
from __future__ import annotations

import klayout.db as db

DBU = 0.001


class DrawError(Exception):
    """A cell that cannot be drawn as asked."""


class Canvas:
    """A klayout.db cell drawn in µm on the kit's grid."""

    def __init__(self, name: str, rules):
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.grid = round(rules.grid / DBU)

    def dbu(self, value: float) -> int:
        """value (µm) in database units; raises DrawError off the manufacturing grid."""
        units = round(value / DBU)
        if abs(units * DBU - value) > DBU / 10 or units % self.grid:
            raise DrawError(f"{self.name}: {value} um is off the {self.rules.grid} um grid")
        return units

    def layer(self, name: str) -> int:
        number, datatype = self.rules.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> db.Box:
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.name}: empty {layer} box ({x0}, {y0}; {x1}, {y1})")
        shape = db.Box(self.dbu(x0), self.dbu(y0), self.dbu(x1), self.dbu(y1))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def text(self, layer: str, label: str, x: float, y: float) -> None:
        self.cell.shapes(self.layer(layer)).insert(db.Text(label, db.Trans(self.dbu(x), self.dbu(y))))

    def region(self, layer: str) -> db.Region:
        return db.Region(self.cell.shapes(self.layer(layer)))

    def merge_layers(self) -> None:
        """Merge each drawn layer, so the written GDS holds no overlapping boxes."""
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            polygons = db.Region(shapes)
            if polygons.is_empty():
                continue
            # Keep the texts: clearing the layer drops them too
            texts = [s.text for s in shapes.each() if s.is_text()]
            shapes.clear()
            shapes.insert(polygons.merged())
            for text in texts:
                shapes.insert(text)

    def write(self, path) -> None:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        # Write no timestamps, so one drawing always gives the same bytes
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
