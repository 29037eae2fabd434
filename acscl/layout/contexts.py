"""DRC contexts: a cell between two taps of its style, and an array of rows (R0 / MX / R0) with
the cell in N and FN orientation plus a mixed row of every cell of the style in seeded order,
taps at the template's pitch. Written flat, so both decks see every interaction."""
from __future__ import annotations

import math
import random

import gdstk

from ..tech import TEMPLATE as T

SEED = 130  # the mixed row's order is fixed by this seed


def _place(top: gdstk.Cell, cell: gdstk.Cell, width: float, x: float, row: int, flip_x: bool):
    """Put `cell` at site offset x in `row`; odd rows are mirrored (MX) so rails are shared."""
    mx = row % 2 == 1
    y = (row + 1) * T.height if mx else row * T.height
    if flip_x and mx:
        ref = gdstk.Reference(cell, (x + width, y), rotation=math.pi)
    elif flip_x:
        ref = gdstk.Reference(cell, (x + width, y), rotation=math.pi, x_reflection=True)
    elif mx:
        ref = gdstk.Reference(cell, (x, y), x_reflection=True)
    else:
        ref = gdstk.Reference(cell, (x, y))
    top.add(ref)


def _row(top, items, row, tap):
    """items: list of (gds cell, width, flip). Taps go first, then every tap_pitch_sites."""
    x, since = 0.0, 0.0
    pitch = T.tap_pitch_sites * T.site
    tap_cell, tap_w = tap
    _place(top, tap_cell, tap_w, x, row, False)
    x += tap_w
    for cell, w, flip in items:
        if since + w > pitch - tap_w:
            _place(top, tap_cell, tap_w, x, row, False)
            x += tap_w
            since = 0.0
        _place(top, cell, w, x, row, flip)
        x += w
        since += w
    _place(top, tap_cell, tap_w, x, row, False)


def between_taps(name: str, cells: dict, tap_name: str) -> gdstk.Cell:
    """cells: name -> (gdstk.Cell, width)."""
    top = gdstk.Cell(f"ctx_taps__{name}")
    _row(top, [(cells[name][0], cells[name][1], False)], 0, cells[tap_name])
    return top.flatten()


def array(name: str, cells: dict, tap_name: str, mixed: list[str]) -> gdstk.Cell:
    top = gdstk.Cell(f"ctx_array__{name}")
    c, w = cells[name]
    copies = max(4, math.ceil(2 * T.tap_pitch_sites * T.site / w))
    for row in range(3):
        _row(top, [(c, w, i % 2 == 1) for i in range(copies)], row, cells[tap_name])
    order = list(mixed)
    random.Random(SEED).shuffle(order)
    _row(top, [(cells[n][0], cells[n][1], i % 2 == 1) for i, n in enumerate(order)], 3, cells[tap_name])
    return top.flatten()
