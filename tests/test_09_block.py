"""The routed block (`make block`'s pipeline): both 4-bit adders and every other cell placed and routed by
OpenROAD with our SITE, then signed off on the merged GDS and simulated from its extraction."""
import re
from pathlib import Path

import pytest

from acscl import cells as library
from acscl.block import design as D, lvs as block_lvs, run, verdict
from acscl.verify import lvs as cell_lvs
from acscl.verify.tools import pdk_file, run as tool_run

CASES = Path(__file__).resolve().parent / "cases"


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


FINGER = "acscl_cmos__inv_4"   # four NMOS fingers in parallel on the same nets in the block's extraction


def _one_finger_wider(text: str, factor: float) -> str:
    """Deliberate test bug: in the block's extracted netlist, the first NMOS finger of the placed
    inv_4's .subckt gets W times factor; its three siblings and every other element stay."""
    lines = text.splitlines()
    start = next(i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{FINGER}\b", l))
    for k in range(start + 1, len(lines)):
        if lines[k].startswith(".ends"):
            break
        if "nfet_01v8" in lines[k]:
            lines[k] = re.sub(r"\bw=([0-9.eE+-]+)", lambda m: f"w={float(m.group(1)) * factor:.6g}", lines[k], count=1)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no NMOS finger in {FINGER}'s .subckt")


@pytest.mark.fault("LVS of the block: one of the placed inv_4's four NMOS fingers 1.5x the tolerance wide",
                   "the block's LVS (a copy of its extraction)")
def test_one_finger_past_the_tolerance_fails_the_block_lvs(block, build_dir, tmp_path):
    """The block's LVS holds each finger to its own W, as the cell LVS does: one finger 1.5x the
    kit's tolerance wide among four changes their sum by less than the tolerance, and the kit's
    setup alone, run here on the same copy, still matches it."""
    wd = Path(build_dir).resolve() / "block"
    tol = cell_lvs.kit_tolerance()["w"]
    lay = tmp_path / f"{D.TOP}.spice"
    lay.write_text(_one_finger_wider((wd / "ext_lvs" / f"{D.TOP}.spice").read_text(), 1 + 1.5 * tol))
    verilog, cells = wd / f"{D.TOP}.powered.v", wd / "cells.sch.spice"
    got, _ = block_lvs.lvs(lay, verilog, cells, tmp_path / "ours", tmp_path / "log")
    assert got == "property errors", got
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "lvs.tcl").write_text(
        f"set c1 [readnet spice {lay}]\nset c2 [readnet spice {cells}]\nreadnet verilog {verilog} $c2\n"
        f'lvs "$c1 {D.TOP}" "$c2 {D.TOP}" {pdk_file(cell_lvs.SETUP)} kit.txt\nquit\n')
    tool_run(["netgen", "-batch", "source", "lvs.tcl"], tmp_path / "kit", tmp_path / "log")
    assert cell_lvs.netgen_result((tmp_path / "kit" / "kit.txt").read_text(), D.TOP, "kit.txt") == "match"


def test_part_areas_add_up_to_the_placed_cells(block, build_dir):
    """The area per part (from the design's instance lists) against the instances OpenROAD placed,
    counted by master, taps, fill and the spacer left out."""
    from acscl.block.place_route import _widths, phys_cells
    from acscl.tech import TEMPLATE as T
    p = phys_cells()
    flow_added = {p["tap_cmos"], p["tap_stscl"], p["spacer"], *p["fill_cmos"], *p["fill_stscl"]}
    placed = {m: n for m, n in block["openroad"]["insts"].items() if m not in flow_added}
    w = _widths(sorted(placed), Path(build_dir))
    want = sum(w[m] * n for m, n in placed.items()) * T.height
    assert sum(x["cell_area_um2"] for x in block["parts"]) == pytest.approx(want, abs=0.05)


def test_bias_rails_are_special_wires_over_every_stscl_row(block, build_dir):
    """VBN and VBP run as met1 FOLLOWPIN special wires, the bias rails' width, across every STSCL row
    (as the supply rails do): the router does not see a fill cell's pins, and without them a via1
    on the track beside a bias rail in a fill gap was left 0.125 um from the rail (m1.2)."""
    import json
    from acscl.tech import TEMPLATE as T
    wd = Path(build_dir) / "block" / "or"
    d = (wd / "block.def").read_text()
    cfg = json.loads((wd / "config.json").read_text())
    stscl_rows = len(re.findall(r"^ROW ", d, re.M)) - cfg["cmos_rows"]
    special = d[d.index("SPECIALNETS"):d.index("END SPECIALNETS")]
    for net in ("VBN", "VBP"):
        seg = special[special.index(f"- {net} "):]
        seg = seg[:seg.index(";")]
        rails = re.findall(r"met1 (\d+) \+ SHAPE FOLLOWPIN", seg)
        assert len(rails) == stscl_rows > 0, f"{net}: {len(rails)} followpins over {stscl_rows} STSCL rows"
        assert {int(w) for w in rails} == {round(T.bias_width * 1000)}, net


# ------------------------------------------------------------------ routing capacitance per STSCL net
def test_route_c_counts_each_stscl_net_once_and_a_coupling_on_both_nets():
    # s0 1, s0n 1.5, z0 0.5, z0n 0.5 (their coupling), z1 2, z1n 3 (a node of it); the converters'
    # CMOS-side nets and the bias are not STSCL signal nets
    from acscl.block import route_c
    r = route_c.measure(CASES / "route_c" / "block.spice", "top")
    assert r["nets"] == 6
    assert r["mean_f"] == pytest.approx(8.5e-15 / 6)
    assert (r["least_f"], r["greatest_f"]) == (pytest.approx(0.5e-15), pytest.approx(3e-15))


def test_route_c_least_and_greatest_in_either_order_of_the_capacitors(tmp_path):
    from acscl.block import route_c
    text = (CASES / "route_c" / "block.spice").read_text().splitlines()
    top = next(i for i, l in enumerate(text) if l.startswith(".subckt top"))
    caps = [l for l in text[top:] if l.startswith("C")]   # the top cell's capacitors
    rest = [l for l in text if l not in caps]
    k = rest.index(".ends", top)
    for order in (caps, caps[::-1]):
        p = tmp_path / "block.spice"
        p.write_text("\n".join(rest[:k] + order + rest[k:]) + "\n")
        r = route_c.measure(p, "top")
        assert (r["least_f"], r["greatest_f"]) == (pytest.approx(0.5e-15), pytest.approx(3e-15))
        assert r["mean_f"] == pytest.approx(8.5e-15 / 6)


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("C4 z1 VGND 2f", "C4 z1 VGND"), "without a value"),
    (lambda t: t.replace("C4 z1 VGND 2f", "C4 z1 VGND 2x"), "not a SPICE number"),
    (lambda t: t.replace("Xb1 z0 z0n z1 z1n VPWR VGND VBN VBP VGND b1/a acscl_scl__buf_1", "Xb1"),
     "without a subcircuit"),
    (lambda t: t.replace(".ends\n", "", 4)[:-1], "no .subckt top"),
    (lambda t: t.replace(" b1/a acscl_scl__buf_1", " acscl_scl__buf_1"), "nets for"),
    (lambda t: t.replace("acscl_scl__buf_1\n", "acscl_cmos__buf_1\n").replace("acscl_scl__fromcmos_1\n", "x\n")
     .replace("acscl_scl__tocmos_1\n", "x\n"), "no STSCL signal net")])
def test_route_c_of_a_garbled_netlist_stops_naming_why(tmp_path, edit, why):
    from acscl.block import route_c
    from acscl.verify.tools import ToolError
    p = tmp_path / "block.spice"
    p.write_text(edit((CASES / "route_c" / "block.spice").read_text()))
    with pytest.raises(ToolError, match=why):
        route_c.measure(p, "top")


def test_the_committed_route_c_is_this_runs(block):
    # the STSCL report's routed column reads the committed figure: the block of this run must give it
    from acscl.block import route_c
    from acscl.tech import LIBERTY
    committed, now = route_c.read(), block["route_c"]
    assert committed["nets"] == now["nets"]
    for k in ("mean_f", "least_f", "greatest_f"):
        assert abs(committed[k] - now[k]) <= LIBERTY.regen_rel * max(committed[k], now[k]), k
