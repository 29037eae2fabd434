"""The brief as data: brief.toml at the repository root holds every row of the brief (cells, checks,
planted faults, views, figures with their targets, the study, the next release, the sizing loop,
test inputs), each with an id, a sentence, a kind and how it is measured. This module measures
every row and lists the ones no measurement shows met: the unmet list.

A row is met only when a measurement says so:
- this run's records and test outcomes (build/measured/records.json, written by `make` and by
  `make test`; build/measured/tests.json, written by `make test`), taken only when they were made
  from the sources now in the tree;
- for reports too long for CI, the committed machine-readable report (reports/<name>.json) whose
  recorded spec hash equals the one computed now;
- the kit's own files, read from $PDK_ROOT now (the width of its cells);
- the repository itself (files under a folder tracked by git).
A row whose measure is "none" has no builder yet and is listed as not built; a stale report, a
missing record or a missing outcome is listed with the reason. Nothing leaves the list but by
measurement: there is no way to mark a row met without one.

    python -m acscl.brief unmet              # the list, one line per unmet row
    python -m acscl.brief release x.y.z      # refuses while the list holds a row
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BRIEF = ROOT / "brief.toml"
KINDS = ("cell", "check", "fault", "view", "figure", "study", "release", "loop", "inputs")
# what a run's measurement depends on: a file here that changed since the run makes its records stale
SOURCES = ("acscl", "tests", "flow", "lib", "Makefile", "requirements.txt")
VERSION_RE = re.compile(r"^\d+\.\d+\.\d+$")


class BriefError(ValueError):
    """A brief that cannot be measured as written: names the row and the field."""

    def __init__(self, row: str, fld: str, msg: str):
        super().__init__(f"brief: row {row!r}: field {fld!r}: {msg}")


@dataclass(frozen=True)
class Row:
    id: str
    kind: str
    sentence: str
    measure: str
    params: dict = field(default_factory=dict, compare=False)

    def get(self, key, default=None):
        return self.params.get(key, default)


@dataclass(frozen=True)
class Verdict:
    row: Row
    met: bool
    target: str
    measured: str
    where: str

    def line(self) -> str:
        return f"{self.row.id} | {self.row.sentence} | target: {self.target} | measured: {self.measured} | where: {self.where}"


# ------------------------------------------------------------------ the brief file
def load(path: Path = BRIEF) -> list[Row]:
    """Every row of a brief file, `each` rows expanded to one row per cell."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BriefError("-", "file", f"no brief at {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise BriefError("-", "file", f"{path} is not TOML: {e}") from None
    kit = data.get("kit", {})
    rows: list[Row] = []
    for raw in data.get("row", []):
        rid = raw.get("id") or "-"
        for f in ("id", "kind", "sentence", "measure"):
            if not isinstance(raw.get(f), str) or not raw[f].strip():
                raise BriefError(rid, f, "missing (every row has an id, a kind, a sentence and a measure)")
        if raw["kind"] not in KINDS:
            raise BriefError(rid, "kind", f"{raw['kind']!r} is not one of {', '.join(KINDS)}")
        params = {k: v for k, v in raw.items() if k not in ("id", "kind", "sentence", "measure")}
        if "each_corner" in params and "each" not in params:
            raise BriefError(rid, "each_corner", "a row per corner is a row per cell and corner: it needs `each`")
        if "each" in params:
            over = params.pop("each_corner", None)
            for cell in select(params.pop("each"), kit, rid):
                for corner in (corner_names(over, rid) if over is not None else [None]):
                    p = dict(params, cell=cell) if corner is None else dict(params, cell=cell, corner=corner)
                    if raw["measure"] == "kit_width":
                        p["kit_cell"] = kit_name(cell, kit, rid)
                    try:
                        sentence = raw["sentence"].format(**p)
                    except (KeyError, IndexError) as e:
                        raise BriefError(rid, "sentence", f"names {e} that the row does not have") from None
                    rid_cell = f"{rid}.{short(cell)}" + ("" if corner is None else f".{corner}")
                    rows.append(Row(rid_cell, raw["kind"], sentence, raw["measure"], p))
        else:
            rows.append(Row(rid, raw["kind"], raw["sentence"], raw["measure"], params))
    seen = set()
    for r in rows:
        if r.id in seen:
            raise BriefError(r.id, "id", "used by two rows")
        seen.add(r.id)
    return rows


def short(cell: str) -> str:
    """acscl_scl__buf_1 -> buf_1 (a row's id names the style already; ids are checked unique)"""
    return cell.split("__", 1)[-1]


def select(sel: str | list, kit: dict, rid: str) -> list[str]:
    """The cells a row is measured on, one row each: a list of names, or a selector over the library
    (so a new cell of that kind gets its row without editing the brief)."""
    if isinstance(sel, list):
        return sel
    from . import cells as library
    cs = library.CELLS.values()
    if sel == "stscl gates":        # every STSCL logic cell but the converters
        return [c.name for c in cs if c.style == "stscl" and c.kind == "logic" and not c.single]
    if sel == "cmos with kit":      # every CMOS logic or tie cell whose function the kit has
        return [c.name for c in cs if c.style == "cmos" and c.kind in ("logic", "tie")
                and c.function in kit.get("names", {})]
    if sel == "cmos logic":         # every CMOS logic or tie cell
        return [c.name for c in cs if c.style == "cmos" and c.kind in ("logic", "tie")]
    if sel == "stscl logic":        # every STSCL logic cell, the converters with them, and the bias cell
        return [c.name for c in cs if c.style == "stscl" and c.kind in ("logic", "bias")]
    if sel == "kit compare":        # the pairs of reports/kit_compare
        from .char.compare import PAIRS
        return [o for o, _ in PAIRS]
    raise BriefError(rid, "each", f"unknown selector {sel!r}")


def corner_names(style, rid: str) -> list[str]:
    """The corners of a style (each_corner = "stscl" or "cmos"): one row per cell and corner, so
    a new corner is measured without editing the brief."""
    from .corners import corners
    names = [c.name for c in corners(style)] if isinstance(style, str) else []
    if not names:
        raise BriefError(rid, "each_corner", f"no corners of the style {style!r}")
    return names


def kit_name(cell: str, kit: dict, rid: str) -> str:
    m = re.match(r"acscl_cmos__([a-z0-9]+)_(\d+)$", cell)
    if not m or m.group(1) not in kit.get("names", {}):
        raise BriefError(rid, "kit.names", f"no kit function for {cell}")
    return f"{kit['library']}__{kit['names'][m.group(1)]}_{m.group(2)}"


# ------------------------------------------------------------------ what a run measured
def source_hash(root: Path = ROOT) -> str:
    """Content hash of the files a run's measurements depend on (not the brief, not reports/)."""
    h = hashlib.sha256()
    for top in SOURCES:
        p = root / top
        files = [p] if p.is_file() else sorted(x for x in p.rglob("*") if x.is_file()
                                               and "__pycache__" not in x.parts and x.suffix != ".pyc")
        for f in files:
            h.update(str(f.relative_to(root)).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()[:16]


def measured_dir(build_dir: Path | None = None) -> Path:
    return Path(build_dir or os.environ.get("ACSCL_BUILD") or ROOT / "build") / "measured"


def save(kind: str, data: dict, build_dir: Path | None = None, root: Path = ROOT) -> Path:
    """One run's measurement (records or tests), written whole, with the sources it was made from."""
    d = measured_dir(build_dir)
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{kind}.json"
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps({"source_hash": source_hash(root), **data}, indent=1, sort_keys=True, default=str))
    tmp.replace(p)
    return p


@dataclass
class Run:
    """What one run measured. None: that part was not measured (with why in `missing`)."""
    records: dict | None = None          # cell name -> record of the cell flow
    outcomes: dict | None = None         # test node id -> "passed" | "failed"
    faults: dict | None = None           # fault name -> [caught?] per test node
    measures: dict = field(default_factory=dict)   # key -> value recorded by a test
    reports: Path = ROOT / "reports"
    lib: Path = ROOT / "lib"                       # the committed views
    missing: dict = field(default_factory=dict)    # "records" | "tests" -> reason
    where: dict = field(default_factory=dict)      # "records" | "tests" -> file

    @classmethod
    def load(cls, build_dir: Path | None = None, reports: Path = ROOT / "reports", root: Path = ROOT) -> "Run":
        run = cls(reports=Path(reports))
        now = source_hash(root)
        for kind in ("records", "tests"):
            p = measured_dir(build_dir) / f"{kind}.json"
            run.where[kind] = str(p.relative_to(root)) if p.is_relative_to(root) else str(p)
            if not p.exists():
                run.missing[kind] = f"no {kind} of a run ({run.where[kind]}): run `make test`" + (
                    " or `make`" if kind == "records" else "")
                continue
            data = json.loads(p.read_text())
            if data.get("source_hash") != now:
                run.missing[kind] = (f"the {kind} in {run.where[kind]} were made from other sources "
                                     f"({data.get('source_hash')} vs {now} now): run `make test`")
                continue
            if kind == "records":
                run.records = data["records"]
            else:
                run.outcomes, run.faults, run.measures = data["outcomes"], data["faults"], data.get("measures", {})
        return run


# ------------------------------------------------------------------ verdicts
def within(value: float, lo: float | None, hi: float | None) -> bool:
    """A figure's verdict: inside [lo, hi] (either may be open). Pure, so near-limit cases are exact."""
    eps = 1e-9 * max(1.0, abs(value))
    return (lo is None or value >= lo - eps) and (hi is None or value <= hi + eps)


def target_text(row: Row) -> str:
    lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
    u = f" {unit}" if unit else ""
    if lo is not None and hi is not None:
        return f"{lo:g}..{hi:g}{u}"
    return (f">= {lo:g}{u}" if lo is not None else f"<= {hi:g}{u}") if (lo, hi) != (None, None) else "-"


class Unmeasured(Exception):
    """No measurement of this row exists in this run: the reason is listed."""


def _records(run: Run) -> dict:
    if run.records is None:
        raise Unmeasured(run.missing.get("records", "no records of this run"))
    return run.records


def _outcomes(run: Run) -> dict:
    if run.outcomes is None:
        raise Unmeasured(run.missing.get("tests", "no test outcomes of this run"))
    return run.outcomes


def _pattern(p: str) -> re.Pattern:
    """A test node id where '*' stands for anything (brackets are literal, unlike fnmatch)."""
    return re.compile("^" + ".*".join(re.escape(x) for x in p.split("*")) + "$")


def matching(pattern: str, nodeids) -> list[str]:
    rx = _pattern(pattern)
    return [n for n in nodeids if rx.match(n)]


def _why_not_clean(rec: dict) -> str:
    if rec.get("error"):
        return f"{rec['error']['stage']}: {rec['error']['message'][:120]}"
    bits = []
    if not rec.get("drc_clean"):
        bits.append("DRC " + "; ".join(rec.get("drc_failures", [])[:3]))
    if rec.get("lvs") != "match":
        bits.append(f"LVS {rec.get('lvs')}")
    bad = [k for k, v in (rec.get("sim") or {}).items() if not v["pass"]]
    if bad:
        bits.append("simulation fails at " + ", ".join(bad))
    return "; ".join(bits) or "not clean"


def m_none(row: Row, run: Run):
    return False, "not built (no builder yet)" + (f": {row.get('plan')}" if row.get("plan") else ""), "-"


def _cells_clean(names: list[str], run: Run) -> tuple[bool, str]:
    from . import cells as library
    absent = [n for n in names if n not in library.CELLS]
    recs = _records(run)
    norec = [n for n in names if n in library.CELLS and n not in recs]
    dirty = {n: _why_not_clean(recs[n]) for n in names if n in recs and not recs[n]["clean"]}
    if not (absent or norec or dirty):
        return True, f"clean ({len(names)} cell{'s' * (len(names) > 1)})"
    parts = []
    if absent:
        parts.append(f"not built: {', '.join(absent)}" if len(names) > 1 else "not built")
    if norec:
        parts.append(f"no record in this run: {', '.join(norec)}")
    parts += [f"{n}: {why}" for n, why in dirty.items()]
    return False, "; ".join(parts)


def m_cell(row: Row, run: Run):
    ok, text = _cells_clean([row.get("cell")], run)
    return ok, text, run.where.get("records", "-")


def m_cells(row: Row, run: Run):
    ok, text = _cells_clean(row.get("cells"), run)
    return ok, text, run.where.get("records", "-")


RECORD_CHECKS = ("all", "drc", "lvs", "sim tt", "sim ss", "swing", "dc")


def m_records(row: Row, run: Run):
    """A landing-check item over every cell of the library, from this run's records."""
    from . import cells as library
    from .corners import CORNERS
    recs, check = _records(run), row.get("check")
    bad = [n for n in library.CELLS if n not in recs]
    if check == "all":
        pass
    elif check == "drc":
        bad += [n for n, r in recs.items() if not r.get("drc_clean")]
    elif check == "lvs":
        bad += [n for n, r in recs.items() if r.get("lvs") != "match"]
    elif check in ("sim tt", "sim ss"):
        proc = check.split()[1]
        for n, r in recs.items():
            sims = {k: v for k, v in (r.get("sim") or {}).items() if k in CORNERS and CORNERS[k].process == proc}
            if not sims or not all(v["pass"] for v in sims.values()):
                bad.append(n)
    elif check in ("swing", "dc"):
        for n, r in recs.items():
            spec = library.CELLS.get(n)
            if spec is None:
                continue
            if check == "swing" and not (spec.style == "stscl" and spec.kind == "logic"):
                continue
            if check == "dc" and spec.kind in ("logic",):
                continue
            sims = r.get("sim") or {}
            if not sims or not all(v["pass"] for v in sims.values()):
                bad.append(n)
    ok = not bad
    return ok, ("every cell" if ok else "fails: " + ", ".join(sorted(set(bad)))), run.where.get("records", "-")


def m_tests(row: Row, run: Run):
    out = _outcomes(run)
    none, failed, n = [], [], 0
    for p in row.get("tests"):
        hit = matching(p, out)
        n += len(hit)
        if not hit:
            none.append(p)
        failed += [h for h in hit if out[h] != "passed"]
    if none or failed:
        txt = "; ".join(([f"no outcome in this run: {', '.join(none)}"] if none else [])
                        + ([f"failed: {', '.join(failed[:6])}"] if failed else []))
        return False, txt, run.where.get("tests", "-")
    return True, f"{n} test{'s' * (n > 1)} passed", run.where.get("tests", "-")


def m_fault(row: Row, run: Run):
    if run.faults is None:
        raise Unmeasured(run.missing.get("tests", "no test outcomes of this run"))
    got = run.faults.get(row.get("fault"))
    if not got:
        return False, "not planted in this run", run.where.get("tests", "-")
    n = sum(1 for c in got if c)
    return n == len(got), f"caught in {n} of {len(got)} cases", run.where.get("tests", "-")


def _figure(row: Row, value: float, text: str, where: str):
    return within(value, row.get("min"), row.get("max")), text, where


def m_record(row: Row, run: Run):
    """A figure read off one cell's record: its `field` (e.g. width_sites)."""
    from . import cells as library
    cell = row.get("cell")
    if cell not in library.CELLS:
        return False, "not built", "-"
    rec = _records(run).get(cell)
    if rec is None or rec.get(row.get("field")) is None:
        return False, f"no {row.get('field')} in this run's record of {cell}", run.where.get("records", "-")
    v = rec[row.get("field")]
    return _figure(row, v, f"{v:g} {row.get('unit', '')}".strip(), run.where.get("records", "-"))


def kit_sites(kit_cell: str) -> int:
    """Width in sites of a kit cell, from the kit's LEF read now."""
    from .char.compare import kit_width
    from .tech import TEMPLATE
    from .verify.tools import ToolError
    try:
        return round(kit_width(kit_cell) / TEMPLATE.site)
    except ToolError as e:
        raise Unmeasured(str(e)) from None


def m_floor(row: Row, run: Run):
    """A cell's width against its floor from the rule table (verdicts.width_floor)."""
    from .verify.verdicts import VerdictError, width_floor
    cell = row.get("cell")
    rec = _records(run).get(cell)
    if rec is None:
        return False, f"no record of {cell} in this run to set against its floor", run.where.get("records", "-")
    try:
        ok, _ = width_floor({cell: (rec.get("width_sites"), rec.get("floor_sites"))})
    except VerdictError as e:
        return False, f"width against the floor not judged: {e}", run.where.get("records", "-")
    return ok, f"{rec['width_sites']} sites, floor {rec['floor_sites']}", run.where.get("records", "-")


def m_kit_width(row: Row, run: Run):
    """Our width in sites minus the kit cell's of the same function and drive."""
    cell, kit = row.get("cell"), row.get("kit_cell")
    rec = _records(run).get(cell)
    if rec is None or rec.get("width_sites") is None:
        return False, f"no width in this run's record of {cell}", run.where.get("records", "-")
    k = kit_sites(kit)
    d = rec["width_sites"] - k
    return _figure(row, d, f"{rec['width_sites']} sites vs {k} ({d:+d})",
                   f"{run.where.get('records', '-')}; the kit's LEF")


# committed reports too long for CI: file under reports/ and the spec hash it must record
def _report_hashes() -> dict:
    from .char import compare, devices, mismatch, stscl_report
    return {"kit_compare": compare.spec_hash, "stscl_cells": stscl_report.spec_hash,
            "stscl_devices": devices.spec_hash, "stscl_mismatch": mismatch.spec_hash}


def report(name: str, run: Run) -> dict:
    """A committed machine-readable report, current or Unmeasured (missing, unreadable, stale)."""
    fn = _report_hashes()[name]
    p = run.reports / f"{name}.json"
    rel = f"reports/{name}.json"
    if not p.exists():
        raise Unmeasured(f"not built: no {rel}")
    data = json.loads(p.read_text())
    now = fn()
    if data.get("spec_hash") != now:
        raise Unmeasured(f"stale: {rel} records spec hash {data.get('spec_hash')}, the specs now give {now}")
    return data


def m_report(row: Row, run: Run):
    data = report(row.get("report"), run)
    bad = [e.get("what", "?") for e in data.get("entries", []) if e.get("ok") is False]
    if bad:
        return False, f"{len(bad)} entr{'ies' if len(bad) > 1 else 'y'} not ok: {', '.join(bad[:6])}", f"reports/{row.get('report')}.json"
    return True, f"current ({len(data.get('entries', []))} entries)", f"reports/{row.get('report')}.json"


def _pair(data: dict, cell: str) -> dict:
    for p in data["pairs"]:
        if p["ours"] == cell:
            return p
    raise Unmeasured(f"{cell} is not in reports/kit_compare.json")


def m_kit_delay(row: Row, run: Run):
    """Worst arc of the cell beside the kit's: (our delay / kit's) x (our input cap / kit's), i.e.
    our delay scaled to the kit's input capacitance, over pins, fanouts, both edges and corners."""
    p = _pair(report("kit_compare", run), row.get("cell"))
    worst = None
    for corner, c in p["corners"].items():
        for a in c["arcs"]:
            for edge in ("tp_LH", "tp_HL"):
                (do, dk), (co, ck) = a[edge], a["cin"]
                if None in (do, dk, co, ck) or dk <= 0 or ck <= 0:
                    continue
                v = do / dk * co / ck
                if worst is None or v > worst[0]:
                    worst = (v, f"{a['pin']} FO{a['fo']} {edge} at {corner}: delay {do / dk:.3f}x, Cin {co / ck:.3f}x")
    if worst is None:
        raise Unmeasured(f"no arc of {row.get('cell')} in reports/kit_compare.json")
    return _figure(row, round(worst[0], 4), f"{worst[0]:.4f} ({worst[1]})", "reports/kit_compare.json")


def m_kit_leakage(row: Row, run: Run):
    p = _pair(report("kit_compare", run), row.get("cell"))
    worst = max(((c["leakage_w"][0] / c["leakage_w"][1], k) for k, c in p["corners"].items()
                 if c["leakage_w"][1]), default=None)
    if worst is None:
        raise Unmeasured(f"no leakage of {row.get('cell')} in reports/kit_compare.json")
    return _figure(row, round(worst[0], 4), f"{worst[0]:.4f} at {worst[1]}", "reports/kit_compare.json")


def _stscl_entries(run: Run, cell: str) -> list[dict]:
    es = [e for e in report("stscl_cells", run)["entries"] if e["cell"] == cell]
    if not es:
        raise Unmeasured(f"{cell} is not in reports/stscl_cells.json")
    return es


def m_stscl_pdp(row: Row, run: Run):
    """PDP at FO4 (the report's step delay) over ln2 VDD V_SW C_L (eq. (3)), worst corner."""
    worst = None
    for e in _stscl_entries(run, row.get("cell")):
        if e["delay"] is None:
            return False, f"no delay at {e['corner']}", "reports/stscl_cells.json"
        v = e["delay"] * e["power"] / (math.log(2) * e["vdd"] * e["vsw"] * (e["c_out"] + e["c_load"]))
        if worst is None or v > worst[0]:
            worst = (v, e["corner"])
    return _figure(row, round(worst[0], 4), f"{worst[0]:.3f} at {worst[1]}", "reports/stscl_cells.json")


def m_stscl_delay(row: Row, run: Run):
    """FO4 delay of a cell at one corner (ns), its input driven by a library buffer (the report's
    driven delay), counted only with the swing floor met there."""
    es = [e for e in _stscl_entries(run, row.get("cell")) if e["corner"] == row.get("corner")]
    if not es or es[0].get("delay_driven") is None:
        return False, f"no driven delay at {row.get('corner')}", "reports/stscl_cells.json"
    e = es[0]
    ns = e["delay_driven"] * 1e9
    if not e["swing_ok"]:
        return False, f"{ns:.1f} ns but the swing misses its floor ({e['swing'] * 1e3:.0f} mV)", "reports/stscl_cells.json"
    return _figure(row, round(ns, 3), f"{ns:.1f} ns (swing {e['swing'] * 1e3:.0f} mV, floor {e['floor'] * 1e3:.0f} mV; "
                   "against tau: reports/stscl_cells.md)", "reports/stscl_cells.json")


def m_stscl_mismatch(row: Row, run: Run):
    """Under device mismatch with the replica bias in the loop (reports/stscl_mismatch.json, its
    loop entries): (mean - k sigma of the swing) / (4 n U_T), k the row's `sigmas`, the least over
    both output states and every STSCL corner. Unmet when a corner has no entry, fewer than the
    row's `samples`, a sample's swing missing or a statistic that is not a number."""
    from .corners import corners
    cell, k, need = row.get("cell"), row.get("sigmas"), row.get("samples")
    where = "reports/stscl_mismatch.json"
    entries = report("stscl_mismatch", run).get("entries", [])
    worst = None
    for c in corners("stscl"):
        es = [e for e in entries if e.get("cell") == cell and e.get("corner") == c.name and e.get("mode") == "loop"]
        if len(es) != 1:
            return False, f"{len(es)} entries of {cell} at {c.name} with the bias in the loop", where
        e = es[0]
        n, floor = e.get("samples") or 0, e.get("floor")
        if n < need:
            return False, f"{n} samples at {c.name}, fewer than {need}", where
        if not isinstance(floor, (int, float)) or not math.isfinite(floor) or floor <= 0:
            return False, f"no swing floor at {c.name}", where
        for state in ("hi", "lo"):
            st = e.get(state) or {}
            mean, sigma = st.get("mean"), st.get("sigma")
            if st.get("n") != n or st.get("missing") != 0:
                return False, f"swing {state} at {c.name}: {st.get('n')} of {n} samples came out", where
            if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (mean, sigma)) or sigma < 0:
                return False, f"swing {state} at {c.name}: no mean and sigma", where
            v = (mean - k * sigma) / floor
            if worst is None or v < worst[0]:
                worst = (v, f"{c.name} {state}: mean {mean * 1e3:.1f} mV, sigma {sigma * 1e3:.1f} mV, "
                            f"4 n U_T {floor * 1e3:.1f} mV, {n} samples")
    return _figure(row, worst[0], f"{worst[0]:.3f} ({worst[1]})", where)


def m_stscl_chain(row: Row, run: Run):
    """A chain of SIM.mc_chain_stages stages of the gate under device mismatch, the replica bias in
    the loop, at one corner (reports/stscl_mismatch.json, its chain entry): (mean - k sigma of the
    chain figure, a sample's least stage value) / (4 n U_T), k the row's `sigmas`, met at the
    row's min only with no sample below the floor or of the wrong sign (verdicts.mismatch_chain on
    the samples' stage values). Unmet when the entry is missing or doubled, holds fewer than the
    row's `samples`, a sample the verdict cannot judge, or a statistic that is not a number."""
    from .char.mismatch import upper95
    from .verify.verdicts import VerdictError, mismatch_chain
    cell, corner, k, need = row.get("cell"), row.get("corner"), row.get("sigmas"), row.get("samples")
    where = "reports/stscl_mismatch.json"
    entries = report("stscl_mismatch", run).get("entries", [])
    es = [e for e in entries if e.get("cell") == cell and e.get("corner") == corner and e.get("mode") == "chain"]
    if len(es) != 1:
        return False, f"{len(es)} chain entries of {cell} at {corner}", where
    e = es[0]
    n, stages = e.get("samples") or 0, e.get("stages")
    if n < need:
        return False, f"{n} samples at {corner}, fewer than {need}", where
    if not isinstance(stages, list) or len(stages) != n:
        return False, f"{len(stages) if isinstance(stages, list) else 'no'} samples' stages of {n} at {corner}", where
    try:
        ok, below, wrong, least, _ = mismatch_chain(cell, corner, e.get("floor"), stages)
    except VerdictError as x:
        return False, f"chain at {corner} not judged: {x.msg}", where
    st = e.get("chain") or {}
    mean, sigma, floor = st.get("mean"), st.get("sigma"), e["floor"]
    if st.get("n") != n or st.get("missing") != 0:
        return False, f"chain figure at {corner}: {st.get('n')} of {n} samples came out", where
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (mean, sigma)) or sigma < 0:
        return False, f"chain figure at {corner}: no mean and sigma", where
    v = (mean - k * sigma) / floor
    met = _figure(row, v, "", where)[0]
    return met and ok, (f"{v:.3f} (mean {mean * 1e3:.1f} mV, sigma {sigma * 1e3:.1f} mV, 4 n U_T {floor * 1e3:.1f} mV; "
                        f"{below} of {n} samples below the floor (95% upper bound {upper95(below, n):.1%}), {wrong} "
                        f"with a stage the wrong way; least stage {least * 1e3:.1f} mV)"), where


def m_knobs(row: Row, run: Run):
    """The sizes the sizing loop searched in this run's short loop, against those the brief names."""
    _outcomes(run)
    # the style's loops (the pair loop: sizing.knobs.<style>; the unit loop: sizing.knobs.<style>.unit)
    style = row.get("style")
    parts = [v for k, v in run.measures.items() if k == f"sizing.knobs.{style}" or k.startswith(f"sizing.knobs.{style}.")]
    got = sorted({x for v in parts for x in v}) if parts else None
    if got is None:
        return False, f"no sizing loop of the {row.get('style')} style in this run", run.where.get("tests", "-")
    lack = [k for k in row.get("knobs") if k not in got]
    return not lack, (f"tunes {', '.join(got)}" + (f"; not {', '.join(lack)}" if lack else "")), run.where.get("tests", "-")


def m_arcs(row: Row, run: Run):
    """Every arc of every logic cell of the library (every input an output depends on) was driven
    against its table at every corner of its style. The measure: per corner, per cell driven,
    the arcs of its function that were not."""
    from . import cells as library
    from .corners import corners
    _outcomes(run)
    got = run.measures.get("liberty.driven")
    if got is None:
        return False, "no driven-arc check in this run", run.where.get("tests", "-")
    lack = [f"{n}@{c.name}" + (f" ({', '.join(got[c.name][n])})" if n in got.get(c.name, {}) else "")
            for n, s in library.CELLS.items() if s.kind == "logic"
            for c in corners(s.style) if n not in got.get(c.name, {}) or got[c.name][n]]
    return not lack, ("every arc of every logic cell at every corner" if not lack else f"not driven: {', '.join(lack[:8])}"
                      + (f" and {len(lack) - 8} more" if len(lack) > 8 else "")), run.where.get("tests", "-")


def m_check_time(row: Row, run: Run):
    """This run's landing check projected to the library the queued issues grow to (flow_bench.project)."""
    _outcomes(run)
    got = run.measures.get("check.projected")
    if got is None:
        return False, "no projection in this run (its test files' times)", run.where.get("tests", "-")
    v = got["seconds"] / 60
    return _figure(row, v, f"{v:.1f} min at {got['target']} cells (tests {got['now'] / 60:.1f} min for "
                   f"{got['cells']} cells on {got['workers']} worker(s))", run.where.get("tests", "-"))


def m_flow_cost(row: Row, run: Run):
    """The cell flow's wall clock per cell (reports/bench_flow.json, `make bench-flow`) over that of
    the code before (reports/bench_flow_before.json)."""
    from .flow_bench import per_cell
    got = {}
    for k in ("bench_flow", "bench_flow_before"):
        p = run.reports / f"{k}.json"
        if not p.exists():
            raise Unmeasured(f"not built: no reports/{k}.json (`make bench-flow`)")
        got[k] = json.loads(p.read_text())
    now, before = got["bench_flow"], got["bench_flow_before"]
    if now["workers"] != before["workers"]:
        raise Unmeasured(f"reports/bench_flow.json ran on {now['workers']} worker(s), the code before on "
                         f"{before['workers']}: rerun `taskset -c 0,1 make bench-flow`")
    r = per_cell(now) / per_cell(before)
    return _figure(row, r, f"{r:.2f} ({per_cell(now):.1f} s per cell at {now['commit']} vs {per_cell(before):.1f} s "
                   f"at {before['commit']}, {now['workers']} workers)", "reports/bench_flow.json")


VIEWS = ("lef", "verilog", "liberty", "datasheet", "spice")


def m_views(row: Row, run: Run):
    """Every cell of the library has the view in lib/ (committed, and checked equal to a regeneration
    by the tests this row names)."""
    from . import cells as library
    from .corners import corners
    lib = run.lib
    view = row.get("view")
    lack = []
    if view == "lef":
        from .views.lef import parse
        p = lib / "lef" / "acscl.lef"
        macros = parse(p.read_text()) if p.exists() else {}
        lack = [n for n in library.CELLS if n not in macros]
    elif view == "verilog":
        from .views.verilog import BEGIN
        lack = [n for n, s in library.CELLS.items() if not (lib / "verilog" / f"{n}.v").exists()
                or (s.kind == "logic" and BEGIN not in (lib / "verilog" / f"{n}.v").read_text())]
    elif view == "liberty":
        from .char.liberty import blocks, lib_name
        files = {}
        for n, s in library.CELLS.items():
            for c in corners(s.style):
                p = lib / f"{lib_name(c)}.lib"
                if c.name not in files:
                    files[c.name] = set(blocks(p.read_text())) if p.exists() else set()
                if n not in files[c.name]:
                    lack.append(f"{n}@{c.name}")
    elif view == "datasheet":
        lack = [n for n in library.CELLS if not (lib / "datasheets" / f"{n}.md").exists()]
    elif view == "spice":
        lack = [n for n in library.CELLS if not (lib / "spice" / f"{n}.spice").exists()]
    if lack:
        return False, f"missing for {', '.join(lack[:8])}" + (f" and {len(lack) - 8} more" if len(lack) > 8 else ""), "lib/"
    if not row.get("tests"):
        return True, "every cell", "lib/"
    ok, txt, where = m_tests(row, run)
    return ok, (f"every cell; {txt}" if ok else txt), f"lib/; {where}"


def untracked(rel: str) -> tuple[list[str], list[str]]:
    """Every file under a folder of the repository (relative paths), and those git does not track."""
    d = ROOT / rel
    files = sorted(str(p.relative_to(ROOT)) for p in d.rglob("*") if p.is_file()) if d.is_dir() else []
    p = subprocess.run(["git", "ls-files", "-z", "--", rel], cwd=ROOT, capture_output=True, text=True, check=True)
    tracked = set(p.stdout.split("\0"))
    return files, [f for f in files if f not in tracked]


def m_tracked(row: Row, run: Run):
    """A folder of the repository holds files, every one tracked by git."""
    files, loose = untracked(row.get("dir"))
    if not files:
        return False, f"not built: no files under {row.get('dir')}", row.get("dir")
    return not loose, (f"{len(files)} files, all tracked" if not loose else f"untracked: {', '.join(loose[:6])}"), row.get("dir")


def m_sizing_reports(row: Row, run: Run):
    from .size.space import SIZED
    lack = [n for n in SIZED if not (run.reports / "sizing" / f"{n}.md").exists()]
    return not lack, ("every sized cell" if not lack else f"no report for {', '.join(lack)}"), "reports/sizing/"


BUILDERS = {
    "none": m_none, "cell": m_cell, "cells": m_cells, "records": m_records, "tests": m_tests,
    "fault": m_fault, "record": m_record, "kit_width": m_kit_width, "kit_delay": m_kit_delay,
    "kit_leakage": m_kit_leakage, "report": m_report, "stscl_pdp": m_stscl_pdp, "stscl_delay": m_stscl_delay,
    "knobs": m_knobs, "arcs": m_arcs, "views": m_views, "tracked": m_tracked, "sizing_reports": m_sizing_reports,
    "check_time": m_check_time, "flow_cost": m_flow_cost, "stscl_mismatch": m_stscl_mismatch, "floor": m_floor,
    "stscl_chain": m_stscl_chain,
}
FIGURES = ("record", "kit_width", "kit_delay", "kit_leakage", "stscl_pdp", "stscl_delay", "check_time", "flow_cost",
           "stscl_mismatch", "stscl_chain")
# the fields each measure needs, checked before anything is measured
NEEDS = {"cell": ("cell",), "cells": ("cells",), "records": ("check",), "tests": ("tests",), "fault": ("fault",),
         "record": ("cell", "field"), "kit_width": ("cell", "kit_cell"), "kit_delay": ("cell",),
         "kit_leakage": ("cell",), "report": ("report",), "stscl_pdp": ("cell",), "stscl_delay": ("cell", "corner"),
         "knobs": ("style", "knobs"), "views": ("view",), "tracked": ("dir",),
         "stscl_mismatch": ("cell", "sigmas", "samples"), "floor": ("cell",),
         "stscl_chain": ("cell", "corner", "sigmas", "samples")}


def check_row(row: Row) -> None:
    """The row names a measurement that exists, with the fields it needs (BriefError otherwise)."""
    if row.measure not in BUILDERS:
        raise BriefError(row.id, "measure", f"no measurement named {row.measure!r}; known: {', '.join(BUILDERS)}")
    for f in NEEDS.get(row.measure, ()):
        if row.get(f) in (None, "", []):
            raise BriefError(row.id, f, f"measure {row.measure!r} needs it")
    if row.measure in FIGURES:
        if row.get("min") is None and row.get("max") is None:
            raise BriefError(row.id, "max", "a figure needs a target (min, max or both)")
        if not row.get("step"):
            raise BriefError(row.id, "step", "a figure needs the step its value is resolved to")
    if row.measure == "records" and row.get("check") not in RECORD_CHECKS:
        raise BriefError(row.id, "check", f"one of {', '.join(RECORD_CHECKS)}")
    if row.measure == "report" and row.get("report") not in _report_hashes():
        raise BriefError(row.id, "report", f"no report with a spec hash named {row.get('report')!r}")
    if row.measure == "views" and row.get("view") not in VIEWS:
        raise BriefError(row.id, "view", f"one of {', '.join(VIEWS)}")


def target(row: Row) -> str:
    if row.measure in FIGURES:
        return target_text(row)
    if row.measure == "knobs":
        return "tunes " + ", ".join(row.get("knobs"))
    return {"cell": "clean (DRC both decks and contexts, LVS, simulation at every corner)",
            "cells": "every cell clean", "fault": "caught by name", "tests": "passes in this run",
            "none": "built and measured", "records": "every cell of the library", "views": "every cell has it",
            "arcs": "every arc of every logic cell at every corner", "report": "current spec hash, no entry failing",
            "tracked": "files there, every one tracked", "sizing_reports": "a report per sized cell",
            "floor": "at most one site over its floor"}[row.measure]


def evaluate(rows: list[Row], run: Run) -> list[Verdict]:
    out = []
    for r in rows:
        check_row(r)
        if r.get("tests") and r.measure not in ("tests", "views"):
            raise BriefError(r.id, "tests", "only measures 'tests' and 'views' take test outcomes")
        try:
            met, measured, where = BUILDERS[r.measure](r, run)
        except Unmeasured as e:
            met, measured, where = False, str(e), "-"
        out.append(Verdict(r, bool(met), target(r), measured, where))
    return out


def unmet(rows: list[Row], run: Run) -> list[Verdict]:
    return [v for v in evaluate(rows, run) if not v.met]


def listing(rows: list[Row], run: Run) -> tuple[list[Verdict], str]:
    bad = unmet(rows, run)
    lines = [f"unmet: {len(bad)} of {len(rows)} rows of brief.toml not yet built or met"]
    lines += [f"  {v.line()}" for v in bad]
    return bad, "\n".join(lines)


# ------------------------------------------------------------------ release
def release(version: str, rows: list[Row], run: Run, root: Path = ROOT) -> int:
    """Write the version and a tag, only with an empty list."""
    if not VERSION_RE.match(version or ""):
        print(f"release: VERSION must be x.y.z (digits), got {version!r}", file=sys.stderr)
        return 2
    bad, text = listing(rows, run)
    if bad:
        print(text)
        print(f"release {version} refused: {len(bad)} row(s) of brief.toml are not met", file=sys.stderr)
        return 1
    git = lambda *a: subprocess.run(["git", *a], cwd=root, capture_output=True, text=True)  # noqa: E731
    if git("rev-parse", "-q", "--verify", f"refs/tags/v{version}").returncode == 0:
        print(f"release: tag v{version} exists already", file=sys.stderr)
        return 1
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    if dirty:
        print(f"release: the tree has uncommitted changes:\n{dirty}", file=sys.stderr)
        return 1
    (root / "VERSION").write_text(version + "\n")
    for args in (("add", "VERSION"), ("commit", "-q", "-m", f"Release {version}: every row of brief.toml met"),
                 ("tag", "-a", f"v{version}", "-m", f"acscl {version}")):
        p = git(*args)
        if p.returncode:
            print(f"release: git {' '.join(args)} failed: {p.stderr.strip()}", file=sys.stderr)
            return 1
    print(f"release {version}: VERSION written, tagged v{version}")
    return 0


def main(argv: list[str]) -> int:
    if not argv or argv[0] not in ("unmet", "release"):
        print(__doc__)
        return 2
    try:
        rows = load(BRIEF)
        run = Run.load()
        if argv[0] == "unmet":
            print(listing(rows, run)[1])
            return 0
        return release(argv[1] if len(argv) > 1 else "", rows, run)
    except BriefError as e:
        print(str(e), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
