# ==========================================================================
# kit_layers.py    GDS writer for test layouts on kit layers
# ==========================================================================
import os
import xml.etree.ElementTree as tree
from pathlib import Path

import klayout.db as db

LYP = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
       / "tech" / "sg13g2.lyp")


def kit_layers():
    """Layer and datatype of every entry of sg13g2.lyp, by name (Metal1.drawing)."""
    layers = {}
    for entry in tree.parse(LYP).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


class Drawing:
    """Cells of boxes in um on drawing layers named as in the kit."""

    def __init__(self, top="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.kit = kit_layers()
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*self.kit[f"{layer}.drawing"])
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x, y, cell=None):
        """Contacted 2 um x 2 um pSD Activ with its lower left corner at (x, y)."""
        self.box("Activ", x, y, x + 2, y + 2, cell)
        self.box("pSD", x - 0.1, y - 0.1, x + 2.1, y + 2.1, cell)
        self.box("Cont", x + 0.92, y + 0.92, x + 1.08, y + 1.08, cell)
        self.box("Metal1", x + 0.8, y + 0.8, x + 1.2, y + 1.2, cell)

    def write(self, path):
        self.layout.write(str(path))
