"""Many layouts checked in one run of each deck. Each layout is a flat cell with a name of its own;
they lie side by side on one sheet, DRC_SHEET_GAP apart, so no rule of either deck sees two of
them at once. Magic checks each layout as a top cell of its own; KLayout checks the sheet, and
each item goes back to the layout whose cell holds it (or, for an item at the sheet's own level,
whose place holds its first point). A tool then starts once per sheet instead of once per layout
and deck, and each layout's counts are what a run of that layout alone gives."""
from __future__ import annotations

import math
from pathlib import Path

import gdstk

from ..layout.geom import write_gds
from ..tech import DRC_SHEET_GAP
from . import klayout_drc, magic

SHEET = "acscl_drc_sheet"


def sheet(layouts: list[gdstk.Cell]) -> tuple[gdstk.Cell, dict[str, tuple[float, float, float, float]]]:
    """The sheet's top cell and each layout's place on it (x0, y0, x1, y1, um)."""
    names = [c.name for c in layouts]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise ValueError(f"DRC sheet: layouts named twice: {', '.join(twice)}")
    nested = [c.name for c in layouts if c.references]
    if nested:
        raise ValueError(f"DRC sheet: layouts not flat (an item in a shared subcell has no one layout): {', '.join(nested)}")
    top, places, x = gdstk.Cell(SHEET), {}, 0.0
    for c in layouts:
        (x0, y0), (x1, y1) = c.bounding_box()
        dx = x - math.floor(x0)   # whole um: every shape stays on the manufacturing grid
        top.add(gdstk.Reference(c, (dx, 0)))
        places[c.name] = (x0 + dx, y0, x1 + dx, y1)
        x = math.ceil(x1 + dx + DRC_SHEET_GAP)
    return top, places


def check(layouts: list[gdstk.Cell], wd: Path, log: Path) -> dict[str, dict[str, dict[str, int]]]:
    """Both decks on every layout: {layout name: {"magic": {why: boxes}, "klayout": {rule: items}}}."""
    wd = Path(wd)
    top, places = sheet(layouts)
    gds = wd / f"{SHEET}.gds"
    write_gds(gds, [top])
    res = {n: {"magic": m, "klayout": {}} for n, m in magic.drc_many(gds, list(places), wd / "magic", log).items()}
    report = klayout_drc.run_deck(gds, SHEET, wd / "klayout", log)
    for it in klayout_drc.report_items(report):
        owner = it.cell if it.cell in places else _place_of(it.at, places) if it.cell == SHEET else None
        if owner is None:
            raise ValueError(f"DRC sheet: KLayout item {it.category} in cell {it.cell!r} at {it.at} lies on no layout")
        k = res[owner]["klayout"]
        k[it.category] = k.get(it.category, 0) + 1
    return res


def _place_of(at: tuple[float, float], places: dict) -> str | None:
    half = DRC_SHEET_GAP / 2
    return next((n for n, (x0, y0, x1, y1) in places.items()
                 if x0 - half <= at[0] <= x1 + half and y0 - half <= at[1] <= y1 + half), None)
