"""Pin access points: site/track crossings where an mcon and a met1 landing fit DRC-clean."""
from __future__ import annotations

import math

from ..tech import TEMPLATE as T, rule, snap
from .geom import Layout, Rect, box

CT = rule("ct.1")


def landing(x: float, y: float) -> Rect:
    """The met1 a router drops on an mcon: m1.4 around it vertically, widened horizontally
    (at least m1.5 each side) until it meets the m1.6 area."""
    h = CT + 2 * rule("m1.4")
    w = max(CT + 2 * rule("m1.5"), math.ceil(rule("m1.6") / h / 0.01) * 0.01)
    return box("met1", x, y, snap(w), snap(h))


def crossings(width: float):
    for i in range(round(width / T.site)):
        for k in range(T.tracks):
            yield T.site_x(i), T.track_y(k)


def covered(rects: list[Rect], target: Rect) -> bool:
    """Is target covered by the union of rects? (Exact on the 5 nm grid for axis-aligned boxes.)"""
    xs = sorted({target.x0, target.x1, *[min(max(v, target.x0), target.x1) for r in rects for v in (r.x0, r.x1)]})
    ys = sorted({target.y0, target.y1, *[min(max(v, target.y0), target.y1) for r in rects for v in (r.y0, r.y1)]})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            if xb - xa < 1e-9 or yb - ya < 1e-9:
                continue
            cx, cy = (xa + xb) / 2, (ya + yb) / 2
            if not any(r.x0 <= cx <= r.x1 and r.y0 <= cy <= r.y1 for r in rects):
                return False
    return True


def point_ok(lay: Layout, net: str, x: float, y: float) -> bool:
    """An mcon at (x, y) lands on this net's li1 only, and its met1 landing clears every met1
    shape of the cell by m1.2 (the net's own in-cell met1 too: the LEF gives a pin its li1 only
    and the rest of its metal as an obstruction, which a router's landing must clear) and every
    other mcon by ct.2."""
    mc = box("mcon", x, y, CT, CT)
    li_net = [r for r in lay.on("li1") if r.net == net]
    if not covered(li_net, mc):
        return False
    if any(r.net != net and r.overlaps(mc) for r in lay.on("li1")):
        return False
    land = landing(x, y)
    if land.x0 < -1e-9 or land.x1 > lay.width + 1e-9:
        return False
    for r in lay.on("met1"):
        if r.distance(land) < rule("m1.2") - 1e-9:
            return False
    for r in lay.on("mcon"):
        if r.distance(mc) < rule("ct.2") - 1e-9:
            return False
    return True


def access_points(lay: Layout) -> dict[str, list[tuple[float, float]]]:
    """Access points of every signal pin (li1 pins), counted on the finished layout."""
    out = {}
    for name, pin in lay.pins.items():
        if pin.layer != "li1":
            continue
        out[name] = [(x, y) for x, y in crossings(lay.width) if point_ok(lay, name, x, y)]
    return out
