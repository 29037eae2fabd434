"""Stick diagram to geometry: column x positions, diffusion, gates and diffusion contacts."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..spec import Device
from ..tech import TEMPLATE as T, rule, snap
from .frame import RAILS, rail_y
from .geom import Layout, Rect
from .stick import Slot

LICON = rule("licon.1")


@dataclass
class Contact:
    net: str
    row: str        # n | p
    x: float
    li: Rect        # the li1 strip over the column's licons


@dataclass
class Gate:
    net: str
    index: int      # slot index
    x: float
    l: float
    rows: tuple     # which rows the poly line crosses: ('n',), ('p',) or ('n', 'p')
    poly: Rect      # the poly line


def _step_extras(slots: list[Slot]) -> dict[int, tuple[float, float]]:
    """Contact slot -> extra distance to its (left, right) gate. Where the gates either side of a
    shared contact differ in width, the wider one's diffusion runs poly.7 past its gate and must
    stay poly.4 from the narrower gate's endcap: the extra goes on the wider side."""
    gap = rule("poly.7") + rule("poly.4") - 2 * (LICON / 2 + rule("licon.11"))
    out = {}
    for i, s in enumerate(slots):
        if s.kind != "contact" or not (0 < i < len(slots) - 1):
            continue
        left, right = slots[i - 1], slots[i + 1]
        if left.kind != "gate" or right.kind != "gate":
            continue
        el = er = 0.0
        for r in ("n", "p"):
            a, b = left.row(r), right.row(r)
            if a is not None and b is not None and abs(a.w - b.w) > 1e-9:
                el, er = (max(el, gap), er) if a.w > b.w else (el, max(er, gap))
        out[i] = (el, er)
    return out


def positions(slots: list[Slot], cc_quantum: float | None = None, slack: dict | None = None) -> list[float]:
    """x of every slot. Contact to gate: licon.1/2 + licon.11 + L/2 (+ the width-step extra).
    A diffusion break: licon.5a each side plus difftap.3. With cc_quantum, contact-to-contact
    pitches round up to it; slack (gate slot index -> um) widens the pitch around chosen gates to
    make room in the channel."""
    extras = _step_extras(slots)
    x = T.edge_diff + rule("licon.5a") + LICON / 2
    xs = [x]
    i = 0
    while i + 1 < len(slots):
        nxt = slots[i + 1]
        if nxt.kind == "break":
            step = 2 * (LICON / 2 + rule("licon.5a")) + rule("difftap.3")
            xs += [None, x + step]
            x += step
            i += 2
            continue
        g = nxt
        l = max(d.l for d in (g.n, g.p) if d is not None)
        base = LICON / 2 + rule("licon.11") + l / 2
        before = base + extras.get(i, (0.0, 0.0))[1]
        after = base + extras.get(i + 2, (0.0, 0.0))[0]
        sl = (slack or {}).get(i + 1, 0.0)
        step = before + after + 2 * sl
        pad = 0.0
        if cc_quantum:
            rounded = math.ceil(round(step / cc_quantum, 6)) * cc_quantum
            pad, step = (rounded - step) / 2, rounded
        xs += [snap(x + before + sl + pad), snap(x + step)]
        x = snap(x + step)
        i += 2
    return xs


def right_edge(slots, xs) -> float:
    return snap(xs[-1] + LICON / 2 + rule("licon.5a") + T.edge_diff)


def _row_span(row: str, w: float) -> tuple[float, float]:
    if row == "n":
        return snap(T.ndiff_top - w), T.ndiff_top
    return T.pdiff_bot, snap(T.pdiff_bot + w)


def draw(lay: Layout, slots: list[Slot], xs: list[float], rows=("n", "p"), bare=frozenset(),
         one_licon=()) -> tuple[list[Contact], list[Gate]]:
    """bare: internal nets drawn as plain diffusion between their two gates (no licon, no li1).
    one_licon: rows whose contacts take a single licon (see _contact)."""
    contacts, gates = [], []
    for row in rows:
        # runs of diffusion: contact, gate, contact, ... between breaks
        runs, cur = [], []
        for i, s in enumerate(slots):
            if s.kind == "break" or s.row(row) is None:
                if len(cur) > 1:
                    runs.append(cur)
                cur = []
                continue
            cur.append(i)
        if len(cur) > 1:
            runs.append(cur)
        for run in runs:
            for i in run:
                s, x = slots[i], xs[i]
                if s.kind == "gate":
                    d: Device = s.row(row)
                    y0, y1 = _row_span(row, d.w)
                    x0, x1 = xs[i - 1], xs[i + 1]
                    # past a shared contact into a narrower gate's side: poly.7 beyond the gate
                    if i - 2 in run and slots[i - 2].row(row).w < d.w - 1e-9:
                        x0 = min(x0, snap(x - d.l / 2 - rule("poly.7")))
                    if i + 2 in run and slots[i + 2].row(row).w < d.w - 1e-9:
                        x1 = max(x1, snap(x + d.l / 2 + rule("poly.7")))
                    lay.add("diff", x0, y0, x1, y1)
                else:
                    w = min(slots[j].row(row).w for j in (i - 1, i + 1) if j in run)
                    y0, y1 = _row_span(row, w)
                    e = LICON / 2 + rule("licon.5a")
                    lay.add("diff", x - e, y0, x + e, y1)
                    if s.row(row) not in bare:
                        contacts.append(_contact(lay, s.row(row), row, x, w, row in one_licon))
    for i, s in enumerate(slots):
        if s.kind != "gate":
            continue
        present = [r for r in rows if s.row(r) is not None]
        shared = len(present) == 2 and s.n.g == s.p.g
        groups = [present] if shared else [[r] for r in present]
        for grp in groups:
            d = s.row(grp[0])
            ys = [y for r in grp for y in _row_span(r, s.row(r).w)]
            y0, y1 = min(ys) - rule("poly.8"), max(ys) + rule("poly.8")
            poly = lay.add("poly", xs[i] - d.l / 2, y0, xs[i] + d.l / 2, y1, d.g)
            gates.append(Gate(d.g, i, xs[i], d.l, tuple(grp), poly))
    return contacts, gates


def licon_span(row: str, w: float) -> tuple[float, float, int]:
    """Where a contact on diffusion of width w may put licons (licon.5c inside the diffusion, li.5
    of its li1 clear of the channel, li.3 below or above it), and how many fit licon.2 apart."""
    y0, y1 = _row_span(row, w)
    lo, hi = y0 + rule("licon.5c"), y1 - rule("licon.5c")
    if row == "n":
        hi = min(hi, T.ndiff_li_top - rule("li.5"))
    else:
        lo = max(lo, T.pdiff_li_bot + rule("li.5"))
    if hi - lo < LICON - 1e-9:
        return lo, hi, 0
    return lo, hi, int((hi - lo - LICON) // (LICON + rule("licon.2")) + 1e-9) + 1


def _contact(lay: Layout, net: str, row: str, x: float, w: float, one: bool = False) -> Contact:
    """The contact's licons in a column, centred; with one, a single licon at the end its li1
    leaves by (a rail net's towards its rail, any other net's towards the channel), which frees
    the rest of the column for li1 of other nets (below an NMOS contact: an input's pin grown up
    a site column from its poly contact under the diffusion)."""
    lo, hi, n = licon_span(row, w)
    if n == 0:
        raise ValueError(f"diffusion of width {w} on net {net} has no room for a contact (licon.1)")
    pitch = LICON + rule("licon.2")
    used = LICON + (n - 1) * pitch
    start = lo + (hi - lo - used) / 2
    if one and hi - lo > LICON + 1e-9:
        up = rail_y(net) > hi if net in RAILS else row == "n"
        n, used = 1, LICON
        start = hi - LICON if up else lo
    for k in range(n):
        yc = snap(start + LICON / 2 + k * pitch)
        lay.add("licon1", x - LICON / 2, yc - LICON / 2, x + LICON / 2, yc + LICON / 2, net)
    ly0 = snap(start - rule("li.5"))
    ly1 = snap(start + used + rule("li.5"))
    if net in RAILS:
        y = rail_y(net)
        ly0, ly1 = min(ly0, y), max(ly1, y)
    li = lay.add("li1", x - LICON / 2, ly0, x + LICON / 2, ly1, net)
    return Contact(net, row, x, li)
