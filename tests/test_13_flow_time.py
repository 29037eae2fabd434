"""The cell flow made faster without changing a verdict: DRC of many layouts on one sheet (one run
of each deck) counts for each layout what a run of it alone counts; ngspice loads one section of
the kit's models and computes the same waveforms, bit for bit, as with the kit's whole library;
every record of three cells of each style equals its reference (tests/cases/records/: the code
before, e541a90, for cells made from the devices they had then; a later commit's records for cells
whose devices, or the bias cell's, or whose drawing changed since); `make bench-flow`'s analysis of
where time goes."""
import hashlib
import json
import math
from pathlib import Path

import gdstk
import pytest

from acscl import cells as library
from acscl import flow, flow_bench
from acscl.layout.generate import build
from acscl.layout.geom import Rect
from acscl.tech import DRC_SHEET_GAP, GRID, rule
from acscl.corners import CORNERS
from acscl.verify import drc, klayout_drc, magic, sim, tools

CASES = Path(__file__).resolve().parent / "cases" / "records"
INV, NAND, BUF = "acscl_cmos__inv_1", "acscl_cmos__nand2_1", "acscl_scl__buf_1"


# ------------------------------------------------------------------ records unchanged
def devices(name: str) -> str:
    """What a cell's record is made from, as a fingerprint: its devices, and for an STSCL cell the
    replica-bias cell's too (every STSCL simulation has it in the loop)."""
    specs = [library.get(name)]
    if specs[0].style == "stscl":
        specs.append(next(c for c in library.CELLS.values() if c.style == "stscl" and c.kind == "bias"))
    rows = [[(d.name, d.model, d.d, d.g, d.s, d.b, d.w, d.l) for d in s.devices] for s in specs]
    return hashlib.sha256(json.dumps(rows).encode()).hexdigest()[:16]


def layout(name: str) -> str:
    """The cell's drawing as a fingerprint: every shape the generator draws (layer, box, net)."""
    rects = sorted((r.layer, round(r.x0, 3), round(r.y0, 3), round(r.x1, 3), round(r.y1, 3), r.net or "")
                   for r in build(library.get(name)).rects)
    return hashlib.sha256(json.dumps(rects).encode()).hexdigest()[:16]


def _references() -> list[dict]:
    """The references, oldest first: before_e541a90.json (the flow before DRC sheets and
    one-section models) and records of later commits for cells whose devices changed since."""
    return [json.loads(p.read_text()) for p in sorted(CASES.glob("*.json"), key=lambda p: json.loads(p.read_text())["order"])]


def _reference(name: str) -> dict:
    """The record of the oldest reference made from the cell's devices as they are now; where a
    reference also names the cell's drawing (layouts: a generator change redrew it from the same
    devices), the oldest of those that names the drawing as it is now."""
    fp, refs = devices(name), _references()
    drawn = [r for r in refs if name in r.get("layouts", {})]
    for ref in drawn or refs:
        if ref["devices"].get(name) == fp and (not drawn or ref["layouts"][name] == layout(name)):
            return ref["records"][name]
    raise AssertionError(f"{name}: its devices (or the bias cell's) or its drawing differ from every reference in {CASES}")


def test_the_reference_holds_three_cells_of_each_style():
    styles = [library.get(n).style for n in _references()[0]["records"]]
    assert styles.count("cmos") == 3 and styles.count("stscl") == 3


@pytest.mark.parametrize("name", sorted(_references()[0]["records"]))
def test_record_equals_the_record_before(name, records):
    """DRC counts per context, deck and rule; LVS; every corner's simulation verdict and margin."""
    want, got = _reference(name), records[name]
    assert got.get("drc") == want["drc"]
    assert got.get("lvs") == want["lvs"]
    assert got.get("sim") == want["sim"]
    assert got["clean"] == want["clean"]


# ------------------------------------------------------------------ DRC on a sheet
def _li3_fault(lay):
    """test_05's planted li.3 fault: the output's li1 strip grown to 0.10 um of a supply strip."""
    li = lay.on("li1")
    y = next(r for r in li if r.net == "Y" and r.y0 > 2)
    vp = next(r for r in li if r.net == "VPWR" and 2 < r.y0 < 3.9 and r.w < 0.5)
    gap = 0.10
    assert gap < rule("li.3")
    lay.rects.append(Rect("li1", y.x0, y.y0, vp.x0 - gap, y.y1, "Y") if vp.x0 > y.x1
                     else Rect("li1", vp.x1 + gap, y.y0, y.x1, y.y1, "Y"))
    return lay


@pytest.fixture(scope="module")
def alone_and_together(tmp_path_factory):
    """The faulty inverter, the NAND and the STSCL buffer each checked alone, and all three on one
    sheet."""
    wd = tmp_path_factory.mktemp("sheet")
    cells = [_li3_fault(build(library.get(INV))).to_gds_cell(), build(library.get(NAND)).to_gds_cell(),
             build(library.get(BUF)).to_gds_cell()]
    alone = {c.name: drc.check([c], wd / f"alone_{c.name}", wd / "tools.log")[c.name] for c in cells}
    return alone, drc.check(cells, wd / "together", wd / "tools.log"), wd


def test_each_layout_on_a_sheet_counts_what_it_counts_alone(alone_and_together):
    alone, together, _ = alone_and_together
    assert together == alone
    assert "li.3" in together[INV]["klayout"] and any("(li.3)" in w for w in together[INV]["magic"])
    assert "li.3" not in together[NAND]["klayout"] and "li.3" not in together[BUF]["klayout"]


def test_a_sheet_runs_each_deck_once(alone_and_together):
    _, _, wd = alone_and_together
    runs = [e for e in tools.logged(wd / "tools.log") if "together" in e.folder.parts]
    assert sorted(e.tool for e in runs) == ["klayout", "magic"]


def test_layouts_lie_the_gap_apart_on_whole_microns():
    cells = [build(library.get(n)).to_gds_cell() for n in (INV, NAND, BUF)]
    top, places = drc.sheet(cells)
    xs = sorted(places.values())
    for (a, b) in zip(xs, xs[1:]):
        assert b[0] - a[2] >= DRC_SHEET_GAP
    for ref in top.references:
        assert ref.origin[0] == round(ref.origin[0]) and ref.origin[1] == 0
        assert math.isclose(ref.origin[0] / GRID, round(ref.origin[0] / GRID))


def test_a_sheet_refuses_two_layouts_of_one_name_and_nested_ones():
    a = build(library.get(INV)).to_gds_cell()
    with pytest.raises(ValueError, match=f"layouts named twice: {INV}"):
        drc.sheet([a, a.copy(INV)])
    top = gdstk.Cell("nested")
    top.add(gdstk.Reference(a))
    with pytest.raises(ValueError, match="layouts not flat.*nested"):
        drc.sheet([top])


def _items(monkeypatch, items):
    """The decks replaced: Magic finds nothing, KLayout reports `items`."""
    monkeypatch.setattr(magic, "drc_many", lambda gds, tops, cwd, log: {t: {} for t in tops})
    monkeypatch.setattr(klayout_drc, "run_deck", lambda *a, **k: Path("report"))
    monkeypatch.setattr(klayout_drc, "report_items", lambda report: items)


def test_an_item_at_the_sheets_level_goes_to_the_layout_whose_place_holds_it(monkeypatch, tmp_path):
    cells = [build(library.get(n)).to_gds_cell() for n in (INV, NAND)]
    _, places = drc.sheet(cells)
    x0, y0, x1, y1 = places[NAND]
    # just inside the NAND's half of the gap on its left, and just inside its own right edge
    _items(monkeypatch, [klayout_drc.Item("m1.2", drc.SHEET, (x0 - DRC_SHEET_GAP / 2 + 0.01, y0)),
                         klayout_drc.Item("m1.2", drc.SHEET, (x1, y1)),
                         klayout_drc.Item("li.3", INV, (0.5, 0.5))])
    res = drc.check(cells, tmp_path, tmp_path / "log")
    assert res[NAND]["klayout"] == {"m1.2": 2} and res[INV]["klayout"] == {"li.3": 1}


@pytest.mark.parametrize("item", [
    klayout_drc.Item("m1.2", drc.SHEET, (-DRC_SHEET_GAP / 2 - 0.01, 0.0)),   # just past the first layout's half gap
    klayout_drc.Item("m1.2", "some_other_cell", (0.5, 0.5)),                  # a cell not on the sheet
])
def test_an_item_on_no_layout_is_an_error_not_dropped(monkeypatch, tmp_path, item):
    cells = [build(library.get(INV)).to_gds_cell()]
    _items(monkeypatch, [item])
    with pytest.raises(ValueError, match="lies on no layout"):
        drc.check(cells, tmp_path, tmp_path / "log")


def test_a_hung_deck_on_a_sheet_leaves_no_result_for_any_of_its_cells(monkeypatch, tmp_path, records, build_dir):
    names = [INV, NAND]
    b = tmp_path / "build"
    for n in library.CELLS:
        if library.get(n).style == "cmos":
            d = b / "cells" / n
            d.mkdir(parents=True)
            (d / f"{n}.gds").symlink_to((flow.cell_dir(n, build_dir) / f"{n}.gds").resolve())
    starts = []

    def hangs(cmd, cwd, log=None, *a, **k):
        starts.append(cwd)
        return tools.run(["sleep", "30"], cwd, log, timeout=0.3)
    monkeypatch.setattr(magic, "run", hangs)
    errs = flow.drc_sheet(names, str(b), str(tmp_path / "sheet"))
    assert set(errs) == set(names) and all(e.startswith("tool hung: sleep") for e in errs.values())
    assert not any((flow.cell_dir(n, b) / "drc.json").exists() for n in names)
    assert len(starts) == 1
    # each cell's record says its DRC hung, and no cell runs the hung deck again on its own
    for n in names:
        rec = flow.check(n, b, progress=lambda m: None, done=("layout", "drc"))
        assert rec["error"]["stage"] == "drc" and rec["error"]["hung"] is True
        assert rec["error"]["message"].startswith("tool hung: sleep") and not rec["clean"]
    assert len(starts) == 1


# ------------------------------------------------------------------ one section of the models
def test_every_deck_loads_one_section_of_the_kits_models(tmp_path, monkeypatch):
    deck = sim._header(CORNERS["ss_100C_1v60"], []) + "V1 a 0 1\nR1 a 0 1k\n.end\n"
    seen = {}

    def record(cmd, cwd, log=None, **kw):
        seen["models"] = (Path(cwd) / sim.MODELS).read_text()
    monkeypatch.setattr(sim, "run", record)
    sim.ngspice(deck, tmp_path, tmp_path / "log", "x")
    text = seen["models"]
    assert text.startswith(".lib ss\n") and text.rstrip().endswith(".endl ss")
    kit = tools.pdk_file(sim.LIB).parent
    incs = [l.split()[1].strip('"') for l in text.splitlines() if l.startswith(".include")]
    assert incs and all(Path(i).is_absolute() and Path(i).resolve().is_relative_to(kit.resolve()) and Path(i).exists()
                        for i in incs)
    assert "corners/ss.spice" in text and "corners/tt.spice" not in text


def test_a_missing_section_is_named():
    with pytest.raises(tools.ToolError, match="no section 'nokit'"):
        sim.model_section("nokit")


def test_one_section_gives_the_waveforms_of_the_kits_whole_library(tmp_path):
    """The same deck on both: the raw files' data are the same bytes."""
    inv = library.get(INV)
    lay = build(inv)
    gds = tmp_path / f"{INV}.gds"
    from acscl.layout.geom import write_gds
    write_gds(gds, [lay.to_gds_cell()])
    rc = magic.extract(gds, INV, tmp_path / "rc", tmp_path / "log", parasitics=True)
    corner = CORNERS["tt_025C_1v80"]
    body = (f"VDD VPWR 0 DC {corner.vdd}\nVA A 0 PULSE(0 {corner.vdd} 0.1n 0.1n 0.1n 1n 2n)\n"
            + sim.inst("DUT", INV, sim.subckt_ports(rc, INV), {"VPWR": "VPWR", "VGND": "0", "VPB": "VPWR",
                                                               "VNB": "0", "A": "A", "Y": "Y"})
            + "CL Y 0 5f\n.control\ntran 5p 4n\nwrite wave.raw v(Y)\n.endc\n.end\n")
    ours = sim._header(corner, [rc]) + body
    kit = ours.replace(f'.lib "{sim.MODELS}" tt', f'.lib "{tools.pdk_file(sim.LIB)}" tt')
    assert kit != ours
    data = []
    for name, deck in (("ours", ours), ("kit", kit)):
        sim.ngspice(deck, tmp_path / name, tmp_path / "log", name)
        raw = (tmp_path / name / "wave.raw").read_bytes()
        data.append(raw[raw.index(b"Binary:\n"):])
    assert len(data[0]) > 1000 and data[0] == data[1]


# ------------------------------------------------------------------ bench-flow's analysis
@pytest.mark.parametrize("folder, stage", [
    ("cells/x/netlist/verilog", "netlist"),
    ("cells/x/drc/lone/magic", "drc"), ("cells/x/drc/array/klayout", "drc"),   # a context per run
    ("cells/x/drc/magic", "drc"), ("drc/sheet_0/klayout", "drc"),              # a sheet per run
    ("cells/x/ext_lvs", "extract"), ("cells/x/ext_rc", "extract"),
    ("cells/x/lvs", "lvs"),
    ("cells/x/sim/tt_025C_1v80", "sim"), ("cells/x/sim/bias/ext", "sim"), ("cells/x/sim/wells", "sim"),
    ("cells/x/stscl_report/tt", "other"), ("drc/sheet_0", "other"),
])
def test_a_tool_run_is_given_the_stage_of_its_folder(folder, stage):
    assert flow_bench.stage_of(folder) == stage


def test_tool_runs_are_counted_from_the_logs(tmp_path):
    log = tmp_path / "cells" / "x" / "tools.log"
    tools.run(["git", "--version"], tmp_path / "cells" / "x" / "lvs", log)
    tools.run(["git", "--version"], tmp_path / "cells" / "x" / "sim" / "tt", log)
    tools.run(["git", "--version"], tmp_path / "cells" / "x" / "sim" / "ss", log)
    runs = flow_bench.tool_runs(tmp_path)
    assert runs["lvs"]["git"]["runs"] == 1 and runs["sim"]["git"]["runs"] == 2


def test_the_projection_grows_only_the_files_that_grow_with_cells():
    fs = {"tests/test_04_cells.py": 100.0, "tests/test_08_size.py": 50.0}
    assert flow_bench.project(fs, cells=50, target=100) == 250.0
    assert flow_bench.project(fs, cells=100, target=100) == 150.0


def _bench(per_cell, commit):
    stages = {s: {"cell_seconds": 10.0, "starting": 4.0, "tools": {"magic": {"runs": 3, "seconds": 6.0}}}
              for s in flow.STAGES}
    return {"commit": commit, "cells": 10, "clean": 10, "workers": 2, "start": {"magic": 0.5},
            "wall": {"layouts": 1.0, "drc": None, "checks": 2.0, "total": per_cell * 10}, "stages": stages}


def test_the_report_sets_after_beside_before_with_the_projection():
    tests = {"commit": "t", "workers": 2, "cells": 10,
             "file_seconds": {"tests/test_04_cells.py": 600.0, "tests/test_08_size.py": 100.0}}
    text = flow_bench.markdown(_bench(10.0, "new"), _bench(30.0, "old"), tests)
    assert "| before | old | 10 | 2 |" in text and "| after | new | 10 | 2 |" in text
    assert "Cost per cell: 30.0 s before, 10.0 s after (3.0x less)." in text
    # 600 s grows to 4200 s at 70 cells, 100 s stays: 4300 s = 71.7 min, past the goal
    assert "**71.7 min** at 70 cells (PAST the 30-minute goal)" in text
    tests["file_seconds"] = {"tests/test_04_cells.py": 100.0, "tests/test_08_size.py": 100.0}
    assert "**13.3 min** at 70 cells (within the 30-minute goal)" in flow_bench.markdown(_bench(10.0, "new"), None, tests)
