"""python -m acscl size CELL [--budget N] [--seed S] [--workers N] [--write]
python -m acscl bench-size [CELL] [--budget N]

size: the sizing loop of one cell (or 'all': every cell the loop sizes; 'stscl': its STSCL gates); writes
reports/sizing/<cell>.md. --write puts the choice into acscl/cells/sizes.json, but keeps it only
when the cell then passes the whole check flow.
bench-size: the loop from an empty cache in a folder of its own (default acscl_scl__ao22_1),
written to reports/sizing/bench.md: candidates per minute and where the time went."""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from pathlib import Path

from .. import cells as library
from .loop import run, workers, write_back
from .report import time_split, write
from .space import SIZED

REPORTS = Path("reports") / "sizing"


def _args(argv: list[str], default_cell: str | None):
    ap = argparse.ArgumentParser(prog="acscl size", description=__doc__.split("\n\n")[0])
    ap.add_argument("cell", nargs="?", default=default_cell)
    ap.add_argument("--budget", type=int, default=16)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--write", action="store_true")
    a = ap.parse_args(argv)
    if a.cell is None:
        ap.error("name a cell")
    return a


def size(argv: list[str], build_dir: Path) -> int:
    a = _args(argv, None)
    names = {"all": list(SIZED), "stscl": [n for n in SIZED if library.get(n).style == "stscl"]}.get(a.cell, [a.cell])
    for n in names:
        if n not in library.CELLS or n not in SIZED:
            print(f"acscl: the loop sizes {', '.join(SIZED)} (not {n!r})", file=sys.stderr)
            return 2
    rc = 0
    for n in names:
        print(f"acscl size {n}: budget {a.budget}, seed {a.seed}, {a.workers or workers()} workers", flush=True)
        res = run(n, build_dir, a.budget, a.seed, a.workers, progress=lambda m: print(m, flush=True))
        if a.write and res["choice"]:
            res["written"] = write_back(res, build_dir, progress=lambda m: print(m, flush=True))
            rc |= 0 if res["written"] else 1
        print(f"acscl: wrote {write(res, REPORTS)} ({res['wall']:.0f} s)", flush=True)
        if not res["choice"]:
            rc = 1
    return rc


def bench(argv: list[str], build_dir: Path) -> int:
    a = _args(argv, "acscl_scl__ao22_1")
    bd = Path(build_dir) / "bench-size"
    shutil.rmtree(bd / "sizing", ignore_errors=True)
    t0 = time.time()
    res = run(a.cell, bd, a.budget, a.seed, a.workers, progress=lambda m: print(m, flush=True))
    wall = time.time() - t0
    loop_wall = wall - res["library_layouts"]
    split = time_split(res)
    total = sum(split.values())
    n = len(res["candidates"])
    L = ["# Sizing loop benchmark", "",
         f"`make bench-size`: the loop of {a.cell} from an empty cache (budget {a.budget}, seed {a.seed}) on "
         f"{res['workers']} workers. Layouts of the library cells the DRC contexts place beside the candidate "
         f"are made first ({res['library_layouts']:.0f} s, not part of the loop; reused across loops).", "",
         f"- candidates: {n} in {loop_wall:.0f} s of loop wall time: {60 * n / loop_wall:.2f} candidates per minute",
         f"- ngspice: {len(res['sim_runs'])} runs, one model load each, for {sum(s['batch'] for s in res['sim_runs'])}"
         " candidate-corners", "", "| where | worker-seconds | share |", "|---|---|---|"]
    L += [f"| {k} | {v} | {100 * v / total:.0f}% |" for k, v in split.items()]
    L += ["", f"Worker-seconds {total:.0f} over {loop_wall:.0f} s wall on {res['workers']} workers "
          f"({total / loop_wall / res['workers'] * 100:.0f}% busy).", ""]
    REPORTS.mkdir(parents=True, exist_ok=True)
    p = REPORTS / "bench.md"
    p.write_text("\n".join(L))
    print(f"acscl: wrote {p}: {60 * n / loop_wall:.2f} candidates per minute, loop {loop_wall:.0f} s")
    return 0
