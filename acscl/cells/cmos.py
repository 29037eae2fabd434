"""Static CMOS cells from a pull-down expression: '&' puts NMOS in series, '|' in parallel; the
pull-up is the dual. Drive d gives every transistor d fingers in parallel."""
from __future__ import annotations

import ast
import itertools
import math
from dataclasses import replace

from ..layout import floor
from ..size.table import sizes
from ..spec import CellSpec, Device, nfet, pfet
from ..tech import GRID

WN, WP = 0.65, 1.00  # finger widths of the pull-down and pull-up


def _parse(expr: str):
    def walk(n):
        if isinstance(n, ast.Name):
            return n.id
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.BitAnd, ast.BitOr)):
            return ("s" if isinstance(n.op, ast.BitAnd) else "p", walk(n.left), walk(n.right))
        raise ValueError(f"pull-down expression {expr!r}: only names, & and | are allowed")
    return walk(ast.parse(expr, mode="eval").body)


def _network(tree, top: str, bottom: str, kind: str, w: float, fingers: int, counter, dual: bool):
    """Devices of a series-parallel network between nets top and bottom."""
    if isinstance(tree, str):
        out = []
        for f in range(fingers):
            name = f"M{kind.upper()}{tree}" + (f"_{f}" if fingers > 1 else "")
            mk = nfet if kind == "n" else pfet
            out.append(mk(name, top, tree, bottom, w))
        return out
    op, a, b = tree
    series = (op == "s") != dual
    if series:
        mid = f"{kind}{next(counter)}"
        return (_network(a, top, mid, kind, w, fingers, counter, dual)
                + _network(b, mid, bottom, kind, w, fingers, counter, dual))
    return (_network(a, top, bottom, kind, w, fingers, counter, dual)
            + _network(b, top, bottom, kind, w, fingers, counter, dual))


def _names(tree):
    return [tree] if isinstance(tree, str) else _names(tree[1]) + _names(tree[2])


def gate(function: str, drive: int, pulldown: str, out: str = "Y", wn=WN, wp=WP) -> CellSpec:
    """Finger widths and finger count come from the sizes table (acscl/cells/sizes.json) when the
    sizing loop has chosen them for this cell; wn, wp and drive are the start point otherwise."""
    tree = _parse(pulldown)
    ins = tuple(dict.fromkeys(_names(tree)))
    chosen = sizes(f"acscl_cmos__{function}_{drive}")
    wn, wp, fingers = chosen.get("wn", wn), chosen.get("wp", wp), chosen.get("fingers", drive)
    n = _network(tree, out, "VGND", "n", wn, fingers, itertools.count(1), dual=False)
    p = _network(tree, "VPWR", out, "p", wp, fingers, itertools.count(1), dual=True)
    return CellSpec(f"acscl_cmos__{function}_{drive}", "logic", ins, (out,), tuple(n + p),
                    notes=f"{out} = !({pulldown})")


FIRST = (0.42, 0.64)  # NMOS and PMOS finger widths of the inner stage of a two-stage cell


def _one_width(inner: float, outer: float) -> float:
    """The width both stages of a row take in place of inner and outer: their geometric mean (it
    keeps the product of the first stage's input capacitance and the second's drive), on the
    manufacturing grid, rounded down."""
    return round(math.floor(round(math.sqrt(inner * outer) / GRID, 6)) * GRID, 3)


def _stages(tree, drive: int, n: tuple[float, float], p: tuple[float, float]) -> list[Device]:
    """The inverting gate of `tree` at widths n[0], p[0] into an output inverter of `drive` fingers
    at n[1], p[1]."""
    devs = (_network(tree, "m1", "VGND", "n", n[0], 1, itertools.count(1), dual=False)
            + _network(tree, "m1", "VPWR", "p", p[0], 1, itertools.count(1), dual=True))
    for f in range(drive):
        devs += [nfet(f"MN1_{f}", "X", "m1", "VGND", n[1]), pfet(f"MP1_{f}", "X", "m1", "VPWR", p[1])]
    return devs


def staged(function: str, drive: int, pulldown: str) -> CellSpec:
    """A non-inverting cell in two stages: the inverting gate of `pulldown` at FIRST widths into
    an output inverter of `drive` fingers at WN, WP (buf from an inverter, and/or from nand/nor).
    The inner node is m1: the networks name their own series nodes n<k> and p<k>. Where a row's
    two widths cost it a whole site that one width would not (a run of diffusion that changes
    width takes floor.width_step more), both stages of that row take one width, _one_width: so
    buf_1's rows (one run each: m1, the rail, X) fit three sites."""
    tree = _parse(pulldown)
    ins = tuple(dict.fromkeys(_names(tree)))
    rows = {}
    for kind, inner, outer in (("n", FIRST[0], WN), ("p", FIRST[1], WP)):
        row = [d for d in _stages(tree, drive, (FIRST[0], WN), (FIRST[1], WP)) if d.is_n == (kind == "n")]
        one = _one_width(inner, outer)
        even = [replace(d, w=one) for d in row]
        cost = floor.sites([floor.row_span(row)], 0) - floor.sites([floor.row_span(even)], 0)
        rows[kind] = (one, one) if cost > 0 else (inner, outer)
    return CellSpec(f"acscl_cmos__{function}_{drive}", "logic", ins, ("X",),
                    tuple(_stages(tree, drive, rows["n"], rows["p"])), notes=f"X = {pulldown}")
