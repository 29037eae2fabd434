"""The middle channel: poly-contact pads and li1 joins in two rows, found by a small search.

Every net with more than one terminal (diffusion contacts below or above the channel, gates) takes
one of the two rows; its contacts reach the row with vertical li1 stubs, its gates with a poly pad
and a poly-contact, and one horizontal li1 run joins them. Candidates are checked against li.3,
poly.2 and the cell edges before they are kept; the first complete assignment wins, and the
caller may ask for the next one (generator) when pin coverage fails.
"""
from __future__ import annotations

import itertools
import math

from ..tech import BELOW_SHIFT_STEP, BELOW_SHIFT_STEPS, GRID, TEMPLATE as T, rule, snap
from .access import CT, covered, crossings, landing, point_ok
from .geom import Layout, Rect, box
from .selfcheck import Growing, violations
from .rows import Contact, Gate

LI_SP, POLY_SP = rule("li.3"), rule("poly.2")
LICON = rule("licon.1")
PAD_LI_HALF = LICON / 2 + rule("li.5")        # li1 pad: li.5 on the two horizontal sides
PAD_POLY_HALF_X = LICON / 2 + rule("licon.8a")
PAD_POLY_HALF_Y = LICON / 2 + rule("licon.8")
# Net choices the channel search tries per placement before it leaves the placement for a roomier
# one: a count, so a run stops at the same point on any machine.
CHANNEL_TRIES = 4000
# The same on a cell's second try at a width (Channel.more). Measured on 77e19ba: the first
# 5-site routings of oai22_1 and aoi22_1 take more than 4000 and 6000 tries (found with 5000 and 8000).
CHANNEL_TRIES_MORE = 4 * CHANNEL_TRIES


# A two-row gate's last kind of try (Channel.bridge): pad positions kept per gate of a net joined
# by met1 (Channel._gate_bridges), how far from its gate a pad may stand, and the tracks its
# landings keep off: those next to the channel's rows, whose access points they would block.
GATE_BRIDGE_PADS = 3
GATE_BRIDGE_REACH = 0.2
CHANNEL_ACCESS_NEAR = (4, 7)


class RouteError(RuntimeError):
    pass


def row_band(r: int) -> tuple[float, float]:
    return T.channel_li[r]


def _poly_band(r: int, tall: bool = False) -> tuple[float, float]:
    yc = T.pc_y[r]
    h = PAD_POLY_HALF_X if tall else PAD_POLY_HALF_Y
    return snap(yc - h), snap(yc + h)


def _reach(g: Gate, r: int, net: str, tall: bool = False) -> list[Rect]:
    """Grow a gate's poly line into row r's poly band (an N-only gate up, a P-only gate down)."""
    py0, py1 = _poly_band(r, tall)
    out = []
    if g.poly.y1 < py1:
        out.append(Rect("poly", g.poly.x0, g.poly.y0, g.poly.x1, py1, net))
    if g.poly.y0 > py0:
        out.append(Rect("poly", g.poly.x0, py0, g.poly.x1, g.poly.y1, net))
    return out


def _pad(net: str, r: int, xp: float, tall: bool = False) -> list[Rect]:
    """li1 pad (li.5 on its two sides), licon, and the poly around it with licon.8a either on the
    sides (a wide pad) or above and below (a tall one, for tight columns)."""
    yc = T.pc_y[r]
    b0, b1 = row_band(r)
    hx, hy = (PAD_POLY_HALF_Y, PAD_POLY_HALF_X) if tall else (PAD_POLY_HALF_X, PAD_POLY_HALF_Y)
    return [Rect("li1", snap(xp - PAD_LI_HALF), b0, snap(xp + PAD_LI_HALF), b1, net),
            box("licon1", xp, yc, LICON, LICON, net),
            box("poly", xp, yc, 2 * hx, 2 * hy, net)]


def _pad_pieces(g: Gate, r: int, xp: float, tall: bool = False) -> list[Rect]:
    """A poly-contact pad at xp in row r, joined to gate g by a poly bar as tall as the pad."""
    py0, py1 = _poly_band(r, tall)
    hx = PAD_POLY_HALF_Y if tall else PAD_POLY_HALF_X
    bx0, bx1 = min(g.poly.x0, xp - hx), max(g.poly.x1, xp + hx)
    return _pad(g.net, r, xp, tall) + [Rect("poly", snap(bx0), py0, snap(bx1), py1, g.net)] + _reach(g, r, g.net, tall)


def _tie_pieces(gs: list[Gate], r: int, xp: float, tall: bool = False) -> list[Rect]:
    """Gates of one net tied by a poly bar in row r's band, with one pad at xp on the bar."""
    net = gs[0].net
    py0, py1 = _poly_band(r, tall)
    hx = PAD_POLY_HALF_Y if tall else PAD_POLY_HALF_X
    x0 = min(min(g.poly.x0 for g in gs), xp - hx)
    x1 = max(max(g.poly.x1 for g in gs), xp + hx)
    out = _pad(net, r, xp, tall) + [Rect("poly", snap(x0), py0, snap(x1), py1, net)]
    for g in gs:
        out += _reach(g, r, net, tall)
    return out


def _below_pieces(g: Gate, xp: float, diff_bot: float) -> list[Rect] | None:
    """A poly contact below the NMOS diffusion: licon on track 1 (li1 there covers the crossing
    of a site column at xp), li.5 on the li1 sides, licon.8/8a around it in poly, the gate's poly
    run down to it. None if licon.14 to the lowest diffusion or li.3 to the VGND rail li1 fails."""
    yc = T.track_y(1)
    if yc + LICON / 2 + rule("licon.14") > diff_bot + 1e-9:
        return None
    if yc - LICON / 2 - T.li_rail_width / 2 < rule("li.3") - 1e-9:
        return None
    net = g.net
    hx, hy = PAD_POLY_HALF_Y, PAD_POLY_HALF_X   # tall poly pad: 0.08 above and below
    out = [Rect("li1", snap(xp - PAD_LI_HALF), snap(yc - LICON / 2), snap(xp + PAD_LI_HALF), snap(yc + LICON / 2), net),
           box("licon1", xp, yc, LICON, LICON, net),
           box("poly", xp, yc, 2 * hx, 2 * hy, net)]
    bx0, bx1 = min(g.poly.x0, xp - hx), max(g.poly.x1, xp + hx)
    out.append(Rect("poly", snap(bx0), snap(yc - hy), snap(bx1), snap(yc + hy), net))
    if g.poly.y0 > yc - hy:
        out.append(Rect("poly", g.poly.x0, snap(yc - hy), g.poly.x1, g.poly.y1, net))
    return out


def _above_pieces(g: Gate, xp: float, yc: float) -> list[Rect]:
    """A poly contact above the upper NMOS row of a two-row STSCL gate (its gates are the
    channel's 'p' row): licon at yc (licon.14 over the row's tallest diffusion, see
    above_y), li1 with li.5 on its two vertical sides so its top stays li.3 under the VPWR rail's
    li1, licon.8 / licon.8a around it in poly, the gate's poly run up to it. The pin grows from
    it down over the gate, between the row's contacts, to the crossings of the row's tracks."""
    net = g.net
    hx, hy = PAD_POLY_HALF_X, PAD_POLY_HALF_Y
    out = [Rect("li1", snap(xp - PAD_LI_HALF), snap(yc - LICON / 2), snap(xp + PAD_LI_HALF), snap(yc + LICON / 2), net),
           box("licon1", xp, yc, LICON, LICON, net),
           box("poly", xp, yc, 2 * hx, 2 * hy, net)]
    out.append(Rect("poly", snap(min(g.poly.x0, xp - hx)), snap(yc - hy), snap(max(g.poly.x1, xp + hx)), snap(yc + hy), net))
    if g.poly.y1 < yc + hy:
        out.append(Rect("poly", g.poly.x0, g.poly.y0, g.poly.x1, snap(yc + hy), net))
    return out


def above_y(diff_top: float) -> float | None:
    """Centre of the poly contacts above a row of NMOS diffusion whose top is diff_top (licon.14
    over it), or None where its li1 would come within li.3 of the VPWR rail's li1 or its poly
    within poly.2 / 2 of the cell edge."""
    yc = snap(math.ceil((diff_top + rule("licon.14") + LICON / 2) / GRID - 1e-6) * GRID)
    if yc + LICON / 2 > T.height - T.li_rail_width / 2 - LI_SP + 1e-9:
        return None
    if yc + PAD_POLY_HALF_Y > T.height - T.edge_poly + 1e-9:
        return None
    return yc


def _stub(c: Contact, r: int) -> Rect:
    b0, b1 = row_band(r)
    if c.row == "n":
        return Rect("li1", c.li.x0, c.li.y0, c.li.x1, max(c.li.y1, b1), c.net)
    return Rect("li1", c.li.x0, min(c.li.y0, b0), c.li.x1, c.li.y1, c.net)


def join_tracks(row: str) -> list[int]:
    """met1 tracks over a diffusion row that an in-cell join may use: clear of the rails and of
    the reserved bias tracks by m1.2 with a landing's height."""
    h = rule("ct.1") + 2 * rule("m1.4")
    keep = [(-1.0, T.rail_width / 2), (T.height - T.rail_width / 2, T.height + 1.0)]
    for b in ("VBN", "VBP"):
        y = T.bias_y(b)
        keep.append((y - T.bias_width / 2, y + T.bias_width / 2))
    lo, hi = (0.0, T.channel_li[0][0]) if row == "n" else (T.channel_li[1][1], T.height)
    out = []
    for k in range(T.tracks):
        y = T.track_y(k)
        if not (lo < y < hi):
            continue
        if all(y - h / 2 - b1 >= rule("m1.2") - 1e-9 or b0 - (y + h / 2) >= rule("m1.2") - 1e-9 for b0, b1 in keep):
            out.append(k)
    return out


def _met1_landing(c: Contact, k: int, x: float | None = None) -> list[Rect]:
    """A contact's li1 grown over an mcon on track k (at x, the contact's own by default), and a
    landing of m1.4 / m1.5 around it."""
    x = c.x if x is None else x
    y = T.track_y(k)
    ct = rule("ct.1")
    return [Rect("li1", snap(min(c.li.x0, x - ct / 2)), snap(min(c.li.y0, y - ct / 2)),
                 snap(max(c.li.x1, x + ct / 2)), snap(max(c.li.y1, y + ct / 2)), c.net),
            box("mcon", x, y, ct, ct, c.net),
            box("met1", x, y, ct + 2 * rule("m1.5"), ct + 2 * rule("m1.4"), c.net)]


def _met1_join(cs: list[Contact], k: int) -> list[Rect]:
    """Contacts of one row joined by met1 on track k: a landing on each, an m1.1 wire between them."""
    y = T.track_y(k)
    out = [x for c in cs for x in _met1_landing(c, k)]
    xs = [c.x for c in cs]
    out.append(Rect("met1", snap(min(xs)), snap(y - rule("m1.1") / 2), snap(max(xs)), snap(y + rule("m1.1") / 2), cs[0].net))
    return out


def _met1_column(a: Contact, b: Contact, ka: int, kb: int) -> list[Rect]:
    """An NMOS contact a and a PMOS contact b in one column joined over the channel: a landing on
    each (tracks ka, kb), an m1.1 wire up from one to the other. The mcons sit on the nearest site
    column if it lies within half a licon of the contacts, their li1 widened over them, so a pin
    grows from that li1 straight along the column to its access points."""
    ya, yb = T.track_y(ka), T.track_y(kb)
    near = T.site_x(max(0, round((a.x - T.site_x(0)) / T.site)))
    x = near if abs(near - a.x) <= LICON / 2 else a.x
    return _met1_landing(a, ka, x) + _met1_landing(b, kb, x) + [
        Rect("met1", snap(x - rule("m1.1") / 2), ya, snap(x + rule("m1.1") / 2), yb, a.net)]


def _met1_bridge(cn: list[Contact], cp: list[Contact], ka: int, kb: int, x: float) -> list[Rect]:
    """A net of contacts in both rows joined over the channel by met1 (none of its li1 in the
    channel): a landing on each lower contact on track ka and on each upper one on track kb, a
    wire along each track from its contacts to the column x, and one up the column x from ka to kb."""
    ya, yb, h = T.track_y(ka), T.track_y(kb), rule("m1.1") / 2
    out = [r for c in cn for r in _met1_landing(c, ka)] + [r for c in cp for r in _met1_landing(c, kb)]
    net = (cn + cp)[0].net
    for cs, y in ((cn, ya), (cp, yb)):
        xs = [c.x for c in cs] + [x]
        out.append(Rect("met1", snap(min(xs) - h), snap(y - h), snap(max(xs) + h), snap(y + h), net))
    out.append(Rect("met1", snap(x - h), snap(min(ya, yb) - h), snap(x + h), snap(max(ya, yb) + h), net))
    return out


class Channel:
    """more: a larger search, and after a net's own choices an NMOS and a PMOS contact of one
    column joined by met1 over the channel (a cell's second try at a width, see
    generate._attempts). above: the y of poly contacts above the 'p' row (a two-row STSCL
    gate's upper NMOS row, see above_y): a net of one gate of that row alone takes its poly
    contact there first, out of the channel; None: never. bridge (a two-row gate's last kind of
    try, see generate._two_row_bridges): met1 over the rows first, then the channel: a net of
    one row's contacts on a track over its row, a net of contacts in both rows and no gate by
    _met1_bridge, the gates of an input by _gate_bridges; those nets are routed first."""

    def __init__(self, lay: Layout, contacts: list[Contact], gates: list[Gate], skip=(), more: bool = False,
                 above: float | None = None, bridge: bool = False):
        self.lay = lay
        self.more = more
        self.above = above
        self.bridge = bridge
        self.nets: dict[str, dict] = {}
        for c in contacts:
            self.nets.setdefault(c.net, {"c": [], "g": []})["c"].append(c)
        for g in gates:
            self.nets.setdefault(g.net, {"c": [], "g": []})["g"].append(g)
        for n in list(self.nets):
            t = self.nets[n]
            if n in skip or (len(t["c"]) + len(t["g"]) < 2 and not t["g"]):
                del self.nets[n]
        self.fixed = list(lay.rects)
        self._pieces: dict = {}   # pad and tie pieces by (gates, row, x, tall): rects are immutable

    def _pad(self, g: Gate, r: int, xp: float, tall: bool) -> list[Rect]:
        k = (g.net, g.poly, r, xp, tall)
        if k not in self._pieces:
            self._pieces[k] = _pad_pieces(g, r, xp, tall)
        return self._pieces[k]

    def _tie(self, gs: list[Gate], r: int, xp: float, tall: bool) -> list[Rect]:
        k = (tuple((g.net, g.poly) for g in gs), r, xp, tall)
        if k not in self._pieces:
            self._pieces[k] = _tie_pieces(gs, r, xp, tall)
        return self._pieces[k]

    def _fits(self, r: Rect, by: dict[str, list[Rect]]) -> bool:
        """r against what is placed (by layer): the cell edges, and the spacing rule of its
        layer to every other net's shape."""
        W = self.lay.width
        edge = {"li1": T.edge_li, "poly": T.edge_poly, "met1": rule("m1.2") / 2}.get(r.layer)
        if edge is not None and (r.x0 < edge - 1e-9 or r.x1 > W - edge + 1e-9):
            return False
        sp = {"li1": LI_SP, "poly": POLY_SP, "licon1": rule("licon.2"), "met1": rule("m1.2"),
              "mcon": rule("ct.2")}.get(r.layer)
        if sp is None:
            return True
        cut = r.layer in ("licon1", "mcon")   # cuts never merge, so their spacing holds within a net too
        far = sp - 1e-9
        for o in by.get(r.layer, ()):
            if o.net == r.net and not cut:
                continue
            if o.x0 - r.x1 >= far or r.x0 - o.x1 >= far or o.y0 - r.y1 >= far or r.y0 - o.y1 >= far:
                continue
            if o != r and o.distance(r) < far:
                return False
        return True

    def _pad_xs(self, g: Gate, r: int, tall: bool, placed: list[Rect], reach: float = 0.6) -> list[float]:
        """Pad centres worth trying: on the gate, and just clear of each neighbour of another net
        in the row (li.3 for the li1 pad, poly.2 for the poly pad), nearest first."""
        b0, b1 = row_band(r)
        p0, p1 = _poly_band(r, tall)
        hp = PAD_POLY_HALF_Y if tall else PAD_POLY_HALF_X
        xs = {g.x}
        for o in placed:
            if o.net == g.net:
                continue
            if o.layer == "li1" and o.y0 < b1 + LI_SP and o.y1 > b0 - LI_SP:
                xs |= {o.x1 + LI_SP + PAD_LI_HALF, o.x0 - LI_SP - PAD_LI_HALF}
            elif o.layer == "poly" and o.y0 < p1 + POLY_SP and o.y1 > p0 - POLY_SP:
                xs |= {o.x1 + POLY_SP + hp, o.x0 - POLY_SP - hp}
        W = self.lay.width
        lo, hi = max(T.edge_li + PAD_LI_HALF, T.edge_poly + hp), min(W - T.edge_li - PAD_LI_HALF, W - T.edge_poly - hp)
        xs |= {lo, hi}
        out = sorted({snap(math.ceil(x / GRID - 1e-6) * GRID) for x in xs if lo - 1e-9 <= x <= hi + 1e-9
                      and abs(x - g.x) <= reach}, key=lambda x: abs(x - g.x))
        return out

    def _choices(self, net: str, placed: list[Rect]):
        t = self.nets[net]
        cn = [c for c in t["c"] if c.row == "n"]
        cp = [c for c in t["c"] if c.row == "p"]
        gs = t["g"]
        if self.above is not None and not t["c"] and len(gs) == 1 and gs[0].rows == ("p",):
            yield from self._above_choices(gs[0])
        if self.bridge and not gs and cn and cp:   # first: out of the channel the gates need
            for x in sorted({c.x for c in cn + cp}):
                for ka in join_tracks("n"):
                    for kb in join_tracks("p"):
                        yield _met1_bridge(cn, cp, ka, kb, x)
        if self.bridge and not t["c"] and len(gs) >= 2:   # first: out of the channel the others need
            yield from self._gate_bridges(gs, placed)
        modes = {"n": [None], "p": [None]}
        for row, cs in (("n", cn), ("p", cp)):
            if len(cs) >= 2:
                modes[row] += join_tracks(row)
        if self.bridge:   # met1 over a row first, then the channel
            modes = {k: v[1:] + v[:1] for k, v in modes.items()}
        for r in (0, 1):
            for mn in modes["n"]:
                for mp in modes["p"]:
                    for gate_sets in self._gate_options(gs, r, placed):
                        yield from self._assemble(net, r, cn, cp, mn, mp, gate_sets)
        # after the channel's own choices, so a layout that routes in the channel stays as it is
        if not t["c"] and len(gs) == 1 and "n" in gs[0].rows:
            yield from self._below_choices(gs[0], placed)
        if cn and cp:
            yield from self._jog_choices(net, cn, cp, placed)
        if self.more and not gs and len(cn) == 1 and len(cp) == 1 and abs(cn[0].x - cp[0].x) < 1e-9:
            for ka in join_tracks("n"):
                for kb in join_tracks("p"):
                    yield _met1_column(cn[0], cp[0], ka, kb)

    def _gate_bridges(self, gs: list[Gate], placed):
        """Gates of one net, each with its own pad in the channel row next to its diffusion row,
        joined by met1 over the rows (_met1_bridge): each pad's li1 runs down (or up) over its
        own gate, between the row's contacts, to a landing on a track over the row."""
        per = []
        for g in gs:
            r = 0 if "n" in g.rows else 1
            opts = []
            for tall in (False, True):
                for xp in self._pad_xs(g, r, tall, placed, reach=GATE_BRIDGE_REACH):
                    pad = self._pad(g, r, xp, tall)
                    if all(self._fits(x, self._by) for x in pad):
                        b0, b1 = row_band(r)
                        stem = Contact(g.net, "n" if r == 0 else "p", g.x,
                                       Rect("li1", snap(g.x - LICON / 2), b0, snap(g.x + LICON / 2), b1, g.net))
                        opts.append((pad, stem))
            if not opts:
                return
            per.append(opts[:GATE_BRIDGE_PADS])
        for combo in itertools.product(*per):
            pads = [x for pad, _ in combo for x in pad]
            cn = [c for _, c in combo if c.row == "n"]
            cp = [c for _, c in combo if c.row == "p"]
            for ka in [k for k in join_tracks("n") if k not in CHANNEL_ACCESS_NEAR] if cn else [None]:
                for kb in [k for k in join_tracks("p") if k not in CHANNEL_ACCESS_NEAR] if cp else [None]:
                    if cn and cp:
                        for x in sorted({c.x for c in cn + cp}):
                            yield pads + _met1_bridge(cn, cp, ka, kb, x)
                    else:
                        yield pads + _met1_join(cn or cp, ka if cn else kb)

    def _one_row(self, net: str) -> bool:
        """A net of two or more contacts of one row and no gate (a met1 join over its row spans it)."""
        t = self.nets[net]
        return not t["g"] and len(t["c"]) >= 2 and len({c.row for c in t["c"]}) == 1

    def _bridgeable(self, net: str) -> bool:
        t = self.nets[net]
        return not t["g"] and any(c.row == "n" for c in t["c"]) and any(c.row == "p" for c in t["c"])

    def _below_choices(self, g: Gate, placed):
        """A lone gate (an input) takes its poly contact under the NMOS diffusion, at its own x or
        shifted towards the nearest site columns."""
        diff_bot = min(r.y0 for r in self.fixed if r.layer == "diff")
        xs = sorted({snap(g.x + BELOW_SHIFT_STEP * k) for k in range(-BELOW_SHIFT_STEPS, BELOW_SHIFT_STEPS + 1)},
                    key=lambda x: abs(x - g.x))
        for xp in xs:
            pieces = _below_pieces(g, xp, diff_bot)
            if pieces:
                yield pieces

    def _above_choices(self, g: Gate):
        """A lone gate of the upper row takes its poly contact above the row, at its own x or
        shifted towards the nearest site columns."""
        xs = sorted({snap(g.x + BELOW_SHIFT_STEP * k) for k in range(-BELOW_SHIFT_STEPS, BELOW_SHIFT_STEPS + 1)},
                    key=lambda x: abs(x - g.x))
        for xp in xs:
            yield _above_pieces(g, xp, self.above)

    def _jog_choices(self, net, cn, cp, placed):
        """A lone contact of one row joined outside the channel: the other row's contact runs its
        li1 straight through both channel rows into the lone contact's diffusion band, where a
        horizontal li1 piece (li.1 tall, level with the lone contact's li1 end) meets it."""
        gs = self.nets[net]["g"]
        for a, others, row in ((cn[0] if len(cn) == 1 else None, cp, "n"), (cp[0] if len(cp) == 1 else None, cn, "p")):
            if a is None or len(others) != 1:
                continue
            b = others[0]
            if abs(b.x - a.x) < 1e-9:
                continue
            if row == "n":
                y1 = a.li.y1
                y0 = snap(y1 - rule("li.1"))
                spine = Rect("li1", b.li.x0, y0, b.li.x1, b.li.y1, net)
            else:
                y0 = a.li.y0
                y1 = snap(y0 + rule("li.1"))
                spine = Rect("li1", b.li.x0, b.li.y0, b.li.x1, y1, net)
            jog = Rect("li1", min(a.li.x0, b.li.x0), y0, max(a.li.x1, b.li.x1), y1, net)
            for r in (0, 1):
                for gate_rects in self._gate_options(gs, r, placed):
                    rects = [spine, jog] + list(gate_rects)
                    li = [spine] + [x for x in gate_rects if x.layer == "li1"]
                    if len(li) > 1:
                        b0, b1 = row_band(r)
                        rects.append(Rect("li1", min(x.x0 for x in li), b0, max(x.x1 for x in li), b1, net))
                    yield rects

    def _gate_options(self, gs, r, placed):
        if not gs:
            yield []
            return
        if len(gs) >= 2:  # one pad on a poly bar tying the gates: fewest contacts first
            for tall in (False, True):
                for g in gs:
                    for xp in self._pad_xs(g, r, tall, placed, reach=0.3):
                        yield self._tie(gs, r, xp, tall)
        opts = [[]]
        for g in gs:
            opts = [o + [self._pad(g, r, xp, tall)] for o in opts for tall in (False, True)
                    for xp in self._pad_xs(g, r, tall, placed)
                    if not self.bridge or all(self._fits(x, self._by) for x in self._pad(g, r, xp, tall))]
            if len(opts) > 2000:
                opts = opts[:2000]
        for o in opts:
            yield [x for piece in o for x in piece]

    def _assemble(self, net, r, cn, cp, mn, mp, gate_rects):
        others = bool(gate_rects)
        base = []
        groups = []
        for cs, mode, other in ((cn, mn, bool(cp) or others), (cp, mp, bool(cn) or others)):
            if mode is None:
                groups.append([[_stub(c, r) for c in cs]])
            else:
                joined = _met1_join(cs, mode)
                base += joined
                # the group reaches the channel through one of its contacts, if anything else needs it
                groups.append([[_stub(c, r)] for c in cs] if other else [[]])
        for sn in groups[0]:
            for sp_ in groups[1]:
                rects = base + sn + sp_ + gate_rects
                li = [x for x in sn + sp_ + gate_rects if x.layer == "li1"]
                if len(li) > 1:
                    b0, b1 = row_band(r)
                    rects = rects + [Rect("li1", min(x.x0 for x in li), b0, max(x.x1 for x in li), b1, net)]
                yield rects

    def solutions(self, pins=()):
        """Complete assignments, one net at a time. A pin net is kept only if it could still
        reach two access points with what is placed so far (the growth itself waits for the end,
        so no pin's growth blocks a net placed after it)."""
        order = sorted(self.nets, key=lambda n: -(len(self.nets[n]["c"]) + 2 * len(self.nets[n]["g"])))
        if self.bridge:   # the nets a met1 bridge can take first: their met1 bounds the pins' access
            order = sorted(order, key=lambda n: (not self._one_row(n), not self._bridgeable(n)))
        placed = list(self.fixed)
        view = Layout(self.lay.name, self.lay.width, self.lay.height, placed)
        by: dict[str, list[Rect]] = {}   # placed, by layer (for _fits)
        for x in placed:
            by.setdefault(x.layer, []).append(x)
        self._by = by
        check = Growing(view, ("li1", "poly"))
        tried = [0]
        budget = CHANNEL_TRIES_MORE if self.more else CHANNEL_TRIES

        def dfs(i, acc):
            if i == len(order):
                yield list(acc)
                return
            net = order[i]
            for rects in self._choices(net, placed):
                tried[0] += 1
                if tried[0] > budget:  # a placement this hard is left for a roomier one
                    return
                if not all(self._fits(x, by) for x in rects):
                    continue
                mark = len(placed)
                placed.extend(rects)
                for x in rects:
                    by.setdefault(x.layer, []).append(x)
                ok = not check(("li1", "poly"), rects)  # notches and gaps within a net
                if ok and net in pins:
                    ok = cover_pins(view, [net], check=check, elbows=self.above is not None)[net] >= 2
                    del placed[mark + len(rects):]
                if ok:
                    acc.append(rects)
                    yield from dfs(i + 1, acc)
                    acc.pop()
                del placed[mark:]
                for x in reversed(rects):
                    by[x.layer].pop()

        yield from dfs(0, [])


def cover_pins(lay: Layout, pins: list[str], want: int = 2, check: Growing | None = None,
               elbows: bool = False) -> dict[str, int]:
    """Grow each pin's li1 over site/track crossings (a bridge from the pin's own li1) until it
    has `want` access points, without coming within li.3 of another net. Returns counts (a pin
    that already has `want` is counted no further). check: the layout's Growing checker when it
    was clean on li1 before the call. elbows: then, for a pin still short, elbows (_elbows)."""
    counts = {}
    points = _crossings(lay.width)
    for net in pins:
        have = []
        ok = _PointCheck(lay, net)
        for x, y in points:
            if ok(x, y):
                have.append((x, y))
                if len(have) >= want:
                    break
        if len(have) >= want:
            counts[net] = len(have)
            continue
        cands = []
        own = list(ok.own)
        for x, y in points:
            if (x, y) in have:
                continue
            if not own:
                break
            tgt = _target(x, y, net)
            best = None
            for r in own:
                br = _bridge(r, tgt)
                if br is not None:
                    d = (br.x1 - br.x0) * (br.y1 - br.y0)
                    if best is None or d < best[0]:
                        best = (d, br)
            if best:
                cands.append((best[0], x, y, tgt, best[1]))
        cands.sort(key=lambda c: c[0])
        for _, x, y, tgt, br in cands:
            if len(have) >= want:
                break
            new = [tgt, br]
            if not all(_li_ok_among(lay.width, ok.other_li, r) for r in new):
                continue
            lay.rects.extend(new)
            ok.own.extend(new)   # the checker's view of this net's li1 follows the layout
            if ok(x, y) and not (check(["li1"], new) if check else violations(lay, ["li1"])):
                have.append((x, y))
            else:
                del lay.rects[-2:]
                del ok.own[-2:]
        if elbows and len(have) < want and own:
            _elbows(lay, net, ok, own, have, want, points, check)
        counts[net] = len(have)
    return counts


# Elbow growths (two li1 pieces around a corner) cover_pins tries for a pin the straight bridges
# leave short, smallest first: a count, each try costing a DRC check of the li1 it adds. Used
# only on a two-row gate's tries with poly contacts above the upper row (Channel.above), where
# an output's island strap reaches a second crossing only round a corner (ao22_1, oa22_1 at 18
# sites); in the DFS of the other tries they let hopeless branches run deeper and spend the
# channel's CHANNEL_TRIES (mux2_1 then found no routing at 18 sites). Measured: with 8 ao22_1
# routes at 18 sites on its 123rd two-row try; with 1, 2 or 4 it routes in none of its 260.
ELBOW_TRIES = 8


def _elbows(lay: Layout, net: str, ok: "_PointCheck", own: list[Rect], have: list, want: int, points, check) -> None:
    """After the straight bridges: each crossing not yet held reached from one of the net's own
    li1 shapes by an elbow (along one axis li.1 wide from the shape's nearest side, then along
    the other onto the crossing's mcon), smallest first, at most ELBOW_TRIES tried."""
    w = rule("li.1")
    cands = []
    for x, y in points:
        if (x, y) in have:
            continue
        t = _target(x, y, net)
        for r in own:
            # only the crossings next to the shape: a site column or a track beyond its sides
            if not (r.x0 - T.site <= x <= r.x1 + T.site and r.y0 - T.track_pitch <= y <= r.y1 + T.track_pitch):
                continue
            for pieces in _elbow(r, t, w):
                cands.append((sum((p.x1 - p.x0) * (p.y1 - p.y0) for p in pieces), x, y, t, pieces))
    cands.sort(key=lambda c: (c[0], c[1], c[2]))
    for _, x, y, t, pieces in cands[:ELBOW_TRIES]:
        if len(have) >= want:
            break
        if (x, y) in have:   # a crossing an earlier elbow reached counts once
            continue
        new = [t] + pieces
        if not all(_li_ok_among(lay.width, ok.other_li, r) for r in new):
            continue
        lay.rects.extend(new)
        ok.own.extend(new)
        if ok(x, y) and not (check(["li1"], new) if check else violations(lay, ["li1"])):
            have.append((x, y))
        else:
            del lay.rects[-len(new):]
            del ok.own[-len(new):]


def _elbow(r: Rect, t: Rect, w: float) -> list[list[Rect]]:
    """Two-piece li1 joins of target t to shape r that no straight bridge makes: across from r
    in a band w tall at r's side nearest t, then up or down onto t; and up or down from r in a
    band w wide at its side nearest t, then across onto t."""
    if _bridge(r, t) is not None or r.x1 - r.x0 < w - 1e-9 or r.y1 - r.y0 < w - 1e-9:
        return []
    out = []
    # across, then along t's column
    by0, by1 = (r.y0, snap(r.y0 + w)) if t.y1 <= r.y0 else (snap(r.y1 - w), r.y1)
    a = Rect("li1", min(r.x0, t.x0), by0, max(r.x1, t.x1), by1, t.net)
    b = Rect("li1", t.x0, min(by0, t.y0), t.x1, max(by1, t.y1), t.net)
    out.append([a, b])
    # up or down, then along t's row
    bx0, bx1 = (r.x0, snap(r.x0 + w)) if t.x1 <= r.x0 else (snap(r.x1 - w), r.x1)
    a = Rect("li1", bx0, min(r.y0, t.y0), bx1, max(r.y1, t.y1), t.net)
    b = Rect("li1", min(bx0, t.x0), t.y0, max(bx1, t.x1), t.y1, t.net)
    out.append([a, b])
    return out


_CROSSINGS: dict[float, list] = {}
_TARGETS: dict[tuple, Rect] = {}
_SITES: dict[tuple, tuple[Rect, Rect]] = {}


def _site(x: float, y: float) -> tuple[Rect, Rect]:
    """The mcon at a crossing and a router's met1 landing on it."""
    if (x, y) not in _SITES:
        _SITES[(x, y)] = (box("mcon", x, y, CT, CT), landing(x, y))
    return _SITES[(x, y)]


def _target(x: float, y: float, net: str) -> Rect:
    """The li1 an mcon at a crossing needs (ct.1 square)."""
    k = (x, y, net)
    if k not in _TARGETS:
        _TARGETS[k] = box("li1", x, y, rule("ct.1"), rule("ct.1"), net)
    return _TARGETS[k]


def _crossings(width: float) -> list[tuple[float, float]]:
    if width not in _CROSSINGS:
        _CROSSINGS[width] = list(crossings(width))
    return _CROSSINGS[width]


class _PointCheck:
    """access.point_ok for one net on a layout that does not change while it is used, with the
    layout's shapes sorted by layer once (every met1 shape, the net's own too)."""

    def __init__(self, lay: Layout, net: str):
        self.lay, self.net = lay, net
        self.own, self.other_li, self.met1, self.mcon = [], [], [], []
        for r in lay.rects:
            if r.layer == "li1":
                (self.own if r.net == net else self.other_li).append(r)
            elif r.layer == "met1":
                self.met1.append(r)
            elif r.layer == "mcon":
                self.mcon.append(r)

    def __call__(self, x: float, y: float) -> bool:
        mc, land = _site(x, y)
        if not any(r.overlaps(mc) for r in self.own):
            return False
        if not any(r.contains(mc) for r in self.own) and not covered(self.own, mc):
            return False
        if any(r.overlaps(mc) for r in self.other_li):
            return False
        if land.x0 < -1e-9 or land.x1 > self.lay.width + 1e-9:
            return False
        m12, ct2 = rule("m1.2") - 1e-9, rule("ct.2") - 1e-9
        if any(r.distance(land) < m12 for r in self.met1):
            return False
        return not any(r.distance(mc) < ct2 for r in self.mcon)


def _bridge(r: Rect, t: Rect) -> Rect | None:
    """The smallest li1 box joining t to r along one axis (li.1 wide), or None if they do not face."""
    if t.x0 >= r.x0 - 1e-9 and t.x1 <= r.x1 + 1e-9 or (min(r.x1, t.x1) - max(r.x0, t.x0)) >= rule("li.1") - 1e-9:
        x0, x1 = max(r.x0, t.x0), min(r.x1, t.x1)
        return Rect("li1", x0, min(r.y0, t.y0), x1, max(r.y1, t.y1), t.net)
    if (min(r.y1, t.y1) - max(r.y0, t.y0)) >= rule("li.1") - 1e-9:
        y0, y1 = max(r.y0, t.y0), min(r.y1, t.y1)
        return Rect("li1", min(r.x0, t.x0), y0, max(r.x1, t.x1), y1, t.net)
    return None


def _li_ok_among(width: float, others: list[Rect], r: Rect) -> bool:
    """A piece of a pin's li1 growth: inside the cell edges (li.3 / 2), li.3 from every other net's li1."""
    if r.x0 < T.edge_li - 1e-9 or r.x1 > width - T.edge_li + 1e-9:
        return False
    return all(o.distance(r) >= LI_SP - 1e-9 for o in others)
