"""The per-cell flow: netlist -> layout -> drc -> extract -> lvs -> sim. Each stage reads what the
previous stages wrote into build/cells/<cell>/ and writes its own result (<stage>.json), so any
stage can be rerun alone. `check` runs them all for one cell and returns one record."""
from __future__ import annotations

import hashlib
import json
import os
import time
import traceback
from concurrent.futures import as_completed
from pathlib import Path

import gdstk

from . import cells as library
from . import netlist as schematic
from .layout.access import access_points
from .logic import mismatches
from .layout.contexts import array, between_taps
from .layout.floor import floor_sites, has_floor
from .layout.generate import LayoutError, build
from .layout.geom import write_gds
from .spec import CellSpec, SpecError
from .tech import DRC_CONTEXTS, RULES, TEMPLATE as T
from .corners import corners
from .verify import drc, lvs as netgen, magic, sim, verdicts
from .verify.tools import ToolError, ToolHung
from .verilog import expected, vectors
from .views import lef

STAGES = ("netlist", "layout", "drc", "extract", "lvs", "sim")
BUILD = Path(os.environ.get("ACSCL_BUILD", "build"))


class StageError(RuntimeError):
    def __init__(self, cell: str, stage: str, msg: str):
        super().__init__(f"{cell}: {stage}: {msg}")
        self.cell, self.stage, self.msg = cell, stage, msg


def cell_dir(name: str, build_dir: Path | None = None) -> Path:
    return Path(build_dir or BUILD) / "cells" / name


def _save(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(path)


def _load(d: Path, stage: str, cell: str) -> dict:
    p = d / f"{stage}.json"
    if not p.exists():
        raise StageError(cell, stage, f"no result in {p}: run the {stage} stage first")
    return json.loads(p.read_text())


def _log(d: Path) -> Path:
    return d / "tools.log"


# ------------------------------------------------------------------ stages
def stage_netlist(spec: CellSpec, d: Path) -> dict:
    """The schematic, after its devices are shown to compute the Verilog model's function."""
    # converters mix a PMOS mirror or an inverter with the steering: the simulation checks them
    if spec.kind in ("logic", "tie") and not spec.single:
        vecs = vectors(spec)
        bad = mismatches(spec, vecs, expected(spec, vecs, d / "netlist" / "verilog", _log(d)))
        if bad:
            raise SpecError(spec.name, "devices", "function does not match the Verilog model: " + "; ".join(bad[:4]))
    sch = schematic.write(spec, d / f"{spec.name}.sch.spice")
    return {"schematic": sch.name}


def layout_stamp(spec: CellSpec) -> str:
    """Hash of what a cell's layout depends on: its spec, the rules, the template and the generator."""
    h = hashlib.sha256((repr(spec) + repr(sorted((r.name, r.value) for r in RULES.values())) + repr(T)).encode())
    for f in sorted((Path(__file__).parent / "layout").rglob("*.py")):
        h.update(f.read_bytes())
    return h.hexdigest()[:20]


def stage_layout(spec: CellSpec, d: Path) -> dict:
    lay = build(spec)
    write_gds(d / f"{spec.name}.gds", [lay.to_gds_cell()])
    tmp = d / f"{spec.name}.lef.tmp"
    tmp.write_text(lef.macro(spec, lay))
    tmp.replace(d / f"{spec.name}.lef")
    pts = access_points(lay)
    low = [p for p, v in pts.items() if len(v) < 2]
    if low:
        raise LayoutError(spec.name, f"pin(s) {', '.join(low)} with fewer than two access points")
    return {"stamp": layout_stamp(spec), "width_sites": round(lay.width / T.site), "width_um": lay.width,
            "floor_sites": floor_sites(spec) if has_floor(spec) else None,
            "access_points": {p: len(v) for p, v in pts.items()},
            "access_xy": {p: v for p, v in pts.items()}}


def _style_cells(style: str) -> list[CellSpec]:
    return [c for c in library.CELLS.values() if c.style == style]


def _gds_cells(names: list[str], build_dir: Path, scratch: Path, own: dict[str, Path] | None = None) -> dict:
    """name -> (gdstk.Cell, width) from the layouts in build/; `own` names files to read instead
    (the cell under check, wherever its folder is). A neighbour not yet laid out is generated into
    scratch, the caller's own folder: a worker never writes into another cell's folder."""
    out = {}
    for n in names:
        p = (own or {}).get(n) or cell_dir(n, build_dir) / f"{n}.gds"
        if not p.exists():
            p = Path(scratch) / f"{n}.gds"
            write_gds(p, [build(library.get(n)).to_gds_cell()])
        lib = gdstk.read_gds(str(p))
        c = next(x for x in lib.cells if x.name == n)
        out[n] = (c, _width(c))
    return out


def _width(c: gdstk.Cell) -> float:
    from .tech import LAYERS
    layer, dt = LAYERS["prBoundary"]
    for p in c.polygons:
        if p.layer == layer and p.datatype == dt:
            xs = [pt[0] for pt in p.points]
            return round(max(xs) - min(xs), 3)
    raise ToolError(f"{c.name}: no prBoundary")


def tap_of(style: str) -> str:
    return next(c.name for c in _style_cells(style) if c.kind == "tap")


def contexts(spec: CellSpec, d: Path, build_dir: Path) -> dict[str, gdstk.Cell]:
    """The lone cell, the cell between two taps, and the array (flat cells), by context name."""
    style = _style_cells(spec.style)
    tap = tap_of(spec.style)
    mixed = [c.name for c in style if c.kind != "tap"]
    cells = _gds_cells(sorted({spec.name, tap, *mixed}), build_dir, d / "drc" / "neighbours",
                       own={spec.name: d / f"{spec.name}.gds"})
    return {"lone": cells[spec.name][0], "taps": between_taps(spec.name, cells, tap),
            "array": array(spec.name, cells, tap, mixed)}


def stage_drc(spec: CellSpec, d: Path, build_dir: Path) -> dict:
    res = drc_cells([spec], build_dir, d / "drc", own={spec.name: d})[spec.name]
    if isinstance(res, Exception):
        raise res
    return res


def drc_cells(specs: list[CellSpec], build_dir: Path, wd: Path, own: dict[str, Path] | None = None) -> dict:
    """Every context of many cells through both decks on one sheet, one run of each deck
    (verify/drc.py); `own` names cell folders other than build/'s. Returns by cell its result
    (by context, then deck) or the error that stopped it: a cell whose contexts cannot be built
    fails alone, a deck that fails fails every cell of the sheet."""
    out, layouts, owner = {}, [], {}
    for spec in specs:
        n = spec.name
        d = (own or {}).get(n) or cell_dir(n, build_dir)
        try:
            for ctx, cell in contexts(spec, d, build_dir).items():
                layouts.append(cell)
                owner[cell.name] = (n, ctx)
        except (ToolError, LayoutError, SpecError, ValueError) as e:
            out[n] = e
    try:
        res = drc.check(layouts, wd, Path(wd) / "tools.log") if layouts else {}
    except (ToolError, ValueError) as e:
        return {c.name: out.get(c.name, e) for c in specs}
    for cell, (n, ctx) in owner.items():
        out.setdefault(n, {})[ctx] = res[cell]
    return out


def drc_sheet(names: list[str], build_dir: str, wd: str) -> dict[str, str]:
    """The DRC stage of many cells on one sheet (run in a worker): each cell's result saved in its
    folder with its share of the sheet's seconds, or the error that stopped it (drc.failed.json,
    which check() records as the cell's DRC error: a hung deck is not run again cell by cell).
    Returns the errors by cell."""
    t0 = time.time()
    for n in names:  # no result of an earlier run stands
        for f in ("drc.json", "drc.failed.json"):
            (cell_dir(n, build_dir) / f).unlink(missing_ok=True)
    res = drc_cells([library.get(n) for n in names], Path(build_dir), Path(wd))
    share = round((time.time() - t0) / len(names), 2)
    errs = {}
    for n, r in res.items():
        if isinstance(r, Exception):
            errs[n] = str(r).splitlines()[0][:400]
            _save(cell_dir(n, build_dir) / "drc.failed.json", {"message": str(r), "hung": isinstance(r, ToolHung),
                                                               "sheet": str(Path(wd).resolve())})
        else:
            _save(cell_dir(n, build_dir) / "drc.json", {**r, "seconds": share, "sheet": str(Path(wd).resolve())})
    return errs


def drc_all(names: list[str], build_dir: Path, pool, sheets: int) -> dict[str, str]:
    """The DRC stage of many cells on `sheets` sheets over a process pool (the cells dealt out in
    turn); returns errors by cell."""
    groups = [names[k::sheets] for k in range(sheets) if names[k::sheets]]
    futs = [pool.submit(drc_sheet, g, str(build_dir), str(Path(build_dir) / "drc" / f"sheet_{k}"))
            for k, g in enumerate(groups)]
    errs = {}
    for f in futs:
        errs.update(f.result())
    return errs


def stage_extract(spec: CellSpec, d: Path) -> dict:
    gds = d / f"{spec.name}.gds"
    lvs_net = magic.extract(gds, spec.name, d / "ext_lvs", _log(d), parasitics=False)
    rc_net = magic.extract(gds, spec.name, d / "ext_rc", _log(d), parasitics=True)
    return {"lvs_netlist": str(lvs_net.relative_to(d.resolve())), "rc_netlist": str(rc_net.relative_to(d.resolve()))}


def stage_lvs(spec: CellSpec, d: Path) -> dict:
    ext = _load(d, "extract", spec.name)
    return {"lvs": netgen.lvs(d / ext["lvs_netlist"], d / f"{spec.name}.sch.spice", spec.name, spec.ports,
                              d / "lvs", _log(d))}


def _unit(style: str) -> CellSpec:
    """The library inverter of a style: the load of every bench (FO4) and the bias replica."""
    return library.get("acscl_cmos__inv_1" if style == "cmos" else "acscl_scl__buf_1")


def bias_files(wd: Path, build_dir: Path, log: Path) -> dict:
    """The STSCL benches' bias: the library's replica-bias cell, extracted from its layout in
    build/ into wd (a copy per bench, so parallel benches never share files), and the decap
    cell's schematic. Its devices are the layout's; its wiring R and C are left out, as the bias
    is DC and they only slow the transient."""
    spec = next(c for c in _style_cells("stscl") if c.kind == "bias")
    decap = next(c for c in _style_cells("stscl") if c.kind == "decap")
    gds = cell_dir(spec.name, build_dir) / f"{spec.name}.gds"
    if not gds.exists():  # not laid out yet: generated into this bench's folder, not the bias cell's
        gds = Path(wd) / f"{spec.name}.gds"
        write_gds(gds, [build(spec).to_gds_cell()])
    rc = magic.extract(gds, spec.name, Path(wd) / "ext", log, parasitics=False)
    dname = schematic.load_name(decap)
    return {"bias_rc": rc, "bias_name": spec.name,
            "decap": (schematic.write(decap, Path(wd) / "decap.sch.spice", dname), dname)}


def _quiet(msg: str) -> None:
    pass


def stage_sim(spec: CellSpec, d: Path, build_dir: Path, progress=_quiet) -> dict:
    ext = _load(d, "extract", spec.name)
    rc = d / ext["rc_netlist"]
    unit = _unit(spec.style)
    load_sch = schematic.write(unit, d / "sim" / "load.sch.spice", schematic.load_name(unit))
    out = {}
    if spec.kind == "logic":
        vecs = vectors(spec)
        exp = expected(spec, vecs, d / "sim" / "verilog", _log(d))
        bias = bias_files(d / "sim" / "bias", build_dir, _log(d)) if spec.style == "stscl" else None
        for c in corners(spec.style):
            wd = d / "sim" / c.name
            if spec.style == "cmos":
                r = sim.cmos_tran(spec, c, rc, load_sch, schematic.load_name(unit), vecs, exp, wd, _log(d))
            else:
                inv = library.get("acscl_cmos__inv_1")
                inv_sch = schematic.write(inv, d / "sim" / "inv.sch.spice", schematic.load_name(inv))
                r = sim.stscl_tran(spec, c, rc, load_sch, schematic.load_name(unit), bias, vecs, exp, wd, _log(d),
                                   cmos_load=(inv_sch, schematic.load_name(inv)))
            out[c.name] = {"pass": r.passed, "margin": r.margin, "detail": r.detail}
            progress(f"  {spec.name} sim {c.name}: {'ok' if r.passed else 'FAIL'} (margin {r.margin})")
    elif spec.kind == "tie":
        for c in corners(spec.style):
            r = sim.dc_tie(spec, c, rc, load_sch, schematic.load_name(unit), d / "sim" / c.name, _log(d))
            out[c.name] = {"pass": r.passed, "margin": r.margin, "detail": r.detail, "test": "dc tie"}
            progress(f"  {spec.name} sim {c.name} (dc tie): {'ok' if r.passed else 'FAIL'}")
    elif spec.kind == "bias":
        for c in corners(spec.style):
            r = sim.dc_bias(spec, c, rc, load_sch, schematic.load_name(unit), d / "sim" / c.name, _log(d))
            out[c.name] = {"pass": r.passed, "margin": r.margin, "detail": r.detail, "test": "dc bias"}
            progress(f"  {spec.name} sim {c.name} (dc bias): {'ok' if r.passed else 'FAIL'}")
    else:
        for c in corners(spec.style):
            r = sim.dc_supply(spec, c, rc, d / "sim" / c.name, _log(d))
            out[c.name] = {"pass": r.passed, "margin": r.margin, "detail": r.detail, "test": "dc no short"}
            progress(f"  {spec.name} sim {c.name} (dc no short): {'ok' if r.passed else 'FAIL'}")
        if spec.kind == "tap":
            out["well_ties"] = well_ties(spec, d)
    return out


def well_ties(spec: CellSpec, d: Path) -> dict:
    """A tap's DC duty: its extraction, with the wells labelled, joins the nwell to VPWR and the
    substrate to VGND (one node each)."""
    from .layout.geom import Rect
    lay = build(spec)
    lay.name = f"{spec.name}__wells"
    lay.pin("VNB", "pwell", [Rect("pwell.pin", 0, 0, lay.width, T.nwell_bot)], direction="INOUT")
    want = {"VGND": "VNB"}
    if spec.style == "cmos":
        lay.pin("VPB", "nwell", [Rect("nwell.pin", 0, T.nwell_bot, lay.width, T.height)], direction="INOUT")
        want["VPWR"] = "VPB"
    wd = d / "sim" / "wells"
    gds = wd / f"{lay.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    write_gds(gds, [lay.to_gds_cell()])
    net = magic.extract(gds, lay.name, wd, _log(d), parasitics=False)
    ports = sorted(set(sim.subckt_ports(net, lay.name)))
    return {"pass": verdicts.well_ties(spec.name, want, ports)[0], "ports": ports}


def sim_required(spec: CellSpec) -> list[str]:
    """What the sim stage judges of a cell: every corner of its style, and a tap's well ties."""
    return [c.name for c in corners(spec.style)] + (["well_ties"] if spec.kind == "tap" else [])


# ------------------------------------------------------------------ driver
def check_all(names: list[str], build_dir: Path, pool, workers: int, progress=_quiet, on_record=None) -> tuple[list[dict], dict]:
    """Every cell through the flow as `make` and the landing check run it, over a process pool of
    `workers`: all layouts (every DRC context needs its neighbours'), then DRC on one sheet per
    worker, then each cell's other stages. Returns the records (as they finish; on_record is
    called with each) and the wall clock of each phase (s)."""
    wall, t0 = {}, time.time()
    for cell, err in layout_all(names, build_dir, pool).items():
        progress(f"  FAIL {err}")
    wall["layouts"] = time.time() - t0
    progress(f"acscl: layouts done in {wall['layouts']:.0f} s")
    t = time.time()
    for cell, err in drc_all(names, build_dir, pool, sheets=workers).items():
        progress(f"  FAIL {cell} drc: {err}")
    wall["drc"] = time.time() - t
    progress(f"acscl: DRC of {len(names)} cells on {min(workers, len(names))} sheet(s) done in {wall['drc']:.0f} s")
    t = time.time()
    recs = []
    futs = [pool.submit(_check_done, n, str(build_dir)) for n in names]
    for f in as_completed(futs):
        recs.append(f.result())
        if on_record:
            on_record(recs[-1], len(recs))
    wall["checks"] = time.time() - t
    return recs, wall


def _check_done(name: str, build_dir: str) -> dict:
    return check(name, Path(build_dir), progress=_quiet, done=("layout", "drc"))


def layout_all(names: list[str], build_dir: Path, pool) -> dict[str, str]:
    """The layout stage of many cells over a process pool; returns errors by cell."""
    errs = {}
    futs = {n: pool.submit(_layout_one, n, str(build_dir)) for n in names}
    for n, f in futs.items():
        e = f.result()
        if e:
            errs[n] = e
    return errs


def _layout_one(name: str, build_dir: str) -> str | None:
    try:
        run_stage("layout", name, Path(build_dir))
    except StageError as e:
        return str(e)
    return None


def library_pin_access(names: list[str], build_dir: Path) -> dict:
    """OpenROAD's pin access on every named cell (from the layouts in build/) beside our count.
    A pin agrees when OpenROAD finds every access point we count and at least two in all."""
    from .verify.openroad import pin_access
    cells, ours = {}, {}
    for n in names:
        spec = library.get(n)
        res = json.loads((cell_dir(n, build_dir) / "layout.json").read_text())
        cells[n] = (res["width_um"], list(spec.inputs) + list(spec.outputs))
        ours[n] = {p: [tuple(xy) for xy in v] for p, v in res["access_xy"].items()}
    text = lef.site_lef().replace("END LIBRARY\n", "")
    macros = "".join((cell_dir(n, build_dir) / f"{n}.lef").read_text() for n in names)
    orr = pin_access(text + "END LIBRARY\n", "VERSION 5.7 ;\n" + macros + "END LIBRARY\n", cells,
                     Path(build_dir) / "pin_access", Path(build_dir) / "pin_access" / "tools.log")
    out = {}
    for n in names:
        for p, pts in ours[n].items():
            theirs = {(round(x, 3), round(y, 3)) for x, y in orr.get(n, {}).get(p, [])}
            mine = {(round(x, 3), round(y, 3)) for x, y in pts}
            out.setdefault(n, {})[p] = {"ours": len(mine), "openroad": len(theirs),
                                        "agree": mine <= theirs and len(theirs) >= 2 and len(mine) >= 2}
    return out


def run_stage(stage: str, name: str, build_dir: Path | None = None, progress=_quiet) -> dict:
    build_dir = Path(build_dir or BUILD)
    d = cell_dir(name, build_dir)
    d.mkdir(parents=True, exist_ok=True)
    spec = library.get(name)
    t0 = time.time()
    try:
        if stage == "netlist":
            res = stage_netlist(spec, d)
        elif stage == "layout":
            res = stage_layout(spec, d)
        elif stage == "drc":
            res = stage_drc(spec, d, build_dir)
        elif stage == "extract":
            res = stage_extract(spec, d)
        elif stage == "lvs":
            res = stage_lvs(spec, d)
        elif stage == "sim":
            res = stage_sim(spec, d, build_dir, progress)
        else:
            raise ValueError(f"unknown stage {stage!r}; stages: {', '.join(STAGES)}")
    except (ToolError, LayoutError, SpecError, ValueError) as e:
        for stale in (d / f"{stage}.json",):  # no result from an earlier run may stand for this one
            stale.unlink(missing_ok=True)
        raise StageError(name, stage, e.msg if isinstance(e, verdicts.VerdictError) else str(e)) from e
    res["seconds"] = round(time.time() - t0, 2)
    _save(d / f"{stage}.json", res)
    return res


def check(name: str, build_dir: Path | None = None, progress=print, done: tuple[str, ...] = ()) -> dict:
    """Every stage for one cell; returns its record. A failing stage stops the cell.
    done: stages that already ran in this run for many cells at once (layout_all, drc_all): their
    saved result, or saved failure, is read; a stage with neither runs for this cell."""
    build_dir = Path(build_dir or BUILD)
    spec = library.get(name)
    rec = {"name": name, "style": spec.style, "kind": spec.kind, "function": spec.function,
           "drive": spec.drive, "times": {}, "clean": False}
    for stage in STAGES:
        saved = cell_dir(name, build_dir) / f"{stage}.json"
        failed = saved.with_name(f"{stage}.failed.json")
        if stage in done and failed.exists():  # it failed for many cells at once: recorded, not rerun
            f = json.loads(failed.read_text())
            rec["error"] = {"stage": stage, "message": f["message"].splitlines()[0][:400], **({"hung": True} if f["hung"] else {})}
            progress(f"  FAIL {name} {stage}: {rec['error']['message']}")
            return rec
        try:
            if stage in done and saved.exists():
                res = json.loads(saved.read_text())
            else:
                res = run_stage(stage, name, build_dir, progress)
            _record(spec, stage, res, rec)
        except StageError as e:
            rec["error"] = {"stage": stage, "message": e.msg.splitlines()[0][:400]}
            if isinstance(e.__cause__, ToolHung):  # no DRC, LVS or simulation result: the tool never ended
                rec["error"]["hung"] = True
            progress(f"  FAIL {name} {stage}: {rec['error']['message']}")
            return rec
        except verdicts.VerdictError as e:
            return _unjudged(rec, e, progress)
        except Exception as e:  # a bug of ours: report it as such, with where it happened
            rec["error"] = {"stage": stage, "message": f"internal error: {e!r}",
                            "where": traceback.format_exc().splitlines()[-3:]}
            progress(f"  FAIL {name} {stage}: internal error {e!r}")
            return rec
        progress(f"  {name} {stage} done ({res['seconds']:.1f} s)")
    try:
        rec["clean"] = verdicts.cell(name, rec["drc_clean"], rec["lvs"], rec["sim_ok"])
    except verdicts.VerdictError as e:
        return _unjudged(rec, e, progress)
    return rec


def _unjudged(rec: dict, e: verdicts.VerdictError, progress) -> dict:
    """A result a verdict cannot judge (missing or garbled) is the named stage's error."""
    rec["error"] = {"stage": e.stage, "message": e.msg.splitlines()[0][:400]}
    progress(f"  FAIL {rec['name']} {e.stage}: {rec['error']['message']}")
    return rec


def _record(spec: CellSpec, stage: str, res: dict, rec: dict) -> None:
    """A stage's result into the cell's record, judged (verdicts.py) where it is a verdict's input."""
    rec["times"][stage] = res["seconds"]
    if stage == "layout":
        rec["width_sites"] = res["width_sites"]
        rec["floor_sites"] = res.get("floor_sites")
        rec["access_points"] = res["access_points"]
    elif stage == "drc":
        ok, bad = verdicts.drc(spec.name, res)
        rec["drc"] = {c: res[c] for c in DRC_CONTEXTS}
        rec["magic_drc_errors"] = {c: sum(res[c]["magic"].values()) for c in DRC_CONTEXTS}
        rec["klayout_drc_errors"] = {c: sum(res[c]["klayout"].values()) for c in DRC_CONTEXTS}
        rec["drc_clean"] = ok
        if not ok:
            rec["drc_failures"] = bad[:10]
    elif stage == "lvs":
        rec["lvs"] = res["lvs"]
    elif stage == "sim":
        body = {k: v for k, v in res.items() if k != "seconds"}
        ok, _, worst = verdicts.sim(spec.name, body, sim_required(spec))
        rec["sim"] = {k: {"pass": v["pass"], "margin": v.get("margin")} for k, v in body.items()}
        rec["sim_ok"] = ok
        rec["sim_margin"] = worst
