"""reports/sizing/<cell>.md from a loop's run record, and reports/sizing/bench.md from a timed run."""
from __future__ import annotations

from pathlib import Path

from .loop import ALPHA, BETA, __doc__ as LOOP_DOC, yield_text
from .space import __doc__ as SPACE_DOC

def _knobs(x: dict) -> str:
    return ", ".join(f"{k}={v}" for k, v in x.items())


def _ns(v) -> str:
    return "-" if v is None else f"{v * 1e9:.3g}"


def _para(doc: str) -> list[str]:
    return [" ".join(p.split()) for p in doc.strip().split("\n\n")]


def time_split(res: dict) -> dict[str, float]:
    """Worker-seconds by where they went: layout generation, Magic (DRC and extraction), KLayout,
    netgen, ngspice, and the rest (Python around them)."""
    out = {"layout": 0.0, "magic (DRC + extraction)": 0.0, "klayout (DRC)": 0.0, "netgen (LVS)": 0.0,
           "ngspice (bench)": 0.0, "other": 0.0}
    for r in res["candidates"]:
        if r.get("cached"):
            continue
        t = r.get("tools", {})
        out["layout"] += r.get("times", {}).get("layout", 0.0)
        out["magic (DRC + extraction)"] += t.get("magic", 0.0)
        out["klayout (DRC)"] += t.get("klayout", 0.0)
        out["netgen (LVS)"] += t.get("netgen", 0.0)
        out["other"] += max(0.0, r.get("seconds", 0.0) - r.get("times", {}).get("layout", 0.0)
                            - sum(t.values()))
    for s in res["sim_runs"]:
        out["ngspice (bench)"] += s["tools"].get("ngspice", s["seconds"])
    return {k: round(v, 1) for k, v in out.items()}


def write(res: dict, out: Path) -> Path:
    recs = res["candidates"]
    by_key = {r["key"]: r for r in recs}
    start, choice = by_key.get(res["start"]), by_key.get(res["choice"])
    front = set(res["front"])
    style = res["style"]
    slow = [c for c in res["corners"] if c != res["nominal"]]
    L = [f"# Sizing {res['cell']}", ""]
    L += _para(LOOP_DOC)[1:] + [""]
    L += [f"Weights: alpha = {ALPHA} (width), beta = {BETA} (access points).", ""]
    L += ["What is sized: " + _para(SPACE_DOC)[1], ""]
    L += ["Grids: " + "; ".join(f"{k} in {list(v)}" for k, v in res["grid"].items()) + ".", ""]
    L += [f"Seed {res['seed']}, budget {res['budget']} candidates, {res['workers']} workers. Every candidate "
          "passes Magic and KLayout DRC alone, between taps and in the array, and LVS, is extracted (R+C) and "
          "passes every input vector at every corner of its style in the sizing bench before it is scored; "
          "a failing one is listed with the stage that stopped it."
          + (f" An STSCL candidate that passes the bench is scored only when its chain meets the yield figure "
             f"({res['samples']} samples per corner); the chain column gives its least mean - 3 sigma over "
             "the floor." if style == "stscl" else ""), ""]
    extra = "energy fJ (tt)" if style == "cmos" else "swing margin (min over corners, of V_SW) | chain margin"
    L += ["## Candidates", "",
          f"| # | sizes | sites | min AP/pin | delay ns ({res['nominal']}) | "
          + " | ".join(f"delay ns ({c})" for c in slow) + f" | {extra} | score | front | status |",
          "|" + "---|" * (8 + len(slow) + (style == "stscl"))]
    for i, r in enumerate(recs, 1):
        if r.get("bench"):
            sims = r["sim"]
            if style == "cmos":
                e = sims[res["nominal"]].get("energy")
                ex = "-" if e is None else f"{e * 1e15:.2f}"
            else:
                ex = f"{min(v['margin'] for v in sims.values()):+.3f} | {r['yield']['margin']:.2f}"
            status = " ".join(["start"] * (r is start) + ["chosen"] * (r is choice)
                              + [f"not scored (chain yield: {yield_text(r['yield'])})"] * (not r.get("scored")))
            L.append(f"| {i} | {_knobs(r['x'])} | {r['width_sites']} | {min(r['access_points'].values())} | "
                     f"{_ns(r['delay'])} | " + " | ".join(_ns(sims[c]['delay']) for c in slow)
                     + f" | {ex} | {r['score']:.3f} | {'yes' if r['key'] in front else ''} | {status} |")
        else:
            why = (f"{r['failed']['stage']}: {r['failed']['why'][:140]}" if not r["ok"] else
                   "sim: " + "; ".join(f"{c} margin {v['margin']}" for c, v in r.get("sim", {}).items() if not v["pass"]))
            L.append(f"| {i} | {_knobs(r['x'])} | {r.get('width_sites', '-')} | - | - | "
                     + " | ".join("-" for _ in slow) + " | -" * (1 + (style == "stscl"))
                     + f" | - | | discarded ({why.replace('|', '/')}) |")
    L += ["", "## Pareto front (delay, width, access points)", ""]
    if not front:
        L.append("None: no candidate was scored.")
    for r in sorted((by_key[k] for k in front), key=lambda r: r["delay"]):
        L.append(f"- {_knobs(r['x'])}: {_ns(r['delay'])} ns, {r['width_sites']} sites, "
                 f"{min(r['access_points'].values())} AP on the worst pin, score {r['score']:.3f}")
    L += ["", "## Choice", ""]
    if choice and start and start.get("bench"):
        L += [f"Start: {_knobs(start['x'])}. Chosen: {_knobs(choice['x'])} (lowest score among the scored).",
              f"Gain over the start: delay {100 * (1 - choice['delay'] / start['delay']):+.1f}% "
              f"({_ns(start['delay'])} -> {_ns(choice['delay'])} ns), width {start['width_sites']} -> "
              f"{choice['width_sites']} sites, score {start['score']:.3f} -> {choice['score']:.3f} "
              f"({100 * (1 - choice['score'] / start['score']):+.1f}%)."]
        if style == "cmos":
            e0, e1 = (x["sim"][res["nominal"]].get("energy") for x in (start, choice))
            if e0 and e1:
                L.append(f"Energy per transition {e0 * 1e15:.2f} -> {e1 * 1e15:.2f} fJ.")
    elif not choice:
        L.append("No choice: no candidate was scored, so nothing is written.")
    else:
        L.append(f"Chosen: {_knobs(choice['x'])} (lowest score among the scored); the start did not pass the "
                 "bench, so scores are relative to the first candidate that did.")
    wb = res.get("written")
    if wb is not None:
        L += ["", "Written to the sizes table and verified clean through the whole check flow." if wb else
              "Not written: the choice was not clean through the whole check flow."]
    n_new = sum(1 for r in recs if not r.get("cached"))
    L += ["", "## Time", "",
          f"Wall {res['wall']:.0f} s for {len(recs)} candidates ({n_new} evaluated, {len(recs) - n_new} from the "
          f"cache), {res['workers']} workers; library layouts for the DRC contexts {res['library_layouts']:.0f} s. "
          f"Bench: {len(res['sim_runs'])} ngspice runs (one model load each) for "
          f"{sum(s['batch'] for s in res['sim_runs'])} candidate-corners.", "",
          "| where | worker-seconds |", "|---|---|"]
    L += [f"| {k} | {v} |" for k, v in time_split(res).items()]
    out.mkdir(parents=True, exist_ok=True)
    p = out / f"{res['cell']}.md"
    p.write_text("\n".join(L) + "\n")
    return p
