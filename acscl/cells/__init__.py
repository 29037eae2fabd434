"""The library: every cell as a spec. A new spec here is picked up by every stage and test."""
from __future__ import annotations

from ..spec import CellSpec, nfet, pfet
from ..tech import TEMPLATE
from .cmos import gate, staged
from . import stscl

def _cmos() -> list[CellSpec]:
    cells = [
        CellSpec("acscl_cmos__tap_1", "tap", width_sites=1,
                 notes="ptap to VGND, ntap to VPWR; placed at the LU.2/LU.3 pitch (layout/taps.py)"),
        gate("inv", 1, "A"), gate("inv", 2, "A"), gate("inv", 4, "A"), gate("inv", 8, "A"), staged("buf", 1, "A"), staged("buf", 2, "A"),
        staged("and2", 1, "A & B"), staged("or2", 1, "A | B"),
        gate("nand2", 1, "A & B"), gate("nand2", 2, "A & B"), gate("nand2", 4, "A & B"),
        gate("nor2", 1, "A | B"), gate("nor2", 2, "A | B"), gate("nor2", 4, "A | B"),
        gate("nand3", 1, "A & B & C"), gate("nor3", 1, "A | B | C"),
        gate("aoi21", 1, "(A1 & A2) | B1"), gate("oai21", 1, "(A1 | A2) & B1"),
        gate("aoi22", 1, "(A1 & A2) | (B1 & B2)"), gate("oai22", 1, "(A1 | A2) & (B1 | B2)"),
        CellSpec("acscl_cmos__conb_1", "tie", (), ("HI", "LO"), (
            nfet("MN0", "LO", "HI", "VGND", 0.42),
            pfet("MP0", "HI", "LO", "VPWR", 0.42),
        ), notes="HI through a PMOS gated by LO, LO through an NMOS gated by HI"),
    ]
    cells += [CellSpec(f"acscl_cmos__fill_{n}", "fill", width_sites=n) for n in (1, 2, 4)]
    return cells


def _stscl() -> list[CellSpec]:
    return [
        CellSpec("acscl_scl__tap_1", "tap", width_sites=1, notes="ptap to VGND; VBN/VBP pass through"),
        CellSpec("acscl_scl__fill_1", "fill", width_sites=1, notes="rails and VBN/VBP"),
        CellSpec("acscl_scl__decap_4", "decap", devices=(
            nfet("MCN0", "VGND", "VBN", "VGND", 1.0, 1.0), nfet("MCP0", "VGND", "VBP", "VGND", 1.0, 1.0),
        ), notes="NMOS gate capacitance on VBN and on VBP (high-impedance nA bias nodes)"),
        CellSpec("acscl_scl__spacer_1", "spacer", width_sites=TEMPLATE.spacer_sites,
                 notes="rails only: parts an STSCL row region from a CMOS one (nwell.2a to the islands)"),
        stscl.gate("buf", 1, "A"),
        stscl.gate("and2", 1, "A & B"), stscl.gate("or2", 1, "A | B"),
        stscl.gate("and3", 1, "A & B & C"), stscl.gate("or3", 1, "A | B | C"),
        stscl.gate("ao21", 1, "(A1 & A2) | B1"), stscl.gate("oa21", 1, "(A1 | A2) & B1"),
        stscl.gate("ao22", 1, "(A1 & A2) | (B1 & B2)"), stscl.gate("oa22", 1, "(A1 | A2) & (B1 | B2)"),
        stscl.shared("mux2", 1, "(S & A1) | (~S & A0)", "S A0 A1"),
        stscl.shared("maj3", 1, "(A & B) | (A & C) | (B & C)", "A B C"),
        stscl.from_cmos(), stscl.to_cmos(), stscl.replica_bias(),
    ]


CELLS: dict[str, CellSpec] = {c.name: c for c in _cmos() + _stscl()}


def get(name: str) -> CellSpec:
    try:
        return CELLS[name].validate()
    except KeyError:
        raise KeyError(f"no cell named {name!r}; known: {', '.join(CELLS)}") from None
