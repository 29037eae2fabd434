"""Liberty (NLDM) from our own ngspice runs on the Magic-extracted R+C netlists.

One job per cell and corner (one ngspice process, every arc x slew x load point a copy in one
deck: nldm.py), over a process pool as wide as the cores we may use. Writes lib/<style>__<corner>.lib
(`python -m acscl liberty`), and `bench-char` times it and checks the tables against direct
simulation at off-grid points (reports/char.md). Every constant of the characterization is in
AXES and CHECK below."""
from __future__ import annotations

import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import cells as library
from ..flow import BUILD, cell_dir, check, run_stage, sim_required
from ..spec import CellSpec
from ..tech import LIBERTY, TEMPLATE as T
from ..corners import CORNERS, Corner, corners
from ..verilog import expected, logical_inputs, vectors
from .nldm import (LEAD, LEVELS, STEPS, UNSETTLED, Arc, Bench, Driver, Pin, deck, interpolate, leakage, loop_deck, measure,
                   run_loop, run_raw, shape_of)
from .stscl_report import out_cap
from ..flow_bench import made_by
from ..verify.sim import _stscl_bias, subckt_ports
from ..verify import verdicts
from ..verify.tools import ToolError

# ------------------------------------------------------------------ the one table
AXES = {
    # CMOS: input slews (10-90 %, s) and output loads (F, per unit of drive strength) per corner;
    # window: each edge's time to settle (the largest slew's ramp plus the slowest output).
    "tt_025C_1v80": {"slews": [10e-12, 30e-12, 90e-12, 270e-12, 800e-12],
                     "loads": [0.5e-15, 1.5e-15, 4.5e-15, 13e-15, 40e-15], "window": 6e-9},
    "ss_100C_1v60": {"slews": [15e-12, 45e-12, 135e-12, 400e-12, 1200e-12],
                     "loads": [0.5e-15, 1.5e-15, 4.5e-15, 13e-15, 40e-15], "window": 12e-9},
    # STSCL: axes in units of a tau = (V_SW / I_SS) C_self, C_self the extracted capacitance of
    # an output net: slews in tau, loads in the cell's own C_self; window: largest input edge
    # plus settle_taus x (V_SW / I_SS)(C_self + largest load). Inputs are driven with the edges
    # the library cell that drives them gives (driver_shapes), scaled to each slew: `shape_load`
    # is the index of that driver's own load axis it drives beside the pins while the edges are
    # recorded, `shape_step` their sampling (in slews).
    # A gate's slews are `slew_taus` of the larger of its own tau and that of `pair_driver`, the
    # gate that drives pairs: its input edges are that buffer's, and the two-row gates' output
    # nets are up to a third smaller than the buffer's, so their own tau put the buffer's
    # heavy-load edge past the axis at ss 10 nA (make test at 8e73f0a).
    # A cell whose inputs are all full-swing (fromcmos) takes `single_slew_taus`: its driver is
    # an inverter (tocmos's output), whose edges are an order faster than a pair's. A cell with
    # pair inputs but no pair output (tocmos) takes its slews in the tau of `pair_driver`: its own
    # C_self is an inverter's output node, and 75 of its tau fall short of the edge that buffer
    # gives at the heavy end of its own load axis. Its axis is `converter_slew_taus`: that
    # buffer's edges run from about 15 of its tau (light load) to about 70 (heavy load, ss 10 nA,
    # V_SW 0.35 V; tocmos's driven check, liberty.characterize mode "driven", run on `make`'s
    # build at 2587506), and a converter's delay bends with its input edge, so the axis reaches
    # past them with points at most a factor 2.5 apart.
    "stscl": {"slew_taus": [2.0, 5.0, 12.0, 30.0, 75.0], "converter_slew_taus": [5.0, 12.0, 25.0, 50.0, 100.0],
              "single_slew_taus": [0.5, 1.5, 5.0, 15.0, 50.0],
              "load_cself": [0.5, 1.5, 4.0, 10.0, 25.0],
              "settle_taus": 10.0, "shape_load": 2, "shape_step": 0.05, "pair_driver": "acscl_scl__buf_1"},
}
UNITS = {"time": 1e-9, "cap": 1e-12, "leak": 1e-9, "energy": 1e-12}   # ns, pF, nW, pJ
DIGITS = LIBERTY.digits    # significant digits of every number written
CHECK = {
    # off-grid points of the accuracy check: between these grid indices (geometric midpoints)
    "offgrid_cells": [(0, 0), (1, 2), (2, 1), (3, 3)],
    # the check against a library-cell driver: pairs of (driver's extra load, cell's load), each
    # between these two load indices of the driver's own axis and of the cell's axis, from a
    # light driver on a light cell to a heavy driver on a light cell
    "driven": [((0, 1), (0, 1)), ((1, 2), (2, 3)), ((0, 1), (3, 4)), ((3, 4), (1, 2))],
}
# Committed Liberty against regenerated Liberty: within tech.LIBERTY.regen_rel and regen_abs.
REGEN_TOLERANCE = {"rel": LIBERTY.regen_rel, "abs": LIBERTY.regen_abs}
STYLE_PREFIX = {"cmos": "acscl_cmos", "stscl": "acscl_scl"}
UNTIMED_KINDS = ("tap", "fill", "decap", "spacer", "bias")


def lib_name(corner: Corner) -> str:
    return f"{STYLE_PREFIX[corner.style]}__{corner.name}"


# ------------------------------------------------------------------ function and arcs
def truth(spec: CellSpec, d: Path) -> list[tuple[dict, dict]]:
    """(logical input values, output values) from the Verilog model (the golden)."""
    vecs = vectors(spec)
    # a folder per process: benches of several corners may ask for the same cell at once
    wd = d / "liberty" / f"verilog_{os.getpid()}"
    return list(zip(vecs, expected(spec, vecs, wd, wd / "tools.log")))


def _eval(expr: str, v: dict) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}}, dict(v))))


def function(spec: CellSpec, out: str, rows) -> str:
    """The output's Liberty function: the spec's own expression when it states one that matches
    the model's truth table, else the sum of the model's minterms."""
    ins = logical_inputs(spec)
    want = [(v, int(o[out])) for v, o in rows]
    if all(x == want[0][1] for _, x in want):
        return f"{want[0][1]}"
    m = re.match(r"\s*(\w+)\s*=\s*([^;]+)", spec.notes)
    cands = []
    if m and m.group(1) == spec.outputs[0]:
        e = m.group(2).strip()
        cands = [e] if out == spec.outputs[0] else [f"!({e})"]
    for e in cands:
        try:
            if all(_eval(e, v) == x for v, x in want):
                return e.replace(" ", "")
        except (SyntaxError, NameError):
            pass
    terms = ["&".join(p if v[p] else f"!{p}" for p in ins) for v, x in want if x]
    return "|".join(f"({t})" if len(ins) > 1 else t for t in terms)


def sense(pin: str, out: str, rows) -> str:
    """positive_unate, negative_unate or non_unate over every value of the other inputs."""
    tab = {tuple(sorted(v.items())): o[out] for v, o in rows}
    ups, downs = False, False
    for v, o in rows:
        if v[pin]:
            continue
        lo, hi = o[out], tab[tuple(sorted({**v, pin: 1}.items()))]
        ups |= (lo, hi) == ("0", "1")
        downs |= (lo, hi) == ("1", "0")
    return "non_unate" if ups and downs else "negative_unate" if downs else "positive_unate"


def state_sense(pin: str, out: str, side: dict, rows) -> str:
    """positive_unate or negative_unate of the output in `pin` with the others held at `side`."""
    tab = {tuple(sorted(v.items())): o[out] for v, o in rows}
    lo, hi = (tab[tuple(sorted({**side, pin: x}.items()))] for x in (0, 1))
    return "positive_unate" if (lo, hi) == ("0", "1") else "negative_unate"


def arcs(spec: CellSpec, rows) -> list[Arc]:
    """Every sensitizing state of every logical input: an arc per input and per values of the
    others that let it through (aoi22's A1 has three: A2 = 1 with B1 B2 = 00, 01 or 10). Where
    the others set the strength of the stack that drives the output, the states differ in
    delay; the tables keep the slowest (slowest())."""
    out = spec.outputs[0]
    res = []
    for pin in logical_inputs(spec):
        for v, o in rows:
            if v[pin]:
                continue
            flip = next(oo for vv, oo in rows if vv == {**v, pin: 1})
            if flip[out] != o[out]:
                res.append(Arc(pin, {p: x for p, x in v.items() if p != pin}))
    return res


def state(arc: Arc) -> str:
    """An arc's sensitizing state as a Liberty `when` expression ('' for a one-input cell)."""
    return _when(arc.side)


def slowest(cands: list[dict]) -> dict:
    """Of one grid point's measurements of an arc's output edge, one per sensitizing state
    ({'state', 'delay', ...}), the slowest: the largest delay; its transition and energy go into
    the tables with it, so a timer reading the tables without conditions is never optimistic."""
    if not cands:
        raise ValueError("slowest: no state measured")
    return max(cands, key=lambda m: m["delay"])


def pins(spec: CellSpec, corner: Corner) -> dict[str, Pin]:
    res = {}
    for p in logical_inputs(spec):
        if spec.style == "stscl" and p not in spec.single:
            res[p] = Pin(p, corner.vdd - corner.vsw, corner.vdd, f"{p}_N")
        else:
            res[p] = Pin(p, 0.0, corner.vdd)
    return res


# ------------------------------------------------------------------ one cell at one corner
def _rc(name: str, build_dir: Path) -> Path:
    d = cell_dir(name, build_dir)
    return d / json.loads((d / "extract.json").read_text())["rc_netlist"]


def axes(spec: CellSpec, corner: Corner, build_dir: Path, ramp: float = 1 / (LEVELS[2] - LEVELS[0])) -> tuple[list, list, float, float]:
    """Slews, loads, window, and for STSCL the cell's own tau (0 for CMOS). ramp: an input
    edge's whole duration in units of its 10-90% slew (a linear ramp's by default)."""
    if corner.style == "cmos":
        a = AXES[corner.name]
        return list(a["slews"]), [x * spec.drive for x in a["loads"]], a["window"], 0.0
    a = AXES["stscl"]
    c_self = out_cap(_rc(spec.name, build_dir), spec.outputs[0])
    r = corner.vsw / corner.iss
    tau = r * c_self
    ins = logical_inputs(spec)
    if all(p in spec.single for p in ins):
        slews = [tau * k for k in a["single_slew_taus"]]
    else:
        pair_out = any(f"{o}_N" in spec.outputs for o in spec.outputs)
        c_drv = out_cap(_rc(a["pair_driver"], build_dir), library.get(a["pair_driver"]).outputs[0])
        c_in = max(c_self, c_drv) if pair_out else c_drv
        slews = [r * c_in * k for k in a["slew_taus" if pair_out else "converter_slew_taus"]]
    loads = [c_self * k for k in a["load_cself"]]
    window = slews[-1] * ramp + a["settle_taus"] * r * (c_self + loads[-1])
    return slews, loads, window, tau


def preamble(corner: Corner) -> str:
    if corner.style == "cmos":
        return f"VDD VPWR 0 DC {corner.vdd}\n"
    unit = library.get("acscl_scl__buf_1")
    loads = [x for x in unit.devices if x.g == "VBP" and x.d == "Z"]
    if len(loads) != 1:   # the ideal bias's replica load is one device: two fingers would carry I_SS in one
        raise ToolError(f"{unit.name}: field 'load_fingers': the Liberty benches' ideal bias (verify/sim.py "
                        f"_stscl_bias) holds one load finger, the unit has {len(loads)}")
    return _stscl_bias(corner, next(x for x in unit.devices if x.g == "A"),
                       [x for x in unit.devices if x.g == "VBN"], loads[0])


def _geo(a: float, b: float) -> float:
    return float(np.sqrt(a * b))


def driver_for(spec: CellSpec, corner: Corner, build_dir: Path) -> tuple[Driver, list[float], float, float]:
    """The library cell that drives the off-grid check and records the tables' input edges: the
    CMOS inverter, the STSCL buffer, or for the CMOS-level input of fromcmos the tocmos
    converter. Returns it with its own load axis, the middle of its own slew axis (its input
    ramp) and its window."""
    name = ("acscl_cmos__inv_1" if spec.style == "cmos" else
            "acscl_scl__tocmos_1" if spec.single and spec.single[0] in spec.inputs else "acscl_scl__buf_1")
    dspec = library.get(name)
    rc = _rc(name, build_dir)
    slews, loads, window, _ = axes(dspec, corner, build_dir)
    out = dspec.outputs[0]
    d = Driver(name, rc, subckt_ports(rc, name), pins(dspec, corner)[logical_inputs(dspec)[0]], out,
               f"{out}_N" if f"{out}_N" in dspec.outputs else None)
    return d, loads, slews[len(slews) // 2], window


def _ramp(shape: list | None) -> float:
    """An input edge's longest duration in slews."""
    return max(r[e][0][-1] for r in shape for e in ("rise", "fall")) if shape else 1 / (LEVELS[2] - LEVELS[0])


MODES = ("table", "offgrid", "driven", "shape")


def bench(name: str, corner: Corner, build_dir: Path, mode: str, shapes: dict | None = None,
          share: list[str] | None = None, stretch: float = 1.0) -> tuple[Bench, dict]:
    """table: every arc (each sensitizing state of each input) at every grid point, and the
    leakage states. offgrid: every arc at CHECK's points between grid points and at CHECK's
    points driven by a library cell. driven: every arc at those driven points only. shape: each
    input in its first state driven by a library cell at the middle of the cell's load axis, to
    record the edges its pins see (driver_shapes); table and
    offgrid points drive the inputs with those edges (`shapes`: pin -> shape), other pins with
    ramps. share: only these arcs (arc_key; a job's share: shares()); an empty share holds the
    leakage states alone."""
    spec = library.get(name)
    rc = _rc(name, build_dir)
    rows = truth(spec, cell_dir(name, build_dir))
    shapes = shapes or {}
    slews, loads, window, tau = axes(spec, corner, build_dir, max([_ramp(v) for v in shapes.values()] + [_ramp(None)]))
    driver, pts, arcs_ = None, [], [a for a in arcs(spec, rows) if share is None or arc_key(a) in share]
    leaks = mode == "table" and spec.style == "cmos" and not share
    if mode == "table":
        pts = [(s, c, None) for s in slews for c in loads] if arcs_ else []
    else:
        if mode == "offgrid":
            pts = [(_geo(slews[i], slews[i + 1]), _geo(loads[j], loads[j + 1]), None) for i, j in CHECK["offgrid_cells"]]
        elif mode == "shape":   # a pin's driver edges: one recording per load, from its first state
            arcs_ = [a for k, a in enumerate(arcs_) if a.pin not in {b.pin for b in arcs_[:k]}]
        driver, dloads, dslew, dwin = driver_for(spec, corner, build_dir)
        if mode == "shape":   # a converter's edges at every load of the driver's axis, else at one
            pick = dloads if _converter(spec) else [dloads[AXES["stscl"]["shape_load"]]]
            pts += [(dslew, loads[len(loads) // 2], dl) for dl in pick]
        else:
            pts += [(dslew, _geo(loads[ci], loads[cj]), _geo(dloads[di], dloads[dj]))
                    for (di, dj), (ci, cj) in CHECK["driven"]]
        window = max(window, dwin)
    window *= stretch
    ps = pins(spec, corner)
    for p, v in shapes.items():
        ps[p].shape = v
    b = Bench(spec, corner, rc, preamble(corner), arcs_, ps, pts, window,
              leak_states=[v for v, _ in rows] if leaks else [],
              driver=driver, probes=["v(VBN)", "v(VBP)"] if spec.style == "stscl" else [])
    return b, {"cell": name, "corner": corner.name, "slews": slews, "loads": loads, "tau": tau}


def driver_shapes(name: str, corner: Corner, build_dir: Path, cwd: Path) -> dict:
    """The edges each input of an STSCL cell sees from the library cell that drives it (the
    buffer, or tocmos for a full-swing input; AXES' shape_load on its output beside the cell's
    own pins), normalized (nldm.shape_of). Tables driven with these see what a
    library gate gives, not ramps: an STSCL output rises along its load's exponential and falls
    on the tail current, a pair whose two pins load the driver unequally (tocmos: the mirror
    side) gets unequal edges, and an inverter's edge has its own tail. One recording serves
    every slew: timed on the differential, edges recorded at three or five driver loads and
    picked by slew did not bring the driven check closer (largest delay error 6.2% with one,
    6.7% with three or five; tt 10 nA, six cells, V_SW 0.25 V). A converter (tocmos) is the
    exception: its delay follows the shape of its input edge, and at V_SW 0.35 V one recording
    left its driven check 12-13% off at tt 50 nA (run on `make`'s build at 2587506, tables from
    `make liberty` with each choice) at one end of the driver's load axis or the
    other (shape_load 2 or 3); it takes a recording at every load of the driver's axis, each edge
    the one nearest in slew (nldm.Pin.shape). pin -> list of recordings."""
    spec = library.get(name)
    if spec.style != "stscl":
        return {}
    b, _ = bench(name, corner, build_dir, "shape")
    if not b.arcs:
        return {}
    text, (plan,) = deck([b], "shape")
    w = run_raw(text, cwd, cwd / "tools.log", "shape")
    t1, end = LEAD * b.window, b.window * (1 - 1 / STEPS)
    out = {}
    for cp in plan["copies"]:
        k, pin = cp["k"], cp["arc"].pin
        vp, vn = w[f"v(p{k})"], w[f"v(p{k}n)"] if b.pins[pin].pair else None
        edges = {"slew": {}}
        for te in (t1, t1 + b.window):
            rising = np.interp(te + end, w["time"], vp) > np.interp(te, w["time"], vp)
            e = "rise" if rising else "fall"
            edges[e], edges["slew"][e] = shape_of(w["time"], vp, vn, te, end, AXES["stscl"]["shape_step"])
        if set(edges["slew"]) != {"rise", "fall"}:
            raise ToolError(f"{name} {corner.name}: {pin}: the driver's edges are not a rise and a fall")
        out.setdefault(pin, []).append(edges)
    return out


def _converter(spec: CellSpec) -> bool:
    """Pair inputs, no pair output (tocmos)."""
    pair_out = any(f"{o}_N" in spec.outputs for o in spec.outputs)
    return not pair_out and not all(p in spec.single for p in logical_inputs(spec))


def characterize(names: list[str] | str, corner_name: str, build_dir: str, mode: str = "table",
                 cwd: str | None = None, share: list[str] | None = None, shapes: dict | None = None) -> list[dict]:
    """The named cells at one corner in one ngspice run; a result per cell. A table job takes
    one cell, and may take a share of its arcs (share) and the driver edges recorded once for
    the cell (shapes: driver_shapes' result)."""
    t0 = time.time()
    names = [names] if isinstance(names, str) else list(names)
    corner = CORNERS[corner_name]
    build_dir = Path(build_dir)
    tag = f"{mode}_{corner.name}"
    if shapes is not None:
        shapes = {names[0]: shapes}
    else:
        shapes = {n: driver_shapes(n, corner, build_dir, (Path(cwd) if cwd else cell_dir(n, build_dir) / "liberty" / tag) / "shape")
                  if mode in ("table", "offgrid") else {} for n in names}
    for k, stretch in enumerate(WINDOW_STRETCHES):
        try:
            return _simulate(names, corner, build_dir, mode, shapes, share, cwd, tag, t0, stretch)
        except ToolError as e:
            if UNSETTLED not in str(e) or k == len(WINDOW_STRETCHES) - 1:
                raise


# An output that still moves at the end of its window is measured again with the window this many
# times longer: the window's settling term counts the cell's own tau, and a converter's inner
# inverter, driven by a faster edge, can outlast it (fromcmos_1 at ss 10 nA on 7bfa423's tocmos_1).
WINDOW_STRETCHES = (1.0, 2.0)


def _simulate(names, corner, build_dir, mode, shapes, share, cwd, tag, t0, stretch) -> list[dict]:
    made = [bench(n, corner, build_dir, mode, shapes[n], share, stretch) for n in names]
    if mode == "table":   # one cell: a loop of small transients (nldm.loop_deck)
        (b, meta), = made
        text, plan = loop_deck(b, tag)
        wd = Path(cwd) if cwd else cell_dir(names[0], build_dir) / "liberty" / tag
        ws, leak = run_loop(text, wd, wd / "tools.log", tag, plan["runs"])
        if len(leak) != len(b.leak_states):
            raise RuntimeError(f"{names[0]} {corner.name}: {len(leak)} of {len(b.leak_states)} leakage points printed")
        copies = []
        for r, w in enumerate(ws):
            copies += measure(b, w, [c for c in plan["copies"] if c["run"] == r])
        meta.update(copies=copies, leakage=[corner.vdd * x for x in leak],
                    bias={"VBN": float(ws[0]["v(vbn)"][0]), "VBP": float(ws[0]["v(vbp)"][0])} if b.spec.style == "stscl" else {},
                    seconds=time.time() - t0, timepoints=sum(len(w["time"]) for w in ws))
        return [meta]
    text, plans = deck([b for b, _ in made], tag)
    wd = Path(cwd) if cwd else cell_dir(names[0], build_dir) / "liberty" / tag
    w = run_raw(text, wd, wd / "tools.log", tag)
    out = []
    for (b, meta), plan in zip(made, plans):
        meta.update(copies=measure(b, w, plan["copies"]), leakage=leakage(b, w, plan),
                    bias={"VBN": float(w["v(vbn)"][0]), "VBP": float(w["v(vbp)"][0])} if b.spec.style == "stscl" else {},
                    seconds=(time.time() - t0) / len(names), timepoints=len(w["time"]))
        out.append(meta)
    return out


# ------------------------------------------------------------------ from measurements to tables
def tables(spec: CellSpec, corner: Corner, res: dict, rows) -> dict:
    """{'arcs': {(pin, out): {'sense', table name: 2-D list, 'states': {state: that state's
    tables}}}, 'cap': {pin: (rise, fall)}}. Per grid point and output edge the tables take the
    slowest sensitizing state's delay, transition and energy (slowest()); the input capacitance
    is the largest over the states (Miller depends on the state; the larger one loads the driver
    more)."""
    ns, nl = len(res["slews"]), len(res["loads"])
    by = {(c["arc"].pin, state(c["arc"]), c["slew"], c["load"]): c for c in res["copies"]}
    states = {}
    for c in res["copies"]:
        states.setdefault(c["arc"].pin, {})[state(c["arc"])] = c["arc"]
    out = {"arcs": {}, "cap": {}}
    vdd = corner.vdd
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    for pin, arcs_ in states.items():
        for o in spec.outputs:
            tab = {k: [[None] * nl for _ in range(ns)] for k in names}
            per = {st: {k: [[None] * nl for _ in range(ns)] for k in names} for st in arcs_}
            for i, s in enumerate(res["slews"]):
                for j, c in enumerate(res["loads"]):
                    cands = {"rise": [], "fall": []}
                    for st in arcs_:
                        cp = by[(pin, st, s, c)]
                        for edge in ("rise", "fall"):
                            m = cp[edge].get(o)
                            if m is None:
                                continue
                            # internal energy: supply energy over the edge less what the load
                            # takes (C_L VDD^2 on a rising output, nothing on a falling one)
                            e = cp[edge]["energy"] - (c * vdd * vdd if m["dir"] == "rise" else 0.0)
                            cands[m["dir"]].append({"state": st, "delay": m["delay"], "slew": m["slew"], "energy": e})
                            for k, v in ((f"cell_{m['dir']}", m["delay"] / UNITS["time"]),
                                         (f"{m['dir']}_transition", m["slew"] / UNITS["time"]),
                                         (f"{m['dir']}_power", e / UNITS["energy"])):
                                per[st][k][i][j] = v
                    for dr, cs in cands.items():
                        if not cs:
                            continue
                        w = slowest(cs)
                        tab[f"cell_{dr}"][i][j] = w["delay"] / UNITS["time"]
                        tab[f"{dr}_transition"][i][j] = w["slew"] / UNITS["time"]
                        tab[f"{dr}_power"][i][j] = w["energy"] / UNITS["energy"]
            missing = [f"{k}{f' when {st}' if st else ''}" for st, t in [("", tab), *per.items()] for k, v in t.items()
                       if not k.endswith("power") and any(x is None for r in v for x in r)]
            if missing:
                raise RuntimeError(f"{spec.name} {corner.name}: {pin}->{o}: no measurement for {', '.join(missing)}")
            if spec.style == "stscl":
                tab = {k: v for k, v in tab.items() if not k.endswith("power")}
            if spec.style == "stscl":
                per = {st: {k: v for k, v in t.items() if not k.endswith("power")} for st, t in per.items()}
            out["arcs"][(pin, o)] = {"sense": sense(pin, o, rows), **tab,
                                     "states": {st: {"sense": state_sense(pin, o, arcs_[st].side, rows), **t}
                                                for st, t in per.items()}}
        # input capacitance: the charge into the pin over an edge at the middle of both axes,
        # the largest over the states
        mid = [by[(pin, st, res["slews"][ns // 2], res["loads"][nl // 2])] for st in arcs_]
        for side, key in ((pin, "q_in"), (f"{pin}_N", "q_in_n")):
            if key in mid[0]["rise"]:
                out["cap"][side] = tuple(max(cp[e][key] / cp[e]["in_swing"] for cp in mid) / UNITS["cap"]
                                         for e in ("rise", "fall"))
    return out


# ------------------------------------------------------------------ writing Liberty
def _n(x: float) -> str:
    return f"{x:.{DIGITS}g}"


def _table(name: str, template: str, slews, loads, v, ind: str) -> list[str]:
    rows = ", \\\n".join(f"{ind}    \"{', '.join(_n(x) for x in r)}\"" for r in v)
    return [f"{ind}{name} ({template}) {{",
            f"{ind}  index_1 (\"{', '.join(_n(x / UNITS['time']) for x in slews)}\") ;",
            f"{ind}  index_2 (\"{', '.join(_n(x / UNITS['cap']) for x in loads)}\") ;",
            f"{ind}  values ( \\\n{rows} ) ;", f"{ind}}}"]


PG = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell",
      "VBN": "internal_power", "VBP": "internal_power"}


def _when(state: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def _sdf_cond(state: dict) -> str:
    """The state as an SDF condition, in the form the kit's own libraries write (A==1'b1 & B==1'b0)."""
    return " & ".join(f"{p}==1'b{v}" for p, v in state.items())


def cell_text(spec: CellSpec, corner: Corner, area: float, res: dict | None, rows) -> str:
    L = [f"  cell ({spec.name}) {{", f"    area : {_n(area)} ;"]
    if spec.kind in UNTIMED_KINDS:
        L.append("    dont_use : true ;")
    for p in spec.power:
        L.append(f"    pg_pin ({p}) {{ pg_type : {PG[p]} ; voltage_name : {p} ; }}")
    if res is None:
        # the bias generator's reference input: an analog pin, declared so a netlist can connect it
        L += [f"    pin ({p}) {{ direction : input ; }}" for p in spec.inputs]
        return "\n".join(L + ["  }", ""])
    tb = tables(spec, corner, res, rows) if res.get("copies") else {"arcs": {}, "cap": {}}
    states_ = {}
    for c in res.get("copies") or []:
        states_.setdefault(c["arc"].pin, {})[state(c["arc"])] = c["arc"].side
    if spec.style == "cmos" and res["leakage"]:
        lk = res["leakage"]
        L.append(f"    cell_leakage_power : {_n(sum(lk) / len(lk) / UNITS['leak'])} ;")
        for (v, _), x in zip(rows, lk):
            if v:
                L.append(f"    leakage_power () {{ when : \"{_when(v)}\" ; value : {_n(x / UNITS['leak'])} ; related_pg_pin : VPWR ; }}")
    elif spec.style == "stscl":
        i = np.median([c["rise"]["i_static"] for c in res["copies"]])
        L.append(f"    cell_leakage_power : {_n(corner.vdd * i / UNITS['leak'])} ;")
    rel = "related_power_pin : VPWR ; related_ground_pin : VGND ;"
    for p in spec.inputs:
        c = tb["cap"].get(p)
        caps = "" if c is None else (f"capacitance : {_n(sum(c) / 2)} ; rise_capacitance : {_n(c[0])} ; "
                                     f"fall_capacitance : {_n(c[1])} ; ")
        L.append(f"    pin ({p}) {{ direction : input ; {caps}max_transition : {_n(res['slews'][-1] / UNITS['time'])} ; {rel} }}")
    for o in spec.outputs:
        L += [f"    pin ({o}) {{", "      direction : output ;", f"      function : \"{function(spec, o, rows)}\" ;",
              f"      {rel}"]
        if res.get("copies"):
            L.append(f"      max_capacitance : {_n(res['loads'][-1] / UNITS['cap'])} ;")
        for (pin, oo), t in tb["arcs"].items():
            if oo != o:
                continue
            # the unconditional group holds the slowest state (what a timer uses without
            # constants); an arc with several sensitizing states adds a group per state, which
            # a timer takes where the other inputs are constant (OpenSTA: set_case_analysis)
            groups = [([], t)]
            if len(t["states"]) > 1:
                groups += [([f"        when : \"{st}\" ;", f"        sdf_cond : \"{_sdf_cond(states_[pin][st])}\" ;"], ts)
                           for st, ts in t["states"].items()]
            for cond, g in groups:
                L += ["      timing () {", f"        related_pin : \"{pin}\" ;", f"        timing_sense : {g['sense']} ;", *cond]
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    L += _table(k, "delay_template", res["slews"], res["loads"], g[k], "        ")
                L.append("      }")
            if "rise_power" in t:
                L += ["      internal_power () {", f"        related_pin : \"{pin}\" ;"]
                for k in ("rise_power", "fall_power"):
                    L += _table(k, "energy_template", res["slews"], res["loads"], t[k], "        ")
                L.append("      }")
        L.append("    }")
    return "\n".join(L + ["  }", ""])


HEAD_CMOS = """/* {lib}: acscl static CMOS cells, {corner} (sky130 '{process}' models, {vdd} V, {temp} C).
 * Characterized with ngspice on the Magic-extracted R+C netlist of each cell. Inputs: ideal ramps
 * (index_1: 10-90 % transition); outputs: a lumped capacitor (index_2, total on the pin). Delays
 * 50 % to 50 %, transitions 10-90 % of the rail. Internal energy: supply energy over one output
 * transition less C_L VDD^2 on a rising output (the switching energy, which the analysis tool adds
 * as 1/2 C VDD^2 per toggle). Pin capacitance: charge into the pin over an edge / VDD, at the middle
 * of both axes (Miller included), the largest over the pin's sensitizing states. Arcs: every
 * input is characterized in every state of the other inputs that lets it through (aoi22's A1:
 * B1 B2 = 00, 01, 10); each table entry is the slowest state's at that point (its delay the
 * largest; its transition and energy with it). Leakage: VDD x the VPWR current of each input
 * state (leakage_power), gmin 1e-15 S; cell_leakage_power is their mean (every state equally likely).
 * Every cell of the style, each clean through DRC, LVS and simulation. Generated; do not edit. */
"""
HEAD_STSCL = """/* {lib}: acscl STSCL cells, {corner} (sky130 '{process}' models, {vdd} V, {temp} C), tail
 * current I_SS = {iss_na} nA, swing V_SW = {vsw} V. Bias VBN / VBP from ideal loops around replicas of the
 * library buffer's tail and load at I_SS (at this corner: VBN {vbn} V, VBP {vbp} V).
 * Differential pins: every signal is a pair <p> / <p>_N swinging between VDD - V_SW and VDD. The
 * arcs are modelled on the positive pin (A -> Z and A -> Z_N, both outputs loaded by the same
 * capacitance; each input driven with the edges the library cell that drives such inputs gives
 * it (the buffer for a pair, tocmos for fromcmos's full-swing A), recorded per cell and scaled to
 * each slew of the axis), and the _N pins are declared with their capacitance but no arcs:
 * a timer sees each pair as one signal through its positive pin, which is where a synthesized
 * netlist's logic is, and a pair routed as two nets carries the same timing on both. The functions
 * are given on both outputs (Z_N the complement). Thresholds (50 % delay, 10-90 % transition) are of
 * each signal's own settled swing: for a pair (input or output) its differential voltage p - p_N
 * (about -V_SW .. +V_SW; 50 % is where the two pins cross, which is where the next pair switches,
 * so delays add along a path whatever the shapes of the two edges), 0..VDD for the full-swing pins
 * of the converters (fromcmos A, tocmos X).
 * Axes in tau = (V_SW / I_SS) C_self, C_self the extracted capacitance of an output net: slews
 * {slew_taus} x the larger of the cell's own tau and that of {pair_driver}, the pairs' driver
 * ({single_slew_taus} x its own tau where every input is full-swing: fromcmos, driven by an
 * inverter; {converter_slew_taus} x the tau of {pair_driver} for tocmos, whose own output is an
 * inverter's); loads {load_cself} x the cell's own C_self.
 * Arcs: every input is characterized in every state of the other inputs that lets it through
 * (ao22's A1: B1 B2 = 00, 01, 10; mux2's S: A0 A1 = 01, 10); each table entry is the slowest
 * state's at that point (its delay the largest, its transition with it), and a pin's capacitance
 * the largest over its states.
 * Static power: VDD x the measured supply current (VDD I_SS for a gate), independent of state
 * (the median over the characterized copies).
 * VBN and VBP are pg_pins (pg_type internal_power, voltage_map at the bias above): bias rails joined
 * by abutment and fed by a bias generator, not signals, so a timer neither times nor reports them.
 * Every cell of the style, each clean through DRC, LVS and simulation. Generated; do not edit. */
"""


def library_text(corner: Corner, cells: list[tuple[CellSpec, float, dict | None, list]]) -> str:
    lib = lib_name(corner)
    bias = next((r["bias"] for _, _, r, _ in cells if r and r.get("bias")), {})
    if corner.style == "cmos":
        head = HEAD_CMOS.format(lib=lib, corner=corner.name, process=corner.process, vdd=corner.vdd,
                                temp=corner.temp)
    else:
        a = AXES["stscl"]
        head = HEAD_STSCL.format(lib=lib, corner=corner.name, process=corner.process, vdd=corner.vdd,
                                 temp=corner.temp, iss_na=round(corner.iss * 1e9), vsw=corner.vsw,
                                 vbn=_n(bias.get("VBN", 0.0)), vbp=_n(bias.get("VBP", 0.0)),
                                 slew_taus=a["slew_taus"], single_slew_taus=a["single_slew_taus"], load_cself=a["load_cself"],
                                 converter_slew_taus=a["converter_slew_taus"],
                                 pair_driver=a["pair_driver"])
    vmap = {"VPWR": corner.vdd, "VGND": 0.0}
    vmap.update({"VPB": corner.vdd, "VNB": 0.0} if corner.style == "cmos" else {"VNB": 0.0, **bias})
    L = [head, f"library ({lib}) {{", "  delay_model : table_lookup ;", "  time_unit : \"1ns\" ;",
         "  voltage_unit : \"1V\" ;", "  current_unit : \"1uA\" ;", "  pulling_resistance_unit : \"1kohm\" ;",
         "  leakage_power_unit : \"1nW\" ;", "  capacitive_load_unit (1, pf) ;",
         "  nom_process : 1 ;", f"  nom_temperature : {corner.temp} ;", f"  nom_voltage : {corner.vdd} ;",
         f"  operating_conditions ({corner.name}) {{ process : 1 ; temperature : {corner.temp} ; voltage : {corner.vdd} ; }}",
         f"  default_operating_conditions : {corner.name} ;"]
    L += [f"  voltage_map ({k}, {_n(v)}) ;" for k, v in vmap.items()]
    for d in ("rise", "fall"):
        L += [f"  input_threshold_pct_{d} : 50 ;", f"  output_threshold_pct_{d} : 50 ;",
              f"  slew_lower_threshold_pct_{d} : 10 ;", f"  slew_upper_threshold_pct_{d} : 90 ;"]
    L += ["  slew_derate_from_library : 1 ;", "  default_cell_leakage_power : 0 ;", "  default_fanout_load : 1 ;",
          "  default_inout_pin_cap : 0 ;", "  default_input_pin_cap : 0 ;", "  default_output_pin_cap : 0 ;",
          "  default_leakage_power_density : 0 ;", "  in_place_swap_mode : match_footprint ;",
          "  lu_table_template (delay_template) { variable_1 : input_net_transition ; "
          "variable_2 : total_output_net_capacitance ; index_1 (\"1, 2, 3, 4, 5\") ; index_2 (\"1, 2, 3, 4, 5\") ; }",
          "  power_lut_template (energy_template) { variable_1 : input_transition_time ; "
          "variable_2 : total_output_net_capacitance ; index_1 (\"1, 2, 3, 4, 5\") ; index_2 (\"1, 2, 3, 4, 5\") ; }", ""]
    for spec, area, res, rows in cells:
        L.append(cell_text(spec, corner, area, res, rows))
    L.append("}\n")
    return "\n".join(L)


# ------------------------------------------------------------------ the library
def ensure(names: list[str], build_dir: Path, progress=print) -> dict[str, bool]:
    """Clean verdict of each cell from its stage results in build/, running the cell flow for
    cells whose results (extraction first) are missing."""
    out = {}
    for n in names:
        d = cell_dir(n, build_dir)
        if not all((d / f"{s}.json").exists() for s in ("extract", "drc", "lvs", "sim")):
            for other in library.CELLS:   # DRC contexts need the neighbours' layouts
                if not (cell_dir(other, build_dir) / "layout.json").exists():
                    run_stage("layout", other, build_dir)
            progress(f"  {n}: running the cell flow")
            out[n] = check(n, build_dir, progress=lambda m: None, done=("layout",))["clean"]
            continue
        drc = json.loads((d / "drc.json").read_text())
        sim = json.loads((d / "sim.json").read_text())
        out[n] = verdicts.cell(n, verdicts.drc(n, drc)[0], json.loads((d / "lvs.json").read_text()).get("lvs"),
                               verdicts.sim(n, sim, sim_required(library.get(n)))[0])
    return out


def _job(args):
    try:
        return characterize(*args)[0]
    except (ToolError, RuntimeError) as e:
        return {"cell": args[0], "error": str(e).splitlines()[0][:200]}


def _shape_job(args):
    name, corner, build_dir = args
    try:
        cwd = cell_dir(name, Path(build_dir)) / "liberty" / f"table_{corner}" / "shape"
        return {"cell": name, "shapes": driver_shapes(name, CORNERS[corner], Path(build_dir), cwd)}
    except (ToolError, RuntimeError) as e:
        return {"cell": name, "error": str(e).splitlines()[0][:200]}


# Arcs per ngspice run of a table or driven job: a run's time grows faster than its copies
# (ao22_1 at ss 10 nA: its 12 arcs in one table run 294 s on one core; its driven check at tt
# 10 nA on one core: 36 s in runs of three arcs, 24 s in runs of one), so a cell's arcs are
# shared out over runs of this many (shares()).
ARCS_PER_RUN = 1


def arc_key(a: Arc) -> str:
    """An arc as 'pin' or 'pin when state'."""
    return f"{a.pin} when {state(a)}" if a.side else a.pin


def shares(spec: CellSpec, rows, mode: str = "table") -> list[list[str]]:
    """The cell's arcs (arc_key) in order, in shares of at most ARCS_PER_RUN, and for a CMOS
    table an empty share last: the leakage states in a run of their own, so their femtoampere
    currents do not depend on which copies share the run's matrix."""
    keys = [arc_key(a) for a in arcs(spec, rows)]
    out = [keys[k:k + ARCS_PER_RUN] for k in range(0, len(keys), ARCS_PER_RUN)]
    return out + ([[]] if mode == "table" and spec.style == "cmos" else [])


def _merge(parts: list[dict]) -> dict:
    """One cell's jobs as one result: their copies and leakage together, their seconds and time
    points summed."""
    m = dict(parts[0])
    m.update(copies=[c for p in parts for c in p["copies"]], leakage=[x for p in parts for x in p["leakage"]],
             seconds=sum(p["seconds"] for p in parts), timepoints=sum(p["timepoints"] for p in parts))
    return m


def characterize_shared(name: str, corner_name: str, build_dir: str, mode: str, cwd: str) -> dict:
    """One cell at one corner, its shares (shares()) run one after another in this process (one
    ngspice run each, under cwd/share_<k>), as one result."""
    spec = library.get(name)
    groups = shares(spec, truth(spec, Path(cwd)), mode)
    return _merge([characterize([name], corner_name, build_dir, mode, str(Path(cwd) / f"share_{k}"), g)[0]
                   for k, g in enumerate(groups)])


def _share_jobs(names: list[str], c: Corner, build_dir: Path, ex, mode: str = "table") -> tuple[dict, dict]:
    """Every named cell's tables (or its off-grid checks) at the corner: the driver edges once
    per STSCL cell, then its shares of arcs (shares()) as jobs of their own. Returns (results,
    failures) by cell."""
    failed = {}
    shapes = {nm: {} for nm in names}
    stscl = [nm for nm in names if library.CELLS[nm].style == "stscl"]
    for r in ex.map(_shape_job, [(nm, c.name, str(build_dir)) for nm in stscl]):
        if "error" in r:
            failed[r["cell"]] = f"driver edges: {r['error']}"
        else:
            shapes[r["cell"]] = r["shapes"]
    jobs = []
    for nm in names:
        if nm in failed:
            continue
        d = cell_dir(nm, build_dir)
        for k, g in enumerate(shares(library.get(nm), truth(library.get(nm), d), mode)):
            jobs.append((nm, c.name, str(build_dir), mode, str(d / "liberty" / f"{mode}_{c.name}_{k}"), g, shapes[nm]))
    parts = {}
    for r in ex.map(_job, jobs):
        if "error" in r:
            failed.setdefault(r["cell"], r["error"])
        else:
            parts.setdefault(r["cell"], []).append(r)
    return {nm: _merge(p) for nm, p in parts.items() if nm not in failed}, failed


def _style_names(style: str) -> list[str]:
    return [c.name for c in library.CELLS.values() if c.style == style]


def generate(corner_names: list[str], build_dir: Path = BUILD, out: Path = Path("lib"), workers: int | None = None,
             offgrid: bool = False, progress=print, only: list[str] | None = None) -> dict:
    """Characterize every clean cell (or only those named) at the named corners and write
    out/<lib>.lib as each corner finishes, whole: a cell not clean, or whose characterization
    fails (a tool error or the bench's time limit), leaves its corner's file unwritten. Returns
    {'paths', 'results', 'seconds' (wall per corner), 'failed', 'workers', 'left_out' (each cell
    left out, with its corner and why)}."""
    build_dir = Path(build_dir)
    cs = [CORNERS[c] for c in corner_names]
    styles = sorted({c.style for c in cs})
    names = [n for s in styles for n in _style_names(s) if only is None or n in only]
    clean = ensure(names, build_dir, progress)
    n = workers or len(os.sched_getaffinity(0))
    results, paths, walls, failed, left_out = {}, [], {}, {}, []
    timed = {nm for nm in names if clean[nm] and library.CELLS[nm].kind in ("logic", "tie")}
    with ProcessPoolExecutor(max_workers=n) as ex:
        for c in cs:
            t0 = time.time()
            cells_ = [nm for nm in _style_names(c.style) if nm in timed and (library.CELLS[nm].kind == "logic" or not offgrid)]
            got, bad = _share_jobs(cells_, c, build_dir, ex, "offgrid" if offgrid else "table")
            for nm, e in bad.items():
                failed[(nm, c.name)] = e
                progress(f"  {nm} {c.name}: FAILED: {e}")
            results.update({(nm, c.name): r for nm, r in got.items()})
            walls[c.name] = time.time() - t0
            progress(f"  {c.name}: {len(cells_)} cells in {walls[c.name]:.1f} s")
            if not offgrid:
                p, missing = _write(c, build_dir, out, clean, results, failed)
                paths += [p] if p else []
                left_out += missing
    return {"paths": paths, "results": results, "seconds": walls, "failed": failed, "workers": n, "left_out": left_out}


def _write(c: Corner, build_dir: Path, out: Path, clean: dict, results: dict, failed: dict) -> tuple[Path | None, list[str]]:
    """The corner's file, written whole or not at all: a cell not clean or not characterized
    leaves the file unwritten. Returns its path (None if unwritten) and the cells left out, each
    with the reason."""
    cells, left = [], []
    for nm in _style_names(c.style):
        spec = library.get(nm)
        if nm not in clean:
            continue
        if not clean[nm] or (nm, c.name) in failed:
            left.append(f"{nm} at {c.name}: " + (f"characterization failed: {failed[(nm, c.name)]}" if clean[nm]
                                                  else "not clean"))
            continue
        d = cell_dir(nm, build_dir)
        area = json.loads((d / "layout.json").read_text())["width_um"] * T.height
        rows = truth(spec, d) if spec.kind in ("logic", "tie") else []
        cells.append((spec, area, results.get((nm, c.name)), rows))
    if left:
        return None, left
    out.mkdir(parents=True, exist_ok=True)
    p = out / f"{lib_name(c)}.lib"
    tmp = p.with_suffix(".tmp")
    tmp.write_text(library_text(c, cells))
    tmp.replace(p)
    return p, []


def default_corners() -> list[str]:
    return [c.name for c in corners("cmos")] + [c.name for c in corners("stscl")]


# ------------------------------------------------------------------ reading Liberty back
def read_tables(lib_path: Path) -> dict:
    """{(cell, pin, out): {table name: (index_1, index_2, values)}} from a Liberty file's
    unconditional timing groups, in s and F."""
    return read_tables_text(Path(lib_path).read_text())


def read_tables_text(text: str) -> dict:
    """read_tables of a Liberty text."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(text)
    out = {}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                if any(a.name == "when" for a in t.attributes):
                    continue   # a state's own group: the unconditional one holds the arc (the slowest state)
                rel = str(t["related_pin"]).strip('"')
                d = {}
                for g in t.groups:
                    i1 = np.array(g.get_array("index_1")).ravel() * UNITS["time"]
                    i2 = np.array(g.get_array("index_2")).ravel() * UNITS["cap"]
                    d[g.group_name] = (i1, i2, np.array(g.get_array("values")) * UNITS["time"])
                out[(str(cell.args[0]).strip('"'), rel, str(pin.args[0]).strip('"'))] = d
    return out


def offgrid_errors(res: dict, tabs: dict, driven: bool) -> list[dict]:
    """Measured delay and transition at the check points beside the tables' interpolation: per
    arc (input -> output), point and output edge, the slowest sensitizing state's measurement
    (the largest delay, its transition with it), as the tables hold the slowest state. A row
    whose arc has no table in `tabs` has lib None. A driven row's `case` is its place in
    CHECK['driven']."""
    cases = sorted({cp["point"] for cp in res["copies"] if cp["driven"]})
    groups = {}
    for cp in res["copies"]:
        if cp["driven"] != driven:
            continue
        for edge in ("rise", "fall"):
            e = cp[edge]
            for o, m in e.items():
                if isinstance(m, dict):
                    groups.setdefault((cp["arc"].pin, o, cp["point"], m["dir"]), []).append(
                        {"state": state(cp["arc"]), "m": m, "in_slew": e["in_slew"], "load": cp["load"]})
    rows = []
    for (pin, o, point, dr), cands in groups.items():
        w = max(cands, key=lambda x: x["m"]["delay"])
        t = tabs.get((res["cell"], pin, o))
        for kind, val in ((f"cell_{dr}", w["m"]["delay"]), (f"{dr}_transition", w["m"]["slew"])):
            lib = inside = None
            if t is not None and kind in t:
                i1, i2, v = t[kind]
                lib = interpolate(i1, i2, v, w["in_slew"], w["load"])
                inside = bool(i1[0] <= w["in_slew"] <= i1[-1])
            rows.append({"cell": res["cell"], "arc": f"{pin}->{o}", "table": kind, "state": w["state"],
                         "slew": w["in_slew"], "load": w["load"], "sim": val, "lib": lib,
                         "case": cases.index(point) if driven else None,
                         "error": None if lib is None else (lib - val) / val, "inside": inside})
    return rows


# ------------------------------------------------------------------ committed against regenerated
_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def compare_text(a: str, b: str, tol: dict = REGEN_TOLERANCE) -> list[str]:
    """Differences between two Liberty texts: statements (split at ';') must match word for
    word, numbers within tol (rel of the larger, abs of the statement's largest |value|)."""
    sa, sb = a.split(";"), b.split(";")
    if len(sa) != len(sb):
        return [f"statement count {len(sa)} vs {len(sb)}"]
    bad, cell = [], "-"
    for x, y in zip(sa, sb):
        m = re.search(r"\bcell \((\w+)\)", x)
        cell = m.group(1) if m else cell
        if _NUM.sub("#", x) != _NUM.sub("#", y):
            bad.append(f"{cell}: text differs: {' '.join(x.split())[:120]!r} vs {' '.join(y.split())[:120]!r}")
            continue
        na = [float(v) for v in _NUM.findall(x)]
        nb = [float(v) for v in _NUM.findall(y)]
        big = max([abs(v) for v in na + nb] + [0.0])
        for u, v in zip(na, nb):
            if abs(u - v) > tol["rel"] * max(abs(u), abs(v)) + tol["abs"] * big:
                bad.append(f"{cell}: {u:g} vs {v:g} in {' '.join(x.split())[:100]!r}")
                break
    return bad


def blocks(text: str) -> dict[str, str]:
    """A Liberty text cut into the library's own statements ('' key) and one block per cell. The
    library's closing brace is dropped, so the last cell's block reads like any other."""
    text = text.rstrip()
    if text.endswith("}"):
        text = text[:-1]
    parts = re.split(r"(?m)^  cell \((\w+)\) \{", text)
    out = {"": parts[0]}
    for name, body in zip(parts[1::2], parts[2::2]):
        out[name] = body
    return out


# ------------------------------------------------------------------ OpenSTA
def sta_check(lib_path: Path, wd: Path) -> dict:
    """OpenSTA reads the file, links a netlist with one instance of every timed cell (each pin on
    a port of its own), and times a path through every output of each. Returns sta_result() of
    OpenSTA's output."""
    from liberty.parser import parse_liberty
    from ..verify.tools import run
    lib = parse_liberty(Path(lib_path).read_text())
    ports, insts, through, loads = [], [], [], {}
    for k, cell in enumerate(lib.get_groups("cell")):
        name = str(cell.args[0]).strip('"')
        pins = [(str(p.args[0]).strip('"'), p) for p in cell.get_groups("pin")]
        timed = [(pn, p) for pn, p in pins if p.get_groups("timing")]
        if not timed:
            continue
        u = f"u{k}"
        conns = []
        for pn, p in pins:
            port = f"{u}_{pn}"
            d = str(p["direction"])
            ports.append(("input " if d == "input" else "output ") + port)
            conns.append(f".{pn}({port})")
            if d != "input":
                i2 = np.array(p.get_groups("timing")[0].groups[0].get_array("index_2")).ravel() if p.get_groups("timing") else None
                loads[port] = float(i2[len(i2) // 2]) if i2 is not None else 0.0
        insts.append(f"  {name} {u} ({', '.join(conns)});")
        through += [f"{u}/{pn}" for pn, _ in timed]
    v = "module top (" + ", ".join(p.split()[1] for p in ports) + ");\n"
    v += "".join(f"  {p};\n" for p in ports) + "\n".join(insts) + "\nendmodule\n"
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "top.v").write_text(v)
    tcl = [f"read_liberty {Path(lib_path).resolve()}", "read_verilog top.v", "link_design top",
           "create_clock -name clk -period 1e7", "set_input_delay 0 -clock clk [all_inputs]",
           "set_output_delay 0 -clock clk [all_outputs]"]
    tcl += [f"set_load {c:.6g} [get_ports {p}]" for p, c in loads.items()]
    tcl += ["check_setup -verbose", "report_checks -unconstrained -format end"]
    for t in through:
        tcl += [f"puts \"THROUGH {t}\"", f"report_checks -through [get_pins {t}] -digits 4"]
    (wd / "sta.tcl").write_text("\n".join(tcl) + "\n")
    p = run(["sta", "-no_init", "-exit", "sta.tcl"], wd, wd / "tools.log")
    return sta_result(p.stdout + p.stderr)


def sta_result(text: str) -> dict:
    """OpenSTA's output of sta_check's script -> {'arrival': {instance/pin: ns or None},
    'warnings': [...], 'log': text}."""
    arrival = {}
    for blk in text.split("THROUGH ")[1:]:
        t = blk.split()[0]
        m = re.search(r"([-0-9.]+)\s+data arrival time", blk)
        arrival[t] = float(m.group(1)) if m else None
    warn = [l for l in text.splitlines() if re.search(r"warning|error|unconstrained", l, re.I)]
    return {"arrival": arrival, "warnings": warn, "log": text}


# ------------------------------------------------------------------ bench-char and the command line
def _stats(errs: list[float]) -> str:
    a = np.abs(np.array(errs)) * 100
    return f"{np.median(a):.1f} / {a.max():.1f}" if len(a) else "-"


def bench_char(corner_names: list[str], build_dir: Path = BUILD, out: Path = Path("reports"), progress=print) -> Path:
    """Time the characterization per cell and corner (libraries into build/liberty), then check
    the tables against direct simulation at off-grid points; reports/char.md."""
    build_dir = Path(build_dir)
    libs = build_dir / "liberty"
    t0 = time.time()
    gen = generate(corner_names, build_dir, libs, progress=progress)
    total = time.time() - t0
    chk = generate(corner_names, build_dir, libs, offgrid=True, progress=progress)
    n = gen["workers"]
    L = ["# Liberty characterization: time and accuracy", "",
         f"`make bench-char`: every clean cell at each corner on {n} worker(s): a job per share of a cell's "
         f"arcs ({ARCS_PER_RUN} arc each, every sensitizing state of every input an arc; a CMOS cell's leakage "
         "states a job of their own), each one ngspice process whose grid runs as a loop of small "
         "transients, sources and loads altered between runs. Seconds per cell: the sum of its jobs' wall "
         "times in their workers (model load, transients, measurement). The off-grid check runs the same "
         "shares, each a deck of its own.", "",
         f"Total: {total:.0f} s for {len(corner_names)} corner(s) on {n} worker(s).", "",
         "| corner | cells | wall s | sum of cell s | slowest cell |", "|---|---|---|---|---|"]
    for c in corner_names:
        rs = [r for (cell, cn), r in gen["results"].items() if cn == c]
        slow = max(rs, key=lambda r: r["seconds"]) if rs else None
        L.append(f"| {c} | {len(rs)} | {gen['seconds'][c]:.0f} | {sum(r['seconds'] for r in rs):.0f} | "
                 f"{slow['cell'] if slow else '-'} ({slow['seconds']:.0f} s) |" if slow else f"| {c} | 0 | - | - | - |")
    L += ["", "## Seconds per cell per corner", "", "| cell | " + " | ".join(corner_names) + " |",
          "|---|" + "---|" * len(corner_names)]
    cells = sorted({cell for cell, _ in gen["results"]})
    for cell in cells:
        L.append(f"| {cell} | " + " | ".join(
            f"{gen['results'][(cell, c)]['seconds']:.1f}" if (cell, c) in gen["results"] else "-" for c in corner_names) + " |")
    L += ["", "## Accuracy against direct simulation", "",
          "Each table's bilinear interpolation beside a simulation of the same extracted netlist at points "
          "off the grid. Ideal sources (ramps; STSCL pairs: the buffer edges the tables are made with): every "
          f"arc at the geometric midpoints of grid cells {CHECK['offgrid_cells']} (slew index, load index). "
          "Driven: every arc with its input driven by a library cell (CMOS inv_1; STSCL buf_1; tocmos_1 for "
          "fromcmos), its input a ramp at the middle of its own slew axis, at each case of the table below "
          "(the driver's extra load and the cell's load, each between two points of its own load axis): the "
          "slew index is the slew measured at the pin (a real waveform, not a ramp; for a pair, of its "
          "differential voltage). Errors in %, median / largest of |lib - sim| / sim; the check in the "
          f"tests is the driven delay within {LIBERTY.driven_max_error * 100:.0f}% at every case.", "",
          "| corner | ideal: delay | ideal: transition | driven: delay | driven: transition | driven slews outside the axis |",
          "|---|---|---|---|---|---|"]
    worst, by_case = [], []
    for c in corner_names:
        tabs = read_tables(libs / f"{lib_name(CORNERS[c])}.lib")
        rows = {True: [], False: []}
        for (cell, cn), r in chk["results"].items():
            if cn == c:
                for drv in (True, False):
                    rows[drv] += offgrid_errors(r, tabs, drv)
        delay = {d: _stats([x["error"] for x in rows[d] if x["table"].startswith("cell")]) for d in (False, True)}
        trans = {d: _stats([x["error"] for x in rows[d] if "transition" in x["table"]]) for d in (False, True)}
        L.append(f"| {c} | {delay[False]} | {trans[False]} | {delay[True]} | {trans[True]} | "
                 f"{sum(not x['inside'] for x in rows[True])} of {len(rows[True])} |")
        by_case.append(f"| {c} | " + " | ".join(
            _stats([x["error"] for x in rows[True] if x["case"] == i and x["table"].startswith("cell")])
            for i in range(len(CHECK["driven"]))) + " |")
        worst += sorted(rows[True] + rows[False], key=lambda x: -abs(x["error"]))[:3]
    L += ["", "Driven delay by case (driver's load indices, cell's load indices), median / largest %:", "",
          "| corner | " + " | ".join(f"{d} / {c}" for d, c in CHECK["driven"]) + " |",
          "|---|" + "---|" * len(CHECK["driven"])] + by_case
    fails = sorted({**gen["failed"], **{k: f"off-grid check: {v}" for k, v in chk["failed"].items()}}.items())
    L += ["", "Cells whose bench failed (left out above): " + ("none" if not fails else "")]
    L += [f"- {cell} at {cn}: {err}" for (cell, cn), err in fails]
    L += ["", "Largest errors (each the slowest state's simulation at its point):", "",
          "| cell | arc | state | table | slew | load | sim | lib | error % |", "|---|---|---|---|---|---|---|---|---|"]
    for x in sorted(worst, key=lambda x: -abs(x["error"]))[:10]:
        L.append(f"| {x['cell']} | {x['arc']} | {x['state'] or '-'} | {x['table']} | {x['slew']:.4g} | {x['load']:.4g} | "
                 f"{x['sim']:.4g} | {x['lib']:.4g} | {x['error'] * 100:.1f} |")
    L += ["", made_by("make bench-char")]
    out.mkdir(parents=True, exist_ok=True)
    p = out / "char.md"
    p.write_text("\n".join(L) + "\n")
    return p


def cli(argv: list[str]) -> int:
    """liberty [corner ...]: lib/*.lib from build/. bench-char [corner ...]: reports/char.md."""
    verb, names = argv[0], argv[1:] or default_corners()
    bad = [c for c in names if c not in CORNERS]
    if bad:
        print(f"acscl: no corner named {', '.join(bad)}; corners: {', '.join(CORNERS)}")
        return 2
    t0 = time.time()
    if verb == "liberty":
        r = generate(names, BUILD, Path("lib"))
        print(f"acscl: wrote {', '.join(map(str, r['paths'])) or 'no file'} in {time.time() - t0:.0f} s")
        if r["left_out"]:
            print("acscl: Liberty not written for a corner with a cell left out:\n  " + "\n  ".join(r["left_out"]),
                  file=sys.stderr)
            return 1
    else:
        print(f"acscl: wrote {bench_char(names, BUILD, Path('reports'))} in {time.time() - t0:.0f} s")
    return 0
