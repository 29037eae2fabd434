"""The STSCL unit loop (`make size-unit`): the load (model, W, L, fingers), the tail finger (W, L) and the
swing V_SW that every STSCL gate and the replica-bias cell share, the replica-bias cell's
amplifier mirror (W, L, fingers per side) and number of replica loads in parallel, and the input
pair (W, L) of every gate without one of its own.

One VBN and one VBP serve a row, set by the replica from its own tail and load copies, so these
sizes are one choice for the library (the "unit"), not per cell. The pair's gate capacitance is
the previous stage's load, so it is a knob here too: a candidate with a pair other than the
committed unit's puts every gate on it (the gates' own pairs, which the pair loop (loop.py) sized
against the committed unit, are set aside, and leave the table when such a unit is written).
The loads carry most of a gate's swing variance under mismatch (reports/stscl_mismatch), so the
unit is where yield is bought, against output capacitance (delay), headroom (VBP in range at
0.65 V) and width. The bias cell's mirror and replica load move every gate's swing of a row at once
(the bias cell alone mismatched: swing sigma 19-36 mV), so they are knobs too (the mirror's size and
fingers, the count of replica loads in parallel); the converter's mirror is not.

Search: as the pair loop (round 0: the starts (starts()) and INITIAL seeded random grid points; then the
unvisited one-step neighbours of the best so far), over the grids below, until the budget of
candidates is spent or the best's neighbourhood is visited. Best: the lowest score among the
scored; while none is scored, the greatest 3-sigma margin among the measured, so the search climbs
towards yield first.

A candidate: the bias cell and SET rebuilt with its unit go through the cell flow as `make` runs it
(netlist, layout, both DRC decks in the three contexts, extraction, LVS, simulation at every
corner with the candidate's bias cell in the loop). Then, with that bias cell in the loop, the
sizing bench (size/bench.py) gives each gate's FO4 delay and settled swing at every corner, and
the Monte Carlo bench of reports/stscl_mismatch (char/mismatch.py, loop mode: every gate and its
own bias copy mismatched; chain mode: four stages of each gate in series, each its own draw, so a
stage's offset meets its driver's swing) gives mean - 3 sigma of the swing (of a chain: of its
least stage) against 4 n U_T, and the count of samples whose swing is below 4 n U_T (of a chain:
with a stage below it or resolving the wrong way), from SAMPLES samples per gate and corner, each
gate judged alone and in its chain. A candidate that
fails a check, or whose 3-sigma margin less its sampling error (one standard error of mean - 3
sigma) is not above 1 at every gate and corner (missed, or not decided by SAMPLES samples), or
that has any sample below 4 n U_T at any gate and corner (the swing is skewed towards low values
at ss, so mean - 3 sigma can read better than the samples), is listed with the reason, where and
how many, and not scored.

Score (lower is better), relative to the start (or the first measured candidate):
    S = (t / t0) * (w / w0) ** ALPHA * (a0 / a) ** BETA
t: the mean over SET's gates of each gate's worst FO4 delay at the nominal corner; w: SET's width
in sites; a: access points of the worst pin of SET. The Pareto front is over (t, w, -3-sigma
margin); PDP (VDD I_SS t) stands beside it."""
from __future__ import annotations

import contextlib
import dataclasses
import hashlib
import json
import math
import os
import random
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from .. import cells as library
from .. import flow
from .. import corners as cornerset
from .. import tech
from ..cells.stscl import bias_mirror
from ..char import mismatch
from ..tech import GRID, SIM, TEMPLATE
from ..verilog import expected, vectors
from ..verify import verdicts
from ..verify.tools import ToolError
from . import table
from .bench import run_batch
from .loop import SAMPLES  # Monte Carlo samples per gate and corner (the report runs mismatch.SAMPLES)
from .report import _knobs, _ns
from .space import _code_hash

GRIDS = {
    "load_model": ("pfet_01v8", "pfet_01v8_hvt"),
    # What the islands hold. A gate's loads stand in islands turned up the row (W across it, any W;
    # L up the row, at most 0.24: at 0.245 the island comes within difftap.9 of the NMOS row, so a
    # gate with a longer load is drawn in one row, wider; above 0.21 its ntap comes within licon.14
    # of the channel's lower poly-contact row, and a placement with a tail gate's VBN pad there is
    # passed over, generate._clear_of_taps). The bias cell's replica load and
    # fromcmos_1's loads stand in islands across the row, which hold W 0.66 at most (the VBP
    # contact licon.9 above the pdiff, difftap.8 to the island top). Two fingers of W / 2 in one
    # island across the row were drawn in a trial (scratch runs at 2fd1096): the bias cell routed
    # at 1.1 x 0.15 (33 sites) but not at 1.3 x 0.24, and fromcmos_1 found no channel routing at
    # W 1.1 or 1.3 in 612 placements (its inverter's island stands over an output's drain
    # column); every STSCL cell stands in each candidate's DRC array context, so W stops at 0.65.
    # A wider load is load_fingers devices of load_w in parallel in one island (layout/generate.py:
    # stripes under one gate in a turned island; drain, gate, source, gate, drain across the row).
    # Two fingers of 0.65 x 0.18 and of 0.5 x 0.18 at V_SW 0.30 (the committed tail, pair and
    # mirror; sizes overridden at 7102107) went through the cell flow clean (SET and the bias cell: both DRC decks in three
    # contexts with every STSCL cell laid out, fromcmos_1 at 21 sites; LVS match; simulation at
    # every corner); SET 93 sites with either against 78 with the committed one finger of 0.65 x 0.15.
    "load_w": (0.5, 0.65),
    "load_fingers": (1, 2),
    "load_l": (0.15, 0.18, 0.2, 0.24, 0.25, 0.35),   # longer loads need VBP below ground at 0.65 V
    "tail_w": (0.65, 1.0, 1.29),           # nfet_w_max
    "tail_l": (1.0, 2.0),
    "vsw": (0.25, 0.30, 0.32, 0.35),
    # the bias cell's amplifier mirror MP1/MP2: MIRROR (0.65 x 0.15, cells/stscl.py) and larger areas
    # only (mismatch sigma goes as 1 / sqrt(W L)), the points the generator draws clean. The bias
    # cell's PMOS sit in islands across the row, which hold W up to TEMPLATE.island_pfet_w_max
    # (0.665): W 0.67, 1.0 and 1.29 are refused at layout ("does not fit the island"), so the area
    # grows in L. Each point through the cell flow alone (scratch runs at dd15c07, sizes
    # overridden): every point of this grid, 0.65 and 0.665 x 0.15/0.2/0.25/0.3/0.4, clean (both
    # DRC decks in three contexts, LVS match, the DC bias test at all four corners, margins within
    # 0.0001 of MIRROR's), and 0.65 x 0.45, 0.66 x 0.15/0.3; 0.65 x 0.35, 0.65 x 0.5 and 0.66 x 0.5
    # found no channel routing, so L stops at 0.4 (0.665 x 0.45 not tried).
    "mirror_w": (0.65, 0.665),
    "mirror_l": (0.15, 0.2, 0.25, 0.3, 0.4),
    # the bias cell's replica loads in parallel (each on two tail fingers of its own) and its mirror
    # fingers per side (each mirror_w): their mismatch averages over the count, and it moves the
    # swing of every gate of a row at once (reports/stscl_mismatch, the row's shift from one bias
    # cell). The replica loads are drawn as further fingers of the replica's island (33 sites at
    # one replica, 39 at two, 52 at four). Through the cell flow (both DRC decks in three contexts
    # with every STSCL cell laid out, LVS, simulation at every corner), sizes overridden: two
    # replicas clean (at 1b670dd, bias margins 0.023-0.049) and four (at 00326ab), buf_1
    # clean with each; four route only with the islands' gates cleared of MO1's gate
    # (generate.LATE_AIMS, after 1350 placements that found no channel routing). The bias cell
    # alone mismatched (buf_1, 40 samples): the swing sigma 27.4 / 28.3 mV at one replica, 22.0 /
    # 23.3 mV at four (ss_100C_0v65_50nA / tt_025C_0v65_10nA). Two and four mirror fingers (one
    # island a side, _plains) found no channel routing in 576 and 500 placements (D1's run in the
    # channel meets VR's or MP2's gate over VREF's in those looked at), so they stay out
    "replicas": (1, 2, 4),
    "mirror_fingers": (1,),
    # the input pair of every gate (its gate capacitance is the previous stage's load; its offset
    # meets the driver's swing in a chain), from the kit's minimum up
    "pair_w": (0.42, 0.65, 0.8, 1.0),
    "pair_l": (0.15, 0.25, 0.3, 0.5, 0.65),
}
SET = ("acscl_scl__buf_1", "acscl_scl__and2_1", "acscl_scl__ao22_1", "acscl_scl__maj3_1", "acscl_scl__tocmos_1")
SEED = 1              # base of the search's draws and of the Monte Carlo decks' seeds
INITIAL = 3
ALPHA, BETA = 0.5, 0.25
NOMINAL = "tt_025C_0v65_10nA"
CODE = ("size/unit.py", "size/bench.py", "char/mismatch.py", "char/devices.py", "cells", "layout", "verify",
        "flow.py", "netlist.py", "spec.py")


def start() -> dict:
    u = table.unit()
    (model, lw, ll), (tw, tl), (pw, pl) = u["load"], u["tail"], u["pair"]
    mw, ml = bias_mirror()
    return {"load_model": model, "load_w": lw, "load_l": ll, "load_fingers": u["load_fingers"], "tail_w": tw,
            "tail_l": tl, "vsw": u["vsw"], "mirror_w": mw, "mirror_l": ml, "replicas": u["replicas"],
            "mirror_fingers": u["mirror_fingers"], "pair_w": pw, "pair_l": pl}


def starts() -> list[dict]:
    """The committed unit, then the speed front's units (issue 59's sweep of schematic benches): the
    small pair 0.42 x 0.3 with the quietest replica the grid holds (its most replica loads and
    mirror fingers), at V_SW 0.30 with loads of two fingers of 0.65 x 0.18 (1.3 um) on tails of
    L 2.0, at V_SW 0.30 with two fingers of 0.5 x 0.18 (1.0 um), and at V_SW 0.32 with one finger
    of 0.65 x 0.15."""
    s = start()
    quiet = dict(s, pair_w=0.42, pair_l=0.3, replicas=max(GRIDS["replicas"]),
                 mirror_fingers=max(GRIDS["mirror_fingers"]))
    out = [s]
    for x in (dict(quiet, vsw=0.30, load_w=0.65, load_l=0.18, load_fingers=2, tail_l=2.0),
              dict(quiet, vsw=0.30, load_w=0.5, load_l=0.18, load_fingers=2),
              dict(quiet, vsw=0.32, load_w=0.65, load_l=0.15, load_fingers=1)):
        if x not in out:
            out.append(x)
    return out


def entry(x: dict) -> dict:
    """Knob values as the sizes table's unit entry (the bias cell's mirror always written, so a
    written candidate carries it)."""
    return {"load": [x["load_model"], x["load_w"], x["load_l"]], "load_fingers": x["load_fingers"],
            "tail": [x["tail_w"], x["tail_l"]], "vsw": x["vsw"], "mirror": [x["mirror_w"], x["mirror_l"]],
            "replicas": x["replicas"], "mirror_fingers": x["mirror_fingers"], "pair": [x["pair_w"], x["pair_l"]]}


def new_pair(x: dict) -> bool:
    """Whether the candidate's pair differs from the committed unit's: the gates' own pairs (the
    pair loop's, sized against the committed unit) are then set aside and every gate takes it."""
    return [x["pair_w"], x["pair_l"]] != list(table.unit()["pair"])


def grid() -> dict[str, tuple]:
    s = start()
    return {k: tuple(sorted(set(v) | {s[k]}, key=str if k == "load_model" else float)) for k, v in GRIDS.items()}


def validate(x: dict) -> None:
    if set(x) != set(GRIDS):
        raise ValueError(f"stscl unit: knobs {sorted(x)}, expected {sorted(GRIDS)}")
    if x["load_model"] not in GRIDS["load_model"]:
        raise ValueError(f"stscl unit: field 'load_model': {x['load_model']!r} is not one of {GRIDS['load_model']}")
    n = x["load_fingers"]
    if isinstance(n, bool) or n not in GRIDS["load_fingers"]:
        raise ValueError(f"stscl unit: field 'load_fingers': {n!r} is not one of {GRIDS['load_fingers']}")
    for k in ("load_w", "load_l", "tail_w", "tail_l", "mirror_w", "mirror_l", "pair_w", "pair_l"):
        if abs(x[k] / GRID - round(x[k] / GRID)) > 1e-6:
            raise ValueError(f"stscl unit: field {k!r}: {x[k]} off the {GRID} um grid")
    if x["tail_w"] > TEMPLATE.nfet_w_max + 1e-9:
        raise ValueError(f"stscl unit: field 'tail_w': {x['tail_w']} wider than a row holds ({TEMPLATE.nfet_w_max})")
    if x["mirror_w"] > TEMPLATE.island_pfet_w_max + 1e-9:
        raise ValueError(f"stscl unit: field 'mirror_w': {x['mirror_w']} wider than an island across the row holds "
                         f"({TEMPLATE.island_pfet_w_max})")
    for k in ("replicas", "mirror_fingers"):
        if isinstance(x[k], bool) or not isinstance(x[k], int) or x[k] < 1:
            raise ValueError(f"stscl unit: field {k!r}: {x[k]!r} is not a whole number from 1")
    if not 0 < x["vsw"] < tech.STSCL_VDD:
        raise ValueError(f"stscl unit: field 'vsw': {x['vsw']} outside (0, VDD = {tech.STSCL_VDD})")
    try:
        table.check(table.UNIT, entry(x))
    except table.SizesError as e:
        raise ValueError(f"stscl unit: {e}") from e


def _gate_entries(x: dict) -> list[str]:
    """The gates whose own pair a candidate sets aside (all of them when it changes the pair)."""
    return [n for n in table.table() if n.startswith("acscl_scl__")] if new_pair(x) else []


@contextmanager
def applied(x: dict):
    """The library as if its unit were x: the STSCL specs rebuilt with it (with a new pair, every
    gate on it: their own pairs set aside) and the STSCL corners' V_SW set to it, in this process
    (and in pools it forks); everything is put back after."""
    validate(x)
    cells, corners = dict(library.CELLS), dict(cornerset.CORNERS)
    aside = _gate_entries(x)   # before the override: against the committed unit's pair
    with contextlib.ExitStack() as stack:
        stack.enter_context(table.override(table.UNIT, entry(x)))
        for n in aside:
            stack.enter_context(table.override(n, {}))
        try:
            library.CELLS.update({c.name: c for c in library._stscl()})
            cornerset.CORNERS.update({n: dataclasses.replace(c, vsw=x["vsw"]) for n, c in corners.items()
                                 if c.style == "stscl"})
            yield
        finally:
            library.CELLS.clear()
            library.CELLS.update(cells)
            cornerset.CORNERS.clear()
            cornerset.CORNERS.update(corners)


def _bias() -> str:
    return next(n for n, c in library.CELLS.items() if c.style == "stscl" and c.kind == "bias")


def gates() -> list[str]:
    """The cells of SET the delay and yield figures are on (not the converter)."""
    return [n for n in SET if not library.get(n).single]


def key(x: dict, samples: int = SAMPLES) -> str:
    """Content hash of a candidate: its unit, the specs it makes, the corners, pass marks, sample
    count and seed, and the code that builds, checks and measures it."""
    with applied(x):
        specs = [repr(library.get(n)) for n in (*SET, _bias())]
        body = {"unit": entry(x), "specs": specs, "corners": repr(sorted(cornerset.CORNERS.items())), "sim": repr(SIM),
                "samples": samples, "seed": SEED, "code": _code_hash(CODE)}
    return hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest()[:20]


def cache_dir(build_dir: Path) -> Path:
    return Path(build_dir) / "sizing" / "unit" / "cache"


def _bench(name: str, corner_name: str, build_dir: str, x: dict) -> tuple[str, str, dict]:
    """One gate at one corner through the sizing bench, the candidate's bias cell in the loop."""
    with applied(x):
        d = flow.cell_dir(name, Path(build_dir))
        spec = library.get(name)
        corner = cornerset.CORNERS[corner_name]
        wd = d / "unit_bench" / corner_name
        log = wd / "tools.log"
        vecs = vectors(spec)
        exp = expected(spec, vecs, wd / "verilog", log)
        bias = flow.bias_files(wd / "bias", Path(build_dir), log)
        ext = json.loads((d / "extract.json").read_text())
        res = run_batch(spec, corner, [("x", d / ext["rc_netlist"])], vecs, exp, wd, log, bias)["x"]
    return name, corner_name, res


def reuse_layout(name: str, d: Path, sources: list[Path]) -> bool:
    """The layout stage's files of a cell copied into the build folder d from the first of `sources`
    (build folders) that holds a layout drawn from the same spec, rules, template and generator
    (flow.layout_stamp): the generator draws the same bytes from those (test_12), so the GDS and
    the layout record (width, access points) are what the stage would write. The LEF writer is
    outside the stamp; nothing of this loop reads the LEF. False when no source holds one."""
    stamp = flow.layout_stamp(library.get(name))
    dst = flow.cell_dir(name, d)
    for src in sources:
        s = flow.cell_dir(name, src)
        if s.resolve() == dst.resolve() or not (s / "layout.json").exists():
            continue
        res = json.loads((s / "layout.json").read_text())
        files = [s / f"{name}.gds", s / f"{name}.lef"]
        if res.get("stamp") != stamp or not all(f.exists() for f in files):
            continue
        dst.mkdir(parents=True, exist_ok=True)
        for f in files:
            shutil.copyfile(f, dst / f.name)
        flow._save(dst / "layout.json", {**res, "seconds": 0.0, "reused": True})
        return True
    return False


def checks(names: list[str], d: Path, build_dir: Path, pool, workers: int) -> list[dict]:
    """The candidate's cells through the cell flow in its folder d, as flow.check_all runs it (all
    layouts, then DRC on one sheet per worker, then each cell's other stages), with every STSCL
    cell laid out once first: the DRC array context of each cell places every STSCL cell beside
    it, and a neighbour missing from d would be drawn again for each cell checked. A layout drawn
    before from the same spec (the library's in build_dir, or an earlier candidate's) is copied;
    the rest are drawn over the pool. A cell whose layout fails fails again in its own check or
    in its neighbours' DRC contexts, as in check_all."""
    every = [n for n, c in library.CELLS.items() if c.style == "stscl"]
    earlier = sorted(p.parent for p in (build_dir / "sizing" / "unit").glob("*/cells"))
    flow.layout_all([n for n in every if not reuse_layout(n, d, [build_dir, *earlier])], d, pool)
    flow.drc_all(names, d, pool, sheets=workers)
    return [f.result() for f in [pool.submit(flow._check_done, n, str(d)) for n in names]]


def evaluate(x: dict, build_dir: Path, workers: int, progress=print, samples: int = SAMPLES) -> dict:
    """One candidate: checks, bench and Monte Carlo in its own folder; its record (cached)."""
    k = key(x, samples)
    hit = cache_dir(build_dir) / f"{k}.json"
    if hit.exists():
        return {**json.loads(hit.read_text()), "cached": True}
    d = Path(build_dir) / "sizing" / "unit" / k
    t0 = time.time()
    rec = {"key": k, "x": x, "ok": False}
    with applied(x):
        names = [*SET, _bias()]
        with ProcessPoolExecutor(max_workers=workers) as pool:
            recs = checks(names, d, Path(build_dir), pool, workers)
        by = {r["name"]: r for r in recs}
        rec["width_sites"] = {n: by[n].get("width_sites") for n in names}
        rec["access_points"] = min((min(by[n]["access_points"].values()) for n in SET if by[n].get("access_points")),
                                   default=None)
        bad = [n for n in names if not by[n]["clean"]]
        if bad:
            rec["failed"] = {"stage": bad[0], "why": _why(by[bad[0]])}
        else:
            gs = gates()
            cs = [c.name for c in cornerset.corners("stscl")]
            with ProcessPoolExecutor(max_workers=workers) as pool:
                futs = [pool.submit(_bench, g, c, str(d), x) for g in gs for c in cs]
                bench = [f.result() for f in futs]
            rec["bench"] = {f"{g}@{c}": r for g, c, r in bench}
            fails = [f"{g} {c}: margin {r['margin']}" for g, c, r in bench if not r["pass"]]
            if fails:
                rec["failed"] = {"stage": "bench", "why": "; ".join(fails)[:300]}
            else:
                progress(f"  unit {k}: checks and bench passed; Monte Carlo, {samples} samples per gate and corner")
                mc = mismatch.measure_all(gs, cornerset.corners("stscl"), samples, SEED, d / "mismatch", d, workers,
                                          modes=("loop", "chain"), progress=lambda m: None)
                # below_floor: the count of samples below 4 n U_T (None when the report has none:
                # unit_yield then stops, a missing count is never 0); a chain's entry, keyed
                # gate:chain@corner, judges the least stage of each sample (a stage of the wrong
                # sign counts below)
                rec["mc"] = {}
                for e in mc["entries"]:
                    if e["mode"] == "loop":
                        rec["mc"][f"{e['cell']}@{e['corner']}"] = {
                            "three_sigma": e["three_sigma"], "floor": e["floor"], "hi": e["hi"]["mean"],
                            "lo": e["lo"]["mean"], "sigma": max(e["hi"]["sigma"], e["lo"]["sigma"]),
                            "below_floor": e.get("below_floor_count")}
                    else:
                        rec["mc"][f"{e['cell']}:chain@{e['corner']}"] = {
                            "three_sigma": e["three_sigma"], "floor": e["floor"], "sigma": e["chain"]["sigma"],
                            "below_floor": e.get("below_floor_count")}
                figures(rec, gs, samples)
                rec["ok"] = True
    rec["seconds"] = round(time.time() - t0, 1)
    flow._save(hit, rec)
    return rec


def _why(r: dict) -> str:
    """Why a cell of the set is not clean: the stage that stopped it, or each verdict that failed."""
    if r.get("error"):
        return f"{r['error']['stage']}: {r['error']['message']}"[:300]
    out = [] if r.get("drc_clean") else ["DRC not clean"]
    out += [] if r.get("lvs") == "match" else [f"LVS: {r.get('lvs')}"]
    out += [f"sim {c}: margin {v['margin']}" for c, v in r.get("sim", {}).items() if not v["pass"]]
    return "; ".join(out)[:300] or "not clean"


def figures(rec: dict, gs: list[str], samples: int) -> None:
    """The candidate's figures from its bench and Monte Carlo results."""
    nom = [max(v for v in rec["bench"][f"{g}@{NOMINAL}"]["arcs"].values()) for g in gs]
    rec["delay"] = sum(nom) / len(nom)
    rec["width"] = sum(rec["width_sites"][n] for n in SET)
    rec["swing"] = min(r["swing"] / cornerset.CORNERS[k.split("@")[1]].vsw for k, r in rec["bench"].items())
    est = {k: v["three_sigma"] / v["floor"] for k, v in rec["mc"].items()}
    rec["margin_at"] = min(est, key=est.get)
    rec["margin"] = est[rec["margin_at"]]
    rec["met"], rec["lower"], rec["lower_at"], rec["below"] = verdicts.unit_yield(_knobs(rec["x"]), rec["mc"], samples)
    c = cornerset.CORNERS[NOMINAL]
    rec["pdp"] = c.vdd * c.iss * rec["delay"]


def _where(k: str) -> str:
    """'acscl_scl__buf_1@ss_100C_0v65_10nA' as 'buf_1 ss_100C_0v65_10nA'."""
    g, c = k.split("@")
    return f"{g.split('__')[-1]} {c}"


def below_text(r: dict) -> str:
    """A measured candidate's samples below 4 n U_T: '0', or each gate and corner with its count,
    the most first."""
    b = r.get("below") or {}
    return ", ".join(f"{v} at {_where(k)}" for k, v in b.items()) if b else "0"


def why_not(r: dict) -> str:
    """Why a measured candidate is not scored: each term of unit_yield it misses."""
    out = []
    if not r["lower"] > 1:
        out.append(f"3-sigma margin less its error {r['lower']:.2f}, not above 1, at {r['lower_at']}")
    if r.get("below"):
        out.append(f"{sum(r['below'].values())} samples below 4 n U_T ({below_text(r)})")
    return "; ".join(out)


def score(r: dict, ref: dict) -> float:
    return (r["delay"] / ref["delay"]) * (r["width"] / ref["width"]) ** ALPHA * (ref["access_points"] / r["access_points"]) ** BETA


def pareto(recs: list[dict]) -> list[dict]:
    def obj(r):
        return (r["delay"], r["width"], -r["margin"])
    ok = [r for r in recs if r.get("scored")]
    return [r for r in ok if not any(all(a <= b for a, b in zip(obj(o), obj(r))) and obj(o) != obj(r) for o in ok)]


def leader(measured: list[dict]) -> dict:
    """The search's best so far: the lowest score among the scored; while none is scored, the
    greatest 3-sigma margin among the measured."""
    scored = [r for r in measured if r.get("scored")]
    return min(scored, key=lambda r: r["score"]) if scored else max(measured, key=lambda r: r["margin"])


def missed(entries: list[dict], gates: list[str]) -> list[str]:
    """The gate-corners of a mismatch report (its entries) whose mean - 3 sigma of the swing, replica
    bias in the loop, is not above its floor, and (named gate:chain@corner) those whose chain does
    not meet its figure (mismatch.chain_met: mean - 3 sigma of the least stage at or above the
    floor, no sample below it or of the wrong sign); a gate or corner with no figure counts as missed."""
    loop = {(e["cell"], e["corner"]): e for e in entries if e["mode"] == "loop" and e["cell"] in gates}
    chain = {(e["cell"], e["corner"]): e for e in entries if e["mode"] == "chain" and e["cell"] in gates}
    corners = sorted({c for _, c in loop} | {c.name for c in cornerset.corners("stscl")})
    out = []
    for g in gates:
        for c in corners:
            e = loop.get((g, c))
            fig = None if e is None else e.get("three_sigma")
            if not isinstance(fig, (int, float)) or not isinstance(e.get("floor"), (int, float)) or not fig > e["floor"]:
                out.append(f"{g}@{c}")
            if (g, c) not in chain or not mismatch.chain_met(chain[(g, c)]):
                out.append(f"{g}:chain@{c}")
    return out


def _t(x: dict) -> tuple:
    return tuple(sorted(x.items()))


def _neighbours(g: dict, x: dict, seen: set) -> list[dict]:
    out = []
    for k in g:
        for s in (-1, 1):
            i = g[k].index(x[k]) + s
            if 0 <= i < len(g[k]):
                y = dict(x, **{k: g[k][i]})
                if _t(y) not in seen:
                    seen.add(_t(y))
                    out.append(y)
    return out


def run(build_dir: Path, budget: int = 24, seed: int = SEED, workers: int | None = None, progress=print,
        samples: int = SAMPLES) -> dict:
    """The unit loop; returns its record (candidates in visiting order, front, choice, times)."""
    n = workers or len(os.sched_getaffinity(0))
    g = grid()
    rng = random.Random(seed)
    t0 = time.time()
    batch = starts()
    seen = {_t(x) for x in batch}
    while len(batch) < len(starts()) + INITIAL:
        y = {k: rng.choice(v) for k, v in g.items()}
        if _t(y) not in seen:
            seen.add(_t(y))
            batch.append(y)
    recs: list[dict] = []
    while batch and len(recs) < budget:
        for x in batch[:budget - len(recs)]:
            r = evaluate(x, build_dir, n, progress, samples)
            recs.append(r)
            why = (f"FAILED {r['failed']['stage']}: {r['failed']['why'][:100]}" if r.get("failed") else
                   f"delay {r['delay'] * 1e9:.3g} ns, {r['width']} sites, 3-sigma margin {r['margin']:.2f} "
                   f"({r['margin_at']}), less its error {r['lower']:.2f}, samples below 4 n U_T: {below_text(r)}")
            tag = "cached" if r.get("cached") else f"{r['seconds']:.0f} s"
            progress(f"[{len(recs)}/{budget}] {_knobs(x)} ({tag}): {why}")
        measured = [r for r in recs if r.get("ok")]
        if not measured:
            break
        ref = next(r for r in recs if r.get("ok"))
        for r in measured:
            r["scored"] = r["met"]
            if r["scored"]:
                r["score"] = round(score(r, ref), 4)
        best = leader(measured)
        batch = _neighbours(g, best["x"], seen)
    measured = [r for r in recs if r.get("ok")]
    choice = leader(measured) if any(r.get("scored") for r in measured) else None
    return {"seed": seed, "budget": budget, "workers": n, "grid": g, "set": list(SET), "samples": samples,
            "candidates": recs, "front": [r["key"] for r in pareto(recs)], "choice": choice and choice["key"],
            "start": recs[0]["key"] if recs else None, "wall": time.time() - t0}


def report(res: dict, out: Path) -> Path:
    """reports/sizing/unit.md from a run record (written whole)."""
    recs = res["candidates"]
    by = {r["key"]: r for r in recs}
    front, choice = set(res["front"]), by.get(res["choice"])
    cs = [c.name for c in cornerset.corners("stscl")]
    n = res["samples"]
    paras = [" ".join(p.split()) for p in __doc__.strip().split("\n\n")]
    L = ["# The STSCL unit", ""] + [p for para in paras for p in (para, "")]
    L += [f"Weights: ALPHA = {ALPHA} (width), BETA = {BETA} (access points). Set: {', '.join(res['set'])} and the "
          f"replica-bias cell. Grids: " + "; ".join(f"{k} in {list(v)}" for k, v in res["grid"].items()) + ".", "",
          f"Seed {res['seed']}, budget {res['budget']} candidates, {res['workers']} workers. The Monte Carlo runs {n} "
          f"samples per gate and corner: a mean - 3 sigma from n samples is known to about sqrt(1 + 3^2 / 2) sigma / "
          f"sqrt(n) = {math.sqrt(5.5 / n):.2f} sigma (one standard error): a candidate is scored only when its "
          f"margin less that error is above 1 at every gate and corner and none of its samples is below 4 n U_T "
          f"at any; reports/stscl_mismatch ({mismatch.SAMPLES} samples) decides the figure.", "",
          "## Candidates", "",
          "| # | unit | set sites | bias sites | min AP/pin | delay ns (" + NOMINAL + ") | PDP fJ | least swing / V_SW "
          f"(nominal) | 3-sigma margin (least, where) | samples below 4 n U_T (of {n} per gate and corner) | score | "
          "front | status |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for i, r in enumerate(recs, 1):
        ws = r.get("width_sites") or {}
        bias_w = ws.get(next((k for k in ws if k not in res["set"]), ""), "-")
        sites = sum(ws[k] for k in res["set"] if ws.get(k)) if ws else "-"
        if r.get("ok"):
            status = ("start " if r["key"] == res["start"] else "") + ("chosen" if r is choice else "")
            if not r.get("scored"):
                status += f" not scored: {why_not(r)}"
            L.append(f"| {i} | {_knobs(r['x'])} | {sites} | {bias_w} | {r['access_points']} | {_ns(r['delay'])} | "
                     f"{r['pdp'] * 1e15:.3f} | {r['swing']:.2f} | {r['margin']:.2f} ({r['margin_at']}) | "
                     f"{below_text(r)} | {r['score'] if r.get('scored') else '-'} | {'yes' if r['key'] in front else ''} | "
                     f"{status.strip()} |")
        else:
            why = f"{r['failed']['stage']}: {r['failed']['why'][:160]}".replace("|", "/")
            L.append(f"| {i} | {_knobs(r['x'])} | {sites} | {bias_w} | - | - | - | - | - | - | - | | failed ({why}) |")
    L += ["", "## Monte Carlo of the measured candidates: mean - 3 sigma / 4 n U_T and the samples below 4 n U_T, "
          "gate by corner", ""]
    for i, r in enumerate(recs, 1):
        if r.get("ok"):
            L.append(f"- #{i}: " + "; ".join(f"{_where(k)} {v['three_sigma'] / v['floor']:.2f} (sigma "
                                             f"{v['sigma'] * 1e3:.0f} mV, {v['below_floor']} of {n} below)"
                                             for k, v in r["mc"].items()))
    L += ["", "## Pareto front (delay, width, 3-sigma margin)", ""]
    for r in sorted((by[k] for k in front), key=lambda r: r["delay"]):
        L.append(f"- {_knobs(r['x'])}: {_ns(r['delay'])} ns, {r['width']} sites, margin {r['margin']:.2f}, "
                 f"PDP {r['pdp'] * 1e15:.3f} fJ, score {r['score']}")
    if not front:
        L.append("- none: no candidate met the 3-sigma floor, with no sample below it, at every gate and corner")
    L += ["", "## Choice", ""]
    if choice:
        L.append(f"Chosen: {_knobs(choice['x'])} (lowest score among those meeting the floor, no sample below it).")
    else:
        ok = [r for r in recs if r.get("ok")]
        best = leader(ok) if ok else None
        L.append("No choice: no candidate met the 3-sigma floor, with no sample below it, at every gate and corner" +
                 (f"; the closest, {_knobs(best['x'])}, reached {best['margin']:.2f} ({best['lower']:.2f} less its "
                  f"error) at {best['margin_at']}, samples below 4 n U_T: {below_text(best)}." if best else "."))
    if res.get("written") is not None:
        L += ["", res["written"]]
    L += ["", "## Time", "", f"Wall {res['wall'] / 60:.1f} min for {len(recs)} candidates "
          f"({sum(1 for r in recs if not r.get('cached'))} evaluated, the rest from the cache). {res['made_by']}", ""]
    out.mkdir(parents=True, exist_ok=True)
    p = out / "unit.md"
    tmp = p.with_suffix(".md.tmp")
    tmp.write_text("\n".join(L))
    tmp.replace(p)
    summary = {"made_by": res["made_by"], "samples": n, "choice": choice and choice["x"],
               "candidates": [{"x": r["x"], "status": ("scored" if r.get("scored") else "not scored") if r.get("ok")
                               else "failed", "margin": r.get("margin"), "lower": r.get("lower"),
                               "below": sum((r.get("below") or {}).values()) if r.get("ok") else None}
                              for r in recs]}
    j = out / "unit.json"
    tmp = j.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    tmp.replace(j)
    return p


def least_yielding_vsw(summary: dict) -> tuple[float | None, dict]:
    """From unit.json: the least V_SW among the scored candidates (those meeting the 3-sigma floor
    with no sample below it: the least swing the loop saw yield; None when none did), and for each
    lower V_SW measured, the greatest 3-sigma margin less its error reached there."""
    cands = summary["candidates"]
    ok = [c["x"]["vsw"] for c in cands if c["status"] == "scored"]
    least = min(ok) if ok else None
    below = {}
    for c in cands:
        v = c["x"]["vsw"]
        if c["status"] != "failed" and (least is None or v < least - 1e-9) and c.get("lower") is not None:
            below[v] = max(below.get(v, c["lower"]), c["lower"])
    return least, dict(sorted(below.items()))


def write_back(res: dict, build_dir: Path, workers: int, progress=print) -> str:
    """The choice into the sizes table, kept only if every STSCL cell is then clean through the cell
    flow and the mismatch report meets the 3-sigma figure at every gate and corner; else the old
    entry comes back. Returns what happened, as a sentence for the report."""
    choice = next(r for r in res["candidates"] if r["key"] == res["choice"])
    old = table.table().get(table.UNIT)
    # a new pair: the gates' own pairs, sized against the old unit, leave the table with it
    aside = {n: table.table()[n] for n in _gate_entries(choice["x"])}
    table.write(table.UNIT, entry(choice["x"]))
    for n in aside:
        table.write(n, None)
    try:
        with applied(choice["x"]):
            names = [n for n, c in library.CELLS.items() if c.style == "stscl"]
            with ProcessPoolExecutor(max_workers=workers) as pool:
                recs, _ = flow.check_all(names, Path(build_dir), pool, workers, progress=progress)
            bad = sorted(r["name"] for r in recs if not r["clean"])
            if bad:
                raise ToolError(f"not clean with the chosen unit: {', '.join(bad)}")
            progress("unit: every STSCL cell clean; the mismatch report with the chosen unit")
            scratch = Path(build_dir) / "sizing" / "unit" / "write"
            rep = mismatch.run(scratch, Path(build_dir), progress=progress)
            data = json.loads(rep.with_suffix(".json").read_text())
            miss = missed(data["entries"], mismatch.gates())
            if miss:
                raise ToolError(f"reports/stscl_mismatch misses the 3-sigma or chain figure at {', '.join(miss[:6])}")
    except ToolError as e:
        table.write(table.UNIT, old)
        for n, v in aside.items():
            table.write(n, v)
        return f"Not written: {e}. The sizes table keeps its unit" + (" and the gates' pairs." if aside else ".")
    for f in rep.parent.glob("stscl_mismatch.*"):   # the report made with the unit now written
        shutil.copyfile(f, Path("reports") / f.name)
    return (f"Written to acscl/cells/sizes.json: every STSCL cell clean through the cell flow with it, and "
            f"reports/stscl_mismatch ({mismatch.SAMPLES} samples, rewritten by this run) meets the 3-sigma figure "
            "at every gate and corner.")


def main(argv: list[str], build_dir: Path) -> int:
    """python -m acscl size-unit [--budget N] [--seed S] [--workers N] [--write]"""
    import argparse
    from ..flow_bench import made_by
    ap = argparse.ArgumentParser(prog="acscl size-unit", description=__doc__.split("\n\n")[0])
    ap.add_argument("--budget", type=int, default=24)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--write", action="store_true")
    a = ap.parse_args(argv)
    n = a.workers or len(os.sched_getaffinity(0))
    print(f"acscl size-unit: budget {a.budget}, seed {a.seed}, {n} workers", flush=True)
    res = run(build_dir, a.budget, a.seed, n, progress=lambda m: print(m, flush=True))
    res["made_by"] = made_by("make size-unit" + (" SIZE_ARGS=--write" if a.write else ""))
    if a.write and res["choice"]:
        res["written"] = write_back(res, build_dir, n, progress=lambda m: print(m, flush=True))
    p = report(res, Path("reports") / "sizing")
    print(f"acscl: wrote {p} ({res['wall'] / 60:.1f} min)", flush=True)
    return 0 if res["choice"] and (not a.write or res["written"].startswith("Written")) else 1
