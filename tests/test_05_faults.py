"""Planted faults, each on a copy in a temporary folder; each must be reported by the check it
targets, by name."""
import dataclasses
from pathlib import Path

import gdstk
import pytest

from acscl import cells as library, netlist
from acscl.layout.generate import build
from acscl.layout.geom import Layout, Rect, write_gds
from acscl.tech import rule
from acscl.verify import drc, lvs, magic


def _gds(lay: Layout, tmp: Path) -> Path:
    p = tmp / f"{lay.name}.gds"
    write_gds(p, [lay.to_gds_cell()])
    return p


def _lvs(lay: Layout, tmp: Path) -> str:
    spec = library.get(lay.name)
    ext = magic.extract(_gds(lay, tmp), lay.name, tmp / "ext", tmp / "log", parasitics=False)
    sch = netlist.write(spec, tmp / "sch.spice")
    return lvs.lvs(ext, sch, lay.name, spec.ports, tmp / "lvs", tmp / "log")


def test_clean_copy_matches(tmp_path):
    assert _lvs(build(library.get("acscl_cmos__inv_1")), tmp_path) == "match"


@pytest.mark.fault("li1 spacing cut below li.3 (inv_1)", "Magic and KLayout DRC")
def test_li1_spacing_cut_below_li3_is_caught_by_both_decks(tmp_path):
    lay = build(library.get("acscl_cmos__inv_1"))
    li = lay.on("li1")
    # the output's diffusion strip and the neighbouring supply strip in the PMOS row
    y = next(r for r in li if r.net == "Y" and r.y0 > 2)
    vp = next(r for r in li if r.net == "VPWR" and 2 < r.y0 < 3.9 and r.w < 0.5)
    gap = 0.10
    assert gap < rule("li.3")
    grown = (Rect("li1", y.x0, y.y0, vp.x0 - gap, y.y1, "Y") if vp.x0 > y.x1
             else Rect("li1", vp.x1 + gap, y.y0, y.x1, y.y1, "Y"))
    lay.rects.append(grown)
    res = drc.check([lay.to_gds_cell()], tmp_path / "drc", tmp_path / "log")[lay.name]
    assert any("(li.3)" in why for why in res["magic"]), res["magic"]
    assert "li.3" in res["klayout"], res["klayout"]


@pytest.mark.fault("only poly contact of input A removed (inv_1)", "LVS")
def test_only_contact_of_a_node_removed_fails_lvs(tmp_path):
    lay = build(library.get("acscl_cmos__inv_1"))
    pc = [r for r in lay.on("licon1") if r.net == "A"]
    assert len(pc) == 1  # the gate's one poly contact
    lay.rects.remove(pc[0])
    assert _lvs(lay, tmp_path) != "match"


@pytest.mark.fault("STSCL buf: tail node cut", "LVS")
def test_inner_node_cut_fails_lvs(tmp_path):
    from acscl.tech import TEMPLATE as T
    lay = build(library.get("acscl_scl__buf_1"))
    # the tail node's two columns (the tail is split around VGND): cut whatever joins them above
    # the diffusion contacts, in li1 and in met1
    joins = [r for r in lay.rects if r.net == "TAIL" and (r.layer in ("met1", "mcon") or
                                                          (r.layer == "li1" and r.y0 >= T.ndiff_li_top))]
    assert joins
    lay.rects = [r for r in lay.rects if r not in joins]
    assert _lvs(lay, tmp_path) != "match"


@pytest.mark.fault("array without taps", "Magic DRC (LU.2/LU.3/nwell.4)")
@pytest.mark.parametrize("name", ["acscl_cmos__inv_1", "acscl_scl__buf_1"])
def test_array_without_taps_fires_latchup_rules(tmp_path, name, records, build_dir):
    """Deliberate test bug: the array context built with an empty, zero-width cell in the tap's
    place, so its rows abut with no tap (the neighbours: the library's layouts)."""
    from acscl.flow import _gds_cells, _style_cells, tap_of
    from acscl.layout.contexts import array
    spec = library.get(name)
    tap = tap_of(spec.style)
    mixed = [c.name for c in _style_cells(spec.style) if c.kind != "tap"]
    cells = _gds_cells(sorted({name, *mixed}), build_dir, tmp_path / "neighbours")
    cells[tap] = (gdstk.Cell("no_tap"), 0.0)
    lay = array(name, cells, tap, mixed)
    lay.name = f"ctx_array__{name}__notaps"
    res = drc.check([lay], tmp_path / "drc", tmp_path / "log")[lay.name]
    assert any("(LU.2)" in why for why in res["magic"]), res["magic"]
    if spec.style == "cmos":
        assert any("(LU.3)" in why or "(nwell.4)" in why for why in res["magic"]), res["magic"]


@pytest.mark.fault("CMOS aoi21: A1 and B1 swapped", "simulation against the Verilog model")
def test_swapped_inputs_of_an_asymmetric_cell_fail_the_verilog_check(tmp_path):
    """A1 and B1 of aoi21 swapped in the layout: the extracted netlist no longer computes the
    committed Verilog model, and the simulation check says so."""
    from acscl.corners import corners
    from acscl.verilog import expected, vectors
    from acscl.verify import sim

    spec = library.get("acscl_cmos__aoi21_1")
    lay = build(spec)
    swap = {"A1": "B1", "B1": "A1"}
    lay.pins = {swap.get(k, k): dataclasses.replace(p, name=swap.get(k, k)) for k, p in lay.pins.items()}
    rc = magic.extract(_gds(lay, tmp_path), lay.name, tmp_path / "rc", tmp_path / "log", parasitics=True)
    inv = library.get("acscl_cmos__inv_1")
    load = netlist.write(inv, tmp_path / "load.spice", netlist.load_name(inv))
    vecs = vectors(spec)
    exp = expected(spec, vecs, tmp_path / "v", tmp_path / "log")
    corner = corners("cmos")[0]
    res = sim.cmos_tran(spec, corner, rc, load, netlist.load_name(inv), vecs, exp, tmp_path / "sim", tmp_path / "log")
    assert not res.passed and res.margin < 0


@pytest.mark.fault("STSCL ao21: A1 and B1 swapped", "simulation against the Verilog model")
def test_swapped_inputs_of_stscl_ao21_fail_the_verilog_check(tmp_path, records, build_dir):
    from acscl.flow import bias_files
    from acscl.corners import corners
    from acscl.verilog import expected, vectors
    from acscl.verify import sim

    spec = library.get("acscl_scl__ao21_1")
    lay = build(spec)
    swap = {"A1": "B1", "B1": "A1", "A1_N": "B1_N", "B1_N": "A1_N"}
    lay.pins = {swap.get(k, k): dataclasses.replace(p, name=swap.get(k, k)) for k, p in lay.pins.items()}
    rc = magic.extract(_gds(lay, tmp_path), lay.name, tmp_path / "rc", tmp_path / "log", parasitics=True)
    unit = library.get("acscl_scl__buf_1")
    load = netlist.write(unit, tmp_path / "load.spice", netlist.load_name(unit))
    vecs = vectors(spec)
    exp = expected(spec, vecs, tmp_path / "v", tmp_path / "log")
    corner = corners("stscl")[0]
    bias = bias_files(tmp_path / "bias", build_dir, tmp_path / "log")
    res = sim.stscl_tran(spec, corner, rc, load, netlist.load_name(unit), bias, vecs, exp, tmp_path / "sim", tmp_path / "log")
    assert not res.passed and res.margin < 0


@pytest.mark.fault("STSCL buf: two load islands merged", "extraction / LVS")
def test_merged_load_islands_are_caught_by_lvs(tmp_path):
    """No DRC rule sees two islands that touch: they merge into one well. The extraction joins
    the two outputs through it, and the layout no longer matches the schematic."""
    from acscl.tech import TEMPLATE as T
    lay = build(library.get("acscl_scl__buf_1"))
    wells = sorted(lay.on("nwell"), key=lambda r: r.x0)
    assert len(wells) == 2
    lay.add("nwell", wells[0].x1 - 0.1, wells[0].y0, wells[1].x0 + 0.1, wells[0].y0 + rule("nwell.1"))
    try:
        verdict = _lvs(lay, tmp_path)
    except ValueError as e:  # the extraction names the short it found
        assert "Z" in str(e) and "shorts" in str(e)
        return
    assert verdict != "match"
