"""Rectangles on kit layers, tagged with the net they carry, and their GDS form."""
from __future__ import annotations

import datetime
import os
from dataclasses import dataclass, field

import gdstk

from ..tech import LAYERS, snap


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise ValueError(f"unknown layer {self.layer!r}")
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise ValueError(f"empty rectangle on {self.layer}: {self}")

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0

    def grown(self, d: float) -> "Rect":
        return Rect(self.layer, self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d, self.net)

    def overlaps(self, o: "Rect") -> bool:
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1

    def contains(self, o: "Rect") -> bool:
        eps = 1e-9
        return (self.x0 <= o.x0 + eps and self.y0 <= o.y0 + eps
                and o.x1 <= self.x1 + eps and o.y1 <= self.y1 + eps)

    def distance(self, o: "Rect") -> float:
        dx = max(0.0, max(self.x0, o.x0) - min(self.x1, o.x1))
        dy = max(0.0, max(self.y0, o.y0) - min(self.y1, o.y1))
        return (dx * dx + dy * dy) ** 0.5


def box(layer: str, cx: float, cy: float, w: float, h: float, net: str | None = None) -> Rect:
    return Rect(layer, snap(cx - w / 2), snap(cy - h / 2), snap(cx + w / 2), snap(cy + h / 2), net)


@dataclass
class Pin:
    name: str
    layer: str          # li1 | met1 | nwell | pwell
    rects: list[Rect]
    use: str = "SIGNAL"  # SIGNAL | POWER | GROUND
    direction: str = "INPUT"


@dataclass
class Layout:
    name: str
    width: float
    height: float
    rects: list[Rect] = field(default_factory=list)
    pins: dict[str, Pin] = field(default_factory=dict)

    def add(self, layer: str, x0: float, y0: float, x1: float, y1: float, net: str | None = None) -> Rect:
        r = Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1), net)
        self.rects.append(r)
        return r

    def add_rect(self, r: Rect) -> Rect:
        self.rects.append(r)
        return r

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def pin(self, name: str, layer: str, rects: list[Rect], use: str = "SIGNAL",
            direction: str = "INPUT") -> None:
        if name in self.pins:
            self.pins[name].rects.extend(rects)
        else:
            self.pins[name] = Pin(name, layer, list(rects), use, direction)

    def to_gds_cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for r in self.rects:
            layer, dtype = LAYERS[r.layer]
            cell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=layer, datatype=dtype))
        for p in self.pins.values():
            pin_layer = "pwell.pin" if p.layer == "pwell" else f"{p.layer}.pin"
            label_layer = "pwell.label" if p.layer == "pwell" else f"{p.layer}.label"
            for i, r in enumerate(p.rects):
                layer, dtype = LAYERS[pin_layer]
                cell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=layer, datatype=dtype))
                if i == 0:  # one label per pin; Magic joins the pin's shapes through the layer
                    layer, dtype = LAYERS[label_layer]
                    cell.add(gdstk.Label(p.name, ((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2),
                                         layer=layer, texttype=dtype))
        return cell


GDS_TIME = datetime.datetime(2000, 1, 1)  # stamped into every file, so a layout is the same bytes in every run


def write_gds(path, cells: list[gdstk.Cell]) -> None:
    """Whole file or nothing: write to a temporary name, then rename."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    for c in cells:
        for sub in [c] + list(c.dependencies(True)):
            if sub.name not in seen:
                seen.add(sub.name)
                lib.add(sub)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = f"{path}.tmp"
    lib.write_gds(tmp, timestamp=GDS_TIME)
    os.replace(tmp, path)
