"""A quick in-process check of the routing layers (li1, poly, licon, met1) on merged shapes, so the
generator can reject a candidate before the sign-off decks see it. Not a substitute for them."""
from __future__ import annotations

import klayout.db as db

from ..tech import rule
from .geom import Layout

DBU = 0.001
CHECKS = {  # layer: (width rule, spacing rule, area rule)
    "li1": ("li.1", "li.3", "li.6"),
    "poly": ("poly.1a", "poly.2", None),
    "licon1": (None, "licon.2", None),
    "met1": ("m1.1", "m1.2", "m1.6"),
}


def region(lay: Layout, layer: str, net=None) -> db.Region:
    r = db.Region()
    for x in lay.on(layer):
        if net is None or x.net == net:
            r.insert(db.Box(round(x.x0 / DBU), round(x.y0 / DBU), round(x.x1 / DBU), round(x.y1 / DBU)))
    return r.merged()


def violations(lay: Layout, layers=CHECKS) -> list[str]:
    out = []
    for layer in layers:
        w, s, a = CHECKS[layer]
        reg = region(lay, layer)
        if w and not reg.width_check(round(rule(w) / DBU)).is_empty():
            out.append(w)
        if s and not reg.space_check(round(rule(s) / DBU)).is_empty():
            out.append(s)
        if a:
            # only shapes wholly inside the cell: rails and bias tracks continue in neighbours
            inner = reg.interacting(region_box(lay)).inside(region_box(lay))
            if any(p.area() * DBU * DBU < rule(a) - 1e-9 for p in inner.each()):
                out.append(a)
    return out


def region_box(lay: Layout) -> db.Region:
    return db.Region(db.Box(0, 0, round(lay.width / DBU), round(lay.height / DBU)))


def _boxes(rects, layer: str) -> db.Region:
    r = db.Region()
    for x in rects:
        if x.layer == layer:
            r.insert(db.Box(round(x.x0 / DBU), round(x.y0 / DBU), round(x.x1 / DBU), round(x.y1 / DBU)))
    return r


class Growing:
    """violations() of a layout that only grows from a fixed base, asked after each addition.

    If the layout was clean before an addition, a violation after it involves the added shapes:
    a width or area error lies in a merged polygon that contains one, and a spacing error has an
    edge on one and the other within the spacing rule of it. So only the merged polygons that
    touch the added shapes' bounding box, grown by the layer's rules, are checked (whole, as the
    full check sees them), and a layer with nothing added is clean. The base's merged regions are
    made once. When the base itself is not clean, every call is the full check."""

    def __init__(self, lay: Layout, layers=CHECKS):
        self.lay, self.n = lay, len(lay.rects)
        self.layers = tuple(layers)
        self.clean = not violations(lay, self.layers)
        self.base = {l: _boxes(lay.rects, l).merged() for l in self.layers}
        self.cell = region_box(lay)

    def __call__(self, layers, added) -> list[str]:
        """Violations on `layers` of self.lay now, given that it was clean before `added` (its
        last shapes) were put in."""
        if not self.clean or len(self.lay.rects) < self.n:
            return violations(self.lay, layers)
        out = []
        for layer in layers:
            mine = [x for x in added if x.layer == layer]
            if not mine:
                continue
            w, s, a = CHECKS[layer]
            g = max(rule(k) for k in (w, s) if k)
            win = db.Region(db.Box(round((min(x.x0 for x in mine) - g) / DBU), round((min(x.y0 for x in mine) - g) / DBU),
                                   round((max(x.x1 for x in mine) + g) / DBU), round((max(x.y1 for x in mine) + g) / DBU)))
            reg = (self.base[layer] + _boxes(self.lay.rects[self.n:], layer)).merged().interacting(win)
            if w and not reg.width_check(round(rule(w) / DBU)).is_empty():
                out.append(w)
            if s and not reg.space_check(round(rule(s) / DBU)).is_empty():
                out.append(s)
            if a:
                inner = reg.interacting(self.cell).inside(self.cell)
                if any(p.area() * DBU * DBU < rule(a) - 1e-9 for p in inner.each()):
                    out.append(a)
        return out
