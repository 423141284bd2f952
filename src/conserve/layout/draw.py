"""Drawing primitives on the kit's layers, in nanometres, with rule values by name.

A Canvas collects rectangles per kit layer name (Activ.drawing, Metal1.drawing ...)
and writes them into a klayout.db cell, merged per layer. Every spacing, width and
enclosure that a primitive uses is a rule of the kit's table (see rules.py); the few
derived lengths (a contact's pad, a via's landing) are sums of such rules.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from .rules import Layers, Rules


def snap_up(value: float, grid: int) -> int:
    return int(math.ceil(value / grid - 1e-9) * grid)


@dataclass
class Canvas:
    rules: Rules
    layers: Layers
    boxes: dict = field(default_factory=dict)      # layer name -> list of (x0, y0, x1, y1)
    texts: list = field(default_factory=list)      # (layer name, text, x, y)
    probes: list = field(default_factory=list)     # (net, layer name, x, y): where a net must be

    # ---- raw shapes -----------------------------------------------------------
    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> tuple:
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if x1 <= x0 or y1 <= y0:
            return (x0, y0, x1, y1)
        self.boxes.setdefault(layer, []).append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def text(self, layer: str, label: str, x: int, y: int) -> None:
        self.texts.append((layer, label, int(x), int(y)))

    def probe(self, net: str, layer: str, x: int, y: int) -> None:
        """Mark that the shape of LAYER at (x, y) belongs to NET (read by connect.check;
        nothing is drawn)."""
        self.probes.append((net, layer, int(x), int(y)))

    # ---- rule-derived lengths -------------------------------------------------
    def r(self, name: str) -> int:
        return self.rules.nm(name)

    @property
    def cnt(self) -> int:
        return self.r("Cnt_a")

    @property
    def via(self) -> int:
        return self.r("V1_a")

    def contact(self, x: int, y: int, net: str | None = None) -> tuple:
        """A contact centred at (x, y); with NET, also the mark that it belongs to NET."""
        h = self.cnt // 2
        if net is not None:
            self.probe(net, "Cont.drawing", x, y)
        return self.box("Cont.drawing", x - h, y - h, x + h, y + h)

    def via1(self, x: int, y: int) -> tuple:
        h = self.r("V1_a") // 2
        return self.box("Via1.drawing", x - h, y - h, x + h, y + h)

    def via2(self, x: int, y: int) -> tuple:
        h = self.r("Vn_a") // 2
        return self.box("Via2.drawing", x - h, y - h, x + h, y + h)

    def pin(self, metal: str, label: str, rect: tuple) -> None:
        """A port: the pin shape on METAL.pin over the metal, and its text on METAL.text,
        the way the kit's standard cells mark their pins (Magic reads both)."""
        x0, y0, x1, y1 = rect
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        self.text(f"{metal}.text", label, (x0 + x1) // 2, (y0 + y1) // 2)

    # ---- output -----------------------------------------------------------------
    def region(self, layer: str) -> kdb.Region:
        region = kdb.Region()
        for x0, y0, x1, y1 in self.boxes.get(layer, []):
            region.insert(kdb.Box(x0, y0, x1, y1))
        return region.merged()

    def bbox(self) -> tuple:
        xs0, ys0, xs1, ys1 = [], [], [], []
        for boxes in self.boxes.values():
            for x0, y0, x1, y1 in boxes:
                xs0.append(x0); ys0.append(y0); xs1.append(x1); ys1.append(y1)
        return (min(xs0), min(ys0), max(xs1), max(ys1))

    def to_layout(self, name: str) -> kdb.Layout:
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer in sorted(self.boxes):
            number, datatype = self.layers[layer]
            index = layout.layer(number, datatype)
            cell.shapes(index).insert(self.region(layer))
        for layer, label, x, y in self.texts:
            number, datatype = self.layers[layer]
            index = layout.layer(number, datatype)
            cell.shapes(index).insert(kdb.Text(label, kdb.Trans(x, y)))
        return layout
