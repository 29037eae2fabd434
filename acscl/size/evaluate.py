"""One candidate through the flow's own stages (netlist, layout, DRC in the three contexts with
both decks, extraction, LVS) in a folder of its own, and a batch of candidates through the sizing
bench. A candidate that fails a stage is recorded with the stage and the reason, never scored."""
from __future__ import annotations

import json
import time
from pathlib import Path

from .. import flow
from ..corners import corners
from ..verify import verdicts
from ..verify.tools import ToolError, tool_seconds
from ..verilog import expected, vectors
from .bench import run_batch
from .space import candidate, key


def cache_dir(build_dir: Path) -> Path:
    return Path(build_dir) / "sizing" / "cache"


def cached(build_dir: Path, k: str) -> dict | None:
    p = cache_dir(build_dir) / f"{k}.json"
    return json.loads(p.read_text()) if p.exists() else None


def save(build_dir: Path, rec: dict) -> None:
    flow._save(cache_dir(build_dir) / f"{rec['key']}.json", rec)


def checks(name: str, x: dict, build_dir: str) -> dict:
    """Stages up to LVS for one candidate (run in a worker). Returns its record (cached when
    it failed; a passing one is cached once scored)."""
    build_dir = Path(build_dir)
    spec = candidate(name, x)
    k = key(spec)
    hit = cached(build_dir, k)
    if hit:
        hit["cached"] = True
        return hit
    d = build_dir / "sizing" / name / k
    d.mkdir(parents=True, exist_ok=True)
    (d / "tools.log").unlink(missing_ok=True)
    rec = {"key": k, "cell": name, "x": x, "times": {}, "ok": False}
    t0 = time.time()
    try:
        for stage in ("netlist", "layout", "drc", "extract", "lvs"):
            t = time.time()
            if stage == "netlist":
                flow.stage_netlist(spec, d)
            elif stage == "layout":
                lay = flow.stage_layout(spec, d)
                rec["width_sites"], rec["access_points"] = lay["width_sites"], lay["access_points"]
            elif stage == "drc":
                res = flow.stage_drc(spec, d, build_dir)
                ok, bad = verdicts.drc(spec.name, res)
                if not ok:
                    raise ValueError("DRC: " + "; ".join(bad[:4]))
            elif stage == "extract":
                ext = flow.stage_extract(spec, d)
                rec["rc"] = str((d / ext["rc_netlist"]).resolve())
            elif stage == "lvs":
                res = flow.stage_lvs(spec, d)
                if res["lvs"] != "match":
                    raise ValueError(f"LVS: {res['lvs']}")
            rec["times"][stage] = round(time.time() - t, 2)
            flow._save(d / f"{stage}.json", {"seconds": rec["times"][stage], **(ext if stage == "extract" else {})})
        rec["ok"] = True
    except (ToolError, ValueError, flow.LayoutError, flow.SpecError, flow.StageError) as e:
        rec["failed"] = {"stage": stage, "why": str(e).splitlines()[0][:300]}
        rec["times"][stage] = round(time.time() - t, 2)
    except Exception as e:  # a bug of ours: not a verdict on the candidate, and not cached
        raise RuntimeError(f"{name} {x} {stage}: internal error {e!r}") from None
    rec["tools"] = tool_seconds(d / "tools.log")
    rec["seconds"] = round(time.time() - t0, 2)
    if not rec["ok"]:
        save(build_dir, rec)
    return rec


def simulate(name: str, corner_name: str, cands: list[tuple[str, str, dict]], build_dir: str) -> dict:
    """One ngspice run (one model load) for a batch of candidates of one cell at one corner.
    cands: (key, R+C netlist, knobs). Returns {key: result} and the run's seconds."""
    build_dir = Path(build_dir)
    spec = candidate(name, cands[0][2])  # pins and function are the same for every candidate
    corner = next(c for c in corners(spec.style) if c.name == corner_name)
    wd = build_dir / "sizing" / name / "sim" / f"{corner_name}_{cands[0][0]}"
    vecs = vectors(spec)
    exp = expected(spec, vecs, wd / "verilog", wd / "tools.log")
    bias = flow.bias_files(wd / "bias", build_dir, wd / "tools.log") if spec.style == "stscl" else None
    t0 = time.time()
    res = run_batch(spec, corner, [(k, Path(rc)) for k, rc, _ in cands], vecs, exp, wd, wd / "tools.log", bias)
    return {"corner": corner_name, "results": res, "seconds": round(time.time() - t0, 2),
            "tools": tool_seconds(wd / "tools.log"), "batch": len(cands)}
