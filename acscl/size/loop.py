"""The sizing loop of one cell: a seeded discrete search over the grids of acscl/size/space.py.

Search: round 0 evaluates the start point and INITIAL seeded random grid points; every later
round evaluates the unvisited neighbours of the best candidate so far: one grid step in one
knob, and with two knobs (STSCL) also one step in both, so the search can slide along the
pair's area (a diagonal on the W-L grid); it stops when the best's neighbourhood is all visited or
the budget of candidates is spent. A round's candidates run in parallel over the workers; which
candidates are visited depends on the seed, the grids and the results only (not on the number of
workers), so a rerun visits the same candidates in the same order.

Yield (STSCL): a smaller pair is faster for the stage that drives it and has a larger input offset,
which meets its driver's worst swing in a chain. A candidate that passes the bench goes through
the Monte Carlo chain of reports/stscl_mismatch (char/mismatch.py, chain mode: SIM.mc_chain_stages
copies of the candidate in series, each its own draw, on the sample's mismatched replica-bias cell)
at every STSCL corner, SAMPLES samples each, with the floor 4 n U_T of the candidate's own pair. It
is scored only when its chain meets the figure as the unit loop judges it (verdicts.unit_yield:
mean - 3 sigma of the least stage, less one standard error, above the floor, and no sample below
the floor or resolving the wrong way, at every corner); otherwise it is listed with where it
missed. While none is scored, the best is the measured candidate with the greatest margin, so
the search climbs towards yield first.

Score (lower is better), relative to the start point (or the first candidate that passed the bench):
    S = (t / t0) * (w / w0) ** 0.5 * (a0 / a) ** 0.25
t: the worst delay over every input pin and both edges at the nominal corner (tt 25 C; STSCL at
10 nA), the cell driven by a copy of itself and driving FO4 copies of itself, on the extracted R+C
netlists; w: width in sites; a: access points of the pin with fewest. The Pareto front is over
(t, w, -a) among the scored."""
from __future__ import annotations

import dataclasses
import json
import os
import random
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import cells as library
from .. import flow
from ..char import mismatch
from ..char.devices import slope_factor
from ..corners import corners
from ..verify import verdicts
from .evaluate import checks, save, simulate
from .space import candidate, entry, grid, start
from .table import write as write_sizes

ALPHA, BETA = 0.5, 0.25   # weights of width and access points in the score
INITIAL = 3               # random points besides the start in round 0
NOMINAL = {"cmos": "tt_025C_1v80", "stscl": "tt_025C_0v65_10nA"}
SAMPLES = 40              # Monte Carlo samples per corner of an STSCL candidate's chain (and of the unit loop's figures)
MC_SEED = 1               # base of the Monte Carlo decks' seeds: every candidate sees the same draws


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
        if _tuple(x) not in seen:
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
            if _tuple(y) not in seen:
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


def _chain_yield(name: str, r: dict, build_dir: Path, shared: mismatch.Shared, n: int, samples: int) -> dict:
    """The candidate's chain under mismatch at every STSCL corner (char/mismatch.py, chain mode), from
    its own extracted netlist, and the unit loop's verdict on it (verdicts.unit_yield). The floor is
    4 n U_T with n of the candidate's pair (a smaller pair has a larger n)."""
    d = Path(r["rc"]).parent.parent
    root = d / "mismatch"
    shutil.rmtree(root, ignore_errors=True)
    # measure_all reads a cell's netlist from <build>/cells/<cell>/ext_rc: the candidate's, in a build of its own
    rc = flow.cell_dir(name, root / "build") / "ext_rc" / f"{name}.spice"
    rc.parent.mkdir(parents=True)
    shutil.copyfile(r["rc"], rc)
    cs = corners("stscl")
    log = root / "tools.log"
    slope = {c.name: slope_factor(c, r["x"]["pair_w"], r["x"]["pair_l"], root / "fit" / c.name, log)["n"] for c in cs}
    mc = mismatch.measure_all([name], cs, samples, MC_SEED, root, root / "build", n, modes=("chain",),
                              progress=lambda m: None, shared=dataclasses.replace(shared, n=slope))
    return chain_verdict(name, mc["entries"], samples, [c.name for c in cs])


def chain_verdict(name: str, entries: list[dict], samples: int, corner_names: list[str]) -> dict:
    """The chain entries of a mismatch run (one per corner) judged as the unit loop judges them
    (verdicts.unit_yield), with the least margin (mean - 3 sigma over the floor) and where. A
    corner of corner_names without its entry stops the verdict."""
    got = [e["corner"] for e in entries if e["mode"] == "chain"]
    if sorted(got) != sorted(corner_names):
        raise verdicts.VerdictError(name, "yield", "chain corners", f"measured {got}, expected {corner_names}")
    figs = {f"{name}:chain@{e['corner']}": {"three_sigma": e["three_sigma"], "floor": e["floor"],
                                            "sigma": (e.get("chain") or {}).get("sigma"),
                                            "below_floor": e.get("below_floor_count")}
            for e in entries if e["mode"] == "chain"}
    met, lower, lower_at, below = verdicts.unit_yield(name, figs, samples)
    margin = {k: v["three_sigma"] / v["floor"] for k, v in figs.items()}
    at = min(margin, key=margin.get)
    return {"samples": samples, "mc": figs, "met": met, "lower": lower, "lower_at": lower_at, "below": below,
            "margin": margin[at], "margin_at": at}


def yield_text(y: dict) -> str:
    """A measured chain's figure: its least margin and where, and each term of the verdict it misses."""
    out = [f"margin {y['margin']:.2f} at {y['margin_at'].split('@')[1]}"]
    if not y["lower"] > 1:
        out.append(f"less its error {y['lower']:.2f}, not above 1, at {y['lower_at'].split('@')[1]}")
    out += [f"{k} samples below 4 n U_T at {w.split('@')[1]}" for w, k in y["below"].items()]
    return "; ".join(out)


def leader(recs: list[dict]) -> dict | None:
    """The search's best so far: the lowest score among the scored; while none is scored, the
    candidate that passed the bench with the greatest chain margin (less its error)."""
    scored = [r for r in recs if r.get("scored")]
    if scored:
        return min(scored, key=lambda r: r["score"])
    measured = [r for r in recs if r.get("yield")]
    return max(measured, key=lambda r: r["yield"]["lower"]) if measured else None


def run(name: str, build_dir: Path, budget: int = 16, seed: int = 1, n_workers: int | None = None,
        progress=print, samples: int = SAMPLES) -> dict:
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
    shared, benched, ref = None, [], None
    with ProcessPoolExecutor(max_workers=n) as pool:
        _ensure_neighbours(name, build_dir, pool)
        t_lib = time.time() - t0
        batch = [start(name)] + _random_points(g, name, rng, INITIAL, seen)
        while batch and len(recs) < budget:
            batch = batch[:budget - len(recs)]
            round_recs = list(pool.map(checks, [name] * len(batch), batch, [str(build_dir)] * len(batch)))
            todo = [r for r in round_recs if r["ok"] and "bench" not in r]
            if todo:
                sim_runs += _score_batch(name, spec.style, todo, build_dir, pool, n)
            for r in round_recs:
                if spec.style == "stscl" and r.get("bench") and (r.get("yield") or {}).get("samples") != samples:
                    if shared is None:
                        shared = mismatch.prepare(build_dir / "sizing" / name / "mc_shared", build_dir,
                                                  corners("stscl"), samples, MC_SEED, pool)
                    r["yield"] = _chain_yield(name, r, build_dir, shared, n, samples)
                r["scored"] = bool(r.get("bench")) and (spec.style == "cmos" or r["yield"]["met"])
                if r["ok"]:
                    save(build_dir, {k: v for k, v in r.items() if k not in ("cached", "score")})
                tag = "cached" if r.get("cached") else f"{r['seconds']:.0f} s"
                why = "" if r["ok"] else f" FAILED {r['failed']['stage']}: {r['failed']['why'][:120]}"
                if r["ok"] and not r.get("bench"):
                    why = " FAILED sim: " + "; ".join(f"{c}: margin {v['margin']}" for c, v in r["sim"].items()
                                                    if not v["pass"])
                elif r.get("yield") and not r["scored"]:
                    why = " MISSED chain yield: " + yield_text(r["yield"])
                progress(f"  [{len(recs) + 1}] {r['x']} ({tag}){why}" + (
                    f" delay {r['delay'] * 1e9:.3g} ns, {r['width_sites']} sites" if r.get("bench") else ""))
                recs.append(r)
            benched = [r for r in recs if r.get("bench")]
            if not benched:
                break
            ref = benched[0]
            for r in benched:
                r["score"] = round(score(r, ref), 4)
            batch = _neighbours(g, name, leader(recs)["x"], seen)
    wall = time.time() - t0
    scored = [r for r in recs if r.get("scored")]
    front = pareto(recs)
    best = min(scored, key=lambda r: r["score"]) if scored else None
    return {"cell": name, "style": spec.style, "seed": seed, "budget": budget, "workers": n, "grid": g,
            "candidates": recs, "front": [r["key"] for r in front], "choice": best and best["key"],
            "start": recs[0]["key"] if recs else None, "reference": ref and ref["key"],
            "wall": wall, "library_layouts": t_lib, "sim_runs": sim_runs, "nominal": NOMINAL[spec.style],
            "corners": [c.name for c in corners(spec.style)], "samples": samples if spec.style == "stscl" else None}


def _score_batch(name: str, style: str, todo: list[dict], build_dir: Path, pool, n: int) -> list[dict]:
    """The bench at every corner of the style; candidates split into at most n // corners decks
    per corner (one model load each), so every worker has one deck. A candidate passes the bench
    (bench) when every corner passes and the nominal corner gives a delay."""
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
        r["bench"] = all(v["pass"] for v in r["sim"].values()) and nom["delay"] is not None
        if r["bench"]:
            r["delay"] = nom["delay"]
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
