"""The width floor of a CMOS cell from the rule table alone: the narrowest cell its devices and
signal pins allow on this template, whatever the generator does (no code of the generator is
used). Per diffusion row (NMOS, PMOS): each gate takes a contacted poly pitch (licon.1 + two
licon.11 + its L), each run of diffusion two row ends (difftap.3 / 2 + licon.5a + licon.1 / 2,
so abutting cells keep difftap.3), as many runs as the row's devices need Euler trails, and each
width change inside a run the extra of poly.7 and poly.4. The cell is the wider row in whole
sites, and at least one site column per signal pin: a pin's two access points in the two-track
channel."""
from __future__ import annotations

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


def floor_sites(spec: CellSpec) -> int:
    """The cell's width floor in sites."""
    if spec.style != "cmos":
        raise ValueError(f"{spec.name}: field 'style': the floor is defined for CMOS cells")
    rows = [[d for d in spec.devices if d.is_n], [d for d in spec.devices if not d.is_n]]
    return sites([row_span(r) for r in rows], len([p for p in (*spec.inputs, *spec.outputs) if p not in RAILS]))
