"""reports/cells.json (one record per cell), reports/cells.md (the same records as a table) and
reports/time.md's part for `make` (time per stage against its budget); the spec hash and machine-readable twin of the
reports too long for CI (brief.toml measures its figures from the twins whose hash is current)."""
from __future__ import annotations

import hashlib
import json
from pathlib import Path

from .flow import STAGES
from .flow_bench import CHECK_LIMIT, TARGET_CELLS

# The landing check must end within 30 minutes on 2 cores once the library has its 70 cells; these
# are the per-stage shares of that budget for the cell flow (seconds, wall clock on 2 cores, the
# library grown to flow_bench.TARGET_CELLS). The rest is kept for characterization, sizing, the
# block and the planted faults.
BUDGET = {"netlist": 30, "layout": 400, "drc": 150, "extract": 100, "lvs": 30, "sim": 300}


def write(records: list[dict], out: Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    recs = sorted(records, key=lambda r: (r["style"], r["name"]))
    _atomic(out / "cells.json", json.dumps(recs, indent=1, sort_keys=True) + "\n")
    _atomic(out / "cells.md", table(recs))


def write_times(records: list[dict], wall: dict, workers: int, out: Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    write_section(out / "time.md", "make", times(records, wall, workers))


TIME_TITLE = "# Time\n\nEach part below is rewritten by the command its heading names; the landing check's own time (`.ci/run`) is in reports/ci.md.\n"


def write_section(path: Path, key: str, text: str) -> Path:
    """reports/time.md is written in parts, each by its own command: replace part `key` (or add
    it), keep the others."""
    begin, end = f"<!-- {key} -->", f"<!-- /{key} -->"
    old = path.read_text() if path.exists() else ""
    if not old.startswith(TIME_TITLE):
        old = TIME_TITLE
    part = f"{begin}\n{text.rstrip()}\n{end}"
    if begin in old and end in old:
        new = old[:old.index(begin)] + part + old[old.index(end) + len(end):]
    else:
        new = old.rstrip() + "\n\n" + part + "\n"
    _atomic(path, new)
    return path


def spec_hash(*parts, modules: tuple[str, ...] = ()) -> str:
    """Hash of what a report was made from: the specs, rules and corners it names (their repr) and
    the source of the modules that measure it, so a change to either makes the report stale."""
    h = hashlib.sha256(repr(parts).encode())
    root = Path(__file__).resolve().parent
    for m in modules:
        h.update((root / m).read_bytes())
    return h.hexdigest()[:16]


def twin(md: Path, digest: str, data: dict) -> Path:
    """The machine-readable twin of reports/<name>.md: reports/<name>.json with the spec hash."""
    p = md.with_suffix(".json")
    _atomic(p, json.dumps({"spec_hash": digest, **data}, indent=1, sort_keys=True) + "\n")
    return p


def _atomic(p: Path, text: str) -> None:
    tmp = p.with_suffix(p.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(p)


def _ctx(d: dict | None) -> str:
    if not d:
        return "-"
    return "/".join(str(d.get(c, "-")) for c in ("lone", "taps", "array"))


def table(recs: list[dict]) -> str:
    lines = ["# Cells", "",
             "DRC columns: error count lone / between taps / in the array (lone cells may show only "
             "nwell.4, LU.2, LU.3). Sim: worst margin per corner (CMOS: fraction of the rail beyond "
             "10%/90%; STSCL: |dV|/V_SW beyond 0.8; DC tests as stated in the record). Floor: a cell's "
             "width floor in sites from the rule table alone (acscl/layout/floor.py: contacted poly pitch per "
             "gate, row ends per run of diffusion, width steps, a site column per signal pin; STSCL: the least "
             "over every split of its NMOS devices into the lower row and an upper row beside or between its "
             "nwell islands, the islands side by side with nwell.2a between them when the upper row is empty).", "",
             "| cell | style | sites | floor | access points | Magic DRC | KLayout DRC | LVS | sim | clean |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        ap = ", ".join(f"{k}:{v}" for k, v in sorted((r.get("access_points") or {}).items())) or "-"
        sims = ", ".join(f"{k} {'ok' if v['pass'] else 'FAIL'}" + ("" if v.get("margin") is None else f" {v['margin']}")
                         for k, v in (r.get("sim") or {}).items()) or "-"
        err = f" ({r['error']['stage']}: {r['error']['message'][:80]})" if r.get("error") else ""
        lines.append(f"| {r['name']} | {r['style']} | {r.get('width_sites', '-')} | {r.get('floor_sites') or '-'} | {ap} | "
                     f"{_ctx(r.get('magic_drc_errors'))} | {_ctx(r.get('klayout_drc_errors'))} | "
                     f"{r.get('lvs', '-')} | {sims} | {'yes' if r['clean'] else 'NO' + err} |")
    n = sum(r["clean"] for r in recs)
    lines += ["", f"{n} of {len(recs)} cells clean.", ""]
    return "\n".join(lines)


def times(recs: list[dict], wall: dict, workers: int) -> str:
    """Every stage of `make` by its wall clock on the workers this run had, then the cell flow's
    stages by cell-seconds against their share of the landing check."""
    lines = ["## `make`", "",
             f"Wall clock of every stage of `make` (each reruns from scratch) on {workers} worker(s), one per "
             "core the run was given (`taskset -c 0,1 make` gives the 2-core figure).", "",
             "| stage of `make` | wall clock (s) |", "|---|---|"]
    for k, v in wall.items():
        if k != "total":
            lines.append(f"| {k} | {'not rerun (report current)' if v is None else f'{v:.0f}'} |")
    lines += [f"| **total** | **{wall.get('total', 0):.0f}** |", "",
              "### Cell flow by stage", "",
              f"CPU seconds summed over the {len(recs)} cells (a DRC sheet's seconds shared among its cells), that "
              f"sum over 2 cores, the same grown to {TARGET_CELLS} cells, and the stage's budget there (wall clock "
              f"on 2 cores within the {CHECK_LIMIT // 60}-minute landing check).", "",
              f"| stage | cell-seconds | on 2 cores (s) | at {TARGET_CELLS} cells (s) | budget (s) | within |",
              "|---|---|---|---|---|---|"]
    for s in STAGES:
        tot = sum((r.get("times") or {}).get(s, 0) for r in recs)
        at = tot / 2 * TARGET_CELLS / max(len(recs), 1)
        lines.append(f"| {s} | {tot:.1f} | {tot / 2:.0f} | {at:.0f} | {BUDGET[s]} | {'yes' if at <= BUDGET[s] else 'NO'} |")
    lines += ["", f"Budgets total {sum(BUDGET.values())} s of the {CHECK_LIMIT} s landing check on 2 cores.", ""]
    return "\n".join(lines)


def pin_access(res: dict, out: Path) -> None:
    lines = ["# Pin access: our count beside OpenROAD's", "",
             "Ours: site/track crossings where an mcon and a met1 landing fit DRC-clean (counted on the "
             "layout). OpenROAD: unique access points `pin_access` keeps for the pin with each cell placed "
             "once (pins tied to nets). Agree: OpenROAD finds every point we count, and both find two or more.", "",
             "| cell | pin | ours | OpenROAD | agree |", "|---|---|---|---|---|"]
    for cell in sorted(res):
        for pin, r in sorted(res[cell].items()):
            lines.append(f"| {cell} | {pin} | {r['ours']} | {r['openroad']} | {'yes' if r['agree'] else 'NO'} |")
    bad = sum(not r["agree"] for c in res.values() for r in c.values())
    lines += ["", f"{bad} pin(s) disagree.", ""]
    _atomic(out / "pin_access.md", "\n".join(lines))
