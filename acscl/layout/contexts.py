"""DRC contexts: a cell between two taps of its style, and an array of rows (R0 / MX / R0) with
the cell in N and FN orientation plus a mixed row of every cell of the style in seeded order,
taps at the latch-up pitch (layout/taps.py). Written flat, so both decks see every interaction."""
from __future__ import annotations

import math
import random

import gdstk

from ..tech import TEMPLATE as T
from .taps import pitch_sites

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


def _row(top, items, row, tap, pitch):
    """items: list of (gds cell, width, flip). A tap first, another before any item that would
    end more than `pitch` sites past the last tap's start, and one last."""
    x, since = 0.0, 0.0
    tap_cell, tap_w = tap
    room = round(pitch * T.site - tap_w, 6)
    _place(top, tap_cell, tap_w, x, row, False)
    x += tap_w
    for cell, w, flip in items:
        if round(since + w, 6) > room:
            _place(top, tap_cell, tap_w, x, row, False)
            x += tap_w
            since = 0.0
        _place(top, cell, w, x, row, flip)
        x += w
        since += w
    _place(top, tap_cell, tap_w, x, row, False)


def tapped_rows(name: str, rows: list[list[tuple]], tap: tuple, pitch: int) -> gdstk.Cell:
    """Rows of (gds cell, width, flip) items, alternately R0 and MX from the bottom, taps at most
    `pitch` sites apart (tap: (gds cell, width)); flat."""
    top = gdstk.Cell(name)
    for i, items in enumerate(rows):
        _row(top, items, i, tap, pitch)
    return top.flatten()


def between_taps(name: str, cells: dict, tap_name: str) -> gdstk.Cell:
    """cells: name -> (gdstk.Cell, width)."""
    c, w = cells[name]
    return tapped_rows(f"ctx_taps__{name}", [[(c, w, False)]], cells[tap_name], pitch_sites())


def array(name: str, cells: dict, tap_name: str, mixed: list[str]) -> gdstk.Cell:
    c, w = cells[name]
    copies = max(4, math.ceil(2 * pitch_sites() * T.site / w))
    order = list(mixed)
    random.Random(SEED).shuffle(order)
    rows = [[(c, w, i % 2 == 1) for i in range(copies)] for _ in range(3)]
    rows.append([(cells[n][0], cells[n][1], i % 2 == 1) for i, n in enumerate(order)])
    return tapped_rows(f"ctx_array__{name}", rows, cells[tap_name], pitch_sites())
