"""Our CMOS cells beside sky130_fd_sc_hd: both extracted with the same Magic R+C flow at run time
(nothing of the kit is stored here), both driven by the kit's extracted inv_1 and loading FO1 and
FO4 of it, at the kit's two corners and at 0.4 V. Writes reports/kit_compare.md and its twin
reports/kit_compare.json (every number, with the spec hash it was made from)."""
from __future__ import annotations

import json
import os
import re
import statistics
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import cells as library
from ..flow import BUILD, cell_dir, run_stage
from ..report import spec_hash as _hash, twin
from ..tech import RULES, TEMPLATE
from ..corners import COMPARE_CORNERS
from ..verify.tools import ToolError, pdk_file
from ..verify import magic
from .bench import Cell, measure

PAIRS = [("acscl_cmos__inv_1", "sky130_fd_sc_hd__inv_1"), ("acscl_cmos__nand2_1", "sky130_fd_sc_hd__nand2_1"), ("acscl_cmos__nor2_1", "sky130_fd_sc_hd__nor2_1"),
         ("acscl_cmos__aoi21_1", "sky130_fd_sc_hd__a21oi_1"), ("acscl_cmos__oai21_1", "sky130_fd_sc_hd__o21ai_1"),
         ("acscl_cmos__aoi22_1", "sky130_fd_sc_hd__a22oi_1"), ("acscl_cmos__oai22_1", "sky130_fd_sc_hd__o22ai_1"), ("acscl_cmos__nand3_1", "sky130_fd_sc_hd__nand3_1"),
         ("acscl_cmos__nor3_1", "sky130_fd_sc_hd__nor3_1"), ("acscl_cmos__buf_1", "sky130_fd_sc_hd__buf_1"),
         ("acscl_cmos__and2_1", "sky130_fd_sc_hd__and2_1"), ("acscl_cmos__or2_1", "sky130_fd_sc_hd__or2_1")]
KIT_INV = "sky130_fd_sc_hd__inv_1"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
FANOUTS = [1, 4]


def spec_hash() -> str:
    return _hash([library.get(o) for o, _ in PAIRS], PAIRS, sorted((r.name, r.value) for r in RULES.values()),
                 TEMPLATE, COMPARE_CORNERS, modules=("char/compare.py", "char/bench.py"))


def kit_width(cell: str) -> float:
    """Width (um) of a kit cell, from the kit's LEF read now."""
    lef = pdk_file(KIT_LEF).read_text()
    m = re.search(rf"MACRO {re.escape(cell)}\n.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef, re.S)
    if not m:
        raise ToolError(f"{cell} is not in the kit's LEF $PDK_ROOT/sky130A/{KIT_LEF}")
    return float(m.group(1))


def _job(args):
    name, path, spec_name, corner, drv, drv_path, wd = args
    spec = library.get(spec_name)
    inv = library.get("acscl_cmos__inv_1")
    d = Cell(drv, Path(drv_path), inv)
    return (name, corner.name), measure(Cell(name, Path(path), spec), corner, d, d, FANOUTS, Path(wd), Path(wd) / "log")


def run(out: Path = Path("reports"), build_dir: Path = BUILD, workers: int | None = None, progress=print) -> Path:
    wd = Path(build_dir) / "compare"
    kit = magic.extract_many(pdk_file(KIT_GDS), [k for _, k in PAIRS] + [KIT_INV], wd / "kit", wd / "log")
    ours = {}
    for o, _ in PAIRS:
        for st in ("netlist", "layout", "extract"):
            if not (cell_dir(o, build_dir) / f"{st}.json").exists():
                run_stage(st, o, build_dir)
        ours[o] = cell_dir(o, build_dir) / "ext_rc" / f"{o}.spice"
    jobs = []
    for o, k in PAIRS:
        for c in COMPARE_CORNERS:
            jobs.append((o, str(ours[o]), o, c, KIT_INV, str(kit[KIT_INV]), str(wd / o / c.name)))
            jobs.append((k, str(kit[k]), o, c, KIT_INV, str(kit[KIT_INV]), str(wd / k / c.name)))
    n = workers or len(os.sched_getaffinity(0))
    results = {}
    with ProcessPoolExecutor(max_workers=n) as ex:
        futs = [ex.submit(_job, j) for j in jobs]
        for i, f in enumerate(as_completed(futs), 1):
            key, res = f.result()
            results[key] = res
            progress(f"compare: [{i}/{len(jobs)}] {key[0]} {key[1]}")
    text = report(results, build_dir)
    out.mkdir(parents=True, exist_ok=True)
    p = out / "kit_compare.md"
    twin(p, spec_hash(), data(results, build_dir))
    tmp = p.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(p)
    return p


def _width_um(name: str, build_dir: Path) -> float:
    return json.loads((cell_dir(name, build_dir) / "layout.json").read_text())["width_um"]


def data(results: dict, build_dir: Path) -> dict:
    """Every number of the report, ours and the kit's side by side ([ours, kit])."""
    pairs = []
    for o, k in PAIRS:
        corners = {}
        for c in COMPARE_CORNERS:
            ro, rk = results[(o, c.name)], results[(k, c.name)]
            arcs = []
            for (pin, fo), a in sorted(ro["arcs"].items()):
                b = rk["arcs"].get((pin, fo), {})
                row = {"pin": pin, "fo": fo,
                       "cin": [_avg(a.get("cin_rise"), a.get("cin_fall")), _avg(b.get("cin_rise"), b.get("cin_fall"))]}
                for key in ("tp_LH", "tp_HL", "slew_rise", "slew_fall", "energy_out_rise", "energy_out_fall",
                            "state_LH", "state_HL"):
                    row[key] = [a.get(key), b.get(key)]
                arcs.append(row)
            corners[c.name] = {"vdd": c.vdd, "temp": c.temp, "arcs": arcs, "leakage_w": [ro["leakage_w"], rk["leakage_w"]]}
        pairs.append({"ours": o, "kit": k, "width_sites": [round(_width_um(o, build_dir) / TEMPLATE.site),
                                                            round(kit_width(k) / TEMPLATE.site)],
                      "corners": corners})
    return {"pairs": pairs}


def current_hash(path: Path) -> str | None:
    """The spec hash the committed report's machine-readable twin records (None: no twin)."""
    twin_path = path.with_suffix(".json")
    return json.loads(twin_path.read_text()).get("spec_hash") if twin_path.exists() else None


def _f(v, unit, scale):
    return "-" if v is None else f"{v * scale:.3g}"


def _ratio(a, b):
    return "-" if a is None or b in (None, 0) else f"{a / b:.2f}"


def report(results: dict, build_dir: Path = BUILD) -> str:
    L = ["# Our CMOS cells beside sky130_fd_sc_hd", "",
         f"spec hash: `{spec_hash()}` (specs of the cells below, rule table, template, corners, the code that measures them; "
         "every number is in kit_compare.json with it)", "",
         "Both sides extracted from GDS by the same Magic R+C flow, driven by the kit's extracted inv_1 "
         "and loading FO1 / FO4 of it. Delays 50%-50%, slews 10%-90%, energy: supply charge x VDD over "
         "one output transition, input capacitance: charge into the pin over an edge / VDD (Miller "
         "included), leakage: averaged over all input states (gmin 1e-15 S). Ratio = ours / kit. Each "
         "input is timed in every state of the other inputs that lets it through, on both sides alike: "
         "each delay, with its edge's slew and energy, is the slowest state's (as our Liberty tables "
         "hold it, and as a timer reads a table without conditions), Cin the largest over the states; "
         "the slowest state of each edge is named under the table where an input has more than one.", ""]
    for o, k in PAIRS:
        w_ours = _width_um(o, build_dir)
        w_kit = kit_width(k)
        L += [f"## {o} vs {k}", "",
              f"width: {round(w_ours / TEMPLATE.site) if w_ours else '-'} sites of {TEMPLATE.site:g} ({w_ours:g} um) vs "
              f"{round(w_kit / 0.46)} sites ({w_kit} um); area {w_ours * TEMPLATE.height:.2f} um2 vs "
              f"{w_kit * 2.72:.2f} um2 (ratio {w_ours * TEMPLATE.height / (w_kit * 2.72):.2f})", ""]
        for c in COMPARE_CORNERS:
            ro, rk = results[(o, c.name)], results[(k, c.name)]
            unit, scale = ("us", 1e6) if c.vdd < 1 else ("ps", 1e12)
            L += [f"### {c.name}", "",
                  f"| arc | FO | tpLH {unit} | tpHL {unit} | slew r/f {unit} | E rise/fall fJ | Cin fF | tpLH ratio | tpHL ratio | E ratio | Cin ratio |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
            for (pin, fo), a in sorted(ro["arcs"].items()):
                b = rk["arcs"].get((pin, fo), {})

                def both(key, sc):
                    return f"{_f(a.get(key), '', sc)} / {_f(b.get(key), '', sc)}"
                cin_a = _avg(a.get("cin_rise"), a.get("cin_fall"))
                cin_b = _avg(b.get("cin_rise"), b.get("cin_fall"))
                e_a = _avg(a.get("energy_out_rise"), a.get("energy_out_fall"))
                e_b = _avg(b.get("energy_out_rise"), b.get("energy_out_fall"))
                L.append(f"| {pin} | {fo} | {both('tp_LH', scale)} | {both('tp_HL', scale)} | "
                         f"{_f(a.get('slew_rise'), '', scale)}/{_f(a.get('slew_fall'), '', scale)} vs "
                         f"{_f(b.get('slew_rise'), '', scale)}/{_f(b.get('slew_fall'), '', scale)} | "
                         f"{_f(a.get('energy_out_rise'), '', 1e15)}/{_f(a.get('energy_out_fall'), '', 1e15)} vs "
                         f"{_f(b.get('energy_out_rise'), '', 1e15)}/{_f(b.get('energy_out_fall'), '', 1e15)} | "
                         f"{_f(cin_a, '', 1e15)} / {_f(cin_b, '', 1e15)} | {_ratio(a.get('tp_LH'), b.get('tp_LH'))} | "
                         f"{_ratio(a.get('tp_HL'), b.get('tp_HL'))} | {_ratio(e_a, e_b)} | {_ratio(cin_a, cin_b)} |")
            slow = [f"{pin} FO{fo}: ours LH {a['state_LH']}, HL {a['state_HL']}; kit LH "
                    f"{rk['arcs'].get((pin, fo), {}).get('state_LH', '-')}, HL {rk['arcs'].get((pin, fo), {}).get('state_HL', '-')}"
                    for (pin, fo), a in sorted(ro["arcs"].items()) if a.get("states", 1) > 1]
            if slow:
                L += ["", "Slowest state of each edge: " + "; ".join(slow) + "."]
            L += ["", f"leakage: {_f(ro['leakage_w'], '', 1e12)} pW vs {_f(rk['leakage_w'], '', 1e12)} pW "
                      f"(ratio {_ratio(ro['leakage_w'], rk['leakage_w'])})", ""]
    L += ["## Where we lose, and why", "", WHY.format(**_why_figures(data(results, build_dir))), ""]
    return "\n".join(L)


def _avg(a, b):
    xs = [x for x in (a, b) if x is not None]
    return sum(xs) / len(xs) if xs else None


WHY = """- Width: every signal pin must cover two site/track crossings where an mcon and a met1 landing
  fit (our access rule). The generator joins N and P in the middle channel where it can, else
  runs a join out of the channel over bare diffusion or puts an input's poly contact under the
  NMOS diffusion, and leaves an internal series node without a contact. {at_kit} of the {pairs}
  cells above are no wider than the kit's; wider: {wider}. reports/cells.md sets each CMOS
  cell beside its width floor from the rule table alone.
- Area: our row is 4.08 um tall (12 tracks) against the kit's 2.72 um, so equal sites cost 1.5x
  the area; the taller row buys wider devices and a met1 track pair for the STSCL bias nets.
- Devices sized near the kit's (most output fingers nfet 0.65 and pfet_01v8_hvt 1.0; buf_1 0.52 and
  0.80 in both stages, the kit's 0.52 and 0.79; the aoi/oai pull-down 0.42), so drive is close: over
  every arc, edge, fanout and corner above, the median delay ratio is {median:.2f} and {within:.0%} of
  them land within 0.8-1.15 of the kit; input capacitance is {cin_lo:.2f}-{cin_hi:.2f} of the kit's.
- oai21 B1 is the clear loss (tpHL {oai_hl_lo:.2f}-{oai_hl_hi:.2f}x the kit's over corners and
  fanouts, the most at 0.4 V): B1's device sits in series with the parallel A1/A2 pair and our
  ordering puts it at the end of the shared diffusion with the internal node joined over the
  channel, which adds capacitance to the node that must switch. Not yet fixed: the ordering search
  does not score the internal node's load."""


def _why_figures(d: dict) -> dict:
    """The numbers the prose above quotes, from this run's data."""
    tp, cin, oai = [], [], []
    for p in d["pairs"]:
        for v in p["corners"].values():
            for a in v["arcs"]:
                for k in ("tp_LH", "tp_HL"):
                    o, kit = a[k]
                    if o and kit:
                        tp.append(o / kit)
                        if p["ours"] == "acscl_cmos__oai21_1" and a["pin"] == "B1" and k == "tp_HL":
                            oai.append(o / kit)
                if a["cin"][0] and a["cin"][1]:
                    cin.append(a["cin"][0] / a["cin"][1])
    wide = [f"{p['ours'].split('__', 1)[1]} ({p['width_sites'][0]} sites vs {p['width_sites'][1]})"
            for p in d["pairs"] if p["width_sites"][0] > p["width_sites"][1]]
    return {"median": statistics.median(tp), "within": sum(0.8 <= r <= 1.15 for r in tp) / len(tp),
            "cin_lo": min(cin), "cin_hi": max(cin), "oai_hl_lo": min(oai), "oai_hl_hi": max(oai),
            "pairs": len(d["pairs"]), "at_kit": len(d["pairs"]) - len(wide), "wider": ", ".join(wide) or "none"}
