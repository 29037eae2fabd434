"""Tap columns from the latch-up rules as Magic drc(full) checks them. LU.2 grows each ptap licon
(psc) in steps that never cross an nwell, LU.3 each ntap licon (nsc) inside its nwell, to the
rule's distance from the licon's centre as a box: every n-diffusion (p-diffusion) outside is an
error. Taps stand in the same columns of every row, one pitch apart; between two columns the
diffusion farthest from a licon lies midway, so half the pitch (less the spread of one cell's
licons of that rule) must be within the rule.

A mirrored neighbour row shares each well band, and Magic counts its taps there (measured: the
middle of three rows with one tap column left out is clean while its neighbours keep that
column). In the same columns their licons stand at the same x, so they add no reach along the row
(measured: one site past the pitch, the middle row fails as the outer rows do)."""
from __future__ import annotations

import math
from functools import lru_cache

from .. import cells as library
from ..tech import TEMPLATE as T, rule
from .generate import build

# the rule that bounds a tap licon's reach, by the rail it ties to: ptaps (VGND) keep n-diffusion
# within LU.2, ntaps (VPWR) p-diffusion within LU.3
LU_RULE = {"VGND": "LU.2", "VPWR": "LU.3"}


@lru_cache(maxsize=None)
def licons(cell: str) -> dict[str, list[float]]:
    """The x of each tap licon centre of a tap cell, by the latch-up rule it serves."""
    out: dict[str, list[float]] = {}
    for r in build(library.get(cell)).on("licon1"):
        if r.net not in LU_RULE:
            raise ValueError(f"{cell}: field 'licon1': a contact on {r.net!r}, which no latch-up rule measures from")
        out.setdefault(LU_RULE[r.net], []).append((r.x0 + r.x1) / 2)
    if "LU.2" not in out:
        raise ValueError(f"{cell}: field 'licon1': no ptap contact on VGND, which LU.2 measures from")
    return out


def _tap_cells() -> list[str]:
    return sorted(c.name for c in library.CELLS.values() if c.kind == "tap")


@lru_cache(maxsize=None)
def pitch_sites() -> int:
    """The widest tap pitch, in sites, that keeps every diffusion of a row within LU.2 and LU.3 of
    a tap licon in the same row, for the tap cells of every style."""
    pitches = []
    for cell in _tap_cells():
        for name, xs in licons(cell).items():
            pitches.append(math.floor(round((2 * rule(name) + max(xs) - min(xs)) / T.site, 6)))
    return min(pitches)


def columns(sites: int, first: int) -> list[int]:
    """Tap columns of a row of `sites` sites: `first`, then one a pitch on while short of the
    column as far from the row's right end as `first` is from its left, and that column."""
    last = sites - 1 - first
    for cell in _tap_cells():
        for name, xs in licons(cell).items():
            end = first * T.site + max(max(xs), T.site - min(xs))
            if end > rule(name) + 1e-9:
                raise ValueError(f"{cell}: field 'first' ({first}): the row's end lies {end:.3f} um from a tap "
                                 f"licon, past {name} ({rule(name)} um)")
    if last <= first:
        raise ValueError(f"tap columns: field 'sites' ({sites}): no room for two columns {first} sites from each end")
    return list(range(first, last, pitch_sites())) + [last]
