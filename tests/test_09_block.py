"""The routed block (`make block`'s pipeline): both 4-bit adders and every other cell placed and routed by
OpenROAD with our SITE, then signed off on the merged GDS and simulated from its extraction."""
from pathlib import Path

import pytest

from acscl import cells as library
from acscl.block import run, verdict


@pytest.fixture(scope="module")
def block(records, build_dir):
    """After the library's own run (its layouts and schematics are reused)."""
    from conftest import _SEEN
    b = run(Path(build_dir), progress=lambda m: None)
    _SEEN["block"] = {"route DRC": b["openroad"]["drt_violations"], "antenna": b["openroad"]["antenna"],
                      "Magic DRC": sum(b["magic_drc"].values()), "KLayout DRC": sum(b["klayout_drc"].values()),
                      "LVS": b["lvs"], "simulation": "adds" if b["sim"]["pass"] else "FAILS"}
    return b


def test_every_cell_used(block):
    assert block["cells_missing"] == []


def test_placement_utilisation(block):
    o = block["openroad"]
    assert o["cell_area_um2"] / o["core_area_um2"] >= 0.5


def test_pin_access(block):
    o = block["openroad"]
    assert o["drt0073"] == 0
    assert [p for p in o["signal_pins"] if o["access_points"].get(p, 0) == 0] == []


def test_route_drc_and_antenna(block):
    assert block["openroad"]["drt_violations"] == 0
    assert block["openroad"]["antenna"] == 0


def test_merged_gds_drc(block):
    assert block["magic_drc"] == {}
    assert block["klayout_drc"] == {}


def test_lvs(block):
    assert block["lvs"] == "match"


def test_extracted_block_adds(block):
    s = block["sim"]
    assert s["pass"], s["fails"]


def test_verdict(block):
    ok, bad = verdict(block)
    assert ok, bad


def test_sta(block):
    st = block["sta"]
    assert st["status"] == "run", f"OpenSTA did not time the block: {st['status']}"
    assert st["paths"] and all("arrival" in v and v["arrival"] > 0 for v in st["paths"].values()), st["paths"]
