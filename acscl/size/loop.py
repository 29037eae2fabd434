"""The sizing loop of one cell: a seeded discrete search over the grids of acscl/size/space.py.

Search: round 0 evaluates the start point and INITIAL seeded random grid points; every later
round evaluates the unvisited neighbours of the best candidate so far: one grid step in one
knob, and with two knobs (STSCL) also one step in both, so the search can slide along the
pair's area floor (a diagonal on the W-L grid); it stops when the best's neighbourhood is all visited or the budget of
candidates is spent. A round's candidates run in parallel over the workers; which candidates are
visited depends on the seed, the grids and the results only (not on the number of workers), so
a rerun visits the same candidates in the same order.

Score (lower is better), relative to the start point (index 0):
    S = (t / t0) * (w / w0) ** 0.5 * (a0 / a) ** 0.25
t: the worst delay over every input pin and both edges at the nominal corner (tt 25 C; STSCL at
10 nA), the cell driven by a copy of itself and driving FO4 copies of itself, on the extracted R+C
netlists; w: width in sites; a: access points of the pin with fewest. The Pareto front is over
(t, w, -a)."""
from __future__ import annotations

import json
import os
import random
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import cells as library
from .. import flow
from ..corners import corners
from .evaluate import cached, checks, save, simulate
from .space import allowed, candidate, entry, grid, start
from .table import write as write_sizes

ALPHA, BETA = 0.5, 0.25   # weights of width and access points in the score
INITIAL = 3               # random points besides the start in round 0
NOMINAL = {"cmos": "tt_025C_1v80", "stscl": "tt_025C_0v65_10nA"}


def workers() -> int:
    n = int(os.environ.get("ACSCL_SIZE_WORKERS", "0"))
    return n or len(os.sched_getaffinity(0))


def _tuple(x: dict) -> tuple:
    return tuple(sorted(x.items()))


def _random_points(g: dict, name: str, rng: random.Random, n: int, seen: set) -> list[dict]:
    out, tries = [], 0
    while len(out) < n and tries < 1000:
        tries += 1
        x = {k: rng.choice(v) for k, v in g.items()}
        if allowed(name, x) and _tuple(x) not in seen:
            seen.add(_tuple(x))
            out.append(x)
    return out


def _neighbours(g: dict, name: str, x: dict, seen: set) -> list[dict]:
    knobs = list(g)
    steps = [{k: s} for k in knobs for s in (-1, 1)]
    if len(knobs) == 2:
        steps += [{knobs[0]: a, knobs[1]: b} for a in (-1, 1) for b in (-1, 1)]
    out = []
    for step in steps:
        idx = {k: g[k].index(x[k]) + step.get(k, 0) for k in knobs}
        if all(0 <= i < len(g[k]) for k, i in idx.items()):
            y = {k: g[k][i] for k, i in idx.items()}
            if allowed(name, y) and _tuple(y) not in seen:
                seen.add(_tuple(y))
                out.append(y)
    return out


def score(r: dict, ref: dict) -> float:
    return ((r["delay"] / ref["delay"]) * (r["width_sites"] / ref["width_sites"]) ** ALPHA
            * (min(ref["access_points"].values()) / min(r["access_points"].values())) ** BETA)


def pareto(recs: list[dict]) -> list[dict]:
    def obj(r):
        return (r["delay"], r["width_sites"], -min(r["access_points"].values()))
    ok = [r for r in recs if r.get("scored")]
    return [r for r in ok if not any(all(a <= b for a, b in zip(obj(o), obj(r))) and obj(o) != obj(r) for o in ok)]


def _ensure_neighbours(name: str, build_dir: Path, pool) -> None:
    """The DRC contexts place the library's cells of the style beside the candidate: their layouts
    must be of the library as it is now (redone where a cell's layout was drawn from another spec,
    rule table or generator, or not at all)."""
    style = library.get(name).style
    todo = []
    for c in library.CELLS.values():
        if c.style == style and c.name != name:
            d = flow.cell_dir(c.name, build_dir)
            done = json.loads((d / "layout.json").read_text()) if (d / "layout.json").exists() else {}
            if done.get("stamp") != flow.layout_stamp(c) or not (d / f"{c.name}.gds").exists():
                todo.append(c.name)
    errs = flow.layout_all(todo, build_dir, pool) if todo else {}
    if errs:
        raise RuntimeError("library layouts failed: " + "; ".join(errs.values()))


def run(name: str, build_dir: Path, budget: int = 16, seed: int = 1, n_workers: int | None = None,
        progress=print) -> dict:
    """Size one cell; returns the run record (candidates in visiting order, front, choice, times)."""
    build_dir = Path(build_dir)
    spec = library.get(name)
    n = n_workers or workers()
    g = grid(name)
    rng = random.Random(seed)
    t0 = time.time()
    recs: list[dict] = []
    seen = {_tuple(start(name))}
    sim_runs: list[dict] = []
    with ProcessPoolExecutor(max_workers=n) as pool:
        _ensure_neighbours(name, build_dir, pool)
        t_lib = time.time() - t0
        batch = [start(name)] + _random_points(g, name, rng, INITIAL, seen)
        while batch and len(recs) < budget:
            batch = batch[:budget - len(recs)]
            round_recs = list(pool.map(checks, [name] * len(batch), batch, [str(build_dir)] * len(batch)))
            todo = [r for r in round_recs if r["ok"] and not r.get("scored") and not r.get("cached")]
            if todo:
                sim_runs += _score_batch(name, spec.style, todo, build_dir, pool, n)
            for r in round_recs:
                tag = "cached" if r.get("cached") else f"{r['seconds']:.0f} s"
                why = "" if r["ok"] else f" FAILED {r['failed']['stage']}: {r['failed']['why'][:120]}"
                if r["ok"] and not r.get("scored"):
                    why = " FAILED sim: " + "; ".join(f"{c}: margin {v['margin']}" for c, v in r["sim"].items()
                                                    if not v["pass"])
                progress(f"  [{len(recs) + 1}] {r['x']} ({tag}){why}" + (
                    f" delay {r['delay'] * 1e9:.3g} ns, {r['width_sites']} sites" if r.get("scored") else ""))
                recs.append(r)
            ref = recs[0] if recs[0].get("scored") else None
            scored = [r for r in recs if r.get("scored")]
            if not scored or ref is None:
                break
            for r in scored:
                r["score"] = round(score(r, ref), 4)
            best = min(scored, key=lambda r: r["score"])
            batch = _neighbours(g, name, best["x"], seen)
    wall = time.time() - t0
    scored = [r for r in recs if r.get("scored")]
    front = pareto(recs)
    best = min(scored, key=lambda r: r["score"]) if scored else None
    return {"cell": name, "style": spec.style, "seed": seed, "budget": budget, "workers": n, "grid": g,
            "candidates": recs, "front": [r["key"] for r in front], "choice": best and best["key"],
            "start": recs[0]["key"] if recs else None, "wall": wall, "library_layouts": t_lib,
            "sim_runs": sim_runs, "nominal": NOMINAL[spec.style],
            "corners": [c.name for c in corners(spec.style)]}


def _score_batch(name: str, style: str, todo: list[dict], build_dir: Path, pool, n: int) -> list[dict]:
    """The bench at every corner of the style; candidates split into at most n // corners decks
    per corner (one model load each), so every worker has one deck."""
    cs = [c.name for c in corners(style)]
    chunks = max(1, min(len(todo), n // len(cs)))
    groups = [todo[i::chunks] for i in range(chunks)]
    jobs = [(c, grp) for c in cs for grp in groups]
    runs = list(pool.map(simulate, [name] * len(jobs), [c for c, _ in jobs],
                         [[(r["key"], r["rc"], r["x"]) for r in grp] for _, grp in jobs],
                         [str(build_dir)] * len(jobs)))
    for r in todo:
        r["sim"] = {}
        for run_ in runs:
            if r["key"] in run_["results"]:
                r["sim"][run_["corner"]] = run_["results"][r["key"]]
        nom = r["sim"][NOMINAL[style]]
        r["scored"] = all(v["pass"] for v in r["sim"].values()) and nom["delay"] is not None
        if r["scored"]:
            r["delay"] = nom["delay"]
        save(build_dir, {k: v for k, v in r.items() if k != "cached"})
    return [{k: v for k, v in run_.items() if k != "results"} for run_ in runs]


def write_back(res: dict, build_dir: Path, progress=print) -> bool:
    """Write the choice into the sizes table, then run the cell through the whole check flow;
    if it is not clean the previous entry comes back and nothing is kept."""
    from ..size import table
    name = res["cell"]
    choice = next(r for r in res["candidates"] if r["key"] == res["choice"])
    old = table.table().get(name)
    write_sizes(name, entry(res["style"], choice["x"]))
    library.CELLS[name] = candidate(name, choice["x"])
    rec = flow.check(name, build_dir, progress=progress)
    if rec["clean"]:
        return True
    write_sizes(name, old)
    library.CELLS[name] = candidate(name, start(name))
    progress(f"  {name}: the choice is not clean through check; sizes not written")
    return False
