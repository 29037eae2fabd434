"""What the loop may change in a cell, on discrete grids, and the content hash of a candidate.

CMOS (a gate from a pull-down expression): the pull-down finger width WN, the pull-up finger
width WP and the finger count. STSCL (a series-gated gate): the input pair's W and L. The tail
and the loads stay the replica's: every gate's tail mirrors the replica-bias cell's tail through
VBN, so I_SS of a gate is I_REF x (its tail W/L over the replica's); VBP is set so the replica's
load drops V_SW at I_SS, so a gate keeps V_SW only with the replica's load. Tail W and load W/L
are therefore row-wide sizes (the replica and every gate together), not per-cell ones: sizing
them per cell would change the cell's current or swing, not size it at a fixed I_SS. The unit
loop (size/unit.py) chooses them, with V_SW, once for the library. The pair's W and L run from the
kit's minimum up: its offset sigma goes as 1/sqrt(WL), and the loop judges each candidate by the
chain yield (size/loop.py), so a pair buys speed with mismatch only as far as the chain allows."""
from __future__ import annotations

import hashlib
import json
from pathlib import Path

from .. import cells as library
from ..cells import cmos, stscl
from ..spec import CellSpec
from ..tech import GRID, RULES, SIM, TEMPLATE
from ..corners import CORNERS
from .table import override, sizes

# Grids (um). The start point is always added to its grid.
GRIDS = {
    "cmos": {"wn": (0.42, 0.52, 0.65, 0.80, 1.00), "wp": (0.64, 0.80, 1.00, 1.26), "fingers": (1, 2)},
    "stscl": {"pair_w": (0.42, 0.50, 0.65, 0.80, 1.00, 1.30, 1.60), "pair_l": (0.15, 0.25, 0.30, 0.50, 0.65, 0.80, 1.00)},
}
# The CMOS complex gates and every STSCL logic gate (not the converters, whose full-swing side
# is an inverter, not a pair)
SIZED = ("acscl_cmos__aoi21_1", "acscl_cmos__oai21_1", "acscl_cmos__aoi22_1", "acscl_cmos__oai22_1") + tuple(
    n for n, c in library.CELLS.items() if c.style == "stscl" and c.kind == "logic" and not c.single)
# Files whose code decides a candidate's layout, checks and score: part of the cache key.
CODE = ("layout", "verify", "views", "flow.py", "netlist.py", "spec.py", "logic.py", "verilog.py",
        "char/bench.py", "char/mismatch.py", "char/devices.py", "size/bench.py", "size/space.py", "size/evaluate.py",
        "size/loop.py")
ROOT = Path(__file__).resolve().parent.parent


def start(name: str) -> dict:
    """The cell's sizes now: its table entry, else its builder's constants."""
    spec = library.get(name)
    s = sizes(name)
    if spec.style == "cmos":
        return {"wn": s.get("wn", cmos.WN), "wp": s.get("wp", cmos.WP), "fingers": s.get("fingers", spec.drive)}
    w, l = stscl.gate_pair(name)
    return {"pair_w": w, "pair_l": l}


# Widest finger a row holds (the layout generator refuses wider ones): grid points above it are
# left out. A wider pair or pull-up needs fingers, which the STSCL knobs do not have.
LIMITS = {"wn": TEMPLATE.nfet_w_max, "wp": TEMPLATE.pfet_w_max, "pair_w": TEMPLATE.nfet_w_max}


def grid(name: str) -> dict[str, tuple]:
    spec = library.get(name)
    g = {k: tuple(sorted({x for x in v if x <= LIMITS.get(k, x) + 1e-9} | {start(name)[k]}))
         for k, v in GRIDS[spec.style].items()}
    return g


def entry(style: str, x: dict) -> dict:
    """Knob values as a sizes-table entry."""
    if style == "stscl":
        return {"pair": [x["pair_w"], x["pair_l"]]}
    return {"wn": x["wn"], "wp": x["wp"], "fingers": int(x["fingers"])}


def candidate(name: str, x: dict) -> CellSpec:
    """The cell's spec built with these sizes by the library's own builders."""
    spec = library.get(name)
    if name not in SIZED:
        raise ValueError(f"{name}: the loop sizes {', '.join(SIZED)}")
    for k, v in x.items():
        if k != "fingers" and abs(v / GRID - round(v / GRID)) > 1e-6:
            raise ValueError(f"{name}: {k}={v} off the {GRID} um grid")
    with override(name, entry(spec.style, x)):
        built = {c.name: c for c in library._cmos() + library._stscl()}[name]
    return built.validate()


def _code_hash(code: tuple[str, ...] = CODE) -> str:
    h = hashlib.sha256()
    for rel in code:
        p = ROOT / rel
        for f in sorted(p.rglob("*.py")) if p.is_dir() else [p]:
            h.update(f.relative_to(ROOT).as_posix().encode() + f.read_bytes())
    return h.hexdigest()


def key(spec: CellSpec) -> str:
    """Content hash of one candidate: its devices, its neighbours in the DRC contexts, its model,
    the rule table, template, corners and pass marks, and the code that lays out, checks and
    scores it. Any size change changes it."""
    neighbours = sorted(repr(c) for c in library.CELLS.values() if c.style == spec.style and c.name != spec.name)
    body = {"spec": repr(spec), "neighbours": neighbours, "model": spec.model_file.read_text() if spec.model_file.exists() else "",
            "rules": sorted((r.name, r.value) for r in RULES.values()), "template": repr(TEMPLATE),
            "corners": repr(sorted(CORNERS.items())), "sim": repr(SIM), "code": _code_hash()}
    return hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest()[:20]
