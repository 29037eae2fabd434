"""Spec -> layout. One entry point, `build(spec)`, for every kind and style."""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass

import itertools
import math

from ..spec import CellSpec, Device
from ..tech import GATE_SLACKS, GRID, MAGIC_PWELL_GROW, TEMPLATE as T, rule, snap
from . import rows
from .access import access_points, landing
from .channel import PAD_LI_HALF, Channel, above_y, cover_pins
from .frame import RAILS, frame
from .geom import Layout, Rect, box
from .selfcheck import violations
from .stick import Slot, candidates, trails

LICON = rule("licon.1")
CT = rule("ct.1")


class LayoutError(RuntimeError):
    def __init__(self, cell: str, why: str):
        super().__init__(f"{cell}: layout: {why}")


# Diffusion orderings and column placements a CMOS cell tries before it gives up (each one runs
# the channel search). Every library cell routes within its first 110; a candidate of the sizing
# loop that does not route within this many fails fast instead of searching thousands.
MAX_PLACEMENTS = 150
# Complete channel assignments one placement offers before the next is tried.
MAX_ASSIGNMENTS = 40


def build(spec: CellSpec) -> Layout:
    spec.validate()
    _check_widths(spec)
    if spec.kind in ("fill", "spacer"):
        lay = frame(spec.name, spec.style, spec.width_sites * T.site, spec.kind)
    elif spec.kind == "decap":
        lay = _decap(spec)
    elif spec.kind == "tap":
        lay = _tap(spec)
    elif spec.style == "cmos":
        lay = _cmos(spec)
    else:
        lay = _stscl_two_rows(spec) or _stscl_turned(spec) or _stscl(spec)
    return _in_port_order(lay, spec)


def _in_port_order(lay: Layout, spec: CellSpec) -> Layout:
    """Pins in the spec's port order: Magic numbers the ports of a GDS in the order of their labels,
    so the extracted .subckt line, the LEF and the schematic list them alike."""
    if set(lay.pins) != set(spec.ports):
        raise LayoutError(spec.name, f"pins {sorted(lay.pins)} are not the spec's ports {sorted(spec.ports)}")
    lay.pins = {p: lay.pins[p] for p in spec.ports}
    return lay


def _check_widths(spec: CellSpec) -> None:
    """A finger wider than its row holds would put its gate endcap within poly.2 of a mirrored
    neighbour's (the lone cell looks clean; the array does not): refuse it here."""
    for d in spec.devices:
        if d.is_n and d.w > T.nfet_w_max + 1e-9:
            raise LayoutError(spec.name, f"{d.name}: NMOS W {d.w} exceeds the {T.nfet_w_max} um one finger holds "
                              "(poly.8 endcap poly.2 / 2 from the cell edge); use fingers")
        if not d.is_n and spec.style == "cmos" and d.w > T.pfet_w_max + 1e-9:
            raise LayoutError(spec.name, f"{d.name}: PMOS W {d.w} exceeds the {T.pfet_w_max} um one finger holds "
                              "(poly.8 endcap poly.2 / 2 from the cell edge); use fingers")


def _tap(spec: CellSpec) -> Layout:
    """A ptap strapped to VGND in the NMOS band (and, in CMOS, an ntap strapped to VPWR in the
    nwell band), one licon each; the tap is licon.1 wide and long enough for tap.area. Each tap
    sits in an island of the other implant cut out of the band, so bands of neighbours continue
    through the tap and no two implant shapes meet at a corner only."""
    W = spec.width_sites * T.site
    lay = frame(spec.name, spec.style, W, "tap")
    x, w = W / 2, LICON
    length = max(2 * rule("licon.7") + LICON, math.ceil(rule("tap.area") / w / GRID) * GRID)
    taps = [("VGND", "psdm", "nsdm", 0.0, T.implant_split, T.ndiff_top - length, T.ndiff_top)]
    if spec.style == "cmos":
        taps.append(("VPWR", "nsdm", "psdm", T.implant_split, T.height, T.pdiff_bot, T.pdiff_bot + length))
        lay.add("hvtp", 0, T.implant_split, W, T.height)
    enc = rule("nsd.5a")
    for net, island, band, b0, b1, y0, y1 in taps:
        i0, i1 = y0 - enc, y1 + enc
        if i0 - b0 < rule("nsd.2") or b1 - i1 < rule("nsd.1"):
            raise LayoutError(spec.name, f"{island} island of the tap leaves a {band} sliver (nsd.1/nsd.2)")
        lay.add(band, 0, b0, W, i0)
        lay.add(island, 0, i0, W, i1)
        lay.add(band, 0, i1, W, b1)
        lay.add("tap", x - w / 2, y0, x + w / 2, y1, net)
        yc = (y0 + y1) / 2
        lay.add("licon1", x - LICON / 2, yc - LICON / 2, x + LICON / 2, yc + LICON / 2, net)
        ry = 0.0 if net == "VGND" else T.height
        lay.add("li1", x - LICON / 2, min(ry, yc - LICON / 2 - rule("li.5")),
                x + LICON / 2, max(ry, yc + LICON / 2 + rule("li.5")), net)
    return lay


def _finish(lay: Layout, spec: CellSpec) -> Layout:
    for p in list(spec.inputs) + list(spec.outputs):
        rects = [Rect("li1.pin", r.x0, r.y0, r.x1, r.y1, p) for r in lay.on("li1") if r.net == p]
        lay.pin(p, "li1", rects, direction="INPUT" if p in spec.inputs else "OUTPUT")
    return lay


def _npc(lay: Layout, W: float, rows_used, taps=(), carve: bool = False):
    """One npc band over the poly-contact rows used, full cell width, so neighbours merge (npc.2).
    When the bands of the two rows would stand closer than npc.2, a cell using one row covers
    both: a neighbour banded at the other row would otherwise face it corner to corner. taps:
    tap diffusions whose contacts reach into the band; over their x the band stays licon.4 below
    the lowest of their contacts, and between them it stays licon.4 clear of them. carve: the
    diffusions may stand anywhere across the cell (turned islands of one row): the band leaves
    out, for each, the box of its contacts in the band grown by licon.4 up to the band's top
    (a piece narrower than npc.1 between two boxes is left out too)."""
    e = LICON / 2 + rule("licon.15")
    close = T.pc_y[1] - T.pc_y[0] - 2 * e < rule("npc.2")
    ys = list(T.pc_y) if close else [T.pc_y[r] for r in rows_used]
    y0, y1 = min(ys) - e, max(ys) + e
    cons = [r for r in lay.on("licon1") for t in taps if t.x0 <= r.x0 and r.x1 <= t.x1 and t.y0 <= r.y0 <= t.y1]
    if carve:
        k = rule("licon.4")
        boxes = []
        for t in taps:
            inside = [r for r in cons if t.x0 <= r.x0 and r.x1 <= t.x1 and t.y0 <= r.y0 <= t.y1 and r.y0 < y1 + k]
            if inside:
                boxes.append((snap(min(r.x0 for r in inside) - k), snap(min(r.y0 for r in inside) - k),
                              snap(max(r.x1 for r in inside) + k)))
        if not boxes:
            lay.add("npc", 0, y0, W, y1)
            return
        cap = max(y0, min(b[1] for b in boxes))
        if cap - y0 >= rule("npc.1") - 1e-9:
            lay.add("npc", 0, y0, W, cap)
        x = 0.0
        for bx0, by0, bx1 in sorted(boxes):
            if bx0 - x >= rule("npc.1") - 1e-9:
                lay.add("npc", x, y0, bx0, y1)
            if by0 - cap >= rule("npc.1") - 1e-9:
                lay.add("npc", bx0, cap, bx1, by0)
            x = max(x, bx1)
        if W - x >= rule("npc.1") - 1e-9:
            lay.add("npc", x, y0, W, y1)
        return
    cap = min([r.y0 - rule("licon.4") for r in cons] + [y1])
    if cap >= y1:
        lay.add("npc", 0, y0, W, y1)
        return
    lay.add("npc", 0, y0, W, cap)
    x0 = max([r.x1 + rule("licon.4") for r in cons if r.x1 < W / 2] + [0])
    x1 = min([r.x0 - rule("licon.4") for r in cons if r.x0 > W / 2] + [W])
    lay.add("npc", x0, y0, x1, y1)


def _try_route(make, spec: CellSpec, pins: list[str], skip=(), more: bool = False, taps=(), carve: bool = False,
               above: float | None = None, bridge: bool = False):
    """make() -> (layout, contacts, gates). Tries channel solutions until every pin has two
    access points; raises LayoutError naming the cell if none does. more, above, bridge: see Channel.
    taps: diffusions reaching into the channel (turned islands' taps, and their pdiff): a solution
    with poly within poly.4 of one, or a poly contact within licon.14 of a tap or licon.9 of a
    pdiff, is passed over; see _npc (and carve). A layout whose own poly contacts (the tail gates'
    VBN pads in the lower channel row) stand that near one is refused before any routing (see
    _clear_of_taps)."""
    lay, contacts, gates = make()
    _clear_of_taps(spec, lay, taps)
    ch = Channel(lay, contacts, gates, skip=set(RAILS) | set(skip), more=more, above=above, bridge=bridge)
    tried = 0
    for sol in ch.solutions(pins=set(pins)):
        tried += 1
        cand, _, _ = make()
        for rects in sol:
            cand.rects.extend(rects)
        if above is not None:
            _npc_above(cand, [r for rects in sol for r in rects if r.layer == "licon1" and r.y0 > T.pdiff_bot])
        if cand.on("licon1") and any(r.layer == "poly" and r.net for r in cand.rects):
            used = {0 if abs(r.y0 + LICON / 2 - T.pc_y[0]) < 1e-6 else 1
                    for rects in sol for r in rects if r.layer == "licon1" and T.track_y(2) < r.y0 < T.pdiff_bot}
            if used:
                near = [r for rects in sol for r in rects for t in taps
                        if r.layer in ("poly", "licon1") and r.distance(t) < _keepout(r, t) - 1e-9]
                if near:
                    if tried > MAX_ASSIGNMENTS:
                        break
                    continue
                _npc(cand, cand.width, sorted(used), taps, carve)
            if any(r.layer == "licon1" and r.y1 < T.track_y(2) and r.net for rects in sol for r in rects):
                e = LICON / 2 + rule("licon.15")   # a band under the NMOS for poly contacts there
                cand.add("npc", 0, T.track_y(1) - e, cand.width, T.track_y(1) + e)
        counts = cover_pins(cand, pins, elbows=above is not None)
        if all(c >= 2 for c in counts.values()) and not violations(cand):
            return cand
        if tried > MAX_ASSIGNMENTS:
            break
    raise LayoutError(spec.name, f"no channel routing gives every pin two access points ({tried} tried)")


def _keepout(r: Rect, t: Rect) -> float:
    """How far poly (poly.4) or a poly contact (licon.14 to a tap; licon.9, as Magic checks it, to
    pdiff) stays from an island's diffusion t (every diff among _try_route's taps is an island's
    pdiff)."""
    if r.layer == "poly":
        return rule("poly.4")
    return rule("licon.9" if t.layer == "diff" else "licon.14")


def _poly_contacts(lay: Layout) -> list[Rect]:
    """The layout's licons that stand on poly (a poly pad or gate under the whole licon)."""
    polys = lay.on("poly")
    return [r for r in lay.on("licon1") if any(p.contains(r) for p in polys)]


def _clear_of_taps(spec: CellSpec, lay: Layout, taps) -> None:
    """The poly contacts a generator draws before routing (the tail gates' VBN pads in the lower
    channel row; the islands' own gate pads) against the islands' diffusions reaching into the
    channel (taps): one within licon.14 of a tap or licon.9 of a pdiff is a LayoutError naming the
    cell, the contact, the diffusion and the rule, so the generator tries its next placement. A
    load island turned up the row with L above 0.21 (at the committed template) reaches with its
    ntap below pc_y[0] + licon.1 / 2 + licon.14, where every contact of the lower row beneath it
    is too near."""
    for r in _poly_contacts(lay) if taps else ():
        for t in taps:
            k = _keepout(r, t)
            if r.distance(t) < k - 1e-9:
                which = "licon.9" if t.layer == "diff" else "licon.14"
                kind = "pdiff" if t.layer == "diff" else "tap"
                owner = next((w.net for w in lay.on("nwell") if w.contains(t)), t.net)
                raise LayoutError(spec.name, f"the {r.net} poly contact at ({r.x0}, {r.y0}) stands "
                                  f"{r.distance(t):.3f} um from the {kind} of the {owner} island at "
                                  f"({t.x0}, {t.y0}), within {which} ({k})")


def _npc_above(lay: Layout, licons: list[Rect]) -> None:
    """One npc band over the poly contacts above a two-row gate's upper row, licon.15 around
    them, from the first to the last (they share one y, see channel.above_y): the row's diffusion
    contacts lie licon.14 - licon.5c below the licons, more than licon.4 below the band."""
    if not licons:
        return
    e = rule("licon.15")
    lay.add("npc", snap(min(r.x0 for r in licons) - e), snap(min(r.y0 for r in licons) - e),
            snap(max(r.x1 for r in licons) + e), snap(max(r.y1 for r in licons) + e))


def _cmos(spec: CellSpec) -> Layout:
    pins = list(spec.inputs) + list(spec.outputs)
    errors = []
    for n, (slots, xs, W, one, more) in enumerate(_attempts(_placements(candidates(list(spec.devices)), rows.positions))):
        if n == MAX_PLACEMENTS:
            raise LayoutError(spec.name, f"no routing in the first {n} placements; first: {errors[0]}")
        def make():
            lay = frame(spec.name, "cmos", W, spec.kind)
            c, g = rows.draw(lay, slots, xs, bare=_bare_nets(spec, slots), one_licon=("n",) if one else ())
            return lay, c, g
        try:
            return _finish(_try_route(make, spec, pins, more=more), spec)
        except LayoutError as e:
            errors.append(str(e))
    raise LayoutError(spec.name, errors[0] if errors else "no diffusion ordering")


def _attempts(placements):
    """(slots, xs, W, one, more) in the order tried: at each width every placement with the
    channel's own choices, then, before the next width, the same placements with the channel's
    further choices (more), first with the contacts as drawn and then with one licon per NMOS
    contact at the end its li1 leaves by (one; only where some NMOS contact has room to move its
    licons). The second try at a width runs only when the first found nothing there, so a cell
    changes only where it routes narrower."""
    for W, group in itertools.groupby(placements, key=lambda t: t[2]):
        group = list(group)
        for slots, xs, _ in group:
            yield slots, xs, W, False, False
        for one in (False, True):
            for slots, xs, _ in group:
                if not one or _licon_room(slots, "n"):
                    yield slots, xs, W, one, True


def _licon_room(slots, row: str) -> bool:
    """Does some contact of the row have more room than one licon takes (it holds more than one,
    or its single licon sits centred with room at its ends)?"""
    for i, s in enumerate(slots):
        if s.kind != "contact" or s.row(row) is None:
            continue
        ws = [slots[j].row(row).w for j in (i - 1, i + 1)
              if 0 <= j < len(slots) and slots[j].kind == "gate" and slots[j].row(row) is not None]
        if ws:
            lo, hi, _ = rows.licon_span(row, min(ws))
            if hi - lo > LICON + 1e-9:
                return True
    return False


def _bare_nets(spec: CellSpec, slots) -> frozenset:
    """Internal series nodes: not a port, no gate on them, exactly two source/drain terminals,
    both in one contact slot of one row (shared diffusion): they need no contact."""
    sd = Counter(n for d in spec.devices for n in (d.s, d.d))
    gates = {d.g for d in spec.devices}
    occ = Counter(s.row(r) for s in slots if s.kind == "contact" for r in ("n", "p") if s.row(r) is not None)
    return frozenset(n for n, k in sd.items() if k == 2 and occ[n] == 1 and n not in gates
                     and n not in spec.ports and n not in RAILS)


def _placements(slot_lists, place, extra_sites=(0, 1, 2), slacks=GATE_SLACKS):
    """Every slot list at its narrowest width, with room added around one gate or all of them,
    and one and two sites wider; narrowest first; each with its columns shifted across the
    spare room (none, half, all of it)."""
    out = []
    for order, slots in enumerate(slot_lists):
        gates = [i for i, s in enumerate(slots) if s.kind == "gate"]
        variants = [{}] + [{i: d for i in gates} for d in slacks if d] + [{i: slacks[-1]} for i in gates]
        for v, slack in enumerate(variants):
            xs = place(slots, slack=slack)
            edge = rows.right_edge(slots, xs)
            for extra in extra_sites:
                W = (T.width_sites(edge) + extra) * T.site
                for shift in sorted({0.0, snap((W - edge) / 2), snap(W - edge)}):
                    out.append((W, v, order, shift, slots, [None if x is None else snap(x + shift) for x in xs]))
    out.sort(key=lambda t: t[:4])
    for W, _, _, _, slots, xs in out:
        yield slots, xs, W


# ---------------------------------------------------------------- STSCL
@dataclass(frozen=True)
class _Load(Device):
    """`fingers` alike devices in parallel drawn in one island: a load's (the spec's ML0_0, ML0_1,
    ...; they share the drain = bulk net) or a plain PMOS's (the bias cell's MP1_0, MP1_1, ...; see
    _plains)."""
    fingers: int = 1


def _fingers(d: Device) -> int:
    return getattr(d, "fingers", 1)


def _loads(spec: CellSpec, loads: list[Device]) -> list[Device]:
    """The loads (PMOS on VBP) one per drain net, in the spec's order: a lone device as it is, the
    fingers of one net as one _Load (they must be alike: same source, gate, bulk, model, W, L)."""
    out = []
    for net in dict.fromkeys(d.d for d in loads):
        group = [d for d in loads if d.d == net]
        if len(group) == 1:
            out.append(group[0])
            continue
        first = group[0]
        if any((d.s, d.g, d.b, d.model, d.w, d.l) != (first.s, first.g, first.b, first.model, first.w, first.l)
               for d in group):
            raise LayoutError(spec.name, f"the loads on {net} ({', '.join(d.name for d in group)}) are not "
                              "alike fingers (source, gate, bulk, model, W, L)")
        out.append(_Load(first.name.rsplit("_", 1)[0], first.model, first.d, first.g, first.s, first.b, first.w,
                         first.l, len(group)))
    return out


def _plains(spec: CellSpec, plain: list[Device]) -> list[Device]:
    """The PMOS other than loads, in the spec's order: a lone device as it is, alike devices in
    parallel (same drain, gate, source, bulk, model, W, L; the bias cell's mirror fingers MP1_k,
    MP2_k) as one _Load of fingers, drawn in one island (_plain_island)."""
    def alike(d):
        return d.d, d.g, d.s, d.b, d.model, d.w, d.l
    out = []
    for k in dict.fromkeys(alike(d) for d in plain):
        group = [d for d in plain if alike(d) == k]
        if len(group) == 1:
            out.append(group[0])
            continue
        first = group[0]
        out.append(_Load(first.name.rsplit("_", 1)[0], first.model, first.d, first.g, first.s, first.b, first.w,
                         first.l, len(group)))
    return out


def _diff_span(d: Device) -> float:
    """Across a turned island: its fingers' pdiff stripes, W each, difftap.3 apart."""
    return snap(_fingers(d) * d.w + (_fingers(d) - 1) * rule("difftap.3"))


def _island(lay: Layout, load: Device, at_right: bool, port_x: float, at: float | None = None) -> Rect:
    """One load: a PMOS whose drain and bulk are tied, alone in its nwell island with its own
    contacted ntap butted to the drain, island_margin from its cell edge. The island faces its
    drain and tap towards port_x, so the strap that reaches the channel there never crosses the
    source. A load of fingers: tap, drain, gate, source, gate, drain, ... in one pdiff (_island_geom),
    each further drain joined to the first by met1 over the sources' li1 (which rises to the rail).
    Returns the li1 port at port_x, just above the channel."""
    net = load.d
    fingers = _fingers(load)
    iw = _island_width(load)
    e = at if at is not None else snap(lay.width - T.stscl_island_margin - iw) if at_right else T.stscl_island_margin
    face_right = port_x > e + iw / 2
    g = {k: e + v for k, v in _island_geom(load, fingers).items()}
    tap_x0, tap_c, butt, drain_c, gate_c, src_c, pd_x1, well_x1 = (
        g[k] for k in ("tap_x0", "tap_c", "butt", "drain_c", "gate_c", "src_c", "pd_x1", "well_x1"))
    y0, y1 = T.pdiff_bot, snap(T.pdiff_bot + load.w)
    if y1 + rule("difftap.8") > T.island_top + 1e-9:
        raise ValueError(f"load W {load.w} does not fit the island (difftap.8 to island top {T.island_top})")
    vbp_y = T.bias_y("VBP")
    if vbp_y - LICON / 2 - rule("licon.9") < y1 - 1e-9:
        raise ValueError(f"load W {load.w}: VBP poly contact on its track is within licon.9 of the pdiff")

    def X(x):
        return snap(2 * e + iw - x) if face_right else snap(x)

    def add(layer, x0, ya, x1, yb, n=None):
        a, b = sorted((X(x0), X(x1)))
        return lay.add(layer, a, ya, b, yb, n)

    add("nwell", e, T.nwell_bot, well_x1, T.island_top, net)
    add("tap", tap_x0, y0, butt, y1, net)
    add("diff", butt, y0, pd_x1, y1)
    add("nsdm", tap_x0 - rule("nsd.5a"), y0 - rule("nsd.5a"), butt, y1 + rule("nsd.5a"))
    add("psdm", butt, y0 - rule("nsd.5a"), pd_x1 + rule("nsd.5a"), y1 + rule("nsd.5a"))
    if load.model == "pfet_01v8_hvt":   # the implant that makes the device hvt, hvtp.4 around it
        add("hvtp", butt - rule("hvtp.4"), y0 - rule("hvtp.4"), pd_x1 + rule("hvtp.4"), y1 + rule("hvtp.4"))
    elif load.model != "pfet_01v8":
        raise ValueError(f"load {load.name}: model {load.model} is neither pfet_01v8 nor pfet_01v8_hvt")
    lo = max(y0 + rule("licon.5c"), T.pdiff_li_bot + rule("li.5"))
    hi = y1 - rule("licon.5c")
    n = int((hi - lo - LICON) // (2 * LICON) + 1e-9) + 1
    used = LICON + (n - 1) * 2 * LICON
    ys = [snap(lo + (hi - lo - used) / 2 + LICON / 2 + k * 2 * LICON) for k in range(n)]
    more = [(g[f"c{k}_c"], net if k % 2 else "VPWR") for k in range(1, fingers)]
    for xc, nn in ((tap_c, net), (drain_c, net), (src_c, "VPWR"), *more):
        for yc in ys:
            add("licon1", xc - LICON / 2, yc - LICON / 2, xc + LICON / 2, yc + LICON / 2, nn)
    li_y0, li_y1 = snap(ys[0] - LICON / 2 - rule("li.5")), snap(ys[-1] + LICON / 2 + rule("li.5"))
    strap = add("li1", tap_c - LICON / 2, li_y0, drain_c + LICON / 2, li_y1, net)
    for xc, nn in ((src_c, "VPWR"), *more):
        add("li1", xc - LICON / 2, li_y0, xc + LICON / 2, T.height if nn == "VPWR" else li_y1, nn)
    jumps = [xc for xc, nn in more if nn == net]
    if jumps:
        yj = snap((li_y0 + li_y1) / 2)
        for xc in (drain_c, *jumps):
            add("mcon", xc - CT / 2, yj - CT / 2, xc + CT / 2, yj + CT / 2, net)
        add("met1", drain_c - CT / 2 - rule("m1.5"), yj - CT / 2 - rule("m1.4"),
            jumps[-1] + CT / 2 + rule("m1.5"), yj + CT / 2 + rule("m1.4"), net)
    # gates, and their poly contact on the VBP track, over the drain column
    gates = [gate_c] + [g[f"gate{k}_c"] for k in range(1, fingers)]
    for xg in gates:
        add("poly", xg - load.l / 2, y0 - rule("poly.8"), xg + load.l / 2, vbp_y + LICON / 2 + rule("licon.8"), "VBP")
    add("poly", drain_c - LICON / 2 - rule("licon.8a"), vbp_y - LICON / 2 - rule("licon.8"),
        gates[-1] + load.l / 2, vbp_y + LICON / 2 + rule("licon.8"), "VBP")
    add("licon1", drain_c - LICON / 2, vbp_y - LICON / 2, drain_c + LICON / 2, vbp_y + LICON / 2, "VBP")
    add("li1", drain_c - LICON / 2 - rule("li.5"), vbp_y - LICON / 2, drain_c + LICON / 2 + rule("li.5"),
        vbp_y + LICON / 2, "VBP")
    add("mcon", drain_c - CT / 2, vbp_y - CT / 2, drain_c + CT / 2, vbp_y + CT / 2, "VBP")
    add("met1", drain_c - CT / 2 - rule("m1.5"), vbp_y - CT / 2 - rule("m1.4"),
        drain_c + CT / 2 + rule("m1.5"), vbp_y + CT / 2 + rule("m1.4"), "VBP")
    # the drain strap reaches the column of the pair's drain just above the channel
    jog_y0 = T.pdiff_li_bot
    lay.add("li1", min(strap.x0, port_x - LICON / 2), jog_y0, max(strap.x1, port_x + LICON / 2),
            jog_y0 + rule("li.1"), net)
    return Rect("li1", snap(port_x - LICON / 2), jog_y0, snap(port_x + LICON / 2), snap(jog_y0 + rule("li.1")), net)


TURNED_SPARE_SITES = 2


def _stscl_turned(spec: CellSpec) -> Layout | None:
    """The one-row generator with every PMOS island turned up the row (loads as _turned_island,
    the others as _turned_plain), each its W plus difftap.8 each side wide; None when no ordering
    routes (the one-row generator then draws the islands across the row). Only for cells whose
    PMOS are all other than loads (tocmos_1), whose islands set the width: a gate's NMOS row is
    wider than its two islands either way (mux2_1 turned: 21 sites, across the row: 20), and with
    loads beside other PMOS (fromcmos_1, the bias cell) no ordering routed in 1224 and 2592
    attempts (110 s and 25 s a build)."""
    pmos = [d for d in spec.devices if not d.is_n]
    if not pmos or any(d.g == "VBP" for d in pmos):
        return None
    try:
        return _stscl(spec, turned=True)
    except LayoutError:
        return None


def _stscl(spec: CellSpec, turned: bool = False) -> Layout:
    pins = list(spec.inputs) + list(spec.outputs)
    nmos = [d for d in spec.devices if d.is_n]
    pmos = [d for d in spec.devices if not d.is_n]
    plain = _plains(spec, [d for d in pmos if d.g != "VBP"])
    loads = _loads(spec, [d for d in pmos if d.g == "VBP"])
    pmos = list(dict.fromkeys(next(x for x in (loads if d.g == "VBP" else plain) if (x.d, x.g, x.s) == (d.d, d.g, d.s))
                              for d in pmos))
    for d in loads:
        if d.b != d.d or d.s != "VPWR":
            raise LayoutError(spec.name, f"load {d.name} must be source VPWR, gate VBP, drain = bulk")
    for d in plain:
        if d.b != "VPWR" or "VPWR" not in (d.s, d.d):
            raise LayoutError(spec.name, f"PMOS {d.name} needs its bulk and one side on VPWR (its own island)")
    if len(loads) > 2:
        raise LayoutError(spec.name, "an STSCL cell has at most two loads (one per output)")
    risers = _riser_nets(spec)
    iw = _turned_width if turned else _island_width
    widths = [iw(d) for d in loads[:1] + plain + loads[1:]]
    islands_w = 2 * T.stscl_island_margin + sum(widths) + rule("nwell.2a") * (len(widths) - 1)
    errors = []
    # turned islands leave the channel crowded where they stand close: each ordering is also tried
    # TURNED_SPARE_SITES wider, narrowest first
    covers = _channel_order(trails(nmos) + trails(nmos, extra=1), pmos)
    plan = [(spare, cover, ISLAND_AIMS) for spare, cover in
            itertools.product(range(TURNED_SPARE_SITES + 1) if turned else (0,), covers)]
    if not turned:   # after every ordering with the aims above, each with the islands' gates cleared
        plan += [(0, cover, LATE_AIMS) for cover in covers]
    for spare, cover, aims in plan:
        slots = []
        for i, t in enumerate(cover):
            if i:
                slots.append(Slot("break"))
            for j, x in enumerate(t):
                slots.append(Slot("contact" if j % 2 == 0 else "gate", n=x))
        xs = rows.positions(slots, cc_quantum=T.site)
        W = (T.width_sites(max(rows.right_edge(slots, xs), islands_w if widths else 0)) + spare) * T.site
        drains = {}
        for s, x in zip(slots, xs):
            if s.kind == "contact" and s.n in {d.d for d in loads}:
                drains.setdefault(s.n, []).append(x)
        sides = []  # (load net, at the right edge)
        if len(loads) == 1:
            sides = [(loads[0].d, False)]
        elif loads:
            left_net = min(drains, key=lambda n: min(drains[n]))
            right_net = [n for n in drains if n != left_net]
            if not right_net:
                errors.append("both outputs on one side")
                continue
            sides = [(left_net, False), (right_net[0], True)]

        # the aims place the islands of a lone load and of plain PMOS; with none, every aim draws
        # the same layout, so one is tried
        aimed = (loads if len(sides) == 1 else []) + plain
        if aims is LATE_AIMS:
            if not aimed:
                continue
            scratch = frame(spec.name, "stscl", W, spec.kind)
            terms = [t for ts in rows.draw(scratch, slots, xs, rows=("n",)) for t in ts]
            edge = loads if len(sides) == 2 else []
            flips: dict = {}
            clear = _island_xs(aimed, terms, W, edge, "clear", flips=flips)
            if clear == _island_xs(aimed, terms, W, edge, "far") and not any(flips.values()):
                continue   # no island's gate stood over an NMOS gate: tried already
        # turned: each plain island's gate pad on the side of its gate net's NMOS terminals, then on
        # the other side
        for aim, away in itertools.product(aims if aimed else aims[:1],
                                           (False, True) if turned and plain else (False,)):
            def make():
                lay = frame(spec.name, "stscl", W, spec.kind)
                c, g = rows.draw(lay, slots, xs, rows=("n",))
                by = {d.d: d for d in loads}
                if len(sides) == 2:  # a gate: the loads at the two edges, facing their outputs
                    for net, right in sides:
                        if turned:
                            x0 = snap(W - T.stscl_island_margin - iw(by[net])) if right else T.stscl_island_margin
                            c.append(_turned_island(lay, by[net], x0, not right, narrow=True))
                            continue
                        port_x = max(drains[net]) if right else min(drains[net])
                        c.append(rows.Contact(net, "p", port_x, _island(lay, by[net], right, port_x)))
                # other islands sit over the NMOS contact of the net they join, packed nwell.2a apart
                own = loads if len(sides) == 1 else []
                flips = {}
                at = _island_xs(own + plain, c + g, W, loads if len(sides) == 2 else [], aim, iw, flips)
                for d in own:  # a lone load is joined in the channel from its own drain column
                    if turned:
                        c.append(_turned_island(lay, d, at[d.name], True, narrow=True))
                        continue
                    port_x = snap(at[d.name] + _island_geom(d)["drain_c"])
                    c.append(rows.Contact(d.d, "p", port_x, _island(lay, d, False, port_x, at=at[d.name])))
                for d in plain:
                    if turned:
                        xs_g = [t.x for t in c + g if t.net == d.g]
                        mid = at[d.name] + iw(d) / 2
                        toward = bool(xs_g) and sum(xs_g) / len(xs_g) < mid
                        far, pad = _turned_plain(lay, d, at[d.name], toward != away)
                        c += [far, pad]
                        continue
                    far, gate = _plain_island(lay, d, at[d.name], flips.get(d.name, False))
                    c.append(far)
                    g.append(gate)
                for net in risers:
                    want = [t.x for t in c + g if t.net == net or _alias_name(t.net) == net]
                    c.append(_riser(lay, net, sorted(want)[len(want) // 2] if want else W / 2))
                for con in [x for x in c if x.net == "VBN" and x.row == "n"]:
                    _vbn_contact(lay, con)
                for gate in [x for x in g if x.net == "VBN"]:
                    _vbn_tap(lay, gate)
                return lay, c, [_alias(lay, x) for x in g if x.net != "VBN"]
            try:
                islands = [r for r in make()[0].rects if r.layer in ("tap", "diff") and r.y0 > T.ndiff_top]
                lay = _try_route(make, spec, pins, taps=islands if turned else (), carve=turned)
                if loads and not turned:   # the islands across the row take their VBP contact on its track
                    vbp = T.bias_y("VBP")
                    e = LICON / 2 + rule("licon.15")
                    lay.add("npc", 0, vbp - e, W, vbp + e)
                return _finish(lay, spec)
            except (LayoutError, ValueError) as ex:
                errors.append(str(ex))
    raise LayoutError(spec.name, errors[0] if errors else "no diffusion ordering")


def _turned_island(lay: Layout, load: Device, x0: float, pad_left: bool, narrow: bool = False) -> rows.Contact:
    """A load turned up the row: its nwell island (load W plus difftap.8 each side wide) from x0,
    as high as _island_geom's run of ntap, butted drain, gate, source, topped island_margin below
    the VPWR edge; the source strapped up to the rail, the gate's poly contact licon.9 outside the
    pdiff on the pad side (pad_left: towards x0) with li1 up to the VBP track. Returns the drain
    and tap strap as a contact of the upper row (narrow: only its contact column away from the
    pad, so the channel reaches it with one licon's width of li1)."""
    net = load.d
    g = _island_geom(load)
    yb = snap(T.island_top - g["well_x1"])
    Y = {k: snap(yb + v) for k, v in g.items()}
    iw = _turned_width(load)
    px0 = snap(x0 + (iw - _diff_span(load)) / 2)
    px1 = snap(px0 + _diff_span(load))
    # a load of fingers: one pdiff stripe each, difftap.3 apart, under one gate
    stripes = [(snap(px0 + k * (load.w + rule("difftap.3"))), snap(px0 + k * (load.w + rule("difftap.3")) + load.w))
               for k in range(_fingers(load))]
    if yb - rule("difftap.9") < T.ndiff_top - 1e-9:
        raise ValueError(f"load {load.name}: a turned island reaches within difftap.9 of the NMOS row")
    e = rule("nsd.5a")
    lay.add("nwell", x0, yb, x0 + iw, T.island_top, net)
    for a, b in stripes:
        lay.add("tap", a, Y["tap_x0"], b, Y["butt"], net)
        lay.add("diff", a, Y["butt"], b, Y["pd_x1"])
    lay.add("nsdm", px0 - e, Y["tap_x0"] - e, px1 + e, Y["butt"])
    lay.add("psdm", px0 - e, Y["butt"], px1 + e, Y["pd_x1"] + e)
    if load.model == "pfet_01v8_hvt":
        h = rule("hvtp.4")
        lay.add("hvtp", px0 - h, Y["butt"] - h, px1 + h, Y["pd_x1"] + h)
    elif load.model != "pfet_01v8":
        raise ValueError(f"load {load.name}: model {load.model} is neither pfet_01v8 nor pfet_01v8_hvt")
    xs = [x for a, b in stripes for x in _columns(a, b)]
    for yc, nn in ((Y["tap_c"], net), (Y["drain_c"], net), (Y["src_c"], "VPWR")):
        for xc in xs:
            lay.add("licon1", xc - LICON / 2, yc - LICON / 2, xc + LICON / 2, yc + LICON / 2, nn)
    li_x0, li_x1 = snap(xs[0] - LICON / 2 - rule("li.5")), snap(xs[-1] + LICON / 2 + rule("li.5"))
    strap = lay.add("li1", li_x0, Y["tap_c"] - LICON / 2, li_x1, Y["drain_c"] + LICON / 2, net)
    lay.add("li1", li_x0, Y["src_c"] - LICON / 2, li_x1, T.height, "VPWR")
    # the gate across the pdiff, on to its poly contact beside the island
    xc = snap(px0 - rule("licon.9") - LICON / 2) if pad_left else snap(px1 + rule("licon.9") + LICON / 2)
    yc, hl = Y["gate_c"], load.l / 2
    ax, ay = LICON / 2 + rule("licon.8a"), LICON / 2 + rule("licon.8")
    far = px1 + rule("poly.8") if pad_left else px0 - rule("poly.8")
    lay.add("poly", min(xc - ax, far), yc - hl, max(xc + ax, far), yc + hl, "VBP")
    lay.add("poly", xc - ax, yc - ay, xc + ax, yc + ay, "VBP")
    lay.add("licon1", xc - LICON / 2, yc - LICON / 2, xc + LICON / 2, yc + LICON / 2, "VBP")
    en = LICON / 2 + rule("licon.15")
    lay.add("npc", xc - en, yc - en, xc + en, yc + en)
    vy = T.bias_y("VBP")
    lay.add("li1", xc - LICON / 2, yc - LICON / 2 - rule("li.5"), xc + LICON / 2, vy + CT / 2, "VBP")
    lay.add("mcon", xc - CT / 2, vy - CT / 2, xc + CT / 2, vy + CT / 2, "VBP")
    lay.add("met1", xc - CT / 2 - rule("m1.5"), vy - CT / 2 - rule("m1.4"), xc + CT / 2 + rule("m1.5"),
            vy + CT / 2 + rule("m1.4"), "VBP")
    if narrow:
        xn = xs[-1] if pad_left else xs[0]
        return rows.Contact(net, "p", xn, Rect("li1", snap(xn - LICON / 2), strap.y0, snap(xn + LICON / 2), strap.y1, net))
    return rows.Contact(net, "p", snap((li_x0 + li_x1) / 2), strap)


def _columns(px0: float, px1: float) -> list[float]:
    """Contact columns across a turned island's pdiff from px0 to px1: licon.5c from its sides,
    licon.1 apart, centred."""
    lo, hi = px0 + rule("licon.5c"), px1 - rule("licon.5c")
    n = int((hi - lo - LICON) // (2 * LICON) + 1e-9) + 1
    used = LICON + (n - 1) * 2 * LICON
    return [snap(lo + (hi - lo - used) / 2 + LICON / 2 + k * 2 * LICON) for k in range(n)]


def _turned_width(dev: Device) -> float:
    """A turned island's width: the PMOS W (a load's fingers: their stripes, _diff_span) and
    difftap.8 each side, at least nwell.1."""
    return snap(max(_diff_span(dev) + 2 * rule("difftap.8"), rule("nwell.1")))


def _turned_plain(lay: Layout, dev: Device, x0: float, pad_left: bool) -> tuple[rows.Contact, rows.Contact]:
    """A PMOS on VPWR (bulk and one side) turned up the row in its own island from x0: as a load's
    island upside down (_turned_island), ntap butted to the VPWR side at the top and strapped with
    it to the rail, the gate below, the other side at the bottom just over the channel. The gate's
    poly contact stands licon.9 outside the pdiff on the pad side (pad_left: towards x0), with its
    li1 reaching down to the channel. Returns the far side (its contact column away from the pad)
    and the gate as contacts of the upper row."""
    far = dev.d if dev.s == "VPWR" else dev.s
    g = _island_geom(dev)
    yb = snap(T.island_top - g["well_x1"])
    if yb - rule("difftap.9") < T.ndiff_top - 1e-9:
        raise ValueError(f"PMOS {dev.name}: a turned island reaches within difftap.9 of the NMOS row")
    Y = {k: snap(T.island_top - v) for k, v in g.items()}   # measured down from the island's top
    iw = _turned_width(dev)
    px0 = snap(x0 + (iw - dev.w) / 2)
    px1 = snap(px0 + dev.w)
    e = rule("nsd.5a")
    lay.add("nwell", x0, yb, x0 + iw, T.island_top, "VPWR")
    lay.add("tap", px0, Y["butt"], px1, Y["tap_x0"], "VPWR")
    lay.add("diff", px0, Y["pd_x1"], px1, Y["butt"])
    lay.add("nsdm", px0 - e, Y["butt"], px1 + e, Y["tap_x0"] + e)
    lay.add("psdm", px0 - e, Y["pd_x1"] - e, px1 + e, Y["butt"])
    if dev.model != "pfet_01v8":
        raise ValueError(f"PMOS {dev.name}: model {dev.model} is not pfet_01v8")
    xs = _columns(px0, px1)
    for yc, nn in ((Y["tap_c"], "VPWR"), (Y["drain_c"], "VPWR"), (Y["src_c"], far)):
        for xc in xs:
            lay.add("licon1", xc - LICON / 2, yc - LICON / 2, xc + LICON / 2, yc + LICON / 2, nn)
    li_x0, li_x1 = snap(xs[0] - LICON / 2 - rule("li.5")), snap(xs[-1] + LICON / 2 + rule("li.5"))
    lay.add("li1", li_x0, Y["drain_c"] - LICON / 2, li_x1, T.height, "VPWR")
    strap = lay.add("li1", li_x0, Y["src_c"] - LICON / 2, li_x1, Y["src_c"] + LICON / 2, far)
    xc = snap(px0 - rule("licon.9") - LICON / 2) if pad_left else snap(px1 + rule("licon.9") + LICON / 2)
    gy, hl = Y["gate_c"], dev.l / 2
    ax, ay = LICON / 2 + rule("licon.8a"), LICON / 2 + rule("licon.8")
    # the pad's licon licon.2 above those of the channel's upper row, its poly still on the gate's
    yc = max(gy, snap(T.pc_y[1] + LICON + rule("licon.2")))
    if yc - ay > gy + hl + 1e-9:
        raise ValueError(f"PMOS {dev.name}: its gate's poly contact does not reach the gate")
    end = px1 + rule("poly.8") if pad_left else px0 - rule("poly.8")
    lay.add("poly", min(xc - ax, end), gy - hl, max(xc + ax, end), gy + hl, dev.g)
    lay.add("poly", xc - ax, yc - ay, xc + ax, yc + ay, dev.g)
    lay.add("licon1", xc - LICON / 2, yc - LICON / 2, xc + LICON / 2, yc + LICON / 2, dev.g)
    en = LICON / 2 + rule("licon.15")
    lay.add("npc", xc - en, yc - en, xc + en, yc + en)
    pad = lay.add("li1", xc - LICON / 2, yc - LICON / 2 - rule("li.5"), xc + LICON / 2, yc + LICON / 2 + rule("li.5"), dev.g)
    xn = xs[-1] if pad_left else xs[0]
    port = Rect("li1", snap(xn - LICON / 2), strap.y0, snap(xn + LICON / 2), strap.y1, far)
    return rows.Contact(far, "p", xn, port), rows.Contact(dev.g, "p", xc, pad)


def _one_row(cover: list[list], row: str) -> list[Slot]:
    slots = []
    for i, t in enumerate(cover):
        if i:
            slots.append(Slot("break"))
        for j, x in enumerate(t):
            s = Slot("contact" if j % 2 == 0 else "gate")
            setattr(s, row, x)
            slots.append(s)
    return slots


# Upper rows kept beside the narrowest ones: the UPPER_FEWEST sets that leave the channel the
# fewest nets, among those at most UPPER_SPARE_SITES wider than the narrowest set. Measured on
# this generator: ao22_1 and oa22_1 route only with the four devices of the pairs nearest the
# outputs in the upper row (18 sites, two nets in the channel; the 29th set by width: every set
# of three at 17 sites leaves three to five nets in the channel and routes in none of 80
# attempts), mux2_1 likewise (18 sites, three over its narrowest set).
UPPER_FEWEST = 2
UPPER_SPARE_SITES = 3


def _upper_sets(pairs: list[Device], tails: list[Device], loads: list[Device], keep: int = 8) -> list[list[Device]]:
    """Which pair devices go to the upper row, between the load islands: every subset (none
    included), the `keep` whose rough width (a contacted pitch per gate, two ends per run of
    diffusion, the islands beside the upper row) is least, and then the UPPER_FEWEST of the rest
    that leave the fewest nets to the channel (_channel_nets), narrowest first, among those at
    most UPPER_SPARE_SITES wider than the narrowest."""
    ends = 2 * (rule("difftap.3") / 2 + rule("licon.5a") + LICON / 2)
    islands = 2 * T.stscl_island_margin + sum(_turned_width(d) for d in loads) + 2 * rule("difftap.9")

    def span(devs):
        if not devs:
            return 0.0
        deg = Counter(n for d in devs for n in (d.s, d.d))
        runs = max(1, sum(1 for v in deg.values() if v % 2) // 2)
        return sum(LICON + 2 * rule("licon.11") + d.l for d in devs) + runs * ends

    scored = []
    for k in range(len(pairs) + 1):
        for up in itertools.combinations(pairs, k):
            low = tails + [d for d in pairs if d not in up]
            # nets the channel carries between the rows
            cross = len({n for d in up for n in (d.s, d.d)} & {n for d in low for n in (d.s, d.d)} - set(RAILS))
            scored.append((round(max(span(low), span(list(up)) + islands if up else islands), 6), cross, k, list(up)))
    scored.sort(key=lambda t: t[:3])
    kept = [u for *_, u in scored[:keep]]
    narrowest = T.width_sites(scored[0][0])
    outputs = {d.d for d in loads}
    rest = [(_channel_nets(up, [d for d in tails + pairs if d not in up], outputs), T.width_sites(w), k, i, up)
            for i, (w, _, k, up) in enumerate(scored[keep:]) if up and T.width_sites(w) <= narrowest + UPPER_SPARE_SITES]
    rest.sort(key=lambda t: t[:4])
    kept += [up for *_, up in rest[:UPPER_FEWEST]]
    return kept + ([[]] if all(kept) else [])


def _channel_nets(up: list[Device], low: list[Device], outputs: set) -> int:
    """Nets the channel must carry with this upper row: those with terminals in the lower row and
    in the upper row or at an output's island (above the channel)."""
    upper = {n for d in up for n in (d.s, d.d)} | outputs
    return len(upper & {n for d in low for n in (d.s, d.d)} - set(RAILS))


# Placements the two-row generator tries at one width, and in all, before the one-row generator
# draws the cell: counts, so a run stops at the same point on any machine. Measured on this
# generator: the narrowest routing of and3_1 and or3_1 is the 1st placement at 17 sites, of
# ao21_1 and oa21_1 the 33rd and 37th at 16, of mux2_1 the 10th at 18 after 40 at each of 15, 16
# and 17 (130th: hence four widths' worth in all); maj3_1 routes in none of its first 160.
# MAX_TWO_ROW_ABOVE(_PER_WIDTH): tries with the upper row's poly contacts above it
# (_two_row_attempts), in all and at one width; ao22_1 and oa22_1 route on the 3rd and 1st of
# them at 18 sites, and with 40 a width no cell routed on any of them at a narrower width than
# it routes at now (ao22_1, oa22_1 at 17; mux2_1 at 15-17; and3_1, or3_1 at 15-16; ao21_1,
# oa21_1 at 15), where they cost mux2_1 18 s of its 30.
# MAX_TWO_ROW_SPREAD(_PER_WIDTH): tries with the short pair gates spread (_spread), in all and at
# one width; they go on after MAX_TWO_ROW_PLACEMENTS is spent. On the unit loop's 0.42 x 0.3 pair
# and2_1 and or2_1 route on the 4th of them at 13 sites, and3_1 on the 44th at 17 (20 at each of
# 15 and 16); ao21_1 on the 34th at 16: as many a width as the plain tries.
MAX_TWO_ROW_PER_WIDTH = 40
MAX_TWO_ROW_PLACEMENTS = 160
MAX_TWO_ROW_ABOVE = 100
MAX_TWO_ROW_ABOVE_PER_WIDTH = 10
MAX_TWO_ROW_SPREAD_PER_WIDTH = 40
MAX_TWO_ROW_SPREAD = 160
PAD_HALF = LICON / 2 + rule("licon.8a")   # half a poly pad's width in the channel


def _run(lo_slots, lo_xs, up_slots, up_xs, by, left_net, W) -> tuple[int, int, float]:
    """How crowded the channel would be: first the most intervals over one x, less the two channel
    rows (each net joining the rows or an island spans its contacts' x, an island counted at its
    drain strap; each gate that needs a pad takes a pad's width at its x; a net of one row alone
    may take met1 and is not counted); then the tail gates' VBN pads (they stand in the lower
    channel row) under the spans of nets joining the rows or an island, counted once per net and
    pad; then the spans summed."""
    xs: dict[str, list[tuple[float, str]]] = {}
    spans, vbn = [], []
    for slots, pos, r in ((lo_slots, lo_xs, "n"), (up_slots, up_xs, "p")):
        for s_, x in zip(slots, pos):
            if s_.kind == "contact" and s_.row(r) not in RAILS:
                xs.setdefault(s_.row(r), []).append((x, r))
            elif s_.kind == "gate":
                (vbn if s_.row(r).g == "VBN" else spans).append(x)
    spans = [(x - PAD_HALF, x + PAD_HALF) for x in spans]
    for net, d in by.items():
        w = _turned_width(d)
        xs.setdefault(net, []).append((T.stscl_island_margin + w / 2 if net == left_net
                                       else W - T.stscl_island_margin - w / 2, "i"))
    run, under = 0.0, 0
    for v in xs.values():
        if len(v) > 1:
            run += max(x for x, _ in v) - min(x for x, _ in v)
            if len({r for _, r in v}) > 1:
                spans.append((min(x for x, _ in v), max(x for x, _ in v)))
                under += sum(1 for x in vbn if spans[-1][0] < x < spans[-1][1])
    dense = max((sum(1 for a, b in spans if a <= x <= b) for a_, _ in spans for x in (a_,)), default=0)
    return max(0, dense - 2), under, round(run, 3)


def _stscl_two_rows(spec: CellSpec) -> Layout | None:
    """An STSCL gate on the row's height: the tails (and the pair devices not moved up) in the NMOS
    row, the pair devices nearest the outputs in a second NMOS row above the channel, between the
    two load islands turned up the row at the cell edges. Narrowest placement that routes first;
    None when no placement routes (the one-row generator then draws the cell)."""
    loads = [d for d in spec.devices if not d.is_n]
    if spec.kind != "logic" or any(d.g != "VBP" for d in loads) or _riser_nets(spec):
        return None
    loads = _loads(spec, loads)
    if len(loads) != 2:
        return None
    nmos = [d for d in spec.devices if d.is_n]
    tails = [d for d in nmos if d.g == "VBN"]
    pairs = [d for d in nmos if d.g != "VBN"]
    pins = list(spec.inputs) + list(spec.outputs)
    by = {d.d: d for d in loads}
    gap = rule("difftap.9") + rule("licon.5a") + LICON / 2   # island nwell to the upper row's first contact
    def place(spread: bool) -> list:
        cands = []
        for up in _upper_sets(pairs, tails, loads):
            low = [d for d in nmos if d not in up]
            covers = _channel_order(trails(low)[:6] + trails(low, extra=1)[:6], loads)
            # and each mirrored: which end of the lower row faces which island decides whether a net
            # joining the rows must cross an output's column
            covers = [c for lc in covers for c in (lc, [t[::-1] for t in lc[::-1]])]
            for lc, quantum in itertools.product(covers, (None, T.site)):
                lo_slots = _one_row(lc, "n")
                lo_slack = _spread(lo_slots, "n") if spread else None
                lo_xs = rows.positions(lo_slots, cc_quantum=quantum, slack=lo_slack)
                lo_edge = rows.right_edge(lo_slots, lo_xs)
                for uc in (trails(up)[:6] if up else [[]]):
                    up_slots = _one_row(uc, "p") if up else []
                    # each island on the side where its output's contacts are (the upper row's ends first)
                    at = {n: [i for i, s_ in enumerate(lo_slots) if s_.kind == "contact" and s_.n == n] for n in by}
                    if up_slots and up_slots[0].p in by:
                        left_net = up_slots[0].p
                    elif up_slots and up_slots[-1].p in by:
                        left_net = next(n for n in by if n != up_slots[-1].p)
                    else:
                        left_net = min(by, key=lambda n: sum(at[n]) / len(at[n]) if at[n] else len(lo_slots) / 2)
                    right_net = next(n for n in by if n != left_net)
                    wl, wr = _turned_width(by[left_net]), _turned_width(by[right_net])
                    if not up_slots:
                        if spread and not lo_slack:
                            continue
                        W = T.width_sites(max(lo_edge, 2 * T.stscl_island_margin + wl + wr + rule("nwell.2a"))) * T.site
                        cands.append((W, _run(lo_slots, lo_xs, [], [], by, left_net, W), 0, lo_slots, lo_xs, [], [],
                                      left_net, right_net))
                        continue
                    up_slack = _spread(up_slots, "p") if spread else None
                    if spread and not lo_slack and not up_slack:
                        continue   # as drawn without spreading
                    up_xs0 = rows.positions(up_slots, cc_quantum=quantum, slack=up_slack)
                    dx = snap(T.stscl_island_margin + wl + gap - up_xs0[0])
                    need = up_xs0[-1] + dx + LICON / 2 + rule("licon.5a") + rule("difftap.9") + wr + T.stscl_island_margin
                    W = T.width_sites(max(lo_edge, need)) * T.site
                    # the upper row at its leftmost, in the middle of the room left and at its rightmost
                    for k, shift in enumerate(sorted({0.0, snap((W - need) / 2), snap(W - need)})):
                        up_xs = [None if x is None else snap(x + dx + shift) for x in up_xs0]
                        cands.append((W, _run(lo_slots, lo_xs, up_slots, up_xs, by, left_net, W), k, lo_slots, lo_xs,
                                      up_slots, up_xs, left_net, right_net))
        cands.sort(key=lambda c: c[:3])   # narrowest first; at one width the least crowded channel first
        return cands

    cands, spread = place(False), place(True)
    for lay in _two_row_attempts(spec, pins, by, cands, spread):
        if lay is not None:
            return lay
    for lay in _two_row_bridges(spec, pins, by, spread or cands):
        if lay is not None:
            return lay
    return None


# The two-row gate's last kind of try, only for a gate that none of _two_row_attempts routes (so
# every gate routed by them keeps its layout): the same placements with an upper row, narrowest
# first, with the nets of one row, the nets joining the rows and the inputs whose gates stand
# apart on met1 over the rows (Channel.bridge), at most MAX_TWO_ROW_BRIDGE_PER_WIDTH at one width
# and MAX_TWO_ROW_BRIDGE in all. Measured on this generator: maj3_1 routes on the 16th such try at
# 19 sites (after 20 at each of 16, 17 and 18: four widths' worth in all); none of the 396 at 18
# sites routes, nor the first 40 at 16 and 17 (with 40 a width its layout took 121 s of CPU, 75 s
# with 20). Where the pair gates are short (_spread gives placements) the spread placements take
# the bridges: on the unit loop's 0.42 x 0.3 pair maj3_1's placement of 19 sites, spread, is the
# 25th at 19 (none of the first 20 at 17, 18 or 19 routes; the unspread ones were counted from
# 13 sites, and it came out 24 sites from the one-row generator).
MAX_TWO_ROW_BRIDGE_PER_WIDTH = 25
MAX_TWO_ROW_BRIDGE = 100


def _two_row_bridges(spec: CellSpec, pins: list[str], by: dict, cands: list):
    """Route the two-row placements with an upper row (cands, in order: the spread ones where there
    are any) with met1 bridges over the rows (see MAX_TWO_ROW_BRIDGE). Yields a routed layout or
    None per attempt."""
    n = 0
    for W, group in itertools.groupby((c for c in cands if c[5]), key=lambda c: c[0]):
        for _, _, _, lo_slots, lo_xs, up_slots, up_xs, left_net, right_net in list(group)[:MAX_TWO_ROW_BRIDGE_PER_WIDTH]:
            n += 1
            if n > MAX_TWO_ROW_BRIDGE:
                return
            yield _two_row_route(spec, pins, by, W, lo_slots, lo_xs, up_slots, up_xs, left_net, right_net, None,
                                 bridge=True)


def _two_row_attempts(spec: CellSpec, pins: list[str], by: dict, cands: list, spread: list):
    """Route the two-row placements (cands, in order): at each width first the spread placements
    there (spread, in order; see _spread), at most MAX_TWO_ROW_SPREAD_PER_WIDTH of them, then its
    first MAX_TWO_ROW_PER_WIDTH placements with the channel's own choices, then, before the next
    width, those of them whose upper row has room for poly contacts above it (channel.above_y)
    with its lone gates' contacts there first. Yields a routed layout or None per attempt; at most
    MAX_TWO_ROW_SPREAD spread attempts, MAX_TWO_ROW_PLACEMENTS of the others with the channel's
    own choices and MAX_TWO_ROW_ABOVE with contacts above the row (MAX_TWO_ROW_ABOVE_PER_WIDTH a
    width). The tries with contacts above the row at a width run only when the others found
    nothing there, so a cell that routes without them keeps its layout."""
    plain = above_n = spread_n = 0
    at = {}
    for c in cands:
        at.setdefault(c[0], ([], []))[0].append(c)
    for c in spread:
        at.setdefault(c[0], ([], []))[1].append(c)
    for W in sorted(at):
        for _, _, _, lo_slots, lo_xs, up_slots, up_xs, left_net, right_net in at[W][1][:MAX_TWO_ROW_SPREAD_PER_WIDTH]:
            spread_n += 1
            if spread_n > MAX_TWO_ROW_SPREAD:
                break
            yield _two_row_route(spec, pins, by, W, lo_slots, lo_xs, up_slots, up_xs, left_net, right_net, None)
        group = at[W][0][:MAX_TWO_ROW_PER_WIDTH]
        for above in (False, True):
            if plain > MAX_TWO_ROW_PLACEMENTS:   # spent: only the spread placements go on
                break
            at_width = 0
            for _, _, _, lo_slots, lo_xs, up_slots, up_xs, left_net, right_net in group:
                yc = None
                if above:
                    if not up_slots:
                        continue
                    yc = _above_y_of(up_slots)
                    if yc is None:
                        continue
                    at_width += 1
                    if at_width > MAX_TWO_ROW_ABOVE_PER_WIDTH:
                        break
                    above_n += 1
                    if above_n > MAX_TWO_ROW_ABOVE:
                        continue
                else:
                    plain += 1
                    if plain > MAX_TWO_ROW_PLACEMENTS:
                        break
                yield _two_row_route(spec, pins, by, W, lo_slots, lo_xs, up_slots, up_xs, left_net, right_net, yc)


def _spread(slots, row: str) -> dict:
    """Slack (see rows.positions) that gives a pair gate (not on VBN) between two contacts of nets
    other than the rails the contacted pitch its channel pad needs: the pad's li1 with li.3 to
    each contact's stub, rounded up to whole sites, so the gate midway stands by a site column
    where the pad's pin finds its crossings. At the minimum pitch of a short gate the pad stands
    in neither channel row: and2_1 on the unit loop's 0.42 x 0.3 pair (pitch 0.57 um, 0.84 for the
    pad, 0.92 by sites) routed in none of its 150 tries at 11 to 13 sites and took 14; spread, it
    routes at 13, as on its committed pair."""
    xs = rows.positions(slots)
    need = math.ceil((LICON + 2 * rule("li.3") + 2 * PAD_LI_HALF) / T.site - 1e-6) * T.site
    out = {}
    for i, s_ in enumerate(slots):
        if s_.kind != "gate" or s_.row(row) is None or s_.row(row).g == "VBN" or not 0 < i < len(slots) - 1:
            continue
        a, b = slots[i - 1], slots[i + 1]
        if a.kind != "contact" or b.kind != "contact" or a.row(row) in (None, *RAILS) or b.row(row) in (None, *RAILS):
            continue
        short = need - (xs[i + 1] - xs[i - 1])
        if short > 1e-9:
            out[i] = snap(math.ceil(short / 2 / GRID - 1e-6) * GRID)
    return out


def _tall_contacts(lay: Layout, cons: list[rows.Contact]) -> None:
    """The upper row's contacts (other than the rails') with li1 up over the mcon of the first
    track above it, where a router's landing there clears the cell's met1 (the VBP track) by m1.2:
    the contacts of a short row (the unit loop's 0.42 um pair) then reach that track as those of
    a 0.8 um row do with their licons. Without it the output's contact on ao21_1's placement that
    routes at 16 sites on its committed pair (0.8 x 0.65) ended below the track, off its site
    column: at 0.42 x 0.3 each of the 41 channel solutions left the output one access point."""
    for c in cons:
        if c.net in RAILS:
            continue
        for k in range(T.tracks):
            y = T.track_y(k)
            if y - CT / 2 < c.li.y1 - 1e-9:
                continue
            if any(r.distance(landing(c.x, y)) < rule("m1.2") - 1e-9 for r in lay.on("met1")):
                break
            tall = Rect("li1", c.li.x0, c.li.y0, c.li.x1, snap(y + CT / 2), c.net)
            lay.rects[next(i for i, r in enumerate(lay.rects) if r is c.li)] = tall
            c.li = tall
            break


def _above_y_of(up_slots) -> float | None:
    """Where the upper row's poly contacts stand above it: licon.14 over its tallest device's
    diffusion (channel.above_y); None where the row has no gate or no room above it."""
    ws = [s_.p.w for s_ in up_slots if s_.kind == "gate" and s_.p is not None]
    return above_y(snap(T.pdiff_bot + max(ws))) if ws else None


def _two_row_route(spec: CellSpec, pins: list[str], by: dict, W: float, lo_slots, lo_xs, up_slots, up_xs,
                   left_net: str, right_net: str, above: float | None, bridge: bool = False) -> Layout | None:
    """One two-row placement drawn and routed; None if the channel finds no routing."""
    def make():
        lay = frame(spec.name, "stscl", W, spec.kind)
        c, g = rows.draw(lay, lo_slots, lo_xs, rows=("n",))
        if up_slots:
            cu, gu = rows.draw(lay, up_slots, up_xs, rows=("p",))
            _tall_contacts(lay, cu)
            # nsdm over the upper row, joined to the frame's band below and to the islands'
            # tap implant on both sides (nsd.1: no gap narrower than its spacing)
            e = rule("nsd.5a")
            ds = [r for r in lay.on("diff") if r.y0 >= T.pdiff_bot - 1e-9]
            inner = T.stscl_island_margin + rule("difftap.8") + e
            lay.add("nsdm", inner + _diff_span(by[left_net]), T.implant_split, W - inner - _diff_span(by[right_net]),
                    max(r.y1 for r in ds) + e)
            # the VNB pin covers the substrate under the upper row as Magic reads it
            grow = MAGIC_PWELL_GROW
            lay.pin("VNB", "pwell", [Rect("pwell.pin", snap(min(r.x0 for r in ds) - grow), T.nwell_bot,
                                          snap(max(r.x1 for r in ds) + grow), snap(max(r.y1 for r in ds) + grow))],
                    direction="INOUT")
            c, g = c + cu, g + gu
        ends = {"left": None, "right": None}
        if up_slots:
            ups = [x for x in c if x.row == "p"]
            ends = {"left": min(ups, key=lambda x: x.x), "right": max(ups, key=lambda x: x.x)}
        for side, net, x0 in (("left", left_net, T.stscl_island_margin),
                              ("right", right_net, snap(W - T.stscl_island_margin - _turned_width(by[right_net])))):
            port = _turned_island(lay, by[net], x0, side == "left")
            end = ends[side]
            if end is not None and end.net == net:   # the upper row's end contact meets the island
                y0, y1 = max(port.li.y0, end.li.y0), min(port.li.y1, end.li.y1)
                if y1 - y0 < rule("li.1"):   # overlap too short for li.1: li.1 tall within the strap
                    y1 = min(port.li.y1, max(y1, snap(y0 + rule("li.1"))))
                    y0 = snap(y1 - rule("li.1"))
                lay.add("li1", min(port.li.x1, end.li.x0), y0, max(port.li.x0, end.li.x1), y1, net)
                c.remove(end)
            c.append(port)
        for con in [x for x in c if x.net == "VBN" and x.row == "n"]:
            _vbn_contact(lay, con)
        for gate in [x for x in g if x.net == "VBN"]:
            _vbn_tap(lay, gate)
        return lay, c, [x for x in g if x.net != "VBN"]
    try:
        first = make()[0]
        wells = first.on("nwell")
        taps = first.on("tap") + [r for r in first.on("diff") if any(w.contains(r) for w in wells)]
        return _finish(_try_route(make, spec, pins, taps=taps, above=above, bridge=bridge), spec)
    except (LayoutError, ValueError):
        return None


def _channel_order(covers: list[list], pmos: list[Device]) -> list[list]:
    """Covers, each with its trails in the order and direction that least crowds the channel,
    least crowded first (see _crowding)."""
    out = []
    for cover in covers:
        best = None
        for perm in itertools.permutations(range(len(cover))):
            if len(cover) > 5 and perm != tuple(range(len(cover))):
                break
            for flips in itertools.product((False, True), repeat=len(cover)):
                seq = [cover[i][::-1] if f else cover[i] for i, f in zip(perm, flips)]
                cost = _crowding(seq, pmos)
                if best is None or cost < best[0]:
                    best = (cost, seq)
        out.append(best)
    out.sort(key=lambda t: (t[0][0], len(t[1]), t[0][1]))  # then fewest diffusion breaks
    return [seq for _, seq in out]


def _crowding(cover: list[list], pmos: list[Device]) -> tuple:
    """How crowded the two channel rows would be. Tail gates (on VBN) take the lower row with
    their bias pads, so a net with a gate that straddles one needs the upper row; a net of NMOS
    contacts only may take a met1 join (three tracks); the rest share the two rows. An island
    comes down near the NMOS terminals of its nets, so its nets count a terminal there."""
    cols, k = [], 0   # (column, net, is_gate, is_tail) over the flattened row, breaks one column wide
    for t in cover:
        for j, x in enumerate(t):
            gate = j % 2 == 1
            cols.append((k, x.g if gate else x, gate, gate and x.g == "VBN"))
            k += 1
        k += 1
    tails = [c for c, _, _, is_tail in cols if is_tail]
    for d in pmos:
        nets = {n for n in (d.d, d.s) if n != "VPWR"} | ({d.g} if d.g != "VBP" else set())
        at = [c for c, n, _, _ in cols if n in nets]
        if at:
            mid = round(sum(at) / len(at))
            cols += [(mid, n, n == d.g, False) for n in nets]
    spans = {}
    for c, net, is_gate, _ in cols:
        if net in RAILS or net == "VBN":
            continue
        lo, hi, gated = spans.get(net, (c, c, False))
        spans[net] = (min(lo, c), max(hi, c), gated or is_gate)
    spans = {n: v for n, v in spans.items() if v[0] < v[1]}
    pure_n = {n for n in spans if all(not g for c, m, g, _ in cols if m == n)} - {n for d in pmos for n in (d.d, d.s)}
    crossing = {n for n, (lo, hi, _) in spans.items() if any(lo < t < hi for t in tails)}
    upper = [spans[n][:2] for n in crossing - pure_n]
    metal = [spans[n][:2] for n in crossing & pure_n]
    rows_ = [spans[n][:2] for n in spans if n not in crossing & pure_n]

    def density(sp):
        return max((sum(1 for lo, hi in sp if lo <= c <= hi) for c in range(k)), default=0)
    return (max(0, density(upper) - 1) + max(0, density(metal) - 3) + max(0, density(rows_) - 2),
            sum(b - a for a, b, _ in spans.values()))


ISLAND_AIMS = ("far", "all", "gate")
# Tried after every ordering with ISLAND_AIMS found no routing: "far", each island across the row
# moved the least so that none of its gates stands over an NMOS gate of another net (_clear_x).
# The bias cell with four replicas: MP1's island, over MO1's drain, stood over MO1's 2 um gate in
# every ordering, and MO1's VR pad in the upper channel row came within poly.2 of its gate.
LATE_AIMS = ("clear",)


def _island_xs(devs: list[Device], terms: list, W: float, edge_loads: list[Device], aim: str,
               width=None, flips: dict | None = None) -> dict[str, float]:
    """Left nwell edge of each island: centred, where room allows, over the NMOS terminals of the
    nets it joins (aim: its far side's net, all its nets, or its gate's net), in that order,
    nwell.2a apart and island_margin from the edges (and between the two load islands of a
    gate, edge_loads, which sit at the edges). width: an island's width (_island_width when
    None; _turned_width for turned islands). flips: filled with whether each island is drawn
    mirrored (aim "clear", _clear_x)."""
    width = width or _island_width
    gap, m = rule("nwell.2a"), T.stscl_island_margin
    lo, hi = m, W - m
    if edge_loads:
        lo, hi = lo + width(edge_loads[0]) + gap, hi - width(edge_loads[-1]) - gap

    def target(d):
        far = d.d if d.s == "VPWR" else d.s
        nets = {"far": {far}, "all": {far, d.g}, "gate": {d.g if d.g != "VBP" else far}, "clear": {far}}[aim]
        xs = [t.x for t in terms if t.net in nets and "n" in (t.rows if hasattr(t, "rows") else (t.row,))]
        return sum(xs) / len(xs) if xs else W / 2
    order = sorted(devs, key=target)
    ws = [width(d) for d in order]
    xs, x = [], lo
    for d, w in zip(order, ws):
        want = snap(target(d) - w / 2)
        if aim == "clear":
            x, flip = _clear_x(d, target(d), x, terms)
            if flips is not None:
                flips[d.name] = flip
        else:
            x = max(x, want)
        xs.append(x)
        x += w + gap
    end = hi
    for i in range(len(xs) - 1, -1, -1):  # pull back inside the right edge
        xs[i] = min(xs[i], snap(end - ws[i]))
        end = xs[i] - gap
    if xs and xs[0] < lo - 1e-9:
        raise ValueError(f"islands do not fit in {W} um (nwell.2a, island margin)")
    return {d.name: snap(x) for d, x in zip(order, xs)}


def _clear_x(d: Device, at: float, lo: float, terms: list) -> tuple[float, bool]:
    """The left nwell edge from lo on of an island across the row (_island_geom), and whether it
    is drawn mirrored (a plain PMOS's, _plain_island's flip), that puts the contact column joining
    the channel (a plain PMOS's far side, a load's drain) nearest x = at (as drawn first at equal
    distance), where its gates stand poly.2 clear, in x, of the poly of each NMOS gate of another
    net than theirs whose net has diffusion contacts in the NMOS row: such a gate's pad, which
    joins them in the channel, in the upper row comes within poly.2 of an island's gate above it.
    VBN's pads stand in the lower row; a lone gate (an input) may take its pad under the NMOS row."""
    geom = _island_geom(d, _fingers(d))
    iw = geom["well_x1"]
    port = geom["drain_c" if d.g == "VBP" else "src_c"]
    cols = [geom["gate_c"]] + [geom[f"gate{k}_c"] for k in range(1, _fingers(d))]
    sp = rule("poly.2") + d.l / 2
    joined = {t.net for t in terms if isinstance(t, rows.Contact) and t.row == "n"}
    polys = [(t.poly.x0 - sp, t.poly.x1 + sp) for t in terms if isinstance(t, rows.Gate)
             and "n" in t.rows and t.net in joined - {d.g, "VBN"}]
    best = None
    for flip in (False, True) if d.g != "VBP" else (False,):
        want = snap(at - (iw - port if flip else port))
        bad = [(a - c, b - c) for a, b in polys for c in ([iw - c for c in cols] if flip else cols)]
        ok = [v for v in {max(want, lo), *(v for iv in bad for v in iv)}
              if v >= lo - 1e-9 and not any(a + 1e-9 < v < b - 1e-9 for a, b in bad)]
        v = min(ok, key=lambda v: (abs(v - want), v))
        if best is None or abs(v - want) < best[0] - 1e-9:
            best = (abs(v - want), v, flip)
    return snap(best[1]), best[2]


def _riser_nets(spec: CellSpec) -> list[str]:
    """Nets that leave the channel upwards: a gate on a rail (its alias, see _alias) and VBP where
    a transistor other than a load's gate drives or takes it."""
    out = []
    if any(d.g in RAILS for d in spec.devices):
        out += [_alias_name(n) for n in RAILS if any(d.g == n for d in spec.devices)]
    if any("VBP" in (d.d, d.s) or (d.is_n and d.g == "VBP") for d in spec.devices):
        out.append("VBP")
    if "VGND~g" in out:
        raise LayoutError(spec.name, "a gate on VGND has no riser (only VPWR and VBP rise)")
    return out


def _alias_name(net: str) -> str:
    return f"{net}~g"


def _alias(lay: Layout, g: rows.Gate) -> rows.Gate:
    """A gate on a rail joins the channel under an alias net (the channel leaves rails alone),
    which its riser carries up to the rail; the alias exists only inside the generator."""
    if g.net not in RAILS:
        return g
    net = _alias_name(g.net)
    poly = Rect(g.poly.layer, g.poly.x0, g.poly.y0, g.poly.x1, g.poly.y1, net)
    lay.rects[next(i for i, r in enumerate(lay.rects) if r is g.poly)] = poly
    return rows.Gate(net, g.index, g.x, g.l, g.rows, poly)


def _riser(lay: Layout, net: str, near: float) -> rows.Contact:
    """li1 from just above the channel up to the VPWR rail (a rail gate's alias) or to the VBP
    track (mcon and met1 there), in the free column nearest x = near: li.3 from every li1 already
    drawn above the channel (islands, other risers) and from the cell edges."""
    y0 = T.pdiff_li_bot
    vy = T.bias_y("VBP")
    top = snap(vy + CT / 2) if net == "VBP" else T.height
    half = LICON / 2
    lo, hi = T.edge_li + half, lay.width - T.edge_li - half
    # a rail gate's riser joins its rail's li1; a VBP riser keeps off the islands' VPWR straps too
    rail = next((n for n in RAILS if _alias_name(n) == net), None)
    blocked = [(r.x0 - rule("li.3") - half, r.x1 + rule("li.3") + half) for r in lay.on("li1")
               if r.y1 > y0 - rule("li.3") and r.y0 < top + rule("li.3") and r.net != rail
               and not (r.y0 >= T.height - T.li_rail_width)]
    cands = {lo, hi, near} | {b for a_, b in blocked} | {a_ for a_, b in blocked}
    ok = [x for x in cands if lo - 1e-9 <= x <= hi + 1e-9 and all(not (a_ + 1e-9 < x < b - 1e-9) for a_, b in blocked)]
    if not ok:
        raise ValueError(f"no free column for the {net} riser (li.3)")
    x = snap(math.ceil(min(ok, key=lambda v: abs(v - near)) / GRID - 1e-6) * GRID)
    if net == "VBP":
        lay.add("mcon", x - CT / 2, vy - CT / 2, x + CT / 2, vy + CT / 2, net)
        lay.add("met1", x - CT / 2 - rule("m1.5"), vy - CT / 2 - rule("m1.4"), x + CT / 2 + rule("m1.5"),
                vy + CT / 2 + rule("m1.4"), net)
    lay.add("li1", x - half, y0, x + half, top, net)
    return rows.Contact(net, "p", x, Rect("li1", snap(x - half), y0, snap(x + half), snap(y0 + rule("li.1")), net))


def _vbn_contact(lay: Layout, con: rows.Contact) -> None:
    """A diffusion contact on VBN (the replica's diode node) reaches the VBN track below it."""
    vy = T.bias_y("VBN")
    lay.add("li1", con.li.x0, snap(vy - CT / 2), con.li.x1, con.li.y1, "VBN")
    lay.add("mcon", con.x - CT / 2, vy - CT / 2, con.x + CT / 2, vy + CT / 2, "VBN")
    lay.add("met1", con.x - CT / 2 - rule("m1.5"), vy - CT / 2 - rule("m1.4"), con.x + CT / 2 + rule("m1.5"),
            vy + CT / 2 + rule("m1.4"), "VBN")


def _plain_island(lay: Layout, dev: Device, e: float, flip: bool = False):
    """A PMOS with its bulk on VPWR in an island of its own: ntap butted to the VPWR side, both
    strapped to the rail; the other side and the gate reach the channel like any terminal. Alike
    devices in parallel (_plains) as fingers in one pdiff: tap, VPWR, gate, far side, gate, VPWR,
    ... (_island_geom), each further VPWR contact strapped up to the rail, each further far side
    joined to the first by met1 over it (as a load's drains, _island), the gates tied by a poly bar
    poly.8 above the pdiff; the first gate reaches the channel. flip: drawn mirrored, the far side
    towards e and the tap away from it."""
    fingers = _fingers(dev)
    g = {k: e + v for k, v in _island_geom(dev, fingers).items()}

    def X(x):
        return snap(e + g["well_x1"] - x) if flip else x

    class _Mirrored:   # lay.add about the island's middle
        @staticmethod
        def add(layer, x0, y0, x1, y1, net=None):
            a, b = sorted((X(x0), X(x1)))
            return out.add(layer, a, y0, b, y1, net)
    out, lay = lay, (_Mirrored() if flip else lay)
    near = "VPWR"
    far = dev.d if dev.s == "VPWR" else dev.s
    y0, y1 = T.pdiff_bot, snap(T.pdiff_bot + dev.w)
    if y1 + rule("difftap.8") > T.island_top + 1e-9:
        raise ValueError(f"PMOS W {dev.w} does not fit the island (difftap.8 to island top {T.island_top})")
    lay.add("nwell", e, T.nwell_bot, g["well_x1"], T.island_top, near)
    lay.add("tap", g["tap_x0"], y0, g["butt"], y1, near)
    lay.add("diff", g["butt"], y0, g["pd_x1"], y1)
    lay.add("nsdm", g["tap_x0"] - rule("nsd.5a"), y0 - rule("nsd.5a"), g["butt"], y1 + rule("nsd.5a"))
    lay.add("psdm", g["butt"], y0 - rule("nsd.5a"), g["pd_x1"] + rule("nsd.5a"), y1 + rule("nsd.5a"))
    lo = max(y0 + rule("licon.5c"), T.pdiff_li_bot + rule("li.5"))
    hi = y1 - rule("licon.5c")
    n = int((hi - lo - LICON) // (2 * LICON) + 1e-9) + 1
    used = LICON + (n - 1) * 2 * LICON
    ys = [snap(lo + (hi - lo - used) / 2 + LICON / 2 + k * 2 * LICON) for k in range(n)]
    more = [(g[f"c{k}_c"], near if k % 2 else far) for k in range(1, fingers)]
    for xc, net in ((g["tap_c"], near), (g["drain_c"], near), (g["src_c"], far), *more):
        for yc in ys:
            lay.add("licon1", xc - LICON / 2, yc - LICON / 2, xc + LICON / 2, yc + LICON / 2, net)
    li_y0, li_y1 = snap(ys[0] - LICON / 2 - rule("li.5")), snap(ys[-1] + LICON / 2 + rule("li.5"))
    lay.add("li1", g["tap_c"] - LICON / 2, li_y0, g["drain_c"] + LICON / 2, T.height, near)
    strip = lay.add("li1", g["src_c"] - LICON / 2, li_y0, g["src_c"] + LICON / 2, li_y1, far)
    top = y1 + rule("poly.8")
    if fingers > 1:   # the bar tying the gates
        top = snap(top + rule("poly.1a"))
        for xc, nn in more:
            lay.add("li1", xc - LICON / 2, li_y0, xc + LICON / 2, T.height if nn == near else li_y1, nn)
        jumps = [xc for xc, nn in more if nn == far]
        if jumps:
            yj = snap((li_y0 + li_y1) / 2)
            for xc in (g["src_c"], *jumps):
                lay.add("mcon", xc - CT / 2, yj - CT / 2, xc + CT / 2, yj + CT / 2, far)
            lay.add("met1", g["src_c"] - CT / 2 - rule("m1.5"), yj - CT / 2 - rule("m1.4"),
                    jumps[-1] + CT / 2 + rule("m1.5"), yj + CT / 2 + rule("m1.4"), far)
    gates = [g["gate_c"]] + [g[f"gate{k}_c"] for k in range(1, fingers)]
    polys = [lay.add("poly", xg - dev.l / 2, y0 - rule("poly.8"), xg + dev.l / 2, top, dev.g) for xg in gates]
    if fingers > 1:
        lay.add("poly", gates[0] - dev.l / 2, snap(top - rule("poly.1a")), gates[-1] + dev.l / 2, top, dev.g)
    return rows.Contact(far, "p", X(g["src_c"]), strip), rows.Gate(dev.g, -1, X(g["gate_c"]), dev.l, ("p",), polys[0])


def _island_geom(load: Device, fingers: int = 1) -> dict[str, float]:
    """x of the island's features from its left nwell edge: ntap (licon.7 around its licon),
    butted drain one licon pitch on, gate poly.6 from the butting tap, source, nwell edge. Each
    further finger a gate (gate{k}_c) and a contact (c{k}_c: a drain for odd k, a source for even)
    one contacted pitch on from the last contact, the nwell edge after the last."""
    g = {"tap_x0": rule("difftap.10")}
    g["tap_c"] = g["tap_x0"] + rule("licon.7") + LICON / 2
    g["drain_c"] = g["tap_c"] + LICON + rule("licon.2")
    g["butt"] = g["drain_c"] - LICON / 2 - rule("licon.5a")
    assert g["butt"] - g["tap_x0"] >= rule("difftap.4") - 1e-9
    g["gate_c"] = max(g["drain_c"] + LICON / 2 + rule("licon.11"), g["butt"] + rule("poly.6")) + load.l / 2
    g["src_c"] = g["gate_c"] + load.l / 2 + rule("licon.11") + LICON / 2
    last = g["src_c"]
    for k in range(1, fingers):
        g[f"gate{k}_c"] = last + LICON / 2 + rule("licon.11") + load.l / 2
        last = g[f"c{k}_c"] = g[f"gate{k}_c"] + load.l / 2 + rule("licon.11") + LICON / 2
    g["pd_x1"] = last + LICON / 2 + rule("licon.5a")
    g["well_x1"] = g["pd_x1"] + rule("difftap.8")
    return {k: snap(v) for k, v in g.items()}


def _island_width(load: Device) -> float:
    return _island_geom(load, _fingers(load))["well_x1"]


def _vbn_tap(lay: Layout, g) -> None:
    """A tail gate reaches the VBN track: poly pad in the lower channel row, li1 down over the
    gate to the VBN track, mcon and met1 there."""
    yc = T.pc_y[0]
    x = g.x
    lay.add("poly", x - LICON / 2 - rule("licon.8a"), yc - LICON / 2 - rule("licon.8"),
            x + LICON / 2 + rule("licon.8a"), yc + LICON / 2 + rule("licon.8"), "VBN")
    lay.add("poly", g.poly.x0, g.poly.y0, g.poly.x1, yc + LICON / 2 + rule("licon.8"), "VBN")
    lay.add("licon1", x - LICON / 2, yc - LICON / 2, x + LICON / 2, yc + LICON / 2, "VBN")
    vy = T.bias_y("VBN")
    lay.add("li1", x - LICON / 2, vy - CT / 2, x + LICON / 2, T.channel_li[0][1], "VBN")
    lay.add("li1", x - LICON / 2 - rule("li.5"), T.channel_li[0][0], x + LICON / 2 + rule("li.5"),
            T.channel_li[0][1], "VBN")
    lay.add("mcon", x - CT / 2, vy - CT / 2, x + CT / 2, vy + CT / 2, "VBN")
    lay.add("met1", x - CT / 2 - rule("m1.5"), vy - CT / 2 - rule("m1.4"), x + CT / 2 + rule("m1.5"),
            vy + CT / 2 + rule("m1.4"), "VBN")


def _decap(spec: CellSpec) -> Layout:
    """NMOS gate capacitors on the bias nets: gates on VBN reach its track below, gates on VBP
    reach its track above; sources and drains on VGND."""
    cover = trails(list(spec.devices))[0]
    slots = []
    for i, t in enumerate(cover):
        if i:
            slots.append(Slot("break"))
        for j, x in enumerate(t):
            slots.append(Slot("contact" if j % 2 == 0 else "gate", n=x))
    xs = rows.positions(slots, cc_quantum=T.site)
    W = T.width_sites(rows.right_edge(slots, xs)) * T.site
    lay = frame(spec.name, "stscl", W, "decap")
    contacts, gates = rows.draw(lay, slots, xs, rows=("n",))
    bad = [c.net for c in contacts if c.net != "VGND"]
    if bad:
        raise LayoutError(spec.name, f"decap diffusion must all be VGND, found {sorted(set(bad))}")
    for g in gates:
        if g.net == "VBN":
            _vbn_tap(lay, g)
        elif g.net == "VBP":
            _vbp_tap(lay, g)
        else:
            raise LayoutError(spec.name, f"decap gate on {g.net}: only VBN and VBP")
    e = LICON / 2 + rule("licon.15")
    lay.add("npc", 0, min(T.pc_y) - e, W, max(T.pc_y) + e)
    return lay


def _vbp_tap(lay: Layout, g) -> None:
    """A gate on VBP reaches its track: poly pad in the upper channel row, li1 up to the track."""
    yc = T.pc_y[1]
    x = g.x
    lay.add("poly", x - LICON / 2 - rule("licon.8a"), yc - LICON / 2 - rule("licon.8"),
            x + LICON / 2 + rule("licon.8a"), yc + LICON / 2 + rule("licon.8"), "VBP")
    lay.add("poly", g.poly.x0, g.poly.y0, g.poly.x1, yc + LICON / 2 + rule("licon.8"), "VBP")
    lay.add("licon1", x - LICON / 2, yc - LICON / 2, x + LICON / 2, yc + LICON / 2, "VBP")
    vy = T.bias_y("VBP")
    lay.add("li1", x - LICON / 2 - rule("li.5"), T.channel_li[1][0], x + LICON / 2 + rule("li.5"),
            T.channel_li[1][1], "VBP")
    lay.add("li1", x - LICON / 2, T.channel_li[1][0], x + LICON / 2, vy + CT / 2, "VBP")
    lay.add("mcon", x - CT / 2, vy - CT / 2, x + CT / 2, vy + CT / 2, "VBP")
    lay.add("met1", x - CT / 2 - rule("m1.5"), vy - CT / 2 - rule("m1.4"), x + CT / 2 + rule("m1.5"),
            vy + CT / 2 + rule("m1.4"), "VBP")
