"""The routing capacitance of the block's STSCL nets, from the block's own extraction (sim.py
extract_c: Magic, hierarchical, so each cell is a subcircuit and the routing is the top cell's own
geometry). An STSCL signal net is a top-level net on a differential pin of an STSCL logic cell (the
converters' single-ended CMOS-side pins, supplies and VBN/VBP are not); its routing capacitance is
every C element of the top cell with that net at one end (a coupling capacitor counts on both of
its nets, as each net's edge sees it). The STSCL report adds the mean per net (reports/block_route_c.json)
to each driven net of its routed column."""
from __future__ import annotations

import json
from pathlib import Path

from .. import cells as library
from ..verify.subckt import elements, subckt
from ..verify.tools import ToolError

NOT_SIGNAL = ("VPWR", "VGND", "VNB", "VPB", "VBN", "VBP")
NAME = "block_route_c.json"
REPORTS = Path(__file__).resolve().parent.parent.parent / "reports"


def stscl_pins(cell: str) -> set[str]:
    spec = library.CELLS.get(cell)
    if spec is None or spec.style != "stscl" or spec.kind != "logic":
        return set()
    spec = library.get(cell)
    return {p for p in spec.inputs + spec.outputs if p not in NOT_SIGNAL and p not in spec.single}


def measure(netlist: Path, top: str) -> dict:
    """Per STSCL signal net of the top cell its routing capacitance; their mean, least and greatest."""
    el = elements(netlist, top)
    nets: set[str] = set()
    for cell, conns in el.instances:
        pins = stscl_pins(cell)
        if not pins:
            continue
        ports = subckt(netlist, cell).ports
        if len(ports) != len(conns):
            raise ToolError(f"{Path(netlist).name}: an instance of {cell} has {len(conns)} nets for {len(ports)} ports")
        nets |= {n for p, n in zip(ports, conns) if p in pins}
    if not nets:
        raise ToolError(f"{Path(netlist).name}: no STSCL signal net in .subckt {top}")
    c = dict.fromkeys(nets, 0.0)
    for a, b, v in el.caps:
        for n in {a, b}:
            if n in c:
                c[n] += v
    vals = sorted(c.values())
    return {"nets": len(vals), "mean_f": sum(vals) / len(vals), "least_f": vals[0], "greatest_f": vals[-1]}


def write(rec: dict, reports: Path, made_by: str) -> Path:
    p = Path(reports) / NAME
    p.write_text(json.dumps({**rec, "made_by": made_by}, indent=1) + "\n")
    return p


def read(reports: Path = REPORTS) -> dict:
    p = Path(reports) / NAME
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: `make block` writes it (the routing capacitance per STSCL net of the "
                                "routed block)")
    r = json.loads(p.read_text())
    for k in ("nets", "mean_f", "made_by"):
        if k not in r:
            raise ValueError(f"{p}: field {k!r} missing")
    if not (isinstance(r["mean_f"], (int, float)) and 0 < r["mean_f"] < 1e-12):
        raise ValueError(f"{p}: field 'mean_f' {r['mean_f']!r} is not a capacitance between 0 and 1 pF")
    return r
