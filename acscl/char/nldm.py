"""NLDM benches on the extracted R+C netlists: one ngspice process per cell and corner runs every
(pin, input slew, output load) point as its own copy of the cell in one deck, so the model load
(most of a small bench) is paid once. ngspice writes the waveforms to a binary raw file; delays,
transitions, energies and pin charges are measured here from the waveforms, at thresholds taken
from each signal's own settled levels: a full-swing pin's voltage, and for an STSCL pair (input or
output) the differential voltage p - p_N, whose 50 % point is the crossing of the two pins. A
pair's event is where it crosses: that is where the next pair switches, whatever the shapes of
its two edges, so delays add along a path whichever gate drives which.

Also here: the same measurements on copies driven by a library cell (not an ideal ramp) at an
off-grid slew and load, and the NLDM bilinear interpolation they are checked against."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..spec import CellSpec
from ..corners import Corner
from ..verify.sim import _header, _stscl_bias, inst, ngspice, subckt_ports
from ..verify.tools import ToolError

LEVELS = (0.1, 0.5, 0.9)   # slew lower, delay, slew upper threshold (fractions of the pin's swing)
LEAD = 0.1                 # first edge after LEAD x window (the operating point holds before it)
STEPS = 100                # the transient's largest time step: window / STEPS
# Time points where edges need them: after each input edge the steps start at the fastest slew /
# FIRST and grow by GROWTH, so every transition of duration d gets about 1 / (GROWTH - 1) points
# over d wherever it falls in the window (a PWL source with these corners sets the breakpoints).
FIRST, GROWTH = 20, 1.05
STILL = 0.1                # an output that moves less than this x the input's swing does not switch
UNSETTLED = "still moves at the end of the window"
SETTLED = (0.8, 0.01)      # an output settled: it moves < 1% of its swing over the window's last 20%
TIMEOUT = 300              # guard against a hung ngspice (a grid takes well under a minute)
SHAPE_EDGE = 0.002         # a driver edge starts and ends where its pins are within this of their way


# ------------------------------------------------------------------ waveforms
def read_raw(path: Path) -> dict[str, np.ndarray]:
    """ngspice binary raw file (real data): vector name (lower case) -> values."""
    data = Path(path).read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    text = head.decode(errors="replace")
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", text.split("\nVariables:", 1)[1], re.M)[:nvar]
    arr = np.frombuffer(body[:8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    return {n.lower(): arr[:, i] for i, n in enumerate(names)}


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float | None:
    """First time after `after` that v passes `level` in the given direction (linear between points)."""
    i0 = int(np.searchsorted(t, after))
    s = v[i0:] - level
    hit = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if not len(hit):
        return None
    k = i0 + hit[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def at(t: np.ndarray, v: np.ndarray, t0: float) -> float:
    return float(np.interp(t0, t, v))


def run_raw(deck: str, cwd: Path, log: Path, name: str) -> dict[str, np.ndarray]:
    cwd = Path(cwd).resolve()
    raw = cwd / f"{name}.raw"
    raw.unlink(missing_ok=True)
    ngspice(deck, cwd, log, name, timeout=TIMEOUT)
    if not raw.exists():
        raise ToolError(f"ngspice: {name}: no waveforms written (see {log})")
    return read_raw(raw)


# ------------------------------------------------------------------ the bench
@dataclass
class Pin:
    """How a bench drives or reads a pin: full swing (lo=0, hi=VDD) or an STSCL pair."""
    name: str
    lo: float
    hi: float
    pair: str | None = None   # the _N partner of a differential pin
    # the edges' shape: recordings of a driver's edges, each {'rise'|'fall': (t, p, n), 'slew':
    # {'rise'|'fall': its own 10-90% slew, s}}, t in units of the signal's 10-90% slew (a pair's
    # differential) from the edge's start, p and n the pin's and the partner's fraction of the way
    # from the old level to the new one (shape_of); an edge asked for at a slew takes the
    # recording whose own slew is nearest in ratio; None: linear ramps
    shape: list | None = None


@dataclass
class Arc:
    pin: str                  # the timed input (positive pin of a pair)
    side: dict                # other logical inputs: values that let the pin through


@dataclass
class Driver:
    """A library cell between an ideal ramp and the pin; each driven point gives the extra load
    on its output that sets the slew the pin sees."""
    name: str
    rc: Path
    ports: list[str]
    pin: Pin                  # the driver's input
    out: str                  # its output (and out_n, the partner, for a pair)
    out_n: str | None


@dataclass
class Bench:
    """What one deck measures: every arc at every (input slew, output load) point, and the
    leakage states. preamble: the supply (and for STSCL the bias loops)."""
    spec: CellSpec
    corner: Corner
    rc: Path
    preamble: str
    arcs: list[Arc]
    pins: dict[str, Pin]
    # (slew, load, driver load): a copy with a driver load (not None) is driven by the driver
    # cell, its input ramp at `slew`, that load beside the pin on the driver's output
    points: list[tuple]
    window: float
    leak_states: list[dict] = field(default_factory=list)
    driver: Driver | None = None
    probes: list[str] = field(default_factory=list)   # further vectors to keep (bias nodes)


def _points(lo: float, hi: float, t1: float, window: float, slew: float) -> str:
    full = slew / (LEVELS[2] - LEVELS[0])
    t2 = t1 + window
    return f"0 {lo:.6g} {t1:.6g} {lo:.6g} {t1 + full:.6g} {hi:.6g} {t2:.6g} {hi:.6g} {t2 + full:.6g} {lo:.6g}"


def _wave(pin: Pin, t1: float, window: float, slew: float, partner: bool) -> str:
    """The PWL points of the pin (or its partner): its edge at t1 and back at t1 + window, a
    linear ramp or, for a shaped pin, the driver's edges scaled to this slew."""
    if not pin.shape:
        return _points(pin.hi, pin.lo, t1, window, slew) if partner else _points(pin.lo, pin.hi, t1, window, slew)
    start, sw = (pin.hi, pin.lo - pin.hi) if partner else (pin.lo, pin.hi - pin.lo)
    pts = [(0.0, start)]
    for te, edge, v0, dv in ((t1, "rise", start, sw), (t1 + window, "fall", start + sw, -sw)):
        t, p, n = min(pin.shape, key=lambda r: abs(math.log(r["slew"][edge] / slew)))[edge]
        f = n if partner else p
        pts += [(te + x * slew, v0 + y * dv) for x, y in zip(t, f)]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)


def _source(name: str, node: str, pin: Pin, t1: float, window: float, slew: float) -> str:
    s = f"V{name} {node} 0 PWL({_wave(pin, t1, window, slew, False)})\n"
    if pin.pair:
        s += f"V{name}N {node}N 0 PWL({_wave(pin, t1, window, slew, True)})\n"
    return s


def shape_of(t: np.ndarray, vp: np.ndarray, vn: np.ndarray | None, te: float, end: float, step: float) -> tuple:
    """One edge of an input's waveforms (from te to te + end) as (t, p, n): p and n the
    fraction of each pin's way (a full-swing pin, vn None: n is p), t from the first point where
    either pin has moved SHAPE_EDGE of its way, in units of the signal's 10-90% slew (a pair's
    differential, taken as (p + n) / 2: the bench gives both pins the same swing), sampled every
    `step` slews until both are within SHAPE_EDGE of their end. Returns that and the slew (s)."""
    m = (t >= te) & (t <= te + end)
    t, vp = t[m], vp[m]

    def way(v):
        return (v - v[0]) / (v[-1] - v[0])
    p = way(vp)
    n = p if vn is None else way(vn[m])
    d = (p + n) / 2
    lo, hi = (crossing(t, d, f, True, t[0]) for f in (LEVELS[0], LEVELS[2]))
    if lo is None or hi is None:
        raise ToolError("driver shape: the edge did not cross its levels")
    slew = hi - lo
    moved = np.nonzero((np.abs(p) > SHAPE_EDGE) | (np.abs(n) > SHAPE_EDGE))[0]
    still = np.nonzero((np.abs(1 - p) > SHAPE_EDGE) | (np.abs(1 - n) > SHAPE_EDGE))[0]
    t0, t1 = t[max(moved[0] - 1, 0)], t[min(still[-1] + 1, len(t) - 1)]
    x = np.arange(0.0, (t1 - t0) / slew + step, step)
    ps, ns = np.interp(t0 + x * slew, t, p), np.interp(t0 + x * slew, t, n)
    ps[0] = ns[0] = 0.0
    ps[-1] = ns[-1] = 1.0
    return ([round(float(v), 5) for v in x], [round(float(v), 5) for v in ps], [round(float(v), 5) for v in ns]), \
        float(slew)


SUPPLY = {"VPWR": "VPWR", "VGND": "0", "VNB": "0", "VPB": "VPWR", "VBN": "VBN", "VBP": "VBP"}


def _copy(b: Bench, k: int, arc: Arc, ports: list[str], drive: str, load: float, levels: tuple) -> tuple[str, list[str]]:
    """Copy k of the cell on its own supply sense: the pin fed by `drive` (which makes node I<k>)
    through a current sense, the other inputs on the levels (high, low) that let the pin through,
    each output on `load`. Returns its netlist lines and the vectors to keep."""
    pin = b.pins[arc.pin]
    nets = dict(SUPPLY, VPWR=f"VS{k}")
    for p, v in arc.side.items():
        nets[p] = levels[0] if v else levels[1]
        if b.pins[p].pair:
            nets[b.pins[p].pair] = levels[1] if v else levels[0]
    s = f"VSD{k} VPWR VS{k} 0\n" + drive
    s += f"VM{k} I{k} P{k} 0\n" + (f"VMN{k} I{k}N P{k}N 0\n" if pin.pair else "")
    nets[arc.pin] = f"P{k}"
    saves = [f"v(P{k})", f"i(VSD{k})", f"i(VM{k})"]
    if pin.pair:
        nets[pin.pair] = f"P{k}N"
        saves += [f"v(P{k}N)", f"i(VMN{k})"]
    for o in b.spec.outputs:
        nets[o] = f"O{k}_{o}"
        s += f"CL{k}_{o} O{k}_{o} 0 {load:.6g}\n"
        saves.append(f"v(O{k}_{o})")
    return s + inst(f"U{k}", b.spec.name, ports, nets), saves


def deck(benches: list[Bench], name: str) -> tuple[str, list[dict]]:
    """One deck for all benches (same corner; they share the largest window), and per bench its
    plan: its copies and its leakage copies. Every copy moves its input at t1 and back at
    t1 + window."""
    window = max(b.window for b in benches)
    c = benches[0].corner
    incs = list(dict.fromkeys(p for b in benches for p in [b.rc] + ([b.driver.rc] if b.driver else [])))
    # the default (sparse 1.3) solver, as in loop_deck: KLU ran such a deck about 1.4 times as
    # fast but stopped maj3's off-grid deck at ss 50 nA with "timestep too small" at its first edge
    s = _header(c, incs) + benches[0].preamble
    t1 = LEAD * window
    plans, saves = [], []
    k = n = 0
    for b in benches:
        b.window = window
        ports = subckt_ports(b.rc, b.spec.name)
        pair = next((p for p in b.pins.values() if p.pair), None)
        lo_s, hi_s = (pair.lo, pair.hi) if pair else (0.0, c.vdd)
        s += f"VSHI{n} SHI{n} 0 DC {hi_s:.6g}\nVSLO{n} SLO{n} 0 DC {lo_s:.6g}\n"
        plan = {"copies": [], "leak": []}
        for arc in b.arcs:
            pin = b.pins[arc.pin]
            for pt, (slew, load, dload) in enumerate(b.points):
                k += 1
                drive = (_driven(b.driver, k, pin, t1, window, slew, dload) if dload is not None
                         else _source(f"I{k}", f"I{k}", pin, t1, window, slew))
                text, sv = _copy(b, k, arc, ports, drive, load, (f"SHI{n}", f"SLO{n}"))
                s += text
                saves += sv
                plan["copies"].append({"k": k, "arc": arc, "slew": slew, "load": load, "point": pt,
                                       "driven": dload is not None})
        for state in b.leak_states:
            n += 1
            nets = dict(SUPPLY, VPWR=f"VL{n}", **{p: ("VPWR" if v else "0") for p, v in state.items()})
            nets.update({o: f"LO{n}_{o}" for o in b.spec.outputs})
            s += f"VSL{n} VPWR VL{n} 0\n" + inst(f"LK{n}", b.spec.name, ports, nets)
            saves.append(f"i(VSL{n})")
            plan["leak"].append(n)
        n += 1
        plans.append(plan)
    saves += list(dict.fromkeys(p for b in benches for p in b.probes))
    s += _breakpoints(t1, window, min(p[0] for b in benches for p in b.points))
    stop = t1 + 2 * window
    s += (".control\nset filetype=binary\n"
          f"tran {window / STEPS / 10:.4g} {stop:.6g} 0 {window / STEPS:.4g}\n"
          f"write {name}.raw {' '.join(saves)}\nquit\n.endc\n.end\n")
    return s, plans


def loop_deck(b: Bench, name: str) -> tuple[str, dict]:
    """The grid in one process as a loop of small transients: one copy per arc (and for CMOS
    one more, held in each input state in turn for the leakage), and per (slew, load) point the
    sources and load capacitors altered and a transient of its own, written to <name>_<run>.raw.
    Small circuits keep the matrix small: many copies in one matrix cost more than the same
    copies run one after another. The default (sparse 1.3) solver: with KLU, one STSCL grid
    (oa21 at 50 nA, three copies) crawls at nanosecond steps and passes the time limit, while
    each copy alone, or all three on the default solver, runs in seconds."""
    window = b.window
    t1 = LEAD * window
    s = _header(b.corner, [b.rc]) + b.preamble
    ports = subckt_ports(b.rc, b.spec.name)
    pair = next((p for p in b.pins.values() if p.pair), None)
    lo_s, hi_s = (pair.lo, pair.hi) if pair else (0.0, b.corner.vdd)
    s += f"VSHI SHI 0 DC {hi_s:.6g}\nVSLO SLO 0 DC {lo_s:.6g}\n"
    slew0, load0 = b.points[0][:2] if b.points else (0.0, 0.0)
    saves, copies = [], []
    for k, arc in enumerate(b.arcs, 1):
        pin = b.pins[arc.pin]
        text, sv = _copy(b, k, arc, ports, _source(f"I{k}", f"I{k}", pin, t1, window, slew0), load0, ("SHI", "SLO"))
        s += text
        saves += sv
        copies.append((k, arc, pin))
    ctl = [".control", "set filetype=binary"]
    if b.leak_states:
        ins = list(b.leak_states[0])
        nets = dict(SUPPLY, VPWR="VL", **{p: f"LK_{p}" for p in ins}, **{o: f"LKO_{o}" for o in b.spec.outputs})
        s += "VSL VPWR VL 0\n" + "".join(f"VLK_{p} LK_{p} 0 DC 0\n" for p in ins)
        s += inst("LK", b.spec.name, ports, nets)
        for state in b.leak_states:
            ctl += [f"alter VLK_{p} = {b.corner.vdd if v else 0}" for p, v in state.items()]
            ctl += ["op", "print i(VSL)", "destroy all"]
    # a transition of any run may be as fast as the fastest slew's: the same time points for all
    if b.points:
        s += _breakpoints(t1, window, min(p[0] for p in b.points))
    plan = {"copies": [], "leak": [], "runs": len(b.points)}
    for r, (slew, load, _) in enumerate(b.points):
        for k, arc, pin in copies:
            ctl.append(f"alter @VI{k}[pwl] = [ {_wave(pin, t1, window, slew, False)} ]")
            if pin.pair:
                ctl.append(f"alter @VI{k}N[pwl] = [ {_wave(pin, t1, window, slew, True)} ]")
            ctl += [f"alter CL{k}_{o} = {load:.6g}" for o in b.spec.outputs]
            plan["copies"].append({"k": k, "arc": arc, "slew": slew, "load": load, "driven": False, "run": r})
        ctl += [f"tran {window / STEPS / 10:.4g} {t1 + 2 * window:.6g} 0 {window / STEPS:.4g}",
                f"write {name}_{r}.raw {' '.join(saves + b.probes)}", "destroy all"]
    return s + "\n".join(ctl + ["quit", ".endc", ".end", ""]), plan


def run_loop(text: str, cwd: Path, log: Path, name: str, runs: int) -> tuple[list[dict], list[float]]:
    """Waveforms of every run, and the supply currents the leakage operating points printed."""
    cwd = Path(cwd).resolve()
    for r in range(runs):
        (cwd / f"{name}_{r}.raw").unlink(missing_ok=True)
    p = ngspice(text, cwd, log, name, timeout=TIMEOUT)
    missing = [r for r in range(runs) if not (cwd / f"{name}_{r}.raw").exists()]
    if missing:
        raise ToolError(f"ngspice: {name}: runs {missing[:5]} wrote no waveforms (see {log})")
    leak = [float(x) for x in re.findall(r"^i\(vsl\)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)]
    return [read_raw(cwd / f"{name}_{r}.raw") for r in range(runs)], leak


def _breakpoints(t1: float, window: float, fastest: float) -> str:
    ts = []
    for te in (t1, t1 + window):
        dt, t = fastest / FIRST, te
        while t < te + window:
            ts.append(t)
            t += dt
            dt *= GROWTH
    pts = " ".join(f"{t:.6g} 0" for t in ts)
    return f"VBRK BRK 0 PWL(0 0 {pts})\nRBRK BRK 0 1\n"


def _driven(d: Driver, k: int, pin: Pin, t1: float, window: float, slew: float, cap: float) -> str:
    s = _source(f"D{k}", f"D{k}", d.pin, t1, window, slew)
    nets = dict(SUPPLY, **{d.pin.name: f"D{k}", d.out: f"I{k}"})
    if d.pin.pair:
        nets[d.pin.pair] = f"D{k}N"
    if d.out_n:
        nets[d.out_n] = f"I{k}N" if pin.pair else f"DX{k}"
    s += inst(f"DRV{k}", d.name, d.ports, nets)
    s += f"CD{k} I{k} 0 {cap:.6g}\n" + (f"CDN{k} I{k}N 0 {cap:.6g}\n" if pin.pair else "")
    return s


def partners(names: list[str]) -> dict[str, str]:
    """Each pin of a pair -> the other one (Z <-> Z_N)."""
    return {a: b for a in names for b in names if b == f"{a}_N" or a == f"{b}_N"}


def measure(b: Bench, w: dict[str, np.ndarray], plan: list[dict]) -> list[dict]:
    """Per copy, for each edge of its pin ('rise', 'fall' by the pin's own direction): the pin's
    slew, each moving output's delay and transition, supply energy, charge into the pin (and its
    partner), and the supply current before the edge. A pair (input or output) is measured on its
    differential voltage, a full-swing pin on its own; levels are the settled values before and
    after the edge, so a driven pin or a biased output is measured on its own swing."""
    t = w["time"]
    t1 = LEAD * b.window
    end = b.window * (1 - 1 / STEPS)
    outs = partners(b.spec.outputs)
    out = []
    for p in plan:
        k = p["k"]
        pin = b.pins[p["arc"].pin]
        vp = w[f"v(p{k})"]
        vin = vp - w[f"v(p{k}n)"] if pin.pair else vp
        rec = dict(p)
        for te in (t1, t1 + b.window):
            a0, a1 = at(t, vin, te), at(t, vin, te + end)
            rising = a1 > a0
            ti = [crossing(t, vin, a0 + f * (a1 - a0), rising, te) for f in LEVELS]
            if None in ti:
                raise ToolError(f"{b.spec.name} {b.corner.name}: the pin of copy {k} never crossed its levels")
            # in_swing: the positive pin's own (its charge over it is its capacitance)
            e = {"in_slew": abs(ti[2] - ti[0]), "in_swing": abs(at(t, vp, te + end) - at(t, vp, te))}
            for o in b.spec.outputs:
                vo = w[f"v(o{k}_{o.lower()})"]
                if o in outs:
                    vo = vo - w[f"v(o{k}_{outs[o].lower()})"]
                y0, y1 = at(t, vo, te), at(t, vo, te + end)
                if abs(y1 - y0) < STILL * abs(a1 - a0):
                    continue   # this output does not move on this edge
                up = y1 > y0
                tl, tm, th = (crossing(t, vo, y0 + f * (y1 - y0), up, te) for f in LEVELS)
                if None in (tl, tm, th):
                    raise ToolError(f"{b.spec.name} {b.corner.name}: {o} of copy {k} did not settle in the window")
                if abs(y1 - at(t, vo, te + SETTLED[0] * end)) > SETTLED[1] * abs(y1 - y0):
                    raise ToolError(f"{b.spec.name} {b.corner.name}: {o} of copy {k} {UNSETTLED}")
                e[o] = {"dir": "rise" if up else "fall", "delay": tm - ti[1], "slew": th - tl}
            e["energy"] = b.corner.vdd * integral(t, w[f"i(vsd{k})"], te, te + b.window)
            e["q_in"] = abs(integral(t, w[f"i(vm{k})"], te, te + b.window))
            if pin.pair:
                e["q_in_n"] = abs(integral(t, w[f"i(vmn{k})"], te, te + b.window))
            e["i_static"] = at(t, w[f"i(vsd{k})"], te)
            rec["rise" if rising else "fall"] = e
        out.append(rec)
    return out


def leakage(b: Bench, w: dict[str, np.ndarray], plan: dict) -> list[float]:
    """Supply current of each held copy at the operating point, as power."""
    return [b.corner.vdd * float(w[f"i(vsl{n})"][0]) for n in plan["leak"]]


# ------------------------------------------------------------------ NLDM lookup
def interpolate(idx1: list[float], idx2: list[float], table, x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation beyond the edges), as STA tools do it."""
    v = np.asarray(table, dtype=float)

    def seg(ax, q):
        ax = np.asarray(ax, dtype=float)
        i = int(np.clip(np.searchsorted(ax, q) - 1, 0, len(ax) - 2))
        return i, (q - ax[i]) / (ax[i + 1] - ax[i])
    i, fx = seg(idx1, x)
    j, fy = seg(idx2, y)
    return float((1 - fx) * (1 - fy) * v[i, j] + fx * (1 - fy) * v[i + 1, j]
                 + (1 - fx) * fy * v[i, j + 1] + fx * fy * v[i + 1, j + 1])
