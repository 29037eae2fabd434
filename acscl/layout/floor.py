"""The width floor of a cell from the rule table alone: the narrowest cell its devices and signal
pins allow on this template, whatever the generator does (no code of the generator is used).

Per diffusion row: each gate takes a contacted poly pitch (licon.1 + two licon.11 + its L), each
run of diffusion two row ends (difftap.3 / 2 + licon.5a + licon.1 / 2, so abutting cells keep
difftap.3), as many runs as the row's devices need Euler trails, and each width change inside a
run the extra of poly.7 and poly.4. In whole sites, and at least one site column per signal pin:
a pin's two access points in the two-track channel.

CMOS: the wider of the NMOS row and the PMOS row.

STSCL (logic, converters, bias): every PMOS (the loads, drain = bulk; the converters' and the bias
cell's PMOS on VPWR) stands alone in an nwell island, turned so tap, drain, gate and source follow
each other up the row: an island is its W plus difftap.8 each side wide, at least nwell.1 (its
poly contact stands outside the nwell). Devices in parallel (same drain, gate, source and bulk: a
load's fingers) share one island, side by side under one gate: their W and difftap.3 between
neighbours, plus difftap.8 each side. Islands side by side keep nwell.2a between neighbours and
nwell.2a / 2 at each cell edge (islands of abutting cells keep nwell.2a): the islands term. The NMOS devices go in
two rows: the lower band (full width) and the upper band beside the islands. A device goes in a
row only if its W fits the band's height. The upper row stands either beside all the islands
(one end difftap.9 from the nearest island's nwell, the other at the cell edge) or between two
groups of them (difftap.9 at both ends; two or more islands); either way a row end facing an
island keeps difftap.9 from its nwell in place of difftap.3 / 2. The rows term is the least, over
every split of the NMOS devices into the two rows and each arrangement of the upper row, of the
cell width that split needs: the lower row, and the islands with the upper row among them (the
islands term when the upper row is empty). The floor is the greater of the rows term and the pin
columns."""
from __future__ import annotations

import itertools
import math

import networkx as nx

from ..spec import CellSpec, Device
from ..tech import TEMPLATE as T, rule

RAILS = ("VPWR", "VGND", "VPB", "VNB")


def pitch(l: float) -> float:
    """One gate between two contacts: a contact's half each side, licon.11 each side, the gate."""
    return rule("licon.1") + 2 * rule("licon.11") + l


def row_end() -> float:
    """Cell edge to the first contact's centre."""
    return rule("difftap.3") / 2 + rule("licon.5a") + rule("licon.1") / 2


def width_step() -> float:
    """What a change of device width inside a run adds: the wider diffusion runs poly.7 past its
    gate and keeps poly.4 from the narrower gate's endcap, less the contact's room it reuses."""
    return rule("poly.7") + rule("poly.4") - 2 * (rule("licon.1") / 2 + rule("licon.11"))


def trails(devices: list[Device]) -> int:
    """The fewest runs of diffusion a row's devices fit in: its source/drain multigraph's Euler
    trails (each component: half its odd-degree nets, at least one)."""
    g = nx.MultiGraph()
    for d in devices:
        g.add_edge(d.s, d.d)
    return sum(max(1, sum(1 for v in c if g.degree(v) % 2) // 2) for c in nx.connected_components(g))


def row_span(devices: list[Device]) -> float:
    """The least span of one row: two row ends per run, a pitch per gate, and a width step for
    every width the runs cannot keep apart."""
    if not devices:
        return 0.0
    runs = trails(devices)
    steps = max(0, len({round(d.w, 6) for d in devices}) - runs)
    return 2 * row_end() * runs + sum(pitch(d.l) for d in devices) + steps * width_step()


def sites(spans: list[float], pins: int) -> int:
    """Whole sites for the widest row's span, and at least a site column per signal pin."""
    return max([math.ceil(round(x / T.site, 6)) for x in spans] + [pins, 1])


def has_floor(spec: CellSpec) -> bool:
    """The cells a floor is defined for: CMOS logic and tie cells, STSCL logic and bias cells."""
    return spec.kind in (("logic", "tie") if spec.style == "cmos" else ("logic", "bias"))


def pins(spec: CellSpec) -> int:
    """The signal pins: each takes a site column."""
    return len([p for p in (*spec.inputs, *spec.outputs) if p not in RAILS])


def island(fingers: list[Device]) -> float:
    """An STSCL nwell island turned up the row, of one PMOS or of devices in parallel: their W,
    difftap.3 between neighbours and difftap.8 each side, at least nwell.1."""
    diff = sum(d.w for d in fingers) + (len(fingers) - 1) * rule("difftap.3")
    return max(diff + 2 * rule("difftap.8"), rule("nwell.1"))


def wells(pmos: list[Device]) -> list[float]:
    """The islands' widths: one island per set of PMOS in parallel (same drain, gate, source, bulk)."""
    groups: dict[tuple, list[Device]] = {}
    for d in pmos:
        groups.setdefault((d.d, d.g, d.s, d.b), []).append(d)
    return [island(g) for g in groups.values()]


def islands_term(pmos: list[Device]) -> float:
    """The islands side by side: nwell.2a between neighbours, nwell.2a / 2 at each cell edge."""
    if not pmos:
        return 0.0
    ws = wells(pmos)
    return sum(ws) + (len(ws) - 1) * rule("nwell.2a") + 2 * rule("nwell.2a") / 2


def bands() -> tuple[float, float]:
    """The heights an NMOS device's W may take in the STSCL lower band (edge_diff from VGND up to
    ndiff_top, licon.14 under the lower poly-contact row) and in the upper band (from pdiff_bot,
    licon.9 over the upper poly-contact row, up to edge_diff from VPWR)."""
    return T.ndiff_top - T.edge_diff, T.height - T.edge_diff - T.pdiff_bot


def upper_terms(pmos: list[Device]) -> dict[str, float]:
    """What the islands and the upper row's placement add to the upper row's span, per arrangement:
    'beside' (the islands together at one end, one row end facing an island) and, with two or more
    islands, 'between' (the row between two groups, both ends facing an island)."""
    ws = wells(pmos)
    n, width = len(ws), sum(ws)
    edge, face = rule("nwell.2a") / 2, rule("difftap.9") - rule("difftap.3") / 2
    out = {"beside": width + (n - 1) * rule("nwell.2a") + edge + face} if n else {"beside": 0.0}
    if n >= 2:
        out["between"] = width + (n - 2) * rule("nwell.2a") + 2 * edge + 2 * face
    return out


def rows_term(name: str, nmos: list[Device], pmos: list[Device]) -> float:
    """The least cell width over every split of the NMOS devices into the lower row (the cell's
    width) and the upper row (among the islands, see upper_terms), each device in a row whose band
    its W fits; with the upper row empty, the islands side by side (islands_term)."""
    heights = bands()
    rows = []   # per device: the rows it fits, 0 lower, 1 upper
    for d in nmos:
        rows.append([k for k, h in enumerate(heights) if d.w <= h + 1e-9])
        if not rows[-1]:
            raise ValueError(f"{name}: field 'devices.{d.name}.w': W {d.w} fits neither NMOS band (lower "
                             f"{heights[0]:.3f} um: difftap.3 / 2 to licon.14; upper {heights[1]:.3f} um: "
                             "licon.9 to difftap.3 / 2)")
    extra = min(upper_terms(pmos).values())
    islands = islands_term(pmos)
    best = math.inf
    for split in itertools.product(*rows):
        lo = [d for d, k in zip(nmos, split) if k == 0]
        hi = [d for d, k in zip(nmos, split) if k == 1]
        best = min(best, max(row_span(lo), row_span(hi) + extra if hi else islands))
    return best


def stscl_terms(spec: CellSpec) -> dict:
    """An STSCL cell's floor terms: islands (side by side) and rows in um, pins in site columns."""
    pmos = [d for d in spec.devices if not d.is_n]
    return {"islands": islands_term(pmos), "rows": rows_term(spec.name, [d for d in spec.devices if d.is_n], pmos),
            "pins": pins(spec)}


def floor_sites(spec: CellSpec) -> int:
    """The cell's width floor in sites."""
    if not has_floor(spec):
        raise ValueError(f"{spec.name}: field 'kind': no width floor for a {spec.style} {spec.kind} cell "
                         "(defined for CMOS logic and tie cells, STSCL logic and bias cells)")
    if spec.style == "stscl":
        t = stscl_terms(spec)
        return sites([t["rows"]], t["pins"])
    rows = [[d for d in spec.devices if d.is_n], [d for d in spec.devices if not d.is_n]]
    return sites([row_span(r) for r in rows], pins(spec))
