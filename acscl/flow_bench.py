"""`make bench-flow`: the whole cell flow timed from an empty build folder, run as `make` and the
landing check run it (flow.check_all over a pool of one worker per core given), and where its
time goes. Per stage: cell-seconds, and each tool's runs split into starting (a null run of that
tool, timed here: Magic with the kit's rc file, the kit's KLayout deck on an empty layout, ngspice
loading a corner's models) and working; what is left of a stage is our own Python. Writes
reports/bench_flow.json and the cell-flow part of reports/time.md, beside the reference
measurement of the code before (reports/bench_flow_before.json, made by the same analysis)."""
from __future__ import annotations

import json
import os
import re
import shutil
import statistics
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import gdstk

from . import cells as library
from .flow import STAGES, check_all
from .layout.geom import write_gds
from .tech import LAYERS
from .corners import corners
from .verify import klayout_drc, magic, sim
from .verify.tools import logged

TARGET_CELLS = 70          # the library the queued issues grow to
CHECK_LIMIT = 30 * 60      # the landing check's goal on 2 cores at TARGET_CELLS (s)
NULL_RUNS = 3              # null runs per tool; their median is its start
# Test files whose time grows with the number of cells (each checks, views, characterizes or
# places every cell); the others run a fixed set of cases.
PER_CELL_FILES = ("tests/test_04_cells.py", "tests/test_06_views.py", "tests/test_07_liberty.py",
                  "tests/test_09_block.py", "tests/test_10_kitxor.py")
# A tool run's stage (and DRC context, where a run checks one) from its folder under the build.
_WHERE = [
    (re.compile(r"^cells/[^/]+/netlist/"), "netlist"),
    (re.compile(r"^cells/[^/]+/drc/(?:(lone|taps|array)/)?(?:magic|klayout)$"), "drc"),
    (re.compile(r"^drc/sheet_\d+/(?:magic|klayout)$"), "drc"),
    (re.compile(r"^cells/[^/]+/ext_(?:lvs|rc)$"), "extract"),
    (re.compile(r"^cells/[^/]+/lvs$"), "lvs"),
    (re.compile(r"^cells/[^/]+/sim(?:/|$)"), "sim"),
]


def stage_of(folder: str) -> str:
    for rx, stage in _WHERE:
        if rx.search(folder):
            return stage
    return "other"


def tool_runs(build_dir: Path) -> dict[str, dict[str, dict]]:
    """Every tool run logged under build_dir: runs and seconds per stage and tool."""
    root = Path(build_dir).resolve()
    out: dict[str, dict[str, dict]] = {}
    for log in sorted(root.rglob("tools.log")):
        for e in logged(log):
            rel = e.folder.resolve().relative_to(root).as_posix() if e.folder.resolve().is_relative_to(root) else str(e.folder)
            t = out.setdefault(stage_of(rel), {}).setdefault(e.tool, {"runs": 0, "seconds": 0.0})
            t["runs"] += 1
            t["seconds"] = round(t["seconds"] + e.seconds, 1)
    return out


def start_costs(wd: Path) -> dict[str, float]:
    """Seconds to start each tool and do nothing (median of NULL_RUNS), as the flow starts it."""
    wd = Path(wd)
    log = wd / "tools.log"
    empty = gdstk.Cell("acscl_empty")
    empty.add(gdstk.rectangle((0, 0), (1, 1), layer=LAYERS["prBoundary"][0], datatype=LAYERS["prBoundary"][1]))
    write_gds(wd / "empty.gds", [empty])
    deck = sim._header(corners("cmos")[0], []) + "V1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    runs = {"magic": lambda k: magic._magic("", wd / f"magic{k}", log),
            "klayout": lambda k: klayout_drc.run_deck(wd / "empty.gds", empty.name, wd / f"klayout{k}", log),
            "ngspice": lambda k: sim.ngspice(deck, wd / f"ngspice{k}", log, "null")}
    out = {}
    for tool, go in runs.items():
        secs = []
        for k in range(NULL_RUNS):
            t = time.perf_counter()
            go(k)
            secs.append(time.perf_counter() - t)
        out[tool] = round(statistics.median(secs), 2)
    return out


def run(build_dir: Path, progress=print) -> dict:
    """The cell flow of the whole library from an empty build_dir; the measurement."""
    build_dir = Path(build_dir)
    shutil.rmtree(build_dir, ignore_errors=True)
    names = list(library.CELLS)
    workers = len(os.sched_getaffinity(0))
    progress(f"acscl: bench-flow: {len(names)} cells on {workers} worker(s), from an empty {build_dir}")
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=workers) as ex:
        recs, wall = check_all(names, build_dir, ex, workers, progress=progress,
                               on_record=lambda r, i: progress(f"[{i}/{len(names)}] {r['name']} "
                                                               f"{'clean' if r['clean'] else 'NOT CLEAN'}"))
    wall["total"] = time.time() - t0
    progress("acscl: bench-flow: timing each tool's null run")
    return measurement(recs, wall, workers, build_dir, start_costs(build_dir / "null"))


def measurement(recs: list[dict], wall: dict, workers: int, build_dir: Path, starts: dict) -> dict:
    runs = tool_runs(build_dir)
    stages = {}
    for s in STAGES:
        secs = sum((r.get("times") or {}).get(s, 0) for r in recs)
        tools = runs.get(s, {})
        stages[s] = {"cell_seconds": round(secs, 1), "tools": tools,
                     "starting": round(sum(t["runs"] * starts.get(k, 0.0) for k, t in tools.items()), 1)}
    return {"commit": commit(), "cells": len(recs), "clean": sum(r["clean"] for r in recs), "workers": workers,
            "wall": {k: None if v is None else round(v, 1) for k, v in wall.items()}, "start": starts, "stages": stages}


def commit() -> str:
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                       cwd=Path(__file__).resolve().parent.parent)
    return p.stdout.strip() or "unknown"


def made_by(command: str) -> str:
    """The sentence a report names its run with: the command, the commit, and whether tracked files
    outside reports/ (which the commands themselves rewrite) differed from it."""
    p = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports"],
                       capture_output=True, text=True, cwd=Path(__file__).resolve().parent.parent)
    return f"Made by `{command}` at commit {commit()}" + (" with uncommitted changes" if p.stdout.strip() else "") + "."


def per_cell(m: dict) -> float:
    """Wall seconds of the cell flow per cell on the measurement's workers."""
    return m["wall"]["total"] / m["cells"]


def project(file_seconds: dict[str, float], cells: int, target: int = TARGET_CELLS) -> float:
    """A landing check's time at `target` cells from one at `cells`: the files of PER_CELL_FILES
    grow in proportion, the others stay."""
    return sum(v * (target / cells if f in PER_CELL_FILES else 1.0) for f, v in file_seconds.items())


def table(m: dict) -> list[str]:
    lines = ["| stage | cell-seconds | tool runs | runs per cell | starting tools (s) | tools working (s) | our Python (s) |",
             "|---|---|---|---|---|---|---|"]
    for s in [s for s in STAGES if s in m["stages"]]:
        v = m["stages"][s]
        runs = sum(t["runs"] for t in v["tools"].values())
        tool_s = sum(t["seconds"] for t in v["tools"].values())
        who = ", ".join(f"{k} {t['runs']}" for k, t in sorted(v["tools"].items()))
        lines.append(f"| {s} | {v['cell_seconds']:.0f} | {runs}{f' ({who})' if who else ''} | {runs / m['cells']:.1f} | "
                     f"{min(v['starting'], tool_s):.0f} | {max(tool_s - v['starting'], 0):.0f} | "
                     f"{max(v['cell_seconds'] - tool_s, 0):.0f} |")
    return lines


def markdown(after: dict, before: dict | None, tests: dict | None) -> str:
    w = after["workers"]
    lines = ["## The cell flow (`make bench-flow`)", "",
             f"The whole library from an empty build on {w} worker(s), one per core given (`taskset -c 0,1 make "
             "bench-flow` gives the 2-core figure), run as `make` and the landing check run it: every layout, "
             "then DRC on one sheet per worker, then each cell's extraction, LVS and simulation. Starting a "
             "tool is its null run timed here (Magic with the kit's rc file; the kit's KLayout deck on an empty "
             "layout; ngspice loading a corner's models), times its runs; the rest of a tool's time is working; "
             "what a stage spends outside tools is our Python.", ""]
    rows = [("before", before), ("after", after)] if before else [("now", after)]
    lines += ["| | commit | cells | workers | layouts (s) | DRC (s) | other stages (s) | cell flow (s) | per cell (s) | "
              f"cell flow at {TARGET_CELLS} cells (s) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for label, m in rows:
        wl = m["wall"]
        drc = wl.get("drc")
        lines.append(f"| {label} | {m['commit']} | {m['cells']} | {m['workers']} | {wl['layouts']:.0f} | "
                     f"{'with the others' if drc is None else f'{drc:.0f}'} | {wl['checks']:.0f} | {wl['total']:.0f} | "
                     f"{per_cell(m):.1f} | {per_cell(m) * TARGET_CELLS:.0f} |")
    if before:
        lines += ["", f"Cost per cell: {per_cell(before):.1f} s before, {per_cell(after):.1f} s after "
                  f"({per_cell(before) / per_cell(after):.1f}x less)."]
    lines += [f"{label.capitalize()}: {m['note']}." for label, m in rows if m.get("note")]
    for label, m in rows:
        st = ", ".join(f"{k} {v:.2f} s" for k, v in m["start"].items())
        drc = m["stages"]["drc"]["tools"]
        ctx = 3 * m["cells"]
        lines += ["", f"### {label.capitalize()} ({m['commit']}): where the time goes", "",
                  f"A tool's start: {st}. DRC: {ctx} contexts (3 per cell), "
                  + ", ".join(f"{drc[k]['runs']} {k} runs ({ctx / drc[k]['runs']:.1f} contexts a run)"
                              for k in ("magic", "klayout") if drc.get(k, {}).get("runs")) + ".", ""] + table(m)
    if tests:
        fs = tests["file_seconds"]
        now = sum(fs.values())
        at = project(fs, tests["cells"])
        lines += ["", f"### The landing check at {TARGET_CELLS} cells", "",
                  f"From the test run of {tests['commit']} on {tests['workers']} worker(s) ({tests['cells']} cells, "
                  f"tests {now:.0f} s): the files that grow with the library ({', '.join(PER_CELL_FILES)}) scaled by "
                  f"{TARGET_CELLS}/{tests['cells']}, the others as they are: **{at / 60:.1f} min** at {TARGET_CELLS} "
                  f"cells ({'within' if at <= CHECK_LIMIT else 'PAST'} the {CHECK_LIMIT // 60}-minute goal).", "",
                  "| test file | s | grows with cells |", "|---|---|---|"]
        lines += [f"| {f} | {v:.0f} | {'yes' if f in PER_CELL_FILES else 'no'} |" for f, v in sorted(fs.items())]
    return "\n".join(lines) + "\n"


def main(build_dir: Path, reports: Path, progress=print) -> Path:
    after = run(build_dir / "bench-flow", progress)
    _write(reports / "bench_flow.json", json.dumps(after, indent=1, sort_keys=True) + "\n")
    return render(build_dir, reports)


def render(build_dir: Path, reports: Path) -> Path:
    """reports/time.md's cell-flow part from reports/bench_flow*.json and the last `make test`."""
    after = json.loads((reports / "bench_flow.json").read_text())
    before_p = reports / "bench_flow_before.json"
    before = json.loads(before_p.read_text()) if before_p.exists() else None
    from .brief import measured_dir
    from .report import write_section
    p = measured_dir(build_dir) / "tests.json"
    tests = json.loads(p.read_text()) if p.exists() else None
    tests = tests if tests and tests.get("file_seconds") else None
    return write_section(reports / "time.md", "bench-flow", markdown(after, before, tests))


def _write(p: Path, text: str) -> None:
    tmp = p.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(p)
